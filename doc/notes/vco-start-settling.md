# VCO bench reads the fast corner about 1 % low

## Symptom
At the fast corner the ring's frequency keeps rising long after the ring starts. Band 0 at 0.60 V ran at 2.810 GHz between 4.5 and 7 ns (the bench's window), 2.836 GHz between 9 and 11.5 ns and 2.840 GHz between 13 and 15.9 ns, and band 108 rose from 8.489 to 8.509 GHz over the same windows (16 ns transients of the VCO bench deck at fast, schematic, run on a ring variant with wider loads that was later withdrawn; they were not repeated on the present ring). At tt the window read within 0.05 % of the frequency at 8 ns (bands 0 and 127, present ring).

## Cause
The replica loop's gate vg settles slowly after the ring starts. At band 0, fast, it sits 2 to 5 mV above its final level until about 6 ns and is still moving at 15 ns. The same slow loop limits the ring's response to vctrl steps (ring-fine-step-response.md).

## Fix
The bench now reads its window from 7 to 9.5 ns (transients of 9.6 ns). On a 25 ns transient of band 0 at 0.30 V at fast (the ring with the replica loop as now, during the temperature work), 2.5 ns windows read 2.3414 GHz from 2 ns, 2.3637 GHz from 4.5 ns and 2.3647 GHz from 7 ns, against 2.3645 GHz from 22 ns. At slow a 15 ns transient of the same point read 1.9043, 1.8793, 1.8822, 1.8812 and 1.8817 GHz from 2, 4.5, 7, 9.5 and 12 ns, so the old window read 0.13 % low after the replica loop's ringing and the new one within 0.03 %. The transients cost about a third more CPU than before.
