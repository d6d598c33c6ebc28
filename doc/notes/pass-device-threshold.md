# Pass device size at the kit's pfet threshold

"Pretrimo architecture" sizes the pass device for 2 mA at ss, 1.7 V, -40 C with an overdrive of at most 0.25 V at Vsg = 1.05 V. In the kit the pfet_01v8 threshold is near 1 V at that corner, so at Vsg = 1.05 V a device with L of 0.3 um or more is still in weak inversion. A sweep of one W=10 device at Vsd = 0.5 V gave these widths for 2 mA:

| L (um) | I/W at ss (uA/um) | W for 2 mA (um) | gate C at 50 uA, tt | gm at 50 uA, tt |
|---|---|---|---|---|
| 0.15 | 3.5 | 572 | 0.5 pF | 0.74 mS |
| 0.25 | 0.41 | 4840 | 4.5 pF | 0.92 mS |
| 0.35 | 0.11 | 18150 | 19.5 pF | 1.07 mS |

The long device meets the 425 kHz output pole of its budget, but its gate capacitance is a third of Cc and pulls the second pole down. With a stand-in first stage the phase margin at ff, 85 C, 50 uA was 59 deg at L=0.25 and 56 deg at L=0.35. L=0.15 leaves gm at 50 uA too low (gm/Id of 15).

The pass device is L=0.25 and W=4840 um. The gate sits at 0.65 V at ss, 2 mA and Vsg is 0.49 V at ff, 85 C, 50 uA, well above the mirror overdrive plus 0.15 V.
