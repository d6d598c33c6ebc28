# Tap contacts at the corners of the array ring

The substrate ring around the unit array was first drawn as 0.17 um strips of tap contact that ran to the very corners. At the two top corners the contact then had neither 0.12 um of tap (licon.7) nor 0.08 um of local interconnect (li.5) beyond it in either direction. Run: Magic's full DRC on the first build of build/layout/trim_dac.mag, which reported both rules at both corners.

Every ring strip now has plain tap and local interconnect painted 0.12 um and 0.08 um past the ends of its contact, as the guard rings of the kit's generators do.
