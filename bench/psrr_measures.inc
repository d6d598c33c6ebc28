.control
save v(vout)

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

ac dec 50 100 10meg
let rejection_db = -db(v(vout))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_1m_db find rejection_db at=1meg
.endc
