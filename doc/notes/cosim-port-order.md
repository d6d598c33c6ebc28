# d_cosim port order and path case

The first cosimulation deck listed the input nodes as `[clk rst_n cmp]` for `din = {cmp, rst_n, clk}`. The logic stayed in reset, because d_cosim maps the first node of a list to the MSB of the vector, so the comparator output was taken as the clock. The instance in design/pretrimo.spice lists `[cmp RST_N CLK]`.

ngspice lowercases the netlist, including the path in `sim_args`. A copy of a regulator run with a mixed-case path could not open the compiled logic and went on with only a warning ("mismatched XSPICE/co-simulator input counts: 3/0"). The outputs then stay at 0, so CAL is low from the start, the loop never calibrates, and the run still regulates: vout_min_v came out at 1.18 V instead of about 0 V and trim_code at 0. signoff places the compiled logic in the run folder under a lowercase name, so its runs are not affected. The regulator bench now measures the fall of CAL after reset and voids the run when it never comes. Runs: a scratch cosimulation deck with a fake comparator and a copy of a regulator deck, not kept.
