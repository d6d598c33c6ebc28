Divider measures on a network whose FB node is not brought out
.param vdd=1.8

* KNOWN NETWORK
.subckt divider VOUT FB VSS
Rtop VOUT MID 150k
Rbottom MID VSS 750k
Rfb FB VSS 1meg
.ends divider

Vout drive 0 1.2
Rsource drive vout 100
Xdut vout fbx 0 divider

.include ../../bench/divider_measures.inc
.end
