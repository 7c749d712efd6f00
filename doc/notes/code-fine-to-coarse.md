# Code assembly: fine to coarse, and the d1 margin

## Design
The code assembly resolves the sampled word from fine to coarse. The ring state picks d1 or its master copy d1m, the position in the d1 period picks d2 or d2m, and the 24-code position in the ck4 period picks q + 1, qn + 1 or q. Each master copy changes half a clock period before its divider bit, so one of the two is always far from its edge. The switch points are constants of the assembly, the same at every corner, and the logic needs no alignment of its own. They are listed below in the assembly's own frame, in codes.

| Step | Frame | Transitions of the copies | Copy used |
|---|---|---|---|
| d1 or d1m | ring state counted from state 1, where the sampled d1 rises | d1 near 0, d1m near 3 | d1 in states 2 to 4, d1m in 5, 0 and 1 |
| d2 or d2m | code of the d1 period from the d1 rise | d2 near 1, d2m near 7 | d2 from 4 to 9, d2m from 10 to 3 |
| count | code of the ck4 period from the d1 rise before the d2 rise | q near 8 to 16, qn 12 later | q + 1 below 6, qn + 1 from 6 to 16, q from 17 |

## Margins
The sweep bench (`benches/sweep/run`, schematic, hand runs) folds the quarter-code walk into one ck4 period and reports, for each copy, the distance from each of its transitions to the nearest switch point where the assembly starts or stops using it. Each transition and each switch point is known only to lie between two neighbouring words, so the figure is a lower bound, up to half a code below the true distance. The table gives the smallest margin of each copy over both reference edges.

| Corner | d1 | d1m | d2 | d2m | q | qn | Run |
|---|---|---|---|---|---|---|---|
| tt | 0.50 | 0.50 | 2.25 | 2.25 | 4.25 | 4.50 | sweep at tt, 961 s of CPU |

The largest decoded step was one code and no step went backwards at tt, on both edges, and the swallow moved every word after it by 12 codes.

## d1 margin
At tt the sampled d1 rises 0.25 codes before ring state 1 starts and falls 0.25 codes after it, and d1m changes from 0.25 before to 0.25 after state 4 starts. Both windows therefore sit on ring-state boundaries, 3 codes apart. A switch point can only lie on a boundary, so in states 1 and 4 either copy is at most 0.75 codes from its own transition, whichever the assembly takes, and no choice of constants reaches one code. The windows sit on boundaries because div2's clock-to-output delay is close to one ring stage, so d1 changes as the next ring phase crosses.

The margin reaches about 1.25 codes if the d1 and d1m windows are moved half a code (26 ps) later against the ring phases, so that they change in the middle of a ring state. That takes a delay in the sampler's d1 and d1m paths, for example d1 through a buffer like d1m's and both buffers slower, and then the whole sweep at every corner again. It has not been made.
