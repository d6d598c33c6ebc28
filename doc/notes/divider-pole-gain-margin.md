# The divider's feedforward capacitor cut the gain margin

The divider went from 4 uA to 1.3 uA (154 kohm a unit) to make room for ffrc in the ground current. FB then sees 128 kohm, a pole near 1 MHz with the pair's gate, and the plan put a capacitor across the top unit to remove it. With one 1.8 pF MIM unit there, the loop gain above the Miller zero rose towards the capacitive ratio, and the gain margin at 2 mA fell to 11.2 dB at ss (loop bench, schematic, Rz 4 kohm), below the 12 dB the loop needs. Without the capacitor it was 17.2 dB, because the FB pole rolls the loop off above the zero.

The capacitor was left out. The pole costs about 4 deg of phase margin at 50 uA, and the worst case is 65.4 deg at ff with Rz at 5 kohm (loop bench, schematic). The extra gain margin is what let Rz rise from 4 to 5 kohm, which lowers the gm_f that ffrc needs.
