* Ideal blocks with known parameters for the model bench's tests

.subckt bias VIN VSS NBIAS
Rload NBIAS VSS 100k
.ends bias

* gm1 150 uS, r1 750 kohm towards D1 at 0.8 V, tail 20 uA, 0.2 pF at O1
.subckt error_amp VIN VSS INP INN O1 D1 NBIAS
Bstage VSS O1 I = 20u * tanh(150u * (v(INP) - v(INN)) / 20u)
Vd1 D1 VSS 0.8
Rout O1 D1 750k
Cout O1 VSS 0.2p
.ends error_amp

* v_sys +0.3 mV and one code 0.5 mV, referred to the input through gm1
.subckt trim_dac VIN VSS NBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D1 O1
Bdac VSS O1 I = 150u * (0.3m - (32 * (v(TRIM5) > 0.9) + 16 * (v(TRIM4) > 0.9) + 8 * (v(TRIM3) > 0.9)
+ + 4 * (v(TRIM2) > 0.9) + 2 * (v(TRIM1) > 0.9) + (v(TRIM0) > 0.9) - 32) * 0.5m)
.ends trim_dac

* Square law, K 5 mA/V2, threshold 0.5 V, lambda 0.1 /V
.subckt pass_device VIN G VOUT
Bchannel VIN VOUT I = 5m * pow(max(v(VIN, G) - 0.5, 0), 2) * (1 + 0.1 * v(VIN, VOUT))
Cgs G VIN 4p
Cgd G VOUT 1.5p
Cdb VOUT VIN 1.3p
.ends pass_device

.subckt miller G VOUT VSS
Rz G MID 3k
Cc MID VOUT 65p
.ends miller

.subckt divider VOUT FB VSS
Rtop VOUT FB 50k
Rbottom FB VSS 250k
.ends divider

.subckt output_cap VOUT VSS
Cout VOUT VSS 400p
.ends output_cap

* ffrc draws no DC current at O1 here, so the first stage keeps its known values
.subckt ffrc VIN VSS NBIAS FFEN CAL O1
Ropen O1 VSS 1e15
.ends ffrc
