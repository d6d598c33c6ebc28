# The lvt pfet could not serve as the injection device

Mf must inject gm_f near 1/Rz for as little current as possible, so it runs in weak inversion at a W/L near 2,000. The standard pfet_01v8 reaches gm/I of only 18 to 19.5 at 8 to 10 uA (L = 0.5 to 1). The pfet_01v8_lvt reached 22 to 24, but at that density its Vsg was 0.17 to 0.33 V at tt and 0.02 to 0.13 V at ff, 85 C, and its output conductance was 10 to 20 uS at 12 uA, drain-induced lowering of a device barely turned on (operating-point decks on the kit's corners). That conductance would load O1 many times over the whole first stage's.

Mf and its diodes are pfet_01v8_hvt at L = 0.5: gm/I of 22 at tt, 23.5 at ss and 19.6 at ff, output conductance near 0.7 uS at 8 uA and about 1.7 pF of gate for W = 1,000.
