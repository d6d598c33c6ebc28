# NR riser corner below the metal3 width

NR leaves the core array on a metal3 riser and turns right along the bottom of the array to the first strip of XRA. The first layout drew the riser down to the centre line of the turn and started the horizontal run at the riser's centre, so the two 0.4 um wires met in a corner that left a notch. The first `signoff run -j 2 signoff/bias.toml --only drc,lvs` failed drc with KLayout m3.1 (2) and Magic met3.1 (1) at (6.6, -12.1), while LVS matched.

The riser now runs half a width past the turn and the horizontal run starts half a width before it, so the corner is a full square. The next run passed drc. Any other L-shaped wire drawn with `hwire` and `vwire` needs the same overlap.
