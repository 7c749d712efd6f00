# VCO bench rejected every result at the fast corner

## Symptom
The VCO bench stopped at the fast corner with "45.2 time steps a cycle in: tran 16 0.60" from the summary, after the anchor transient of band 0 at 0.60 V had failed its operating point (gmin stepping, source stepping and the transient operating point all failed, with a NaN in the VBIC temperature limiting). The seeded second try then had no step estimate and aborted (`signoff sim signoff/pewter.toml vco --corner fast`, schematic).

## Cause
Each anchor takes its maximum step from the frequencies of the two anchors before it, carried in ngspice variables. The failed anchor left the previous frequency in place, so the next anchor's estimate of 3.7 GHz fell below its real 4.11 GHz and it ran at 45 steps a cycle. The summary rightly refuses such a point, and it refused the whole results file with it, including the step estimate for the second try.

## Fix
A point that ran with fewer than 48.5 steps a cycle is not taken as a result. It is listed as missing with the points whose measures failed, and all of them run again from the seed's nodesets with a step from the interpolation. Points still without a result after that second run stop the bench. The fast corner then ran to the end, with two anchors and one judged point taken from the seed, and met all four tuning rows in 670 s of CPU.
