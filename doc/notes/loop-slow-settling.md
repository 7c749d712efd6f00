# Loop at the slow corner does not settle in its run

## Symptom
In CI's `signoff run` the loop at the slow corner found band 21 (3.216 GHz at vmid) and ended its 355 ns run with 152.0 ps over the last ten reference cycles, fb 142.6 ps early on average and still moving, against 12.6 ps in the previous CI run. The count held at 31.993 VCO cycles per reference cycle. The fast corner, run in CI for the first time, behaves alike: band 1, fb 338 ps early at its largest undershoot from a 443 ps start, then creeping from 125 to 62 ps early over 200 ns, 83.8 ps over the last ten cycles (schematic).

## Cause
The loop was released with the ring still off frequency. After a power-up from zero the bias core's pbias settles with a time constant of 15 to 20 ns, and the ring ran about 2 % fast at the release (DR-21). A frequency offset is corrected at once by the proportional path, but C1 takes the zero's time constant (R C1, 320 ns) to take over, and meanwhile the loop holds a phase error of about 140 ps for each 1 % of offset at tt, more where the gain is lower. The tails at slow and fast are this doublet. The free-running runs that found it are in loop-preset-start.md.

## Fix
The loop bench starts in lock but for its phase error, with vctrl and C1 preset where the ring runs at 3.2 GHz (loop-preset-start.md). A phase step still leaves a smaller tail of the opposite sign, about the step times the ratio of the zero to the crossover, which decays over the same 320 ns.
