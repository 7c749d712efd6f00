# Loop run started from presets, and what kicked it

## Symptom
The transistor loop run took 2547 s of CPU at tt in CI's `signoff run` (355 ns, of which 90 ns were power-up), against the 15 minutes aimed at. At slow and fast the loop had not settled by the end of its run (152.0 and 83.8 ps over the last ten cycles). A first preset start, which took the slow nodes from an operating point and released the counter once the ring's frequency held for one 2 ns window, cut tt to about 1200 s but left slow on a plateau of -117 to -129 ps up to 230 ns.

## Cause
Every frequency error at the start of the loop costs far more than its phase error. The proportional path corrects a frequency offset at once, but C1 takes the zero's time constant (R C1, 8 kOhm and 40 pF, 320 ns) to take over, and until then the loop holds a phase error of about 140 ps for each 1 % of frequency offset at tt (2.26 GHz/V, 125 uA). The plateaus at slow and fast were this doublet tail.

Three things put a frequency error into the preset runs, found with free-running runs of the loop deck (hold high, tt, band 8, schematic) that saved the bias and ring nodes:

| Cause | What it did | Run |
|---|---|---|
| Bias pins from the start run | ib_div2, ib_div2s and ib_outbuf started 0.24 to 0.36 V above their running level, because the start run's snapshot is taken 1 ns after the supply ramp. The output mirrors' gate-drain capacitance pulled pbias down 4 mV, and pbias (3 pF on 0.2 mS) took 15 to 20 ns to recover. The ring ran 3.267 GHz at 12 ns, peaked there, and fell to 3.196 GHz by 100 ns, so the one-window release test released it at the peak. | 100 ns free-running run from the first preset start |
| Control inputs from the start run | rz2, rz1 and rz0 were still 30 mV from their source levels. As they settled, the charge of the filter's bypass switch gates (300 um pmos) pushed 6 mV onto vctrl through C2, which decayed into C1 over about 20 ns. | 3 ns run with the filter's branch currents measured |
| Divider clock bias from the start run | The clock gates of div2 and div2s (gp, gn) started 0.5 V above their bias pin, and their 150 fF coupling caps discharged through 5.3 kOhm. The ring started 1.9 % slow and took about 15 ns to come up to speed. With the divider nodes from a settled state the ring was within 0.05 % from 6 ns on. | 24 ns trim runs with the sampler, outbuf and divider nodes taken in turn from a settled state |

The idle sampler's floating emitters (ei, eh and et rise by 0.1 to 0.2 V over 24 ns) were also suspected, but taking them from a settled state left the slow rise as it was. Bleed resistors on them changed the ring's settled frequency by 2 % and did not remove the rise either, so the sampler was left as it is.

## Fix
The bench now starts the loop in lock except for its phase. The preset operating point takes each bias pin with the network it has in its block, and the loop run's initial voltages put every control input at its source's level and each divider's clock gates at its bias pin, with the coupling caps at the clock's level. vctrl and C1 start where the ring runs at 3.2 GHz, from one more ring run 30 mV off vmid on the side of the target (VCO bench, band found by the search), with hold low from the start. The counter is released at the end of the first 2 ns window whose frequency moved by under 0.1 %, and the reference's first edge is placed 0.31 ns after the first fb edge, so fb starts about 311 ps early. The run stops once ten reference edges in a row are within 50 ps, 5.2 ns after the last, or at 400 ns. A run that stops early has met the 50 ps of the lock row by its stop rule, so the loop's own figures are settle_ns, phase_offset_ps and the edge errors in edges.txt. A loop that does not settle runs to 400 ns and prints its last ten cycles as they are.

The start run also failed at fast with every supply ramp ("timestep too small" at the ramp's end, on the replica amplifier), until its initial voltages included the inner nodes of C1 and C2 as the old power-up deck's did.

## Results
A run at tt with a 0.34 ns lag, before the lag went to 0.31 ns (`BENCH_RUNS=/tmp/exp/lr3 benches/loop/run tt --band 8`, schematic, two other loop runs on the machine):

| Figure | Value |
|---|---|
| vctrl preset | 0.60417 V (band 8 at 3.19056 GHz at vmid, 2.262 GHz/V) |
| Release | 8.0 ns, 3.19916 GHz, drift 0.034 % over the last window |
| Edge errors from the first | -341, -286, -133, -9, +49, +46, +15, -18, -38, -43, -38, -30, -24 ps |
| phase_error_ps, phase_offset_ps | 48.5, -8.9 |
| settle_ns, window_cycles | 30.0, 10 of 10 |
| Circuit time | 138.2 ns |
| CPU | 834 s: 60.7 s power-up, 28.7 s to the first edge, 727.8 s loop, the rest start and preset runs |

The first overshoot (+49 ps) falls inside the last ten cycles and sets the phase error, so the lag was cut to 0.31 ns, which keeps the start error above 300 ps.

CI's `signoff run` of the committed bench (schematic, every corner) gave the figures below. They equal the hand runs of the same bench digit for digit, except for the CPU times.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band, gain at vmid, vctrl preset | 8, 2.26 GHz/V, 0.604 V | 21, 1.31 GHz/V, 0.558 V | 1, 3.71 GHz/V, 0.623 V |
| Release, frequency there | 8.0 ns, 3.19940 GHz | 6.0 ns, 3.19804 GHz | 10.0 ns, 3.19840 GHz |
| Start error | -311.3 ps | -311.3 ps | -311.2 ps |
| Settling, circuit time | 30 ns, 138.8 ns | 130 ns, 242.2 ns | 40 ns, 149.8 ns |
| phase_error_ps, phase_offset_ps | 42.2, -11.7 | 49.5, -44.3 | 47.4, -5.6 |
| cycles_per_ref | 32.007 | 31.999 | 32.020 |
| CPU of the loop runs, of the ring runs | 720 s, 157 s | 1161 s, 207 s | 980 s, 186 s |

The margins are thin. At tt the last ten cycles hold the first overshoot (+40 ps). At fast, where the gain is highest, the overshoot reaches +88 ps, and the last ten cycles start on its way down at +47 ps. At slow the error swings to -51 ps at 137 ns and settles near -42 ps, creeping by about 1 ps a cycle, so the lock row is met there by 0.5 ps. That is the static offset of DR-24 (fb early, 31 ps at tt in the first loop) with the slow tail of the phase step on top, and it stays open with DR-24.
