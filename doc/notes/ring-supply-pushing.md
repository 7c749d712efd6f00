# Ring supply pushing

The change below is not in the circuits yet. It met the supply_pushing row in the VCO bench at every corner, but with it the closed loop's power-up at the fast corner stopped in the solver at every supply ramp (1, 1.7 and 2.3 ns; time step too small at the ring's xqa1, hand run of `benches/loop/run fast` on fe43272), so the bias block, the ring and vtoi keep their earlier devices and the row stays pending.

## Symptom
The loop band at vmid moved with vdd25 by 0.188, 0.167 and 0.218 of the oscillator gain at tt, slow and fast (VCO bench, schematic), against at most 0.1. The note on the ring tails near breakdown gives the first split of the cause.

## Cause
The ring's frequency follows the ratio of its stage tail current to the drop reference. The drop reference is a copy of ibias through xrtop plus a Vbe share, so it follows ibias at about 0.82 of its change. Every mirror between the bias core and the stage tails whose output drain sat near vss while its source sat on vdd25 added its own supply dependence to the tail current, and none of it reached the drop. Table 1 gives the change of each current from 2.375 to 2.625 V at tt, band 21 and vmid, from DC sweeps of the ring, vtoi and bias without the ring's loads (hand runs of /work/runs/push/dcdeck.sh, schematic, runs b-tt before and final-tt after). At slow, band 31, the tail over the drop rises 0.48 %, and at fast, band 21, 0.62 % (runs final-slow and final-fast).

| Current | Before | After |
|---|---|---|
| ibias into the ring (bias output 0) | +1.67 % | +0.13 % |
| DAC sum, xpsum | +1.80 % | +0.27 % |
| DAC output into the tail reference, xptail | +2.03 % | +0.28 % |
| iband, xqbo | +2.51 % | +0.74 % |
| ifine, vtoi's xmfine | +4.27 % | +1.36 % |
| Tail reference xqts | +2.54 % | +0.52 % |
| Stage 0 tail | +2.81 % | +0.80 % |
| Drop, vdd25 - vref | +1.40 % | +0.28 % |
| Tail over drop | +1.40 % | +0.51 % |

The bias core is a beta multiplier whose xn2 drain (pbias) and xp2 drain-source voltage both followed vdd25, and its output mirrors had their drains at the pins. The DAC's xptail and xpband and vtoi's xmfine had their drains a Vbe above vss, at ifine and bandr, with 0.9 and 0.45 um channels. What remains after the fix is the Early effect of npn13G2v devices whose collectors follow vdd25: the DAC units on dlow, xqbo on the gain cell's emitters and the stage tails xqt. The drop's own copy xqsw has its collector on vref and offsets part of the first.

## Fix
| Block | Change |
|---|---|
| bias | xn2 and xp2 cascoded (xn2c, xp2c); gates from two 25 uA branches, one Vgs plus 0.35 V above vss and one Vsg plus 0.45 V below vdd25, each drop a 25 uA copy in rppd so that it tracks the core current |
| bias | every output mirror cascoded (xoc0 to xoc5) from the same pmos gate |
| bias | xrs from 41 to 38.4 um to restore 25 uA per branch, which fell 12 % when xn2 and xp2 left their high drain voltages |
| bias | xs_sense from 8 to 12 um, and xs_kickc pulls the pmos cascode gate down with xs_kick |
| ring | xptail and xpband cascoded (xctail, xcband), gate dcas from a 5 uA copy of ibias through a pmos diode and 71 kOhm, 1.25 V below vdd25 at tt |
| vtoi | xmfine cascoded (xmfinec), its gate on a tap of xrref 0.16 V below gref; xmfine and xmfinec at 20 units instead of 18 to keep ifine at its old level |

The DAC diode xpsum is left uncascoded: a cascode in its path would put the DAC sum node, whose 1.5 pF sets the band settling, behind a further resistor. Its drain-source voltage is its own Vsg, so it needs no cascode.

With xs_sense at 8 um and the cascoded core, the start node sat at 0.47 V at the fast corner and 2.625 V, near the threshold of xs_kick, because the pull-up xs_load grows with vdd25. At 12 um it sits at 0.092 V there (run bf-fast).

The cascode bodies are at vdd25. The VCO bench's deck with its loads, at tt, band 21, vmid and 2.625 V, found no operating point from scratch through gmin and source stepping with the ring's cascodes in their own wells, found one in 9 s with their bodies at vdd25, and found none again once vtoi's cascode was added. The circuits before the fix found one from scratch there. The operating point at that supply is therefore fragile: in the tt run of table 3 the point at 2.625 V failed from scratch and passed from the bench's seed nodesets, while at slow and fast it passed from scratch. Other benches that start the ring at 2.625 V may meet the same failure; none was run.

## Figures
Table 2 lists bias output 0 over vdd25 (bias block alone into diode loads, /work/runs/push/biasonly.sh, hand runs, schematic).

| Corner | ibias at 2.375, 2.5, 2.625 V, before | after | Change, before | after | vmid at 2.5 V, after |
|---|---|---|---|---|---|
| tt, 27 C | 50.61, 51.04, 51.45 uA | 50.02, 50.05, 50.08 uA | +1.67 % | +0.13 % | 0.6008 V |
| slow, 125 C | 56.21, 56.62, 57.01 uA | 57.27, 57.31, 57.34 uA | +1.41 % | +0.12 % | 0.5674 V |
| fast, -40 C | 50.77, 51.25, 51.72 uA | 49.11, 49.14, 49.18 uA | +1.86 % | +0.14 % | 0.6335 V |
| slow, -40 C | not run | 37.09, 37.12, 37.15 uA | not run | +0.17 % | 0.5687 V |

The six outputs share one gate pair, and the pump's output moved by the same fraction as the ring's in every run. At 2.5 V the outputs sit 1.9 % lower than before at tt, 1.2 % higher at slow and 4.1 % lower at fast, so every block's bias current moved by that much; vmid did not move (runs bb0 before, bf after). At slow, -40 C and 2.375 V, xp2 and the output mirrors keep 0.32 V of Vsd, xn2 0.26 V of Vds, xptail and xpband 0.34 V at band 0 and 0.30 V but only 0.25 V at band 127 and 0.90 V, near the edge of saturation, and xmfine 0.39 and 0.25 V at the same points. The stage tails keep 1.36 and 1.16 V of Vce, and the largest DC Vce of the ring's npn13G2 devices (stage pairs, amplifier pair, xqvf) is 0.91 V (xqvf, band 127), from the operating points of run hr-slowcold. Whether the DAC's top bands lose current at -40 C through the edge of saturation was not run. The added npn, xqcas, is an npn13G2v at 1.03 V.

A power-up of the bias block alone, with both supplies ramped from zero in 1 ns into diode loads, gives ibias at 5, 10, 20, 50 and 100 ns in table 4 (runs su3 after and su30 before). The core starts in every case, but later than before at tt and slow, and it overshoots further before it settles.

| Corner | Before | After |
|---|---|---|
| tt | 79, 196, 98, 58, 51 uA | -4, 326, 130, 60, 50 uA |
| slow | -1, 187, 105, 65, 57 uA | -1, 36, 142, 73, 59 uA |
| fast | 501, 184, 91, 56, 52 uA | 134, 286, 114, 55, 49 uA |
| slow, -40 C | not run | -4, 331, 109, 45, 37 uA |

Table 3 lists the VCO bench at each corner (`signoff sim signoff/pewter.toml vco --corner C`, schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| Supply pushing over the gain at vmid (at most 0.1) | 0.0694 | 0.061 | 0.0906 |
| Supply pushing | 0.0916 GHz/V | 0.064 GHz/V | 0.1409 GHz/V |
| Loop band at vmid, vdd25 at 2.375 and 2.625 V | 16, 3.2059, 3.2288 GHz | 31, 3.1907, 3.2067 GHz | 5, 3.1474, 3.1826 GHz |
| Lowest band at 0.30 V (at most 3.0 GHz) | 2.058 GHz | 1.8067 GHz | 2.3589 GHz |
| Highest band at 0.90 V (at least 3.4 GHz) | 7.1586 GHz | 5.6329 GHz | 9.1098 GHz |
| Fine range, worst side of worst band (at least 6 %) | 8.816 % (band 127) | 7.252 % (band 127) | 8.687 % (band 76) |
| Band step, widest (at most 3 %) | 2.207 % | 2.087 % | 2.352 % |
| Gain at vmid, at the 0.30 V end, at the 0.90 V end | 1.3206, 1.3441, 1.1234 GHz/V | 1.0495, 1.0829, 0.8324 GHz/V | 1.5559, 1.5406, 1.3929 GHz/V |
| Swing | 0.1795 to 0.2198 V | 0.2185 to 0.2811 V | 0.1605 to 0.1836 V |
| CPU | 828 s | 1003 s | 1014 s |

All three runs are of the commit that adds this note's circuits. A tt run minutes earlier, on circuits that differed only in device names, the junction areas of xs_sense and xpcas and 17 fF of wire estimates on the new DC bias nodes, gave the same figures to the digits shown. The fast figure meets its row but not the margin aimed for: its loop band, 5, lies at the low end of the range where the ring's frequency rises faster than its tail current, and the loop band there still moves 1.12 % between the supply ends while the tail over the drop moves 0.62 %. What is left is mostly the Early effect of the stage tails, the DAC units and xqbo, which no cascode here reaches.

The gain at the fast corner's 0.30 V end rose from 1.507 to 1.541 GHz/V, because xmfine went to 20 units; 19 units would have kept it nearer 1.5 GHz/V at some cost to the slow fine range. That was not run.

## Not run
The loop, pull, drift, pump, power and mismatch benches were not run on these circuits. The pump's reference current comes from the bias block, so its current moves by the output shifts of table 2. The DAC's cascodes add no node to the DAC sum, but the band settling was not measured again. The power-up was run on the bias block alone, not on the whole loop. The added cascode branches draw 50 uA more from vdd25 in the bias block and 5 uA in the ring.
