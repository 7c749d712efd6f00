# Sampled d1 edges miss the ring-state boundary

## Symptom
At every d1 edge the decoded code stepped back by 5 or 6 codes and forward again by 6 or 7, on both reference edges and at every corner (benches/sweep/run at tt, slow and fast, schematic). The wrong positions are listed below, in codes of reference position from the p0 crossing, 5 ps apart.

| Corner | d1 at the pins, before the p1 crossing | Rising-edge words | Falling-edge words |
|---|---|---|---|
| tt | 3.0 ps | d1 rise 2.88 and 14.88 (one position each), d1 fall 9.02 to 9.22 and 20.93 to 21.22 (three and four) | d1 rise 3.89 and 15.89 (one each), d1 fall 9.94 to 10.13 and 21.94 to 22.13 (three and three) |
| fast | 10.0 ps | d1 rise 3.65 to 3.74 and 15.65 to 15.74, d1 fall 9.89 to 9.98 and 21.89 to 21.98 (two each) | d1 rise 4.37 to 4.46 and 16.37 to 16.46, d1 fall 10.61 to 10.80 and 22.61 to 22.70 (two to three) |
| slow | -6.0 ps | d1 rise 7.39 to 7.49 and 19.39 to 19.49 (two each), d1 fall 1.44 to 1.82 and 13.44 to 13.82 (five each) | d1 rise 8.78 to 8.88 and 20.78 to 20.88 (two each), d1 fall 2.74 to 3.22 and 14.74 to 15.22 (six each) |

## Cause
The code assembly takes d1 to change exactly on entry to a ring state (state 1 here). A word in which d1 has changed and the ring state has not, or the reverse, reads exactly like a word 6 codes away, so no decoder can correct it. At the pins div2 puts both d1 edges within 10 ps of the p1 crossing, and the lead moves from 10 ps at fast to -6 ps at slow. The sampler then adds an asymmetry of its own: it reads d1 high about 20 ps longer than the pins show, so the d1 rise is sampled early and the d1 fall late. The ring pairs show the same asymmetry (from sources exactly one code apart, the ring states are read 0.7 to 1.4 codes wide at tt), but there it only moves the code boundaries. The slices do not come from the fast sweep reference: with the reference at 10.005 ns (8 cycles over the tt d1 fall, schematic) the rising-edge words read the same three wrong positions.

## Fix
Not made here, because it needs the sampler or div2 and the code assembly. A second d1 sample half a VCO cycle away from d1 (for example the div2 master output) lets the assembly take whichever copy is far from its edge, as it already does with q and qn. Removing the sampler's read asymmetry would shrink the slices to the 10 ps spread of d1 at the pins over corners, but it cannot remove them.

The second copy was later added as d1m, the div2 master output through a CML buffer, and the assembly now takes d1 or d1m by the ring state (see the notes Sampler: second copies of d1 and d2, and Code assembly: fine to coarse, and the d1 margin). The 6-code steps are gone from the tt sweep, but the d1 margin is still below one code.
