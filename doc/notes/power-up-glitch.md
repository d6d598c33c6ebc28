# VOUT rose to 0.6 V while the logic held reset

With the logic in reset, CAL is high and the G pull-up should hold the pass gate at VIN. The pull-up was a pfet_01v8 (W=2 L=0.5) with the same threshold as the pass device, so on the supply ramp both turned on together and Cc held G near VOUT. The pass device then conducted, and VOUT rose to 0.60 V at tt, 0.54 V at ss and 0.63 V at ff (VIN near 1.09 V) at 50 uA before calibration pulled it back to 0 V (regulator bench, schematic, iload = 50 uA).

The pull-up is now a pfet_01v8_lvt (W=4 L=0.35), which conducts a few hundred mV of VIN earlier than the pass device, and G follows VIN within a few mV through the ramp. The peak is now 0.246 V at tt, 0.241 V at ss and 0.266 V at ff, and the project row power_up_glitch holds it below 0.3 V. A wider pull-up (W=16) gave no lower peak.

What remains is not the pass device. The bench reference is at 1.0 V from time zero, while VIN is still 0 V, and it back-drives the INP mux pfets (gates at 0 V) into FB and through the divider into VOUT, which sits near 0.2 V at time zero. Cc then carries about 6 uA of the gate ramp into VOUT. A reference that comes up with VIN would remove the first part.
