# The sweep takes four to six times its CPU budget

## Symptom
A sweep took 2224 s of CPU at tt, 2484 s at slow and 2908 s at fast, against about 600 s a corner (benches/sweep/run, schematic, one thread, beside one other sweep). A second set with 34 fF instead of 10 fF on p2 and n2 gave the same figures and took 2820 s at tt, 2637 s at slow and 3656 s at fast, while the machine carried up to about 11 busy jobs on 8 cores.

## Cause
The sweep needs 250 reference cycles, because each cycle yields one word per edge, and a cycle cannot be much shorter than 2.5 ns. Each half period has to cover the sampler's hold stretch (0.6 to 1.0 ns) and some tracking time, and the words settle 1.4 ns after their edge at slow. The deck holds about 350 MOS instances (counter 174, sampler 148, div2s 23, div2 6) and 160 npn13G2, which cost about 4.6 ms a Newton iteration, and the solver needs about 3.6 iterations for each 6.25 ps step. That comes to 3.4 to 4.3 s of CPU per ns at tt and 4.4 to 5.6 s at fast, over a 653 ns run.

## Fix
Not made within the budget. Steps of 10 ps instead of 5 ps would halve the time but no longer be the covering test of DR-1 in the design review. A shorter sampler hold stretch, or words that settle sooner, would allow a shorter reference period. Several samplers under one set of dividers were estimated to cut about 40%, but they would load d1, d2 and the counts with more than their real load.

The signed-off sweep now walks the reference in quarter codes (13 ps) instead, so 96 cycles cover the ck4 period and a 290 ns transient holds the walk and a swallow. It took 902 s of CPU at tt, 873 s at slow and 1075 s at fast beside three to five other jobs (benches/sweep/run, schematic), so fast runs over its 15 minutes. The walk in 5 ps steps remains as `make sweep-full`, run by hand.
