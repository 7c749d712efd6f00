# Ring runs took more time steps than they needed

## Symptom
The band search that the loop, pull, pump and power benches share took 4 ring runs at tt, 6 at slow and 5 at fast, 220 to 550 s of CPU a bench and corner. The drift bench took 22 ring points a corner, about 2000 s. Each ring run took its maximum step from 18 GHz per mA of tail current, which gave 75 steps a cycle at tt, 64 at -40 C and 95 to 100 at 125 C against the 50 that frequency needs (the last CI run, schematic).

## Cause
A point run on its own has no frequency estimate but the bound of 18 GHz per mA, which the buffered sampler needs at band 19 at fast. The search also started every corner at band 12 and ran both neighbours of the nearest band, although the frequency rises with the band, so only the neighbour on the far side of 3.2 GHz can be nearer.

## Fix
After its first run, a ring run takes its step from a transient already run at the same corner and temperature (the VCO bench's --near). That frequency is scaled by the tail current to the power 1.3 above it and 0.5 below it, with 4 % on top. The exponent of f(I) lies between 0.7 and 1.2, so the bound holds, and the runs take 52 to 56 steps a cycle. A point that still comes out under 48.5 steps is run again from the seed at 18 GHz per mA.

The search starts at the band where the corner last found 3.2 GHz (13 at tt, 30 at slow, 3 at fast) and stops once the nearest band has its neighbour on the far side of 3.2 GHz run. It now takes 2 ring runs a corner, and the gain 1 or 2 more.

Trap reads a ring low by about (pi / N)^2 / 3 at N steps a cycle, 0.12 % at 52 and 0.04 % at 95. Band 14 at vmid, tt, read 3.22210 GHz at 75 steps and 3.21998 GHz at 52, and the VCO bench's own transient of the same point reads 3.21994 GHz at 51.5. The first try of the new search took the gain from the first run at 64 steps and a second point at 52 steps. At fast the gain came out 1.6083 GHz/V against 1.5673 before, 2.6 % high from the 0.04 % between the two points. Both points of the gain now run at the guided step, which at fast costs one more run (vmid again beside the second point).

| Corner | Band before, after | Ring runs before, after | Ring CPU before, after (s) | Gain before, after (GHz/V) | First preset before, after (V) |
|--------|--------------------|-------------------------|----------------------------|----------------------------|--------------------------------|
| tt     | 14, 14             | 4, 3                    | 277, 168                   | 1.30600, 1.30067           | 0.58308, 0.58464               |
| slow   | 31, 31             | 6, 3                    | 553, 206                   | 1.03833, 1.03633           | 0.55821, 0.56087               |
| fast   | 3, 3               | 5, 4                    | 508, 280                   | 1.56733, 1.56667           | 0.61362, 0.61441               |

Before is the loop bench of the last CI run, after is ring_search and ring_gain run by hand on the same circuits. The gains agree within the 1 to 2 % that the 0.02 % settling spread of each point gives a 30 mV step. The loop bench moves the first preset by the probe run's frequency error over the gain, so the shift of 1 to 3 mV is taken out before the loop run. At tt the loop bench (`benches/loop/run tt`) then preset 0.58635 V against 0.58634 V in CI.

| Loop figure at tt  | CI run   | Hand run |
|--------------------|----------|----------|
| phase_error_ps     | 47.963   | 47.894   |
| phase_offset_ps    | 32.805   | 32.745   |
| initial_error_ps   | -311.180 | -311.234 |
| undershoot_ps      | 97.376   | 97.281   |
| settle_ns          | 110.00   | 110.00   |
| npn_vce_max_v      | 1.8391   | 1.8390   |
| ring_cpu_s         | 276.7    | 138.6    |
| cpu_s              | 1893.4   | 1548.9   |

The loop's own phases took 17 % less CPU than in CI for the same run, which is the lighter load on the machine. At fast (`benches/loop/run fast`) the loop preset 0.61854 V against 0.61862 V, and phase_error_ps came out 49.341 against 48.660, phase_offset_ps 26.234 against 25.672 and undershoot_ps 64.478 against 63.590, with settle_ns 90 and npn_vce_max_v 1.8498 against 1.8496. The lock row at fast sits within 1 ps of its 50 ps limit either way, so a start 0.08 mV apart moves it by a part of that margin. The run took 1878.7 s of CPU against 2313.1 s, with 274.9 s of ring runs against 508.3 s.

The pull bench takes the band alone from the search. At tt (`benches/pull/run tt`) it found band 14 as before in 126.5 s of ring runs against 216.1 s in CI, and printed the figures of its earlier hand run on the same circuits: pull_pct 0.0086, drift_release_ppm_us -267.0 and drift_later_ppm_us 11.5. The pump bench holds vctrl at the first preset, 1.6 mV higher than before at tt (`benches/pump/run tt`). Its mismatch figures came out the same, lock_offset_ps_icp4 13.44 against 13.36, ripple_uv_icp15 485.1 against 487.1 and spur_dbc -50.02 against -49.95, in 378.5 s of CPU against 497.2 s.

## Drift bench
Each call of the VCO bench after the first at a temperature takes as its guide the point run so far at that temperature nearest 3.2 GHz. A point about the lock voltage runs only where the window has not run it already, which happens where the lock voltage rounds to vmid. The calls without a guide took 14 to 28 % less CPU than in CI, so much of the saving below is the lighter load. Counted in transient time points, which the load does not change, the bench runs 27 % fewer at tt, 30 % fewer at slow and 26 % fewer at fast.

| Figure                        | CI tt   | Hand tt | CI slow | Hand slow | CI fast | Hand fast |
|-------------------------------|---------|---------|---------|-----------|---------|-----------|
| band_cold, band_hot           | 12, 15  | 12, 15  | 24, 31  | 24, 31    | 3, 3    | 3, 3      |
| f_ghz_band_cold_at_hot_0p90   | 3.38588 | 3.38302 | 3.29837 | 3.29547   | 3.50654 | 3.50365   |
| f_ghz_band_hot_at_cold_0p30   | 2.89623 | 2.89540 | 3.05383 | 3.05261   | 2.69897 | 2.69846   |
| margin_pct                    | 5.809   | 5.719   | 3.074   | 2.983     | 9.579   | 9.489     |
| offset_band_cold_pct          | 0.096   | 0.070   | -0.234  | -0.234    | 0.802   | 0.766     |
| offset_band_hot_pct           | 0.249   | 0.172   | 0.382   | 0.294     | -0.101  | -0.185    |
| vctrl_lock_band_cold_at_hot_v | 0.72    | 0.72    | 0.79    | 0.80      | 0.63    | 0.64      |
| vctrl_lock_band_hot_at_cold_v | 0.50    | 0.50    | 0.40    | 0.40      | 0.61    | 0.61      |
| gain_ratio                    | 0.952   | 0.956   | 0.894   | 0.892     | 1.000   | 1.000     |
| npn_vce_max_v                 | 1.7460  | 1.7460  | 1.7580  | 1.7580    | 1.7383  | 1.7383    |
| cpu_s                         | 2083.3  | 1393.2  | 1701.1  | 1110.8    | 1977.5  | 1311.9    |

The frequencies at 125 C read 0.08 % lower, the difference of trap's error between 97 and 52 steps a cycle, and those at -40 C 0.02 to 0.03 % lower (65 against 52 steps). The margin and the offsets move by that much of 3.2 GHz. At slow and fast the lock voltage of the band found cold sat near a 10 mV rounding edge and now rounds 10 mV higher, so its gain is taken 10 mV higher. The gain ratios move by 0.004 or less. The hand runs are `benches/drift/run tt`, `slow` and `fast` on the circuits of the CI run.
