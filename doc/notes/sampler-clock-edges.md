# Sampler: a settled latch sampled later than a toggling one

## Symptom
benches/sampler.sp at tt (schematic) read one wrong bit out of 88: the falling-edge d2 latch kept the old value although d2 had changed 31 ps before the estimated sampling instant, while the ring latch next to it, whose input changed at the same moment, took the new value.

## Cause
The clock gates were too weak for their nets. The track clock fell in about 90 ps and the hold clock rose in about 120 ps (10 to 90%), with the hold clock 45 ps ahead. For most of that time both bottom transistors carried part of the tail, so the regeneration pair was already holding while the input pair still steered. A latch whose input had been steady for 625 ps (d2) started from its full 0.35 V and needed more of that window to cross than a latch following the 3.2 GHz ring, whose output never reaches full swing. The difference moved the effective sampling instant by some 30 ps between the two kinds of input.

## Fix
The receiver chain and the four clock gates were upsized (5 um NMOS in the track gates, 12 um series PMOS, a 5 um inverter ahead of them). The track clocks now fall in 55 ps and the hold clocks rise in 80 ps, with the hold clock 45 ps ahead at the 50% points. The same bench reads 88 of 88 bits right, each sample placed in the middle of its ring state, and a one-latch aperture run (step input against a 3.2 GHz input, the same clock edges) gives the same instant, 15 ps before the track clock crosses 0.6 V, for both.
