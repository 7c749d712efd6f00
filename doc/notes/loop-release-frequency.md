# Loop released off frequency after the sampler and tuning repairs

## Symptom
With the buffered sampler, the npn13G2v ring tails and the faster vtoi mirror, the tt loop overshot its 311 ps start to +120.8 ps and stopped on a slow tail at +43.8 ps mean over its last ten edges, against the 25 ps of the phase_offset row (`benches/loop/run tt`, 238.9 ns, 1675 s of CPU, schematic). vctrl was still moving at the stop, from 0.5877 V at 170 ns to 0.5884 V at 230 ns, 4.3 mV above its preset.

## Cause
The ring in the whole loop ran 0.09 to 0.25 % below the frequency that the ring runs of the VCO deck give at the same vctrl: 3.19709 GHz at release at tt, 3.19712 GHz at slow and 3.19216 GHz at fast, against 3.2 GHz. Before the repairs the ring also crept up at about 1200 ppm/us after release, which took up most of a similar error. With the creep removed, the loop has to move C1 by the whole error, and at a damping of 1.75 its slow pole (about 300 ns) carries that error through the run. The old pump gave the same picture at tt (+71.7 ps six edges after the start, run with the old pump in place of the resized one), so the pump is not the cause.

## Fix
The loop bench now makes a probe run of the same deck up to the release, reads the ring's frequency there, and moves the vctrl preset by the difference over the measured gain before the real run. The probe costs one start to the release, about 80 s of CPU.

## Results
Hand runs of `benches/loop/run C --band B` with the probe, the repaired ring, vtoi and sampler and the old pump (schematic):

| Corner, band | Probe frequency | vctrl preset, first and moved | Edge errors from the start, ps |
|---|---|---|---|
| tt, 14 | 3.19572 GHz | 0.58308, 0.58636 V | -311, -287, -189, -89, -12, +36, +58, +62, +56, +47, +39, +33, +29, +27, +26, +25, +25 |
| slow, 31 | 3.19713 GHz | 0.55821, 0.56097 V | -311, -329, -227, -105, -5, +55, +77, +70, +50, +27, +10, 0, -3, -1, +3, +7, +9, +9 |
| fast, 3 | 3.19214 GHz | 0.61362, 0.61863 V | -311, -268, -187, -109, -48, -6, +19, +31, +35, +34, +31, +29 |

Each run released within 0.002 % of 3.2 GHz. The slow run stopped with 49.6 ps, an offset of +10.9 ps and 32.014 cycles a reference, after 1449 s of CPU. The tt run levels off near +25 ps, so the phase_offset row (met at +19.8 ps before the repairs) would read about +30 ps, and the overshoot is still 20 % of the start against about 6 % for a linear loop at this damping. The same runs with the resized pump overshot further (+97 ps at tt, +118 ps at slow). The overshoot is traced in loop-pump-late-charge.md: the filter's switch capacitance and the reference sampling take phase margin from the linear loop, and the long-channel pump adds charge that arrives late.

With the long-channel pump, which is the design's, the same runs gave the figures below (hand runs, schematic). The phase_offset row misses at tt and fast and is on the pending list.

| Corner, band | Probe frequency | vctrl preset, first and moved | Edge errors from the start, ps | Stop: lock, offset, count |
|---|---|---|---|---|
| tt, 14 | 3.19574 GHz | 0.58308, 0.58634 V | -311, -297, -214, -115, -23, +46, +84, +97, +92, +79, +62, +48, +37, +30, +27, +27, +29, +30, +32, +32, +32 | 47.96 ps, +32.80 ps, 32.0053 |
| slow, 31 | 3.19712 GHz | 0.55821, 0.56098 V | -311, -328, -249, -145, -41, +43, +96, +117, +112, +92, +66, +41, +22, +10, +5, +7, +11, +17, +22, +26, +27 | 41.26 ps, +19.20 ps, 32.0042 |
| fast, 3 | 3.19216 GHz | 0.61362, 0.61862 V | -311, -275, -199, -111, -30, +25, +55, +63, +59, +48, +37, +28, +22, +19, +19, +19, +20, +20, +21 | 48.66 ps, +25.67 ps, 32.0097 |

