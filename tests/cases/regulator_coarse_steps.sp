Regulator measures on the overshoot waveform with steps of 1 us: the entry into the band lies between two points
.param vdd=1.8
.param iload=1m
.param tcross={20u*1.7/vdd}

* OUTPUT WAVEFORM AND CODE
.subckt pretrimo VIN VSS VREF CLK RST_N VOUT
Vdrop VIN VOUT pwl(0 0 18u 1.62 20u 1.85 33u 0.55 35u 0.597 80u 0.597)
Iground VIN VSS 25u
Vcal cal VSS pwl(0 {vdd} {tcross+13.5u} {vdd} {tcross+13.505u} 0)
Vtrim5 trim5 VSS {vdd}
Vtrim4 trim4 VSS 0
Vtrim3 trim3 VSS {vdd}
Vtrim2 trim2 VSS 0
Vtrim1 trim1 VSS 0
Vtrim0 trim0 VSS {vdd}
.ends pretrimo

Vin vin 0 pwl(0 0 20u {vdd})
Vrst rstsrc 0 pwl(0 0 {tcross} 0 {tcross+5n} {vdd})
Vsense vout vload 0
Rload vload 0 {1.2/iload}
Xdut vin 0 0 0 rstsrc vout pretrimo

.tran 1u 80u 0 1u

.include ../../bench/regulator_measures.inc
.end
