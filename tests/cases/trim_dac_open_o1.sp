Trim DAC measures on a known DAC: the O1 pin sinks no current
.param vdd=1.8

* KNOWN DAC
.subckt trim_dac VIN VSS NBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D1 O1
Bcode code VSS V = 32 * (v(TRIM5) > v(VIN) / 2) + 16 * (v(TRIM4) > v(VIN) / 2) + 8 * (v(TRIM3) > v(VIN) / 2)
+ + 4 * (v(TRIM2) > v(VIN) / 2) + 2 * (v(TRIM1) > v(VIN) / 2) + (v(TRIM0) > v(VIN) / 2)
Bunits units VSS V = v(code) - 0.45 * (v(code) > 2.5) + 0.2 * (v(code) > 49.5)
Bd1 D1 VSS I = 40n * (63 - v(units))
.ends trim_dac

Vin vin 0 {vdd}
Ibias vin nbias 2u
Rbias nbias 0 300k
Vtrim5 drive5 0 0
Vtrim4 drive4 0 0
Vtrim3 drive3 0 0
Vtrim2 drive2 0 0
Vtrim1 drive1 0 0
Vtrim0 drive0 0 0
Rtrim5 drive5 trim5 100
Rtrim4 drive4 trim4 100
Rtrim3 drive3 trim3 100
Rtrim2 drive2 trim2 100
Rtrim1 drive1 trim1 100
Rtrim0 drive0 trim0 100
Vd1 d1 0 0.6
Vo1 o1 0 0.6
Xdac vin 0 nbias trim5 trim4 trim3 trim2 trim1 trim0 d1 o1 trim_dac

.include ../../bench/trim_dac_measures.inc
.end
