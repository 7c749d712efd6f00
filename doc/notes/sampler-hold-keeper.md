# Sampler: count and window latches held a mid-level

## Symptom
A count or window bit that changed at the sampling instant was held at mid-rail for the whole hold. In the tt sweep 7 of 54 words were left unread, always on q0 or q1, and in the tt loop run early sat at 0.598 V from 0.5 to 5.6 ns after the reference edge. benches/sampler_edge.sp at tt (schematic, hand run) moves the q0 edge, and then the fb edge, onto the decision point of the count latch and of the early and late latches by twelve halvings each. With the earlier latch 48 of its 72 reads lay between 0.2 and 0.8 vdd, the worst at 49.9% of vdd.

## Cause
The CMOS hold latch was a transmission gate into an inverter. Once the gate opened, the store node kept whatever level it had, with no loop to move it to a rail.

## Fix
A clocked inverter from the output back to the store node (XM5 to XM8 in sampler_hold) closes a loop while the gate is off. Its devices are 0.3 um wide, the pull-up and pull-down at twice the minimum length, so that the gate wins during the 20 ps in which trk and trkb overlap. The same bench then read 0 of 72 reads at mid-rail, the worst 0.001% of vdd from a rail, 1.5 ns and 4.5 ns after the edge. The count latch decides 121 ps after the reference edge, and the window runs from -174 to +135 ps (-167 and +144 ps before the change). The same cell serves the count copies and the window detector.
