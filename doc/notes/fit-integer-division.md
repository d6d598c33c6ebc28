# Integer division in the sizing

With `-ratio 1 -vte1 65 -vte3 100` the script printed F = 0 and a huge W1L1, because Tcl's expr divided the integers 65 and 100. The test script-1 in tests/test_mismatch_fit.tcl showed it once the test passed an integer ratio. F is now computed from double($ratio).
