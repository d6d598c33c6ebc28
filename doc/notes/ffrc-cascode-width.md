# The cascode's width moved f_u at ff

The lvt cascode's width sets the phase of ffrc's injection at 1 MHz, and wider was better there: psrr_1m read 25.5, 29.1 and 30.4 dB at tt for widths of 100, 400 and 600 um. But its drain junction sits on O1, which is the pass gate in run state, and with 600 um f_u at ff, 50 uA fell to 289.5 kHz against the built design's 296.4 kHz (loop bench, schematic), below the value that the FFEN-low rejection at 10 kHz relies on.

The cascode is 400 um, and the pair's W/L went from 3.5 to 4 to lift gm1 by about 4%. f_u at ff, 50 uA is 303.3 kHz on the schematic and psrr_1m 29.1, 29.5 and 33.3 dB at tt, ss and ff.
