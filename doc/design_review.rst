Design review
=============

The plan, "Pretrimo architecture", was read before any circuit was drawn by reviewers who had taken no part in it and saw only the specification and the plan. They worked concrete cases through it and reported faults they could show. Each fault below is fixed in the plan or left with a reason, and each names the run that covers it. The recorded runs are at the end.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Closing the loop must slew Cc by 1.2 V plus Vsg of the pass device (about 2.1 V) on the tail current alone, since M1 is off while FB is low. A weak-inversion pair with a 10 uA tail and 60 pF takes about 20 us at ss, 1.7 V, -40 C, so start-up reaches about 36 us against 30 us.
     - fails startup_time
     - The pair runs at V_TE1 of 60 to 70 mV with a 20 uA tail at the same gm1, which doubles the slew rate. RST_N rises as VIN crosses 1.7 V and runs last 80 us. A BOOST phase that doubles the tail after CAL falls is held in reserve.
     - regulator bench at ss, 1 mA (row startup_time)
   * - R2
     - An ideal current sink on VOUT during calibration, with the pass device off, drives the unpowered output to about -42 V at 1 mA, so every regulator figure is meaningless.
     - the main bench judges nothing
     - Benches that start from power-up load VOUT with a resistor of 1.2 V / iload. Current steps appear only in benches that start in run state.
     - regulator bench prints vout_min_v, the lowest VOUT during calibration
   * - R3
     - At ff, 85 C, 50 uA the output pole is near 425 kHz rather than 600 kHz, f_u at the top of a wide window reaches 512 kHz, and Rz equal to 1/gm at typical falls below 1/gm there, so the zero moves to the right half plane. Phase margin about 44 degrees.
     - fails phase_margin
     - f_u is placed at 300 to 330 kHz at typical, the bias is a weak-inversion constant-gm beta multiplier, and Rz is drawn at two to three times 1/gm of the pass device at 50 uA.
     - loop bench at ff, 50 uA (row phase_margin)
   * - R4
     - With a strong-inversion bias, f_u falls to about 200 kHz at ss, -40 C and the loop gain at 10 kHz to 25.9 dB against 26 dB.
     - fails psrr_10k
     - The weak-inversion constant-gm bias of R3 holds f_u, and with it the loop gain at 10 kHz.
     - psrr bench at ss, 1 mA (row psrr_10k)
   * - R5
     - At 50 uA, ff, 1.95 V, 85 C the pass gate sits near VIN minus the pass threshold. With the mirror at V_TE3 of 0.15 V its output device leaves saturation, and the pair must unbalance by 20 to 33 mV, which the trim at O1 = D1 does not remove.
     - fails regulation at 50 uA
     - Vsg of the pass device at 50 uA, ff, 85 C must exceed the mirror overdrive by 0.15 V, V_TE3 is held at 0.12 V or less, and the pass length is chosen with its threshold in mind.
     - regulator bench at ff, 50 uA (row regulation)
   * - R6
     - Without a clock CAL stays high and VOUT stays at 0 V. A reset released at VIN = 1.0 V decides the MSB while D1 is below the pair's source.
     - lesser, no row fails
     - The regulator stays off without a clock, and the datasheet will say so. Benches release RST_N as VIN crosses 1.7 V. A watchdog that closes the loop at code 32 is later work.
     - regulator at ss, 1 mA, with no clock and with RST_N at VIN = 1.2 V (recorded below, outside CI)

The reviewers also recomputed and found sound the feedback sign, the trim polarity with its keep-on-CMP rule, the SR latch holding CMP across the StrongARM reset, the integration of half an LSB on O1 in 0.5 us, the DAC unit, the trim range at -40 C, the pair's headroom at ss cold, charge sharing when CAL falls, the undershoot, the VOUT error budget, the phase margin at 2 mA and the CPU time of CI.

Recorded runs
-------------

Each of these was run once on the schematic (every block as first-cut transistors, estimated wire loads) with ``signoff sim signoff/pretrimo.toml BENCH --corner CORNER``, one run and no mismatch samples. The two R6 runs set the regulator bench's parameters ``clock_high=0`` and ``vreset=1.2``. None of these corners is closed yet.

.. list-table::
   :header-rows: 1

   * - Review item
     - Run
     - Printed
     - Row
   * - R1
     - regulator, ss (1.7 V, -40 C), iload = 1 mA
     - startup_us = 25.5, vout_error_pct = 0.095, trim_code = 31, calibration_us = 12.5, vout_min_v = 1 uV
     - startup_time met (at most 30 us), 4.5 us of margin
   * - R3
     - loop, ff (1.95 V, 85 C), iload = 50 uA
     - phase_margin_deg = 62.1, gain_margin_db = 41.5, unity_gain_khz = 303
     - phase_margin met (at least 45 degrees)
   * - R4
     - psrr, ss (1.7 V, -40 C), 1 mA
     - psrr_10k_db = 27.9, psrr_1m_db = 2.2
     - psrr_10k met (at least 26 dB), the stretch row psrr_1m missed
   * - R5
     - regulator, ff (1.95 V, 85 C), iload = 50 uA
     - vout_error_pct = 0.34, startup_us = 16.1, trim_code = 31
     - regulation met (at most 1 %)
   * - R6
     - regulator, ss, 1 mA, clock held low
     - VOUT averages 1 uV from 70 to 80 us. CAL never falls, so the bench voids the run and prints no figure
     - none, the regulator stays off as stated
   * - R6
     - regulator, ss, 1 mA, RST_N at VIN = 1.2 V
     - trim_code = 48 (31 with RST_N at 1.7 V), vout_error_pct = 0.77, calibration_us = 12.4
     - regulation met, with 9 mV of error where the normal reset leaves 1 mV

R1 keeps 4.5 us of margin on the schematic, above the 3 us that would call for the BOOST phase, and it must be run again once the core is extracted.
