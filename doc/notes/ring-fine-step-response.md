# Ring answers a vctrl step late

## Symptom
With the reference started 1.9 ns ahead of fb, the transistor loop had not settled 180 ns later: the phase error was still 0.73 ns, falling by about 19 ps a cycle (`benches/loop/run tt --band 8`, 275 ns, schematic). In an open-loop run of the VCO bench's deck at tt with its loads, band 17, a 60 mV step of vctrl at 15 ns reached none of its frequency change in the first 2 ns, 37 % at 3.2 ns, 64 % at 5 ns and 94 % at 10 ns. Integrated over time, the response lagged an ideal step by 4.7 ns, which is -10 degrees at the 6 MHz crossover and -18.5 degrees at 11 MHz.

## Cause
The tuning path had a pole near 50 MHz in vtoi's output mirror. The ac response of the path from vctrl to the stage tail current was -3 dB at 47, 56 and 90 MHz at bands 0, 17 and 127 at tt (vtoi bench), and the fold mirror's gate carried almost all of it. The response is linear: in the runs of the design review (DR-31), steps of -10, +60 and +100 mV had the same shape, so the replica loop does not slew, as this note first assumed.

## Fix
vtoi's output mirror and the ring's tail reference were made faster, as described in vtoi-tuning-bandwidth.md. The path from vctrl to the tail current is now flat to 300 MHz or more at every band and corner.

The ring's frequency still follows the tail current only as fast as the replica loop moves the load gate vg. Until vg moves, a larger tail current gives a larger swing at about the same frequency. Table 1 compares the old and new designs for the same 60 mV step at tt, with the share of the final frequency change measured period by period. The new design's 100 mV step has the same shape, so the response is still linear.

| Time after the step | 0.4 to 1.5 ns | 2.0 ns | 3.2 ns | 5 ns | 10 ns | Lag, integrated | Phase at 6 MHz, at 11 MHz |
|---|---|---|---|---|---|---|---|
| Before, band 17, +60 mV | -1 to +1 % | 7 % | 37 % | 64 % | 94 % | 4.68 ns | -10.1, -18.5 deg |
| After, band 21, +60 mV | -18 to +9 % | 78 % | 79 % | 96 % | 101 % | 1.81 ns | -3.9, -7.2 deg |
| After, band 21, +100 mV | -15 to +7 % | 94 % (2.1 ns) | 79 % | 96 % | 101 % | 1.74 ns | -3.8, -6.9 deg |

The ring now settles within 5 % of its final frequency about 4 ns after the step, and within 1 % after 6 ns. The lag left, about 1.8 ns, comes from the replica loop, whose dominant pole is its 1.35 pF capacitor. The wrong-way dip of up to 18 % for about 1 ns and the overshoot of 24 % at 2.4 ns come from the same loop. The lag is read from periods assigned to the end of each period, which overstates it by about half a period (0.16 ns).

## Runs
Each run is the VCO bench's deck with its loads at tt, built by hand with the corner's header, with vctrl made a 10 ps step at 15 ns through the deck's 1 kOhm. The transient runs to 40 ns at 50 steps a cycle of 4 GHz, and the frequency before the step is the mean of 10 to 15 ns, after it the mean of 35 to 40 ns. All figures are from the schematic.

| Run | Design | Band, step | Frequency before and after |
|---|---|---|---|
| step_old_tt_p60 | before the fix (commit 714b868) | 17, 0.60 to 0.66 V | 3.1946 to 3.2684 GHz |
| step_tt_p60 | after the fix | 21, 0.60 to 0.66 V | 3.1813 to 3.2550 GHz |
| step_tt_p100 | after the fix | 21, 0.60 to 0.70 V | 3.2215 to 3.3435 GHz |

Not run: the closed loop with the start error of 1.9 ns, and steps at the slow and fast corners.
