# Offset sizing of the error amplifier

The input pair (M1, M2) and the mirror (M3, M4) of the error amplifier are sized by the area-optimal split of the offset variance, following "Noise and offset of the two-stage op-amp", sections "Input offset voltage of the op-amp: standard deviation" and "Offset voltage: area optimization procedure". The lecture's pair is p-channel, so its n and p subscripts are swapped here. With V_TE = I_D/gm,

    sigma^2 = A/(W1 L1) + B/(W3 L3)
    A = V_TE1^2 C_beta,n^2 + C_Vt,n^2
    B = V_TE1^2 C_beta,p^2 + F^2 C_Vt,p^2
    F = gm3/gm1 = (I_D3/I_D1) V_TE1/V_TE3
    a = sqrt(B/A),  W3 L3 = a W1 L1,  W1 L1 = (A + B/a)/sigma^2

The target is an untrimmed sigma of 1.5 mV, half of the 3 mV stretch limit. At code 32 the trim DAC puts 31 units (about 1.2 uA) into D1, so M3 carries 1.13 times the current of M1, and this ratio is part of F.

## Mismatch coefficients

The coefficients come from `bench/pair_mismatch.sp`, which holds 200 lvt pairs and 200 pfet pairs in one operating point. Each pair is two diode-connected devices at the same drain current, and its offset is the difference of their gate voltages. Every device is its own instance, so the kit's `tt_mm` section gives each one its own draw. Each device type has two gate areas (4 and 16 um2) at two bias points, so the term in V_TE^2 separates C_beta from C_Vt.

| Group | WL (um2) | V_TE (mV) | Pairs | sigma (mV) |
|---|---|---|---|---|
| nfet_01v8_lvt | 4 | 41.5 | 50 | 3.68 |
| nfet_01v8_lvt | 4 | 214.7 | 50 | 3.59 |
| nfet_01v8_lvt | 16 | 41.1 | 50 | 2.04 |
| nfet_01v8_lvt | 16 | 211.3 | 50 | 1.84 |
| pfet_01v8 | 4 | 57.9 | 50 | 4.70 |
| pfet_01v8 | 4 | 286.1 | 50 | 4.00 |
| pfet_01v8 | 16 | 58.2 | 50 | 2.07 |
| pfet_01v8 | 16 | 285.9 | 50 | 1.82 |

For each type the fit takes sigma^2 WL = C_Vt^2 + (V_TE C_beta)^2 as a straight line in V_TE^2. Both fitted slopes are negative, so the line is refitted flat and C_beta is reported as zero. This agrees with the kit, whose mismatch models vary only the threshold voltage (their mobility mismatch terms are commented out). The fitted C_Vt are within 3% of the kit's own values for a pair (sqrt(2) times 5.46 and 5.86 mV um).

| Coefficient | Fitted | Unit |
|---|---|---|
| C_Vt,n (nfet_01v8_lvt) | 7.52 | mV um |
| C_Vt,p (pfet_01v8) | 8.27 | mV um |
| C_beta,n | 0 (slope -1.7 (% um)^2) | % um |
| C_beta,p | 0 (slope -2.5 (% um)^2) | % um |

## Sizing

V_TE1, V_TE3 and the current ratio are taken from the amplifier at code 32, typical corner, with the bias block driving NBIAS.

| Quantity | Value | Unit |
|---|---|---|
| V_TE1 | 64.5 | mV |
| V_TE3 | 61.6 | mV |
| I_D3/I_D1 | 1.13 | |
| A | 56.6 | (mV um)^2 |
| B | 95.7 | (mV um)^2 |
| F | 1.18 | |
| a | 1.30 | |
| W1L1, area-optimal | 57.9 | um2 |
| W3L3, area-optimal | 75.2 | um2 |
| W1L1, drawn | 112 | um2 |
| W3L3, drawn | 70 | um2 |
| Predicted sigma, drawn sizes | 1.37 | mV |
| Measured sigma, 30 samples | 1.26 | mV |

F is near 1.2 and not near 0.5 as first planned. The pfet_01v8 threshold is close to 1 V, so the mirror must run near weak inversion (V_TE3 of 62 mV rather than 120 mV) to keep its Vsg low enough for the pair's headroom. The mirror therefore carries more than half of the variance.

The pair is drawn larger than the optimum. Its length is 4 um because the lvt Early voltage rises up to that length and stays flat beyond it, and V_TE1 of 60 to 70 mV then fixes W/L near 7. With W1L1 at 112 um2 the mirror needs only 70 um2 for 1.37 mV, which is below its own optimum of 75 um2. The total gate area is 364 um2 against 266 um2 at the optimum. The measured sigma of 1.26 mV is within the statistical spread of 30 samples (about 13%) of the prediction, and it also contains the DAC's own mismatch.

## Reproducing the figures

All figures are at the typical corner on the schematic. The pair bench runs at 1.8 V, 27 C, with the kit's `tt_mm` section and seed 1.

| Figure | Command |
|---|---|
| Fit and sizing table | `tclsh scripts/mismatch_fit.tcl` (make target `mismatch-fit`) |
| Tests of the fit | `tclsh tests/test_mismatch_fit.tcl` |
| Measured sigma | `signoff sim signoff/pretrimo.toml offset --corner tt --samples 30` |

The fit script writes its run deck, log and `pairs.txt` into `build/mismatch/`. Given `-results FILE` it reads a pairs file instead of running the bench. Its defaults (`-vte1 64.5 -vte3 61.6 -ratio 1.13 -sigma 1.5 -area1 112 -area3 70`) are the amplifier's operating point and drawn areas, and must follow it if it is resized.
