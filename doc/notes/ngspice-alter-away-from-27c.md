# alter moved a threshold away from 27 C

The first F measurement altered delvto of the two M3 halves to +1 mV and took the input shift against the unaltered amplifier. At tt this gave F = 0.55, but at ss it gave 6.6 and at ff -6.0, which no mirror can produce. Altering delvto to 0 alone moved the offset by 6 mV at ss and not at all at tt (amp_op bench, schematic). Only the altered devices moved, and only away from 27 C. The likely cause is that alter re-derives the instance without part of its temperature adjustment. This was not traced in the ngspice source.

The bench now alters all four mirror halves to 0 first, so both sides carry the same shift, and takes F over +1 and -1 mV on M3, reading the applied shift back from the devices. F is then 0.546 at ss and 0.595 at ff, in line with tt.
