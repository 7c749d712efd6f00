# Idle sampler left its level-shift followers floating

## Symptom
With the monitor idle (sample_en low), the operating point of the VCO bench failed at band 127 at tt, through gmin stepping, source stepping and the transient operating point, and a power-up transient of the ring with its loads stopped with "Timestep too small" on the follower sink XQ9 of the falling-edge d2 latch (XL10). The same decks without the sampler converged.

## Cause
sample_en low pulls nb to ground, which turns off every latch tail and also every follower sink XQ9. The follower XQ8 then carries no current, so the nodes f and fs of all ten CML latches were held by junction leakage alone, and the VBIC model did not converge there.

## Fix
A 200 kOhm rppd from fs to ground (XR5 in sampler_cml) keeps about 7 uA in each follower whether the tails run or not, 70 uA in all from vdd25. With it the VCO bench's operating point converged at bands 0, 64 and 127 (tt, ideal and transistor bias), and the ring power-up run no longer stopped.
