# Code assembly: fine to coarse, and the d1 margin

## Design
The code assembly resolves the sampled word from fine to coarse. The ring state picks d1 or its master copy d1m, the position in the d1 period picks d2 or d2m, and the 24-code position in the ck4 period picks q + 1, qn + 1 or q. Each master copy changes half a clock period before its divider bit, so one of the two is always far from its edge. The switch points are constants of the assembly, the same at every corner, and the logic needs no alignment of its own. They are listed below in the assembly's own frame, in codes.

| Step | Frame | Transitions over the corners | Copy used |
|---|---|---|---|
| d1 or d1m | ring state counted from state 1, where the sampled d1 rises | d1 from -0.25 to 0.5, d1m from 2.25 to 3.5 | d1 in states 1 to 4, d1m in 5 and 0 |
| d2 or d2m | code of the d1 period from the d1 rise | d2 from 0.5 to 1.75, d2m from 6.5 to 7.75 | d2 from 4 to 9, d2m from 10 to 3 |
| count | code of the ck4 period from the d1 rise before the d2 rise | q from 7.25 to 16.5, qn from 19.25 to 28.5 | q + 1 below 6, qn + 1 from 6 to 17, q from 18 |

Each switch point is the ring-state boundary or whole code nearest the middle of the gap between two windows. The windows come from the quarter-code sweeps at tt, slow and fast listed below.

## Margins
The sweep bench (`benches/sweep/run`, schematic, hand runs) folds the quarter-code walk into one ck4 period and reports, for each copy, the distance from each of its transitions to the nearest switch point where the assembly starts or stops using it. Each transition and each switch point is known only to lie between two neighbouring words, so the figure is a lower bound, up to half a code below the true distance. The table gives the smallest margin of each copy over both reference edges.

| Corner | d1 | d1m | d2 | d2m | q | qn | CPU | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 0.50 | 1.25 | 2.25 | 2.25 | 4.25 | 3.50 | 902 s | sweep at tt |
| slow | 0.25 | 1.00 | 2.25 | 2.25 | 1.00 | 1.00 | 873 s | sweep at slow |
| fast | 0.50 | 1.50 | 1.75 | 2.00 | 1.00 | 1.00 | 1075 s | sweep at fast |

At every corner the largest decoded step was one code, no step went backwards, no used bit was read at mid-rail, and the swallow moved every word after it by -12 codes, on both edges. The CPU times were taken beside three to five other jobs on the machine.

## d1 margin
The sampled d1 changes from 0.25 codes before to 0.5 codes after ring state 1 starts, and d1m 3 codes later, both astride a ring-state boundary. A switch point can only lie on such a boundary, so whichever copy the assembly takes next to those boundaries is at most 0.75 codes from its own transition, and the slow corner leaves 0.5 (0.25 as the sweep bounds it). No choice of constants reaches one code. The windows sit on boundaries because div2's clock-to-output delay is close to one ring stage, so d1 changes as the next ring phase crosses.

The margin would reach about 1.25 codes if the d1 and d1m windows moved half a code (26 ps) later against the ring phases, so that they changed in the middle of a ring state. That takes a delay in the sampler's d1 and d1m paths, for example d1 through a buffer like d1m's and both buffers slowed, and the sweep at every corner again. It has not been made.

The walk in 5 ps steps (`make sweep-full`) has not been run on this design.

The sampler now takes the ring phases through its phase buffers, which move the sampled ring about half a code later against d1 and d1m, and d1 is taken in states 1 to 3 instead of 1 to 4 (see the note Sweep: buffered ring phases and the d1 switch point).
