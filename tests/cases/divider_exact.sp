Divider measures on six equal ideal units of 150 kohm
.param vdd=1.8

* KNOWN NETWORK
.subckt divider VOUT FB VSS
Rtop VOUT FB 150k
Rbottom FB VSS 750k
.ends divider

Vout drive 0 1.2
Rsource drive vout 100
Cfb fb 0 20f
Xdut vout fb 0 divider

.include ../../bench/divider_measures.inc
.end
