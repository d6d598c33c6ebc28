# Pelgrom fit with a negative beta slope

The first fit took the straight line through sigma^2 WL against V_TE^2 as it came. Both slopes came out negative (the kit has no beta mismatch, and sampling noise tilts the line), and the intercept then overstated C_Vt,p at 8.90 mV um against the kit's 8.28. The fit now refits the line flat when the slope is negative, which gives 8.27 mV um, and reports C_beta as zero. Run: `tclsh scripts/mismatch_fit.tcl` on build/mismatch/pairs.txt, seed 1.
