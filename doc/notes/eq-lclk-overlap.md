# EQ and LCLK at the same edge

EQ was a register output that rose on the rising clock edge that ends the second cycle of a bit, and LCLK fell on that same edge through the AND of fire and compare. The logic bench found the two high together for one delta cycle when it looked at the edge itself. In silicon the order depends on the clock-to-Q delay of the EQ flop against that of compare plus the AND gate, so EQ could short O1 to D1 while the latch was still clocked.

EQ is now `equalize & ~lclk`, with the register renamed equalize. EQ can only rise once LCLK is low at the gate, whatever the two delays are, and the search and its cycle count are unchanged. The logic bench watches EQ and LCLK at every change as well as 1 ns after each edge. Note that Icarus did not show the old overlap to the event monitor, because it applied both register updates before the continuous assignments ran, so the fix rests on the structure rather than on that check. Runs: `tclsh bench/cal_logic.tcl` (failures 0, 17,787 checks) and `signoff sim signoff/pretrimo.toml cal_flow --corner tt` on the new RTL.
