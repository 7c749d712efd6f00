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
`.ci/run` on commit 13026a5 on a clean clone with an empty HOME, whose
circuits are those of this commit, with the per-bench logs in
build/signoff/pewter/spec/. Every limit that is not met yet, and every part
not built yet, is listed in signoff/pending.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Loop phase error, last ten cycles | 41.31 ps | 44.00 ps | 43.12 ps | at most 50 ps | bench loop |
| VCO cycles per reference cycle | 32.006 | 32.007 | 31.991 | 31.97 to 32.03 | bench loop |
| Phase offset, mean fb - ref of the last ten cycles (still in the overshoot's tail, loop-pump-late-charge note) | +27.9 ps | +17.3 ps | +26.2 ps | -25 to +25 ps, missed at tt and fast | bench loop |
| Largest overshoot after a start with fb 311 ps early | +83.7 ps | +110.7 ps | +43.1 ps | | bench loop |
| Time to stay within 50 ps from the reference's start, after a start with fb 311 ps early and vctrl preset to its lock voltage | 120 ns | 110 ns | 50 ns | | bench loop |
| Ring frequency at release, from the probe run, and at release after the preset's move | 3.19777, 3.20000 GHz | 3.19986, 3.20001 GHz | 3.19354, 3.19984 GHz | | bench loop |
| Lock window, cycles inside of the last ten, and undefined readings | 10, 0 | 10, 0 | 10, 0 | | bench loop |
| Loop band, ring gain at vmid | 14, 1.301 GHz/V | 31, 1.036 GHz/V | 3, 1.567 GHz/V | | bench loop |
| icp and rz set from that gain, design crossover and damping | 4, 3, 6.47 MHz, 1.80 | 5, 3, 6.19 MHz, 1.76 | 3, 3, 6.23 MHz, 1.77 | none (the specification's 5 to 8 MHz applies to the -3 dB bandwidth after trim, not to crossover) | bench loop |
| Loop run CPU with its probe run, and the ring runs before it | 1547 s, 148 s | 1445 s, 159 s | 1511 s, 251 s | 20 min planned, missed | bench loop |
| Lowest band, lowest frequency | 2.136 GHz | 1.826 GHz | 2.504 GHz | at most 3.0 GHz | bench vco |
| Highest band, highest frequency | 7.699 GHz | 6.031 GHz | 9.885 GHz | at least 3.4 GHz | bench vco |
| Fine range about vmid, worst side of worst band | 8.73 % | 7.26 % | 8.44 % | at least 6 % | bench vco |
| Band step, widest | 2.17 % | 2.06 % | 2.30 % | at most 3 % | bench vco |
| VCO gain at the loop band, at vmid and at the 0.30 V and 0.90 V ends | 1.31, 1.33, 1.11 GHz/V | 1.03, 1.06, 0.85 GHz/V | 1.56, 1.60, 1.40 GHz/V | 0.6 to 1.5 GHz/V planned, above it at fast | bench vco |
| Supply pushing at the loop band, vdd25 2.375 to 2.625 V, over the gain at vmid | 0.188 | 0.167 | 0.218 | at most 0.1, missed | bench vco |
| Tuning path, vctrl to the stage tail current, -3 dB, worst of bands 0 to 127 | 533 MHz | 431 MHz | 664 MHz | at least 300 MHz | bench vtoi |
| Ring frequency with sample_en high against low, loop band at vmid | 0.0087 % | 0.0119 % | 0.0050 % | at most 0.05 % | bench pull |
| Ring drift at fixed vctrl with the sampler on, over 12 to 92 ns and 200 ns later | -289, +109 ppm/us | -189, -96 ppm/us | -583, +45 ppm/us | | bench pull |
| VCO bench CPU | 654 s | 770 s | 947 s | 10 min planned, missed | bench vco |
| Drift margin, 3.2 GHz inside the fine range of the band found at the other temperature end | +5.72 % | +2.98 % | +9.49 % | at least 0 | bench drift |
| Gain at that band's lock voltage over its gain at vmid | 0.956 | 0.892 | 1.000 | at least 0.5 | bench drift |
| Drift bench CPU | 1283 s | 1007 s | 1199 s | 7 min planned, missed | bench drift |
| vctrl excursion over 8 us with hold asserted | 0.0004 mV | 0.083 mV | 0.0006 mV | at most 10 mV | bench hold |
| Pump up against down current, largest at icp 4 and 15 over 0.30 to 0.90 V | 0.146 % | 0.469 % | 0.094 % | at most 2 % | bench pump |
| Pump up against down current at 0.25 and 0.95 V, largest | 0.188 % | 1.108 % | 0.105 % | | bench pump |
| Pump up against down current with the kit's mismatch models, icp 4 and 15 at 0.30, 0.60 and 0.90 V, worst of 12 fixed seeds at tt | 1.16 % | | | at most 2 % | bench pump_static |
| Replica settling to 1 mV after a 50 mV step of vctrl, icp 0 and 15, and its overshoot at icp 15 | 59.2, 50.7 ns, 10.6 % | 83.8, 74.3 ns, 3.2 % | 41.7, 35.8 ns, 10.6 % | | bench pump |
| Reference spur in lock with the ring's gain, worse of icp 4 and 15 | -49.72 dBc | -50.34 dBc | -50.97 dBc | at most -33 dBc | bench pump |
| Pump bench CPU, and its ring runs | 296 s, 140 s | 307 s, 158 s | 417 s, 255 s | 3 min planned, missed | bench pump |
| Pump lock offset into the filter with the loop's ref and fb edges, 12 fixed mismatch seeds at tt | +1.4, -7.5, -4.2, +7.3, +1.0, -11.4, +15.3, +13.3, -12.9, -9.8, +11.3, +10.4 ps | | | -25 to +25 ps | bench offset |
| Sampler sweep, largest decoded step and backward steps | 1 code, 0 | 1 code, 0 | 1 code, 0 | at most 1, none | bench sweep |
| Sampler sweep, smallest copy margin | 0.75 codes (d1) | 0.50 codes (d1) | 0.50 codes (q and qn, falling edge) | at least 1 code, missed | bench sweep |
| Sampler sweep across one swallow | -12 codes, 12 of 12 words | -12 codes, 12 of 12 words | -12 codes, 11 of 12 words | 12 codes | bench sweep |
| Sampler sweep CPU | 1458 s | 1358 s | 2037 s | 15 min planned, missed | bench sweep |
| Largest npn13G2 Vce in the closed loop, over one VCO cycle at the end of the run | 1.835 V | 1.830 V | 1.842 V | at most 1.5 V, missed | bench loop |
| Largest npn13G2 Vce in the drift bench's operating points (band 0 at 0.30 V, band 127 at 0.90 V, -40 and 125 C) | 1.746 V (sampler xb1.xq2) | 1.758 V | 1.738 V | at most 1.5 V, missed | bench drift |
| Power at 3.2 GHz, monitor idle (sample_en low), loop in lock: every analog block and the kit-cell pfd and counter on transistors. The logic is not in the deck, so its power is left out | 25.45 mW | | | at most 70 mW | bench power |
| Output buffer into 50 fF each side, swing per side and lowest Vce of the output pair | 0.414 V, 0.454 V | 0.393 V, 0.399 V | 0.440 V, 0.477 V | | hand runs of `signoff sim signoff/pewter.toml outbuf --corner C`; no row reads this bench, so CI does not run it |
| Bias outputs | 51.0 uA each | | | 50 uA nominal | hand run of benches/bias.sp |

The power bench split the 25.45 mW at tt by block, as the next table shows
(vdd25 drew 23.84 mW and vdd 1.61 mW).

| Block | Power | Block | Power |
|---|---|---|---|
| sampler, idle | 7.83 mW | bias | 1.06 mW |
| outbuf | 5.41 mW | pump | 1.05 mW |
| div2s | 3.60 mW | vtoi | 0.23 mW |
| div2 | 3.05 mW | counter | 0.17 mW |
| ring | 2.98 mW | pfd | 0.07 mW |

The run of `.ci/run` on 13026a5 took 64 min of wall time in `signoff run`
on 8 otherwise idle cores, past the 60 min planned. Its command benches
report about 20,800 s of CPU, and the deck benches (hold, offset, vtoi and
pump_static) ran about 3,200 s on their cores. It ended in SIGNOFF FAIL on
one item alone, the pending row of offset_seeds, under which nothing failed any longer, and that row is
now off the list. The benches of the run before, on da86a41, reported about
39,000 s. The loop, sweep, pull and drift benches still take most of it.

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
