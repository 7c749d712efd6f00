# Sampler: npn13G2 collector-emitter voltage

The change below is not in circuits/sampler.sp yet. With it the sampler bench read two wrong bits where the circuit before it read none (Results), and the cause has not been found, so the sampler keeps its earlier devices and the rows npn_vce and npn_vce_drift stay pending.

## Design
The kit rates npn13G2 for 1.6 V of Vce and npn13G2v for 2.2 V, and the project keeps every npn13G2 at 1.5 V or less. In the sampler the fast devices stay npn13G2: the phase buffers' followers, pair and new cascodes, and each latch's input and regeneration pairs. The latch clock pairs, which switch at the 100 MHz reference rate, are npn13G2v.

| Part | Change | Reason |
|---|---|---|
| Phase buffer pair | Cascodes XQ4 and XQ5 on the pair, bases on cas | The off side of a plain pair saw 1.74 V at tt and 27 C |
| cas | 5 kOhm over 37 kOhm from vdd25, 37 fF to ground | 0.3 V under vdd25, tracks the supply |
| Latch clock pair XQ5, XQ6 | npn13G2v, le = 1 um | A floating ei or eh leaves them at up to 2.1 V |
| Hold clock pull-downs XM25, XM26, XM65, XM35, XM36, XM69 | 0.5/0.26 um instead of 7/0.13 um | hld falls after trk has risen, so the tail no longer starves |
| Latch follower sink resistor XR3 | 13 kOhm instead of 10 kOhm | Sink Vce under 1.3 V at 125 C |
| Buffer follower sink resistors XR4, XR5 | 6.5 kOhm instead of 3.5 kOhm | Same, at 125 C |

The tail and sink currents are unchanged. The cas divider adds about 60 uA on vdd25.

## Symptom
The loop bench gave 1.839 V at tt (xl10.xq6, a latch clock pair), 1.832 V at slow (xl14.xq6) and 1.850 V at fast (xb1.xq1, a phase buffer pair). The drift bench's operating points gave 1.746, 1.758 and 1.738 V on xb1.xq2 at -40 C.

A short transient of the pull bench's deck (tt, band 14, sample_en high, 24 ns, every npn13G2 read at every time step from 4 to 24 ns, schematic, hand run base-tt in /work/runs/sampler/vce) gave 2.070 V on xl7.xq5, 1.744 V on xb1.xq1 and 1.41 V on the buffer follower sinks. The same deck at fast and -40 C (band 3, run base-fast-m40) gave 2.119 V on xl8.xq5.

## Cause
Three causes add up.

The phase buffer pair's emitters sit two Vbe below the ring and its loads hang from vdd25, so the off side sees about 2 Vbe, which grows by some 0.5 V from 125 C to -40 C. A resistor under the loads cannot fix this, because the bias current is PTAT: a drop large enough at -40 C (0.70 V) saturated the on side at fast and 125 C (Vce down to 0.08 V), and the lower outputs then moved the same excess into the latch input pairs (1.44 V at fast and 125 C).

In a latch, whichever device of the clock pair is off leaves its collector node floating one small Vbe under its inputs, near 1.9 V, while the tail emitter sits near 0.4 V.

At the start of each track phase the hold clock fell through its strong nmos trio about 100 ps before the slow pmos trio raised the track clock. With both clock bases low the tail emitter fell to ground while the floating collectors stayed up, which gave the 2.07 V peaks. The saturated tails also pulled the ibias line down by 8 mV, which cut the follower sink currents for the same time and raised the sink Vce to 1.41 V.

## Fix
Cascodes on the buffer pair take their bases from cas, 0.3 V under vdd25. The pair's collectors then sit a Vbe under cas, and the drop from the outputs to the emitters is split between the two devices at every temperature. The outputs keep the level and swing of d1m and d2m, so the latches are unchanged in level.

The clock pairs become npn13G2v. The hold clock pull-down trios are made weak, so that hld falls over about 1 ns and only after trk has risen. The tail then dips to 0.25 V at the changeover instead of to ground. The sink resistors are raised for the 125 C end.

## Results
Hand runs of the same transient deck and of the drift bench's two operating points (band 0 at 0.30 V, band 127 at 0.90 V), each at the corner's models and supplies and at the temperature given, on the schematic, runs fix5-CORNER-TEMP in /work/runs/sampler/vce. The transient is read at every time step from 4 to 24 ns.

Largest Vce in the transient, every npn13G2 and every npn13G2v of the sampler:

| Corner, temperature | npn13G2, transient | npn13G2v, transient | Buffer pair, least to most | Buffer cascodes | npn13G2, operating points |
|---|---|---|---|---|---|
| tt, 27 C | 1.190 V, xl10.xq9 | 1.941 V, xl14.xq6 | 0.54 to 0.77 V | 0.77 to 1.07 V | 1.116 V, xl5.xq9 |
| tt, -40 C | 1.228 V, xl11.xq8 | 1.883 V, xl14.xq6 | 0.59 to 0.79 V | 0.86 to 1.13 V | 1.124 V, xl8.xq8 |
| tt, 125 C | 1.169 V, xl3.xq8 | 2.029 V, xl14.xq6 | 0.45 to 0.74 V | 0.61 to 0.97 V | 1.075 V, xl5.xq9 |
| slow, -40 C | 1.204 V, xl13.xq8 | 1.803 V, xl10.xq6 | 0.61 to 0.80 V | 0.88 to 1.13 V | 1.104 V, xl8.xq8 |
| slow, 125 C | 1.130 V, xl14.xq9 | 1.931 V, xl10.xq6 | 0.47 to 0.74 V | 0.66 to 0.97 V | 1.046 V, xl5.xq9 |
| fast, -40 C | 1.269 V, xl8.xq9 | 1.936 V, xl14.xq6 | 0.57 to 0.79 V | 0.84 to 1.15 V | 1.200 V, xl5.xq9 |
| fast, 125 C | 1.220 V, xl4.xq8 | 2.078 V, xl10.xq6 | 0.44 to 0.75 V | 0.57 to 0.98 V | 1.114 V, xl8.xq8 |

Bands 0 and 127 gave the same operating-point figures to the fourth digit. The transient's band is the loop band of each corner (14 at tt, 31 at slow, 3 at fast) at vmid. The largest npn13G2 figure is 1.269 V, a latch follower sink at fast and -40 C. The buffer pair's Vce never falls below 0.44 V, so it stays out of saturation.

The npn13G2v clock pairs reach 2.078 V at fast and 125 C, 0.12 V under their rating, on the hold side just before the hold clock rises, while eh floats up to 2.42 V. A floating node's level in the model rests on its leakage, so this figure is the least certain of the set.

The latch tails still come near saturation at a clock changeover when cold, down to 0.05 V of Vce at slow and -40 C and 0.13 V at tt and -40 C, against 0.017 V at tt and 27 C before the fix.

`benches/pull/run tt` with BENCH_RUNS=/work/runs/sampler/pull-tt (schematic, commit 7c7a59e) chose band 13 at 3.1785 GHz and gave a pull of 0.0004 % (3.177221 GHz with sample_en low, 3.177209 GHz high), against 0.0086 % in the last hand run before this change. Its drift figures were -226.4 ppm/us at release and -120.0 ppm/us 200 ns later, in 1283.6 s of CPU.

benches/sampler.sp at tt (sampler alone, ideal phase sources, schematic, hand run on commit 7c7a59e, /work/runs/sampler/bench-sampler/fix_7c7a59e.log) gave a phase buffer delay of 20.5 ps, tap steps of 12.39 ps and 12.16 ps, no window misses, and 2 wrong bits of 98 checked: the rising-edge d1m latch at edge 4 and the rising-edge d2 latch at edge 6 read high against a settled low input. The same bench on the circuit before this change (main.log in the same folder) gave a buffer delay of 17.8 ps, tap steps of 12.37 ps and 13.07 ps, no window misses and 0 wrong bits of 95 checked. The two wrong bits therefore come from this change, most likely from the weaker hold clock pull-down or the npn13G2v clock pairs. This has not been found, so the fix is not complete.

## Not run
The loop bench, the sweep bench, the drift bench and the pull bench at slow and fast were not run on this circuit. The sweep bench's margins rest on the phase buffers' delay, which the cascodes may move by a few ps, and that has not been measured.
