# Latch input pair too small for the offset row

The offset row holds every mismatch sample under 15 mV, about what half a code integrates on O1 in 0.5 us with ffrc on that node. The first-cut pair (nfet_01v8_lvt, W=2 L=0.5, 1 um2) missed it on the schematic. Over 30 samples at tt the trip point had a sigma of 8.98 mV and reached 19.75 mV (`signoff sim signoff/latch.toml latch --corner tt --schematic --samples 30`).

Two scratch copies of the schematic were run the same way to find which devices set the offset:

| Change | Sigma (mV) | Worst (mV) |
|---|---|---|
| first cut | 8.98 | 19.75 |
| cross-coupled pairs at W=2 L=0.3 (four times the area) | 9.00 | 19.75 |
| input pair at W=4 L=0.5 (twice the area) | 6.52 | 14.25 |

The input pair carries nearly all of it, and the sigma falls as the square root of its area. The pair is now W=4 L=0.5, with dummies of the same size in the layout, and everything else is unchanged. Its gate load on O1 and D1 grows from about 6 to 12 fF, against the few hundred fF on which O1 integrates, so the half-LSB signal falls by about 2%. The tail stays at W=2.

On the extracted layout `signoff run -j 2 signoff/latch.toml` gave, over 30 samples at each corner:

| Corner | Sigma (mV) | Worst (mV) |
|---|---|---|
| tt | 4.92 | 11.75 |
| ss | 4.68 | 11.25 |
| ff | 5.72 | 12.75 |

The extracted sigma at tt is below the schematic's 6.52 mV. The two runs are not the same draws, and two sets of 30 samples can differ by this much.
