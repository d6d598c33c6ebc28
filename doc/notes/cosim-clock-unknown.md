# Logic clocked twice through the input bridge

The calibration sweep's first transistor run gave 96 of 101 regulator runs at tt with CAL falling 12.6 us after the release of RST_N, and five, the nominal run among them, at 11.6 us. The last CI run of the previous tree showed the same at tt (the nominal runs and 3 of 30 samples), while ss and ff took 13 cycles. The logic's RTL bench counts 13 cycles every time.

A copy of the d_cosim wrapper that printed every input change showed the cause in the nominal run. At 25.503 us the clock input was X, and at 25.504 us it was 1. The input bridge had in_low at 0.4 VIN and in_high at 0.55 VIN, so a time point that fell inside the 5 ns clock edge gave X. Verilog takes both 0 to X and X to 1 as rising edges, so the search advanced two states on one edge. Bit 2 was then decided on bit 3's latch output, with no LCLK pulse of its own, and CAL fell one cycle early. Whether a time point lands inside an edge depends on the time steps, which is why it came and went with the mismatch sample. The code was still right in these runs, because the stale decision happened to equal the true one.

The bridge now has one threshold at 0.5 VIN (in_low equal to in_high), as a CMOS input buffer has, so it never gives X. The nominal tt run then takes 12.62 us and 13 cycles, with code 31 and the same VOUT error, and start-up at tt moves from 20.1 to 21.1 us. The project rows calibration_time and calibration_time_mismatch hold the fall of CAL at 12.0 us or later at every corner and in the 30 mismatch samples. Runs: `make cal-sweep` (before the fix), the nominal tt regulator deck run by hand with the printing wrapper, before and after the fix.

Runs recorded before the fix, the crossings and the design review's earlier runs among them, used the bridge with two thresholds. They were not run again.
