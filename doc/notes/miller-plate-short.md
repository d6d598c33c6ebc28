# Z shorted to VOUT at the capacitor array

The first `signoff extract signoff/miller.toml miller` failed LVS with no cap_mim_m3_1 in the layout and Z merged into VOUT. In a 6 x 6 array the generator brings both the top-plate stubs (column centres) and the bottom-plate strips (right edge of each column) 0.6 um out of the array on metal4, at the top and at the bottom. The Z bus had been drawn against the array's lower edge, so it touched both, and every capacitor was shorted and dropped.

The Z bus now lies 1 um below the array, and only the six top-plate stubs are lengthened down to it. The bottom plates are joined by a metal3 sheet under the array, since the generator leaves neighbouring columns apart. The next extraction matched with 36 units from Z (top plate) to VOUT.
