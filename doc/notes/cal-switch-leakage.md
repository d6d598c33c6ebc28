# O1-G switch leakage at ff, 85 C

The first O1-G transmission gate used a pfet_01v8 of W=10 L=0.15. During calibration its gate and source are both at VIN while O1 sits near 0.65 V, and at ff, 1.95 V, 85 C it leaked 95 nA into O1, close to three DAC units. That current disappears when the loop closes, so it would have become an offset of about 0.6 mV at the input.

The pfet is now L=0.3 (W=24), which brings the leakage into O1 down to 4 pA at ff, 85 C. The nfet stays at minimum length, because its gate is at 0 V with O1 and G above, so its Vgs is negative. Run: a scratch deck of the switch alone, plain ngspice with the kit's ff section, not kept.
