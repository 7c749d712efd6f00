# Loop at the slow corner does not settle in its run

## Symptom
In CI's `signoff run` the loop at the slow corner found band 21 (3.216 GHz at vmid) and ended its 355 ns run with 152.0 ps over the last ten reference cycles, fb 142.6 ps early on average and still moving, against 12.6 ps in the previous CI run. The count held at 31.993 VCO cycles per reference cycle. The fast corner, run in CI for the first time, behaves alike: band 1, fb 338 ps early at its largest undershoot from a 443 ps start, then creeping from 125 to 62 ps early over 200 ns, 83.8 ps over the last ten cycles (schematic).

## Cause
Not found yet. The band search now reads the rewritten VCO bench, whose frequencies can differ from the old bench's by up to 1 % at the ends of the corners, so the slow band, and with it the voltage at which vctrl comes to rest, may differ from the previous run. The swap runs (loop-swaps.md) showed at tt that the last-ten figure follows where vctrl comes to rest, and C1 through rz (8 kOhm and 40 pF, 320 ns) settles more slowly than the run lasts after release. The slow tail matches that, and the replica loop's slow step response (ring-fine-step-response.md) may add to it. Neither was confirmed by a run that saves the pump, filter and ring bias nodes.

## Fix
None yet. The lock row stays open at slow and fast, with these figures.
