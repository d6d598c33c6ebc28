# Rz scaled with gm1 cut the gain margin at 2 mA

With the tail at 10 uA, Cc at 18 units and Rz doubled to 10 kohm, f_u and beta gm1 Rz were those of the 20 uA design, but the gain margin at 2 mA fell from 14.97 to 11.92 dB at tt (loop bench, schematic of every block). The pass gate's own capacitance does not scale, so the pole 1/(2 pi Rz C_G) moved down by half and took 3 dB with it.

Rz is now two 37 um strips (8.7 kohm at tt) and Cc 17 units, with the pair's W/L at 4 instead of 3.5. The lower Rz alone pulled f_u below the built value (245 against 247 kHz at tt, 50 uA), and the smaller Cc and the wider pair bring it back to 2 to 7% above. The gain margin is 12.87, 13.71 and 13.58 dB at tt, ss and ff on the schematic and 13.26, 14.08 and 13.91 dB extracted.
