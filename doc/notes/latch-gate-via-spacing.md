# Gate vias beside the contact vias of minimum-width devices

Every latch device takes its gate through a via1 on the generator's gate pad and its source and drain through via1s at the middle of the contact columns, with the metal2 pads of both 0.4 um tall. On a W=0.42 nfet the column vias sit only 0.485 um below the gate pad centre, so with the gate via 0.05 um above the pad centre the two metal2 pads were 0.135 um apart. Magic's full DRC on the first build of build/layout/latch.mag reported 10 met2.2 errors at the W=0.42 nfets (XMbn1 and the isolation inverter nfets).

The gate via now sits 0.085 um off the pad centre, away from the diffusion, with the pad's metal1 extended to enclose it. The gap is then 0.17 um, the pad keeps its 0.16 um spacing to the columns, and the pfets get the same offset towards the channel. The next build had no Magic DRC errors.
