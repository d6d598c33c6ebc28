* REFERENCE
Vrefsrc refsrc 0 1.0
Rref refsrc vref 10k
Cref vref 0 2p

* CONTROLS AT CODE 32
* The high level is taken from VIN, as the logic runs from VIN.
Vlow low 0 0
Rcal low cal 100
Req low eq 100
Rlclk low lclk 100
Rtrim5 vin trim5 100
Rtrim4 low trim4 100
Rtrim3 low trim3 100
Rtrim2 low trim2 100
Rtrim1 low trim1 100
Rtrim0 low trim0 100
Ccmp cmp 0 5f
