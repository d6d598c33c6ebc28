# Resistor guard ring with vias on four sides

The degeneration resistors are drawn by the kit's res_high_po_1p41 generator with its own substrate ring. The ring has only local interconnect unless vias are asked for, and the first layout asked for them on all four sides (`viagl`, `viagr`, `viagt`, `viagb` at 100). Magic's full DRC on build/layout/error_amp.mag then reported 10 errors at the ring's corners: mcon.1, mcon.2 and met1.1, where the contact strips of two sides meet.

The generator now puts vias on the left and right sides only. The dummy strips tie to those sides, and the VSS strap to the pair ring leaves from the left side.
