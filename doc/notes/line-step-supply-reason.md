# The line-step rows stopped the sign-off run

Once the line_step bench took FFEN from VIN, its deck no longer used {vdd} anywhere, since its supply steps from 1.7 to 1.95 V and back whatever the corner. `signoff run signoff/pretrimo.toml` then ended with an error on line_step_rise and line_step_fall ("the deck of bench line_step never uses {vdd}") and judged 29 of its 31 rows.

Both rows now carry a reason that says the step covers the whole supply range at every corner, and the next run judged all 31.
