.control
* OPERATING POINT
* A sample can converge with the pass device off and VOUT tens of volts below ground, so
* the run stops here before any figure. vout_ok stays 0 when VOUT is missing.
op
let vout_ok = 0
let vout_op_v = v(vout)
print vout_op_v
let vout_ok = abs(vout_op_v - 1.2) le 0.012
if vout_ok eq 0
  echo "false operating point: VOUT is missing or not within 1% of 1.2 V"
  quit 1
end
.endc
