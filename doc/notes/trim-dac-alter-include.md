# Variable substitution lost in an included control section

The first sweep set each code source with `alter vtrim$&bit dc = $&drive`. In the bench, whose .control section comes from bench/trim_dac_measures.inc, every alter failed with "no assignment found" and the sweep stayed at code 0, while the same lines worked inline in a deck. In lines read through .include, ngspice takes a `$` after a space for the start of a comment, so the line ended at `dc =`. Run: bench/trim_dac.sp at tt on the schematic, plain ngspice.

The measures now alter the six sources by name with vector expressions (`alter vtrim5 dc = (floor(code / 32) % 2) * level`), which alter evaluates itself, and use no `$` at all.
