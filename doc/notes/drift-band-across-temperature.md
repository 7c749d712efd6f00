# Band lost as the die temperature moves

## 1. Symptom
The band search runs at vmid at the temperature the part starts at, and after that the loop holds 3.2 GHz with vctrl alone. At the typical process and supplies the band nearest 3.2 GHz at vmid is band 10 at -40 C, band 8 at 27 C and band 2 at 125 C. Band 10, found cold, runs at 3.249 GHz at 125 C with vctrl at 0.30 V, which is 1.5% above 3.2 GHz. Band 2, found hot, reaches only 3.080 GHz at -40 C with vctrl at 0.90 V, which is 3.8% short, and it already misses 3.2 GHz at 27 C (3.188 GHz at 0.90 V). A loop locked in either band therefore drives vctrl into the end of its window as the die temperature moves, and loses lock. It then stays unlocked, because the sequencer has no step from run back to the band search. The loss of lock is inferred from these open-loop points, since no closed-loop run has been made across temperature.

A band found at 27 C holds at tt. Band 8 keeps 3.2 GHz inside its fine range with a margin of 7.2% at -40 C and 1.0% at 125 C, where vctrl sits near 0.34 V (interpolated between 0.30 and 0.60 V).

At the fast process and supplies the lowest band is too fast when hot. Band 0 runs at 3.038 GHz at 27 C and at 3.614 GHz at 125 C with vctrl at 0.30 V, and no band reaches 3.2 GHz at 125 C. At 27 C the search already ends at band 0 with 3.408 GHz at vmid, 6.5% high, which is beyond the 4% that sets band_failed. A part that locks in band 0 at 27 C loses lock on the way up, near 55 C by linear interpolation between the two temperatures. At the slow process and supplies the band barely moves and both extremes hold with 6% margin.

## 2. Cause
The stage tails are a multiple of iout0, the beta-multiplier current set by rppd, which rises with temperature. In band 8 at vmid (tt) the tail current is 243 uA at -40 C, 277 uA at 27 C and 356 uA at 125 C, 47% more from end to end. The swing on p0 rises with it (0.162, 0.174 and 0.201 V) and the npn13G2 stages slow down when hot, so the frequency rises by 11.6% only (3.089, 3.198 and 3.447 GHz). That is still more than half of the fine range, which spans about 10% either side of the vmid frequency. A band chosen at vmid at one end of the temperature range is therefore left with too little range at the other end. At the fast process the drift of band 0 at vmid is 25% (3.156 GHz at -40 C, 3.936 GHz at 125 C).

## 3. Figures
All figures are from the schematic, with the ring as first committed (capacitor balance load). Each frequency is a transient point of the VCO bench, and ngspice reported the stated temperature for every analysis. Table 1 lists the band search and the cross check at each corner, where the margin is the distance of 3.2 GHz inside [f(0.30 V), f(0.90 V)] in percent of 3.2 GHz, negative when 3.2 GHz lies outside.

| Corner (process, supplies) | vmid | Band at -40 C (f at vmid) | Band at 125 C (f at vmid) | Cold band at 125 C, 0.30 to 0.90 V | Hot band at -40 C, 0.30 to 0.90 V | margin_pct | CPU |
|---|---|---|---|---|---|---|---|
| tt, 2.5 and 1.2 V | 0.60 V | 10 (3.197 GHz) | 2 (3.178 GHz) | 3.249 to 3.805 GHz (-1.53%) | 2.401 to 3.080 GHz (-3.75%) | -3.75 | 444 s |
| slow, 2.375 and 1.14 V | 0.57 V | 22 (3.183 GHz) | 20 (3.186 GHz) | 3.002 to 3.492 GHz (+6.18%) | 2.789 to 3.394 GHz (+6.07%) | +6.07 | 395 s |
| fast, 2.625 and 1.26 V | 0.63 V | 1 (3.230 GHz) | 0 (3.936 GHz) | 3.667 to 4.304 GHz (-14.6%) | 2.751 to 3.566 GHz (+11.4%) | -14.6 | 349 s |

Table 2 lists the frequencies of three bands at the typical process and supplies for each temperature, in GHz at vctrl 0.30, 0.60 and 0.90 V.

| Band | -40 C | 27 C | 125 C |
|---|---|---|---|
| 2 (found at 125 C) | 2.401, 2.748, 3.080 | 2.577, 2.890, 3.188 | 2.909, 3.178, 3.435 |
| 8 (found at 27 C) | 2.732, 3.089, 3.430 | 2.875, 3.198, 3.505 | 3.167, 3.447, 3.715 |
| 10 (found at -40 C) | 2.836, 3.197, 3.541 | 2.969, 3.295, 3.606 | 3.249, 3.533, 3.805 |

## 4. Fix
Two directions were tried on the drift bench, each with the linear vtoi of vtoi-gain-at-vmid.md. Table 3 lists their margins, where each figure is margin_pct of benches/drift/run on the schematic.

| Design | slow | fast | tt |
|---|---|---|---|
| B: a Vbe/rppd share of 20 % in the DAC reference (reference +29 % from -40 to 125 C instead of +46 %), vtoi output 2 : 1 | +1.863 % (bands 29, 36) | -4.547 % (bands 6, 0) | +6.748 % (bands 16, 15) |
| A: drop reference from a copy of the DAC reference through rppd, vtoi output 2 : 1 | -1.489 % (bands 29, 40) | +8.280 % (bands 3, 2) | not run |
| A with a Vbe/rppd share of 6.5 % in the drop reference | -0.740 % (bands 29, 40) | +5.587 % (bands 3, 1) | not run |
| A with a Vbe/rppd share of 18 % in the drop reference, vtoi output 9 : 4 (kept) | +2.709 % (bands 31, 39) | +2.662 % (bands 4, 0) | +7.978 % (bands 16, 17) |

Direction B cannot hold both extremes. With the DAC reference flattened, the frequency still falls with temperature at slow (the band found cold is 7 bands below the band found hot) and rises at fast (6 bands the other way), so no share serves both. A wider fine range would be needed, and at fast the gain at the loop band is already 1.3 to 1.4 GHz/V against 1.5.

Direction A is kept. The ring's drop reference is a copy of the DAC reference (xqsw) through xrtop, so the ratio of tail current to swing no longer follows the bias current. That alone leaves the frequency nearly flat at fast (+1.6 % for band 3 at vmid) but falling by about 9 % at slow, where the npn stages slow down more when hot. A Vbe/rppd share of the drop, which falls with temperature, lets the tail-to-swing ratio rise when hot and splits the difference. With an 18 % share and the vtoi output raised from 2 : 1 to 9 : 4 (fine range about 10 % either side), every corner holds with at least 2.66 % to spare. The DAC reference took 61 units instead of 46 to keep the band centres, and band 0 at fast and 125 C runs at 3.219 GHz at vmid and 2.868 GHz at 0.30 V, under the 3.0 GHz that the band range needs there.

The drift bench also measures the gain over 60 mV about the lock voltage found at the other extreme, against the gain over 60 mV about vmid. With the kept design the ratio is 0.992 at tt, 0.891 at slow and 0.921 at fast, against at least 0.5.

The sequencer must still return to the band search after a loss of lock in run.

## 5. Runs
The runs that made these figures are listed below. The hand runs called benches/vco/run at the tt, slow and fast process and supplies with a header copy whose .temp was replaced.

| Run | Corner | What it gives | CPU |
|---|---|---|---|
| benches/drift/run tt | tt process and supplies, -40 and 125 C | table 1, tt row | 444 s |
| benches/drift/run slow | slow process and supplies, -40 and 125 C | table 1, slow row | 395 s |
| benches/drift/run fast | fast process and supplies, -40 and 125 C | table 1, fast row | 349 s |
| benches/vco/run, bands 2, 8 and 10 at 0.30, 0.60 and 0.90 V | tt process and supplies, -40, 27 and 125 C | table 2, tail current and swing | 981 s |
| benches/vco/run, bands 0, 9 and 30, then 10 and 11 (cold) and 2 and 3 (hot) at 0.60 V | tt process and supplies, -40 and 125 C | the search of the tt row by hand, same frequencies | 310 s |
| benches/vco/run, bands 6 to 9 at 0.60 V | tt process and supplies, 27 C | band 8 at 27 C | 121 s |
| benches/vco/run, band 0 at 0.30, 0.63 and 0.90 V, and at 0.30 and 0.90 V | fast process and supplies, 27 C and 125 C | band 0 when hot | 202 s |
| benches/vco/run, bands 21 and 22 at 0.57 V | slow process and supplies, 27 C | band 22 at 27 C (3.180 GHz) | 59 s |

Table 4 lists the drift bench runs of the fix, all on the schematic.

| Run | Corner | What it gives | CPU |
|---|---|---|---|
| benches/drift/run, direction B | tt, slow, fast | table 3, first row | 271, 339, 247 s |
| benches/drift/run, direction A | slow, fast | table 3, second row | 521, 417 s |
| benches/drift/run, A with 6.5 % share | slow, fast | table 3, third row | 477, 422 s |
| benches/drift/run, A with 18 % share (kept) | tt, slow, fast | table 3, last row, and the gain ratios | 640, 614, 518 s |
| benches/vco/run, band 0 at 0.30 and 0.63 V, header at 125 C | fast process and supplies, 125 C | band 0 when hot, kept design | 46 s |

Not run: the supply extremes at each process, the slow process when cold with the fast supplies and the reverse, mismatch, and a closed-loop run that warms the die while locked.
