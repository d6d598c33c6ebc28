Regulator measures on a known waveform: bumps of 0.30 V and 0.45 V on the supply ramp, code 32
.param vdd=1.8
.param iload=1m
.param tcross={20u*1.7/vdd}

* OUTPUT WAVEFORM AND CODE
.subckt pretrimo VIN VSS VREF CLK RST_N VOUT
Vout VOUT VSS pwl(0 0 8u 0.30 10u 0.05 12u 0.45 14u 0 25u 0 30u 1.2 80u 1.2)
Iground VIN VSS 25u
Vcal cal VSS pwl(0 {vdd} {tcross+13.5u} {vdd} {tcross+13.505u} 0)
Vtrim5 trim5 VSS {vdd}
Vtrim4 trim4 VSS 0
Vtrim3 trim3 VSS 0
Vtrim2 trim2 VSS 0
Vtrim1 trim1 VSS 0
Vtrim0 trim0 VSS 0
.ends pretrimo

Vin vin 0 pwl(0 0 20u {vdd})
Vrst rstsrc 0 pwl(0 0 {tcross} 0 {tcross+5n} {vdd})
Vsense vout vload 0
Rload vload 0 {1.2/iload}
Xdut vin 0 0 0 rstsrc vout pretrimo

.tran 20n 80u

.include ../../bench/regulator_measures.inc
.end
