.include run_controls.inc

* MODE
* FFEN is static. Rows that run with ffrc off set ffen to 0.
.param ffen=1
Vffen ffensrc 0 {ffen*vdd}
Rffen ffensrc ffen 100
