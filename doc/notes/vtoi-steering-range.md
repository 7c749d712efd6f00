# Fine current did not span its range at the top band

## Symptom
With a 12 um pmos pair, x = ifine / iband only went from about 0.1 to 0.9 between 0.30 and 0.90 V at band 127, and the top band's fine range came out at 5.3 % in the VCO bench at tt (with the ring as it then was), below the 6 % row.

## Cause
The pair's steering range grows with the square root of its tail current, and the tail (iband) is 3.6 x larger at band 127 than at band 0.

## Fix
The pair was widened to 48 um (gm/ID near 14 at band 0), so it steers fully inside the window at band 127 as well; a 3 kOhm degeneration per side keeps the middle from getting steeper. The price is linearity at low bands: at band 8 the pair steers fully by about 0.2 V from vmid, and the local gain at vmid is about twice the 0.30 to 0.90 V chord (benches/vtoi.sp at tt).

The pair was later replaced by a fixed-current pair and a gain cell on iband, which keep the gain nearly constant over the window at every band (vtoi-gain-at-vmid.md).
