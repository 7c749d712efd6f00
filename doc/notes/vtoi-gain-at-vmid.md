# Oscillator gain steep at vmid

## Symptom
Band 8 at tt ran at 3.0849, 3.1977 and 3.3079 GHz at vctrl 0.55, 0.60 and 0.65 V, a gain of 2.23 GHz/V at vmid, while its mean slope from 0.30 to 0.90 V was about 1.0 GHz/V. The loop bench's ring runs measured 2.26 GHz/V at tt, 1.31 GHz/V at slow and 3.71 GHz/V at fast at vmid in the loop band (CI's signoff run, schematic). With icp 4 and rz 3 the crossover then lay near 11 MHz at tt, outside the 5 to 8 MHz that the trim must reach.

## Cause
vtoi's pmos pair had its tail from iband, so its steering range grew with the band current, and it was degenerated only lightly so that band 127 still steered fully inside the window (vtoi-steering-range.md). At the low bands where the loop locks, the pair steered fully within about 0.2 V of vmid, and the whole fine range was spent in the middle of the window.

## Fix
The steering and the scaling to the band were split. A pmos pair with a fixed tail (20 uA, set by vdd25 - Vsg across an rppd resistor) and 21 kOhm of degeneration a side turns vctrl into a split ib / (ia + ib) that is nearly linear from 0.30 to 0.90 V at every band, because its range (about 0.45 V either side) no longer depends on the band. A translinear gain cell of four npn13G2 repeats that split on iband: its diodes carry ia and ib, and its pair, whose emitters are the iband pin, passes iband ib / (ia + ib) on the output side. A pmos mirror of 4 : 9 returns that as ifine. The tail and the degeneration are the same rppd, so the steering range follows vdd25 - Vsg and not the sheet resistance. In the DC sweep of vctrl at tt, ifine / iband rose from 0.38 to 1.39 (output 7 : 4) between 0.30 and 0.90 V at bands 0, 8, 21, 64 and 127 alike, within 0.02 of each other.

The output ratio sets the fine range and with it the gain. With 7 : 4 the VCO bench gave 0.97 GHz/V at tt (band 8), 0.75 at slow (band 20) and 1.25 at fast (band 1) as the mean slope over the window, and fine ranges of 7.13, 6.53 and 7.55 % (run v1, schematic, fine range still centred at 0.60 V). The ratio was then raised to 9 : 4 for the temperature drift (drift-band-across-temperature.md), which the gain at fast, the highest, still allows. Table 1 lists the VCO bench with the final ring and vtoi, its fine range centred at vmid.

| Figure | tt | slow | fast |
|---|---|---|---|
| Loop band, frequency at vmid | 17, 3.1905 GHz | 39, 3.2102 GHz | 4, 3.1877 GHz |
| Gain over 0.57 to 0.63 V about vmid (0.54 to 0.60 V at slow, 0.60 to 0.66 V at fast) | 1.220 GHz/V | 0.993 GHz/V | 1.450 GHz/V |
| Gain over 0.30 to 0.33 V | 1.222 GHz/V | 0.987 GHz/V | 1.451 GHz/V |
| Gain over 0.87 to 0.90 V | 1.041 GHz/V | 0.814 GHz/V | 1.301 GHz/V |
| Mean slope, 0.30 to 0.90 V | 1.190 GHz/V | 0.954 GHz/V | 1.429 GHz/V |
| Fine range, worst side of worst band | 8.713 % (band 74) | 7.453 % (band 91) | 8.289 % (band 74) |
| Band step, widest | 2.139 % | 2.027 % | 2.265 % |
| Lowest and highest frequency | 2.053, 7.284 GHz | 1.721, 5.615 GHz | 2.456, 9.451 GHz |
| CPU | 199 s | 291 s | 403 s |

The gain stays inside 0.6 to 1.5 GHz/V across the window at every corner, and the highest, at fast, is 3 % under its limit. The loop bench's own ring runs, at vmid and 30 mV off it, gave 1.213, 0.994 and 1.444 GHz/V, from which it set icp and rz. All figures are from benches/vco/run at each corner on the schematic.
