# Unit drops under the pfet drops in the ffrc channel

The ffrc channel is entered from below by the drain and gate drops of the nfet units and from above by the pfet drops (DP, DG and the pfet switches). Where a pfet drop comes down to a lower track than the unit drop beside it goes up to, the two run side by side, so they must be at least 0.57 um apart in x. That is half a via2 pad, half a drop and the 0.14 um metal2 spacing.

The units went from W=1 L=4 to W=1.7 L=8, and the pitch from 5 to 9 um (L + 1 um), so the row grew from 60 to 108 um and now reaches under the pfet switches. With the row still starting at 8.14 um, the O1 drain drop of Ms1 fell 0.425 um from the DP drop at 44.0 um, and its via2 pad touched that drop. LVS found DP and O1 merged into one net. The only DRC error was a small metal2 hole (KLayout m2.7) between the two.

We moved the row start to 9.79 um, the ring and the nfet switches following it. Every unit drop now clears the pfet drops by at least 0.76 um, the closest pair being the O1 drain of Ms7 and the DP drop of XMqp. At this pitch only narrow windows of the start give 0.57 um, so a new W or L needs these clearances checked again before the first run.

The units of W=3.6 L=16 are now drawn turned a quarter at a 5 um pitch, and the channel tracks were reordered so that the unit gate drops stay below every pfet drop. The closest crossing left is the DP drop against the O1 unit drains, 4.3 um apart.
