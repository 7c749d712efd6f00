# Pump: lock offset from the large source nodes

## Symptom
The first netlist with long-channel sources (pump-mismatch-sizing.md), with 4 x 160 um up source units, 24 um switches and the old dump buffer, moved the offset deck's lock point from +3.7 ps to +44.0 ps at tt, with -5.4 fC of net charge a cycle at aligned edges (schematic, `signoff sim signoff/pewter.toml offset --corner tt`).

## Cause
A short deck of the pfd and pump into an ideal 0.6 V vctrl, with aligned 60 ps edges through 50 Ohm, gives the net charge a cycle at tt (schematic, hand runs). The old netlist gave -0.4 fC there and the first long-channel one -6.0 fC. The table shows what moved it.

| Change to the first long-channel netlist | Net charge at 0.6 V |
|---|---|
| none | -6.0 fC |
| folded dump buffer, dump within 1.1 mV of vctrl | -4.3 fC |
| as above, 100 pF on nbias and on pbias | -4.7 fC |
| as above, 0.3 pF more on down_node | -6.0 fC |
| as above, 0.3 pF more on up_node | -6.2 fC |
| as above, up source in 80 um units | -3.2 fC |
| as above, 48 um switches | -1.4 fC |

The charge follows the capacitance of either source node, not the bias nodes. The switches take about 0.3 kOhm at this drive, so a node of about 0.7 pF settles in about 0.2 ns, against the 0.46 ns reset pulse in which both outputs conduct. The charge that a node stores while its switch pair changes over is then split between vctrl and dump. That mechanism is inferred from the table, not measured directly.

The old dump buffer had its PMOS input at dump wired as a diode, so dump sat where the buffer's output resistance and the idle sources' current put it: 8.7 mV above vctrl at 0.3 V and 12.4 mV below it at 0.9 V at tt. Each mV between dump and vctrl moves about 0.5 fC a cycle with the long sources. In the first folded version the mirrors that meet at dump were 0.5 and 1 um long, and the one whose drain swings with dump copied 30 % high at 0.9 V.

## Fix
The steering switches and the replica's switches are twice as wide (48 um), and the up source is no wider than its headroom needs (4 x 80 um, 0.6 um). The dump buffer is a folded copy of the replica amplifier with its output fed back to its inverting input, and its mirrors are 2 um (PMOS) and 4 um (NMOS) long. The pfd's drivers now drive twice the gate load. The pfd was not changed, and its skews in the offset deck moved as the table shows.

| Figure, tt | Before | 48 um switches |
|---|---|---|
| on_skew_ps, dn output switch gate on after up's | 19.7 | 27.2 |
| off_skew_ps, dn output switch gate off after up's | 15.2 | 4.1 |

## Results
The offset deck runs with gear integration. With trap the time step collapsed at a switch edge in one of the three runs for seed 8, and 1 TOhm shunts on every node moved the failure to seed 7. Seed 7 reads 22.53 ps with gear and 22.54 ps with trap.

The offset deck gives the lock point below (schematic, `signoff sim signoff/pewter.toml offset --corner C --samples 0`).

| Figure | tt | slow | fast |
|---|---|---|---|
| lock_offset_ps | +4.95 | +3.93 | +3.98 |
| aligned_charge_fc | -0.96 | +3.36 | -4.23 |
| pump_ua, charge slope | 138.5 | 134.6 | 160.4 |
| on_skew_ps | 27.2 | 51.2 | 12.4 |
| off_skew_ps | 4.1 | 5.4 | 3.2 |

With the kit's mismatch models at tt, seeds 1 to 12 (hand runs of the offset deck with the MOS, resistor, capacitor and HBT mismatch libraries and `.option seed=N`, as signoff writes them) give the lock offsets below.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lock_offset_ps | +1.4 | +6.0 | +3.9 | +25.8 | see below | -9.0 | +22.5 | +8.4 | -3.4 | +8.1 | +12.0 | +12.3 |
| off_skew_ps | 10.3 | -1.6 | -1.5 | 0.9 | | 5.9 | 15.2 | 9.2 | 3.2 | -1.0 | 17.6 | 28.6 |

Over the eleven seeds that ran as meant, the mean is +8.0 ps, the sigma 10.2 ps and the worst +25.8 ps (seed 4), against -72.1, -86.5 and -4.0 ps for seeds 1 to 3 before. Seed 4 misses the 25 ps of the offset_seeds row. Its switch skews are near the nominal ones, and its net charge at aligned edges is -4.2 fC against -1.0 fC without mismatch, so the pump or its dump buffer sets it. That was not traced further. The off skews of seeds 7, 11 and 12 show that the pfd's own mismatch adds to the spread.

Seed 5 read -322.8 ps. Its up flip-flop reached its third rising edge at 32.3 ns against 22.3 ns for the dn flip-flop, and the net charge was +66 to +85 fC over the measured cycles at all three offsets. The pfd starts in a state that the deck's two settling cycles do not clear. A hold pulse at the start of each run would clear it, and that is not in the deck yet.

The pump bench, whose ref and fb have equal 40 ps edges, puts its own lock point at +14.5 and +14.8 ps at tt (icp 4 and 15), +24.8 and +21.5 ps at slow and +4.7 and +9.4 ps at fast. Its reference spur, with the ring's gain at each corner, is -51.1 dBc at tt, -48.8 dBc at slow and -53.6 dBc at fast.
