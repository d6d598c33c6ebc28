# Unused gate pads below the metal1 minimum area

The switch row draws every minimum-length device with gate contacts at both ends, so that the gate sits at the centre of the guard ring and the placement needs no offsets. The generator's metal1 pad over a contact of an L=0.15 gate is 0.29 x 0.23 um, which is 0.067 um2 against the 0.083 um2 minimum (met1.6). The pads that carry a wire grow with it, but the 24 unused ones failed. Run: Magic's full DRC (`drc(full)`) on the first build of build/layout/trim_dac.mag.

Each unused pad is now extended by 0.1 um away from the device, which gives 0.096 um2.
