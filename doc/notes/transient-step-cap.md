# Transient runs capped at their print step

With every leaf block extracted, one regulator run at tt (80 us with calibration) took 77.3 s and one load step run 85.8 s (ngspice alone on an idle machine), against the 60 s budget of a regulator run. The extracted netlists hold 1,123 MOS devices, 484 of them the pass device's fingers and 360 the trim DAC's. On the same deck with seven blocks extracted, device evaluation was 58 of the 81 s of analysis time (`rusage all`).

ngspice caps the time step at the print step when `.tran` gives no maximum step. The regulator's `.tran 20n 80u` therefore took at least 4,000 points, 67 a microsecond even where nothing moves, and the load step's `tran 10n 90u` took exactly 9,008. The supply, load and clock sources put breakpoints at every edge, so the step falls back to a fraction of a nanosecond there in any case.

We now give a maximum step: 100 ns for the regulator and 50 ns for the load step. The regulator then takes 3,082 points instead of 5,999 and 47.7 s, and the load step 1,810 points instead of 9,008 and 18.8 s. At 200 ns the regulator's calibration time moved by 15 ns (0.13% of its 12 us limit, tt, seven blocks extracted), so 100 ns is kept. The line step, which has no row and is run only for the datasheet, keeps its 10 ns cap, because at 50 ns its overshoot at ss moved by 0.13 mV.

The coarser step exposed a weakness of the start-up measure. It took the last time point outside the 1% band, so the figure moved with the step: 63 ns at ff between the two settings (nine blocks extracted), 0.21% of the 30 us limit. The measure now interpolates the entry into the band between that point and the next, and its test includes a waveform sampled once a microsecond.

KLU (`.option klu`) was tried on the same regulator deck and had not finished after 14 minutes of CPU, so the default sparse solver stays.
