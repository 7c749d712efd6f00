# Ring swing does not track the replica drop

## Symptom
With replica-biased triode loads and a fixed replica drop, the ring's frequency was far from proportional to its tail current. The local exponent of f against I was 1.3 to 1.5 at the lowest bands and 0.6 at the top bands. Band 0 to 1 stepped 3.0 to 3.4 % at the fast corner, and band 127 reached only +5.3 to +5.6 % from 0.60 to 0.90 V at the slow corner. Both came from the VCO bench in points mode (bands 0, 1 and 127 at 0.30, 0.60 and 0.90 V) on the schematic at slow and fast.

## Cause
The replica sees a DC drop at the full tail current, but the ring never switches fully, and the ratio of its swing to that drop depends on how far the pmos is in triode. At low bands (and most at the fast corner, where the hv pmos threshold is highest) the load is a weak, saturated pmos beside the parallel resistor, and the ratio is large; at the top bands the pmos dominates and the ratio grows again with current. Each regime bends f(I) the wrong way for one of the two rows.

## Fix
The parallel resistor went to 8 kOhm (w 0.5 um, so its own capacitance stays small), the replica resistor to 1.4 x its scaled value so that the replica leans on its pmos harder than the ring at the lowest bands, and the reference drop was shaped: xqvar adds drop in proportion to the tail current and the weak pmos xpknee, driven by vg, takes drop back at the top bands. A stronger knee (w 1.4 um) moved the fast-corner band step back to 2.97 %, and w 2 um stopped the replica loop, so its width is a compromise. With the fix the VCO bench gives band steps of 1.9 to 2.8 % and fine ranges of 6.2 % and more at tt, slow and fast.
