# Extracted ffrc injection above the schematic

With the feed and sink units at W=1.7 L=8, the block's bench on the extracted ffrc reads the low-frequency match about 5% higher than on the schematic (without the old wire loads):

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 1.117 | 1.179 |
| ss | 1.100 | 1.153 |
| ff | 1.134 | 1.206 |

Magic reports 0.43 pF between X and VSS besides the five MIM units. As in the miller block (miller-extracted-cc.md), nearly all of it is the kit's metal4 to metal3 overlap rule applied over the top plates, which the MIM model already counts, so the extracted K Cx is overstated by about the same fraction. The row ffrc_lf_match (0.9 to 1.3) is still met at every corner, with ff closest to its upper limit. Runs: `signoff sim signoff/ffrc.toml ffrc --corner tt|ss|ff`, with and without `--schematic`.

With two units and K = 9 the overlap adds 178 fF: ffrc_lf_match reads 1.127, 1.087 and 1.164 extracted against 1.062, 1.032 and 1.087 on the schematic at tt, ss and ff.
