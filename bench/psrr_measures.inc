.include operating_point.inc
.control
save v(vout)
ac dec 50 100 10meg
let rejection_db = -db(v(vout))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_1m_db find rejection_db at=1meg
.endc
