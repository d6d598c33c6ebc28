.subckt output_cap VOUT VSS

XC VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65 m=16 $ 16 plates of 25 pF, 400 pF and 199,000 um2

.ends output_cap
