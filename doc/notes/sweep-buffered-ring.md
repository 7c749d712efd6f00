# Sweep: buffered ring phases and the d1 switch point

## Symptom
With the ring phases fed to their latches through the sampler's phase buffers, the quarter-code sweep at tt (`benches/sweep/run tt`, schematic, hand run in /work/runs/sampler/sweep) kept every step within one code, with none backwards and the swallow at -12 codes on both edges, but the d1 margin fell from 0.50 to 0.00 codes on both edges.

## Cause
The buffers delay the sampled ring by about half a code, and d1 and d1m, which reach their latches without them, move that much earlier in the ring's frame. Counted from the entry to ring state 1, the sampled d1 now changes from -0.63 to -0.12 codes and d1m from 2.62 to 3.13 at tt, and from -0.5 to 0 and 2.75 to 3.25 at slow. The d1 rise then falls 0.25 to 0.5 code after the switch from d1 to d1m at the entry to ring state 0.

## Fix
The assembly takes d1 in ring states 1 to 3 after the d1 rise instead of 1 to 4 (D1_UNTIL 4), and d1m in the other three, which puts the switch point midway between the windows again. The unit test's nominal dividers follow the new alignment. The same sweep runs, decoded again with the new constant, give the margins below in codes, each a lower bound from the quarter-code walk.

| Corner | d1 | d1m | d2 | d2m | q | qn | Smallest | Before the buffers | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.75 | 1.00 | 1.75 | 2.00 | 3.75 | 3.25 | 0.75 | 0.50 | 1374 s |
| slow | 0.50 | 0.75 | 2.25 | 2.50 | 1.75 | 1.50 | 0.50 | 0.25 | 1225 s |
| fast | 0.75 | 1.25 | 1.50 | 1.50 | 0.50 | 0.50 | 0.50 | 0.50 | 2270 s |

Every step stayed within one code, none went backwards, and no word was garbled or had a used bit at mid-rail, at all three corners. The swallow moved all 12 words after it by -12 codes at tt and slow, and 11 of 12 at fast, where the most common step on both edges was -12. The fast run was decoded with the new constant from the start. At fast the count copies on the falling edge now set the margin (1.00 before the buffers), because the count frame moves with the ring as d1 does. The CPU times were taken beside three to six other jobs.
