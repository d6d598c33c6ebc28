.include run_controls.inc

* MODE
* FFEN is static. Rows that run with ffrc off set ffen to 0. Its high level follows VIN, as
* from logic on VIN, because a level held at the corner's supply while the line step takes
* VIN 0.25 V above it half turns on ffrc's FFEN pull-up.
.param ffen=1
Effen ffensrc 0 vin 0 {ffen}
Rffen ffensrc ffen 100
