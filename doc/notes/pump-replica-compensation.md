# Pump: replica amplifier compensation with long-channel sources

## Symptom
The long-channel down source and its full-size replica (pump-mismatch-sizing.md) put about 5 pF of gate on nbias, against about 25 fF before. The replica amplifier drives nbias, and its Miller loop closes through the replica's down source into the replica node. With the old 1 pF Miller cap and 3.2 kOhm zero resistor, a 50 mV vctrl step from 0.60 V at icp 0 overshot by 12.7 % at slow, 13.1 % at tt and 14.3 % at fast, and took 89 ns to settle within 1 mV at slow (schematic, hand runs of a pump-only step deck on an earlier netlist with 160 um up source units and 24 um switches).

## Cause
The second pole of the Miller loop sits near gm/C of the replica's down source, with C the whole of nbias, because nbias is now the large node of the loop. At icp 0 the replica carries 25 uA, so that pole is lowest there, while the amplifier's PMOS half scales with the pump and its NMOS half does not. The crossover, set by the amplifier's gm over the Miller cap, came too close to it.

## Fix
The Miller cap grew to 1.5 pF and the zero resistor to 9.6 kOhm. Hand runs of the same deck over 1.0 to 2.0 pF and 1.6 to 12.8 kOhm at the slow corner set the choice: 1.0 pF and 12.8 kOhm settled fastest at icp 0 but overshot 12.4 % at icp 15, and 2.0 pF settled within 1 mV in 80 ns at both currents without overshoot but slowed icp 15. With 1.5 pF and 9.6 kOhm the replica stays damped at icp 0 and 15 over the window (at most 1.6 % overshoot for steps at 0.30, 0.60 and 0.85 V at slow and fast, on the same earlier netlist).

The pump bench prints the replica's step at every corner: the replica node after vctrl steps from 0.60 to 0.65 V with a 1 ns edge, with the pump idle, settling time to within 1 mV of its final level (2 % of the step) and the overshoot past it in percent of the step. The table gives the figures of the final netlist (schematic, `signoff sim signoff/pewter.toml pump --corner C`).

| Figure | tt | slow | fast |
|---|---|---|---|
| replica_settle_ns_icp0 | 94.3 | 124.8 | 76.8 |
| replica_overshoot_pct_icp0 | 2.3 | 1.4 | 4.0 |
| replica_settle_ns_icp15 | 48.3 | 71.2 | 34.8 |
| replica_overshoot_pct_icp15 | 1.4 | 0.0 | 0.5 |

Settling is slower than the 50 ns of the old replica at icp 0. The replica is not buffered: a follower on nbias would need about 100 uA to move its pole above 30 MHz, and nbias at 0.15 V leaves no room for its gate drive.
