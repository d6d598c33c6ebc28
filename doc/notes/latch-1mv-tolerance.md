# A 1 mV latch decision needs tight tolerances

With ngspice defaults (reltol 1e-3, trapezoidal, 1 ns step) a ±1 mV decision of the latch came out wrong in several cycles, and the result changed with the time step. The relative tolerance on nodes near 1.8 V is about 1.8 mV, larger than the input step. The latch checks are run with `.options reltol=1e-4 method=gear` and a 50 ps maximum step, where the decisions are repeatable. In the regulator at typical the latch saw about 30 mV (half an LSB integrated on O1), so the bench does not need these options. Runs: scratch latch decks with tight and with default options, plain ngspice, not kept.
