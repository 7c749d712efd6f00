# VCO bench reads the fast corner about 1 % low

## Symptom
At the fast corner the ring's frequency keeps rising long after the ring starts. Band 0 at 0.60 V ran at 2.810 GHz between 4.5 and 7 ns (the bench's window), 2.836 GHz between 9 and 11.5 ns and 2.840 GHz between 13 and 15.9 ns, and band 108 rose from 8.489 to 8.509 GHz over the same windows (16 ns transients of the VCO bench deck at fast, schematic, run on a ring variant with wider loads that was later withdrawn; they were not repeated on the present ring). At tt the window read within 0.05 % of the frequency at 8 ns (bands 0 and 127, present ring).

## Cause
The replica loop's gate vg settles slowly after the ring starts. At band 0, fast, it sits 2 to 5 mV above its final level until about 6 ns and is still moving at 15 ns. The same slow loop limits the ring's response to vctrl steps (ring-fine-step-response.md).

## Fix
Not fixed. The bench keeps the 4.5 to 7 ns window, which is what fits its CPU budget, so its frequencies at the fast corner read up to 1.1 % low. The error changes slowly with the tail current (1.1 % at band 0, 0.23 % at band 108), which moves a band step or a fine range by under 0.1 point. A faster replica loop would remove this error and the slow step response together.
