# Dummy gate ties beside the ring vias in the ffrc sink row

The nfet units of ffrc (W=1, L=4) drop their sources, and the end dummies also their drains, on metal2 to via1 on the lower side of the p-tap ring. The dummies' gates were tied to the same side by a metal1 strip exactly as wide as the generator's gate pad (0.31 to 4.27 um from the device corner). The first `signoff run signoff/ffrc.toml` failed drc with 4 KLayout m1.2 and 12 Magic met1.2 errors, all at the two dummies, where that strip passed the via1 landings of the source and drain columns at 0.035 um. Both are VSS, but a spacing rule does not know the nets.

The strip now spans the whole device (0.015 to 4.565 um), so that it takes in both ring vias. The next run passed drc.
