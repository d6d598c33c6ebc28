# Circuit faults in blocks that are no longer simulated as schematics

The two planted circuit faults patched `design/bias.spice` (the lower half of the beta-multiplier resistor tied to NR) and `design/divider.spice` (the last unit returned to N3). Once bias and divider got their `layout` keys in `signoff/pretrimo.toml`, every bench simulates them from their extracted layouts, and a patched schematic changes nothing that a row reads, so the faults could no longer be caught.

Both faults are now slips in the layout scripts, rebuilt by the fault's `build` step before the row runs:

- bias_resistor_tie_shifted moves the resistor's VSS tie from strip B2 to B1, which grounds RM and leaves XRB carrying nothing. A scratch copy with the patch read a ground current of 70.8 uA at tt, 50 uA (regulator bench, every block extracted), and the sign-off run catches it on ground_current at 69.96 uA.
- divider_bridge_too_long draws the FB bridge over RB3's end too, which shorts RB1 and RB2 and puts FB at 3/4 of VOUT. The scratch copy read VOUT at 1.341 V at 50 uA, and the sign-off run catches it on regulation_typ at 11.28 %.

`signoff extract` refuses to write the netlist of a layout that fails LVS, but the runs of `signoff/pretrimo.toml` extract and simulate it all the same, as they already did for ffrc's layout fault.
