Divider measures with the lower units 1 % high in all: FB at 5.05/6.05 of VOUT
.param vdd=1.8

* KNOWN NETWORK
.subckt divider VOUT FB VSS
Rtop VOUT FB 150k
Rbottom FB VSS 757.5k
.ends divider

Vout drive 0 1.2
Rsource drive vout 100
Cfb fb 0 20f
Xdut vout fb 0 divider

.include ../../bench/divider_measures.inc
.end
