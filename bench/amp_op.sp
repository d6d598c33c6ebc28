Error amplifier operating point at trim code 32, unity gain
.include ../design/bias.spice
.include ../design/error_amp.spice
.include ../design/trim_dac.spice

* SUPPLY AND REFERENCE
Vin vin 0 {vdd}
Vrefsrc refsrc 0 1.0
Rref refsrc inp 10k

* TRIM CODE 32
Rtrim5 vin trim5 1k
Rtrim4 trim4 0 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* UNITY GAIN
* The inductor closes the loop at DC and opens it for the AC run, where the capacitor
* drives INN, so the same deck gives the operating point and the open-loop gain.
Lloop o1 inn 1e9
Cdrive inn drive 1
Vdrive drive 0 dc 0 ac 1

Xbias vin 0 nbias bias
Xamp vin 0 inp inn o1 d1 nbias error_amp
Xdac vin 0 nbias trim5 trim4 trim3 trim2 trim1 trim0 d1 o1 trim_dac

* O1 LOAD
* Latch input pair and the O1-G transmission gate, as in the core.
Cw_latch o1 0 20f
Cw_gate o1 0 20f

.include amp_op_measures.inc
.end
