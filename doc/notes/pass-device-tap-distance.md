# Pass device rows too far from an n-tap

The first layout drew the pass device as one generated device of four rows of 121 fingers inside a single n-tap ring, 67 x 46 um. The first `signoff run signoff/pass_device.toml` failed drc with 136 LU.3 errors ("P-diff distance to N-tap must be < 15.0um"), all in the middle of the two inner rows, which were about 17 um from the ring's upper and lower sides and 33 um from its left and right sides.

Each row is now its own generated device (XP1 to XP4) with its own ring, and the rows are stacked at the ring pitch of 11.66 um so that the rings of neighbouring rows coincide. The array keeps one n-well, and every finger is within 6 um of a tap row. Where two rings coincide, the generator's mcon columns on the right sides stopped 0.17 um short of each other (mcon.2, met1.2 in Magic's DRC of the next build), so the script fills that gap with mcon and metal1. The following run passed drc, and the area grew from 3144 to 3242 um2.
