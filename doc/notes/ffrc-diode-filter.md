# Shorting Rx in calibration left the ripple path open

The plan filtered Mf's gate through Rx (a few kohm of res_high_po) into Cx near 25 pF, and closed a switch across Rx while CAL was high so that the gate would follow VIN. The bias diode that sets the gate is fed by about 1 uA, so its own 1/gm_d is near 45 kohm at tt. That resistance is in series with Rx, so the diode set the filter and the switch changed almost nothing: the gate still lagged VIN by (Cx + C_gv)/gm_d, about 0.26 us. At ff the supply ramp runs on for 2.6 us after RST_N rises, and that lag puts about 3 uA into O1 when the MSB is decided (one code is about 0.11 uA there). A 20 mV ripple at 1 MHz during calibration did the same. A diode stiff enough for the plan's Rx would need more than 5 uA, which the ground-current budget does not have.

We made the diode the filter resistor. Mf and its diode run at one current density, so gm_d = gm_f/K with K = 8, and the injection is s K Cx below the corner and gm_f Cx/(Cx + C_gv) above it. Matching K Cx to Cc is a ratio of MIM capacitors, and it alone sets the rejection at 10 kHz. Cx is switched onto the diode node only in run state. While CAL is high it hangs on a copy of the diode, so the gate node sees only its capacitance to VIN and follows the supply, and Cx is already at the diode voltage when the switch closes.

Calibration with 20 mV at 1 MHz on VIN then gave a VOUT error of 0.169 % at tt and 0.048 % at ff, 1 mA (regulator bench, schematic, ripple = 0.02).
