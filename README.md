# PEWTER

PEWTER is a 3.2 GHz integer-N charge-pump PLL for the IHP SG13G2 BiCMOS kit. It
clocks 3.2 Gb/s full-rate serial transmitters from a 100 MHz reference
(N = 32), with 2.5 V CML and HBT circuits and 1.2 V CMOS. A built-in monitor
steps the feedback phase by two VCO cycles, reads the loop's crossover time
and overshoot from sampled divider and ring phases, and trims the pump current
and zero resistor so that the bandwidth lies within 5 to 8 MHz and the peaking
stays at most 2 dB at every corner.

## 1. Block diagram

The reference is compared with the divided VCO in a tristate PFD. The pump
drives a series rppd and cap_cmim filter, whose voltage sets a fine current
that vtoi adds to the tail current of a three-stage npn13G2 CML ring. A 7-bit
band DAC sets the ring's coarse tail current. Two CML divide-by-2 stages and a
three-bit counter divide by 32, and the second divide-by-2 can swallow one
input cycle to step the loop. The sampler captures the ring phases and the
divider bits on both reference edges for the monitor.

```
 ref 100 MHz ──┬──────────► pfd ──up/dn──► pump ──► filter ──vctrl──► vtoi ──ifine──┐
               │             ▲  ▲ hold       ▲ icp[3:0]  ▲ rz[2:0], hold             ▼
               │             │ fb 100 MHz                                ring (3 CML stages, band DAC) ──► outbuf ──► 50 fF
               │          counter ◄─ ck4 800 MHz ◄─ div2s ◄─ 1.6 GHz ◄─ div2 ◄──┤ p0..n2
               │             │ q[2:0], qn[2:0]     ▲ swallow │ d2        │ d1    │
               └──► sampler ◄┴─────────────────────┼─────────┴───────────┴───────┘
                       │ code_r, code_f, early, late
                       ▼
                     logic (sequencer, band search, lock detect, registers, monitor)
   bias ──► 50 uA references to every block, vmid
```

## 2. Results

The tables below give the figures measured so far, at the typical, slow and
fast corners. Every figure comes from the schematic (transistor circuits with
wire estimates from floorplan sketches), none from a model or an extracted
layout. Unless the last column names a hand run, each comes from a run of
`.ci/run` on commit da86a41, whose circuits are those of this commit, with
the per-bench logs in build/signoff/pewter/spec/. That run shared the cores
with other simulations, and some of its benches did not finish: vco at fast
and pump at slow ran past their time limits, power at tt stopped converging
(see the power row), and pull failed at tt and slow because its transients
stopped too close to their last reading (pull-stop-time note). The vco, pump
and pull figures at those corners are hand runs of
`signoff sim signoff/pewter.toml BENCH --corner C` on this commit's benches.
Every limit that is not met yet, and every part not built yet, is listed in
signoff/pending.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Loop phase error, last ten cycles | 47.96 ps | 41.26 ps | 48.66 ps | at most 50 ps | bench loop |
| VCO cycles per reference cycle | 32.005 | 32.004 | 32.010 | 31.97 to 32.03 | bench loop |
| Phase offset, mean fb - ref of the last ten cycles (still in the overshoot's tail, loop-pump-late-charge note) | +32.8 ps | +19.2 ps | +25.7 ps | -25 to +25 ps, missed at tt and fast | bench loop |
| Largest overshoot after a start with fb 311 ps early | +97.4 ps | +117.7 ps | +63.6 ps | | bench loop |
| Time to stay within 50 ps, from the reference's start | 110 ns | 110 ns | 90 ns | | bench loop |
| Ring frequency at release, from the probe run, and at release after the preset's move | 3.19574, 3.19999 GHz | 3.19712, 3.19995 GHz | 3.19216, 3.19995 GHz | | bench loop |
| Lock window, cycles inside of the last ten, and undefined readings | 10, 0 | 10, 0 | 10, 0 | | bench loop |
| Loop band, ring gain at vmid | 14, 1.306 GHz/V | 31, 1.038 GHz/V | 3, 1.567 GHz/V | | bench loop |
| icp and rz set from that gain, design crossover and damping | 4, 3, 6.50 MHz, 1.81 | 5, 3, 6.20 MHz, 1.77 | 3, 3, 6.24 MHz, 1.77 | crossover 5 to 8 MHz | bench loop |
| Loop run CPU with its probe run, and the ring runs before it | 1893 s, 277 s | 1852 s, 553 s | 2313 s, 508 s | 20 min planned, missed | bench loop |
| Lowest band, lowest frequency | 2.136 GHz | 1.826 GHz | 2.504 GHz | at most 3.0 GHz | bench vco (fast: hand run) |
| Highest band, highest frequency | 7.699 GHz | 6.031 GHz | 9.885 GHz | at least 3.4 GHz | bench vco (fast: hand run) |
| Fine range about vmid, worst side of worst band | 8.73 % | 7.26 % | 8.44 % | at least 6 % | bench vco (fast: hand run) |
| Band step, widest | 2.17 % | 2.06 % | 2.30 % | at most 3 % | bench vco (fast: hand run) |
| VCO gain at the loop band, at vmid and at the 0.30 V and 0.90 V ends | 1.31, 1.33, 1.11 GHz/V | 1.03, 1.06, 0.85 GHz/V | 1.56, 1.60, 1.40 GHz/V | 0.6 to 1.5 GHz/V planned, above it at fast | bench vco (fast: hand run) |
| Supply pushing at the loop band, vdd25 2.375 to 2.625 V, over the gain at vmid | 0.188 | 0.167 | 0.218 | at most 0.1, missed | bench vco (fast: hand run) |
| Tuning path, vctrl to the stage tail current, -3 dB, worst of bands 0 to 127 | 533 MHz | 431 MHz | 664 MHz | at least 300 MHz | bench vtoi |
| Ring frequency with sample_en high against low, loop band at vmid | 0.0086 % | 0.0116 % | 0.0050 % | at most 0.05 % | hand runs of bench pull (fast: before f448d39) |
| Ring drift at fixed vctrl with the sampler on, over 12 to 92 ns and 200 ns later | -267, +11.5 ppm/us | -168, -63 ppm/us | -593, -47 ppm/us | | hand runs of bench pull (fast: with runs stopped 0.2 ns after the last reading, before f448d39) |
| VCO bench CPU | 917 s | 1091 s | 1189 s | 10 min planned, missed | bench vco (fast: hand run) |
| Drift margin, 3.2 GHz inside the fine range of the band found at the other temperature end | +5.81 % | +3.07 % | +9.58 % | at least 0 | bench drift |
| Gain at that band's lock voltage over its gain at vmid | 0.952 | 0.894 | 1.000 | at least 0.5 | bench drift |
| Drift bench CPU | 2083 s | 1701 s | 1978 s | 7 min planned, missed | bench drift |
| vctrl excursion over 8 us with hold asserted | 0.0005 mV | 0.083 mV | 0.0007 mV | at most 10 mV | bench hold |
| Pump up against down current, largest at icp 4 and 15 over 0.30 to 0.90 V | 0.146 % | 0.468 % | 0.095 % | at most 2 % | bench pump (slow: hand run) |
| Pump up against down current at 0.25 and 0.95 V, largest | 0.188 % | 1.107 % | 0.106 % | | bench pump (slow: hand run) |
| Pump up against down current with the kit's mismatch models, icp 4 and 15 at 0.30, 0.60 and 0.90 V, worst of 12 fixed seeds at tt | 1.16 % | | | at most 2 % | bench pump_static |
| Replica settling to 1 mV after a 50 mV step of vctrl, icp 0 and 15 | 94.3, 48.3 ns | 124.8, 71.2 ns | 76.8, 34.8 ns | | bench pump (slow: hand run) |
| Reference spur in lock with the ring's gain, worse of icp 4 and 15 | -49.95 dBc | -48.33 dBc | -52.24 dBc | at most -33 dBc | bench pump (slow: hand run) |
| Pump bench CPU, and its ring runs | 497 s, 282 s | 695 s, 500 s | 732 s, 538 s | 3 min planned, missed | bench pump (slow: hand run) |
| Pump lock offset into the filter with the loop's ref and fb edges, 12 fixed mismatch seeds at tt | +1.4, +6.0, +3.9, +25.8, (seed 5: -322.8, the deck's start), -9.0, +22.5, +8.4, -3.4, +8.1, +12.0, +12.3 ps | | | -25 to +25 ps, missed at seed 4 | bench offset |
| Sampler sweep, largest decoded step and backward steps | 1 code, 0 | 1 code, 0 | 1 code, 0 | at most 1, none | bench sweep |
| Sampler sweep, smallest copy margin | 0.75 codes (d1) | 0.50 codes (d1) | 0.50 codes (q and qn, falling edge) | at least 1 code, missed | bench sweep |
| Sampler sweep across one swallow | -12 codes, 12 of 12 words | -12 codes, 12 of 12 words | -12 codes, 11 of 12 words | 12 codes | bench sweep |
| Sampler sweep CPU | 1944 s | 1777 s | 2468 s | 15 min planned, missed | bench sweep |
| Largest npn13G2 Vce in the closed loop, over one VCO cycle at the end of the run | 1.839 V (sampler xl10.xq6) | 1.832 V (sampler xl14.xq6) | 1.850 V (sampler xb1.xq1) | at most 1.5 V, missed | bench loop |
| Largest npn13G2 Vce in the drift bench's operating points (band 0 at 0.30 V, band 127 at 0.90 V, -40 and 125 C) | 1.746 V (sampler xb1.xq2) | 1.758 V | 1.738 V | at most 1.5 V, missed | bench drift |
| Power at 3.2 GHz, monitor idle, loop in lock, analog blocks alone (the logic is not built, so its power is left out) | 17.89 mW | | | at most 70 mW | bench power on ab7b9b3, before the circuit repairs; the power bench does not converge on the repaired circuits (pending) |
| Output buffer into 50 fF each side, swing per side and lowest Vce of the output pair | 0.414 V, 0.454 V | 0.393 V, 0.399 V | 0.440 V, 0.477 V | | hand runs of `signoff sim signoff/pewter.toml outbuf --corner C`; no row reads this bench, so CI does not run it |
| Bias outputs | 51.0 uA each | | | 50 uA nominal | hand run of benches/bias.sp |

The power bench split the 17.89 mW at tt by block, before the circuit
repairs, as the next table shows (vdd25 drew 6.66 mA and vdd 1.02 mA).

| Block | Power | Block | Power |
|---|---|---|---|
| outbuf | 5.41 mW | bias | 1.06 mW |
| div2s | 3.60 mW | pump | 0.30 mW |
| div2 | 3.05 mW | counter | 0.18 mW |
| ring | 2.97 mW | vtoi | 0.16 mW |
| sampler, idle | 1.11 mW | pfd | 0.05 mW |

The run of `.ci/run` on da86a41 took 119 min of wall time in `signoff run`
on 8 cores, and ended in SIGNOFF FAIL: for most of its first hour it shared
the cores with three closed-loop runs and three block designers' runs, so
vco at fast and pump at slow ran past their 30 and 20 minute limits, power at
tt stopped converging, and pull failed at tt and slow on its own fault. Every other item met
its limit or is on the pending list. The CPU that the benches report adds up
to about 39,000 s, so even on 8 free cores CI needs about 80 to 90 min, past
the 60 min planned; the loop, sweep, pull and drift benches take most of it.
The run before the circuit repairs, on ab7b9b3, took 59 min.

## 3. Set-up

The IHP SG13G2 kit must lie under `$PDK_ROOT` (here /opt/pdk), with ngspice 45,
Verilator, g++ and make on the path. Two commands do the rest. The first runs
the closed loop on transistors at the typical corner and prints its figures.
The second builds the tools and passes the tests.

```
benches/loop/run tt
make test
```

## 4. Sign-off

The project needs the `signoff` command, which judges every figure against the
locked limits in signoff/pewter.limits.toml:

```
signoff run signoff/pewter.toml
```

Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items,
signoff/pending, which CI prints. One bench at one corner runs with
`signoff sim signoff/pewter.toml BENCH --corner tt`.

## 5. Repository

The sources are laid out as the table below shows.

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block, and the top level pll.sp |
| benches/ | Block testbenches, the VCO, loop, offset, pump, power, hold, sweep and drift benches, and the behavioural stand-ins used to close the first loop |
| tools/ | Loop measurement code (C++17), the code decoder around the Verilated code assembly, and the sizing table generator |
| rtl/ | SystemVerilog logic (the sampler's code assembly so far) |
| tests/ | Tests of the measurement code and the code assembly |
| signoff/ | Sign-off configuration, locked limits and the open items |
| doc/ | Design review table and design notes (doc/notes/, one per design failure met) |
