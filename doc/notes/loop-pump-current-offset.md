# Loop misses lock at slow with a large pump current

## Symptom
With the pump current and zero resistor set for a crossover of 6.5 MHz and a damping of 1.6, the loop bench chose icp 8 and rz 2 at the slow corner (ring gain 0.994 GHz/V). The loop settled to a phase error of 55.3 ps over the last ten cycles, with a mean offset of -54.6 ps (fb early), and missed the 50 ps of the lock row. The error was still creeping from -52 to -55 ps over the last 150 ns of the 392 ns run. At tt (icp 6) and fast (icp 5) the same rule gave 31.4 and 31.7 ps.

## Cause
The settled offset is taken to be the pump's static mismatch, which at the slow corner grew with the pump current: the same corner settled at -41.6 ps with icp 5 and rz 3 on the same ring and vtoi. The two runs also differ in rz, and the pump was not run alone at slow, so the cause is inferred.

## Fix
The loop bench aims at 6 MHz and a damping of 1.75, which gives the plan's rz 3 at any gain and the lowest pump current that still crosses over inside 5 to 8 MHz: icp 4 at tt, 5 at slow and 3 at fast, with phase errors of 34.1, 47.6 and 27.9 ps. The slow corner keeps only 2.4 ps of margin until the pump's offset is cut (DR-24). All runs are benches/loop/run at each corner on the schematic.
