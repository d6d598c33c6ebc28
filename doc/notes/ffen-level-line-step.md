# FFEN held below VIN shifted the line step

At ff_1v7_hot_high the line_step bench read VOUT 14.9 mV higher 39 us after VIN rose from 1.7 to 1.95 V (12.5 mV at ff_1v7_hot_low), against 0.03 mV at tt. The bench drove FFEN at the corner's supply, 1.7 V, so at VIN = 1.95 V the gate of ffrc's FFEN pull-up (pfet_01v8, W=1 L=0.15, from DG to VIN) sat 0.25 V below its source. At 85 C it then leaked 104 nA into DG, against 4.7 nA at 1.7 V, which took that much of the diode feed's current from Md. Mf's current fell by K times as much (9.37 to 8.70 uA) and the sinks pulled O1 down by about 0.7 uA (operating points of the psrr deck at that crossing, schematic).

Real logic on VIN drives FFEN at VIN, so the run-state benches now take its high level from VIN. The same run then reads 0.21 mV.
