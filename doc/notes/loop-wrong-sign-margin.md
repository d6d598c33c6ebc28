# Loop measure on a loop of the wrong sign

The loop measures were run on a test loop of controlled sources with its sign swapped (tests/cases/loop_swapped_sign.sp). `cph` started the phase at +180 deg rather than -180 deg, so the phase margin came out as 243.8 deg and the gain margin as 147.4 dB (the attenuation at 1 GHz). Both would have passed their rows, although the loop is positive feedback at low frequency.

The measure now moves the whole phase one turn down when it starts above +90 deg, and takes the gain margin at the lowest frequency when the phase is already past -180 deg there. The same loop now gives -116.2 deg and -58.0 dB. The loop bench at tt, 50 uA gave the same figures before and after the change (64.966 deg, 40.938 dB, 251.85 kHz), because the real loop starts near 0 deg.
