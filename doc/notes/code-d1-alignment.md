# Code assembly: d1 must change at a ring-state boundary

## Symptom
In the first version of the unit test the decoded phase jumped by 6 codes in a thin slice of every d1 half-period whenever the synthesised d1 changed a fraction of a code after the ring edge that clocks it.

## Cause
Three ring bits and d1 give 12 combinations for the 12 codes of a d1 period. If d1 changes inside a ring state instead of at its boundary, that state splits into two slices, and the code of the slice just before the change is also the code of the slice just after the opposite change, 6 codes away. No decoder can tell the two apart, so the error is not a matter of the assembly logic. The count has two copies (q and qn), and d2 is backed by them, because near a d2 change the copies differ in one half and agree in the other. d1 has no such second copy.

## Fix
The assembly takes d1 to change exactly on entry to a ring state set by the d1_state input, and the d2 change to lie within 0 to 3 codes after the position set by d2_position, where the count copies decide the half. The unit test feeds d1 changing on a ring-state boundary, d2 changing 0.4, 1.6 and -0.6 codes off its nominal position, counter delays of 3.5 and 9.6 codes and a 0.5-code skew on q2, and it passes. The DR-1 bench places d1 on the p1 crossing, one stage after p0, as a divider with one stage of delay gives it.

A real div2 will not put its output exactly on a ring crossing, and the sampler's d1 and ring latches see different input slopes, so a slice of a few ps can remain at any corner. Removing it needs a second d1 sample offset by about half a VCO cycle (for example the div2 master output), which changes the sampler's ports and is not done here.

The alignment inputs have since been removed. d1m, the div2 master output, serves as the second d1 sample, and the switch points are constants (see the note Code assembly: fine to coarse, and the d1 margin).
