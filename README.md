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

The table below gives the figures measured so far. Every figure comes from the
schematic (first-cut transistor circuits with wire estimates from floorplan
sketches), none from a model or an extracted layout, and each names the run
that made it, either CI's `signoff run` (whose table lands in
build/signoff/pewter/spec/table.md) or a hand run. Every limit that is not met
yet, and every part not built yet, is listed in signoff/pending.

| Figure | Value | Limit | Run | From |
|---|---|---|---|---|
| Loop phase error, last ten cycles | 29.6 ps tt, 47.0 ps slow, 27.9 ps fast | at most 50 ps | hand runs `benches/loop/run C` after the matched pfd switch drivers | schematic |
| VCO cycles per reference cycle | 32.012 tt, 32.020 slow, 31.998 fast | 31.97 to 32.03 | hand runs `benches/loop/run C` after the matched pfd switch drivers | schematic |
| Loop start error, undershoot and settling | fb 311 ps early at the start; largest undershoot 65.6 ps tt, 58.3 ps slow, 99.8 ps fast; within 50 ps from 60 ns tt, 70 ns slow, 50 ns fast; 10 of 10 cycles in the lock window, none undefined | at least 300 ps at the start | hand runs `benches/loop/run C` after the matched pfd switch drivers | schematic |
| Settled phase offset, mean of the last ten cycles | -6.4 ps tt, -2.9 ps slow, -2.9 ps fast (fb early) | -25 to +25 ps | hand runs `benches/loop/run C` after the matched pfd switch drivers | schematic |
| Loop run CPU and circuit time | 534 s tt (169 ns), 724 s slow (182 ns), 686 s fast (160 ns), plus 83 to 133 s of ring runs, with up to ten other runs on the machine | 15 min aimed at, tt | hand runs `benches/loop/run C` after the matched pfd switch drivers | schematic |
| Pump lock offset into the filter with the loop's ref and fb edges | +3.7 ps tt, -2.6 ps slow, +7.6 ps fast | | `signoff sim signoff/pewter.toml offset --corner C` | schematic |
| Loop band, gain at vmid, vctrl preset | band 8 tt (3.191 GHz at vmid, 2.26 GHz/V, 0.604 V), 21 slow (3.216 GHz, 1.31 GHz/V, 0.558 V), 1 fast (3.226 GHz, 3.71 GHz/V, 0.623 V) | | ring runs of the loop bench in CI | schematic |
| Lowest band, lowest frequency | 2.471 GHz tt, 2.251 GHz slow, 2.746 GHz fast | at most 3.0 GHz | `signoff sim signoff/pewter.toml vco --corner C` | schematic |
| Highest band, highest frequency | 8.149 GHz tt, 6.972 GHz slow, 10.164 GHz fast | at least 3.4 GHz | same runs | schematic |
| Fine range, worst side of worst band | 7.65 % tt, 6.02 % slow, 6.91 % fast | at least 6 % | same runs | schematic |
| Band step, widest | 1.92 % tt, 1.57 % slow, 2.36 % fast | at most 3 % | same runs | schematic |
| VCO gain at the VCO bench's loop band (nearest 3.2 GHz at 0.60 V), mean slope from 0.30 to 0.90 V | 1.04 GHz/V tt (band 8), 0.80 GHz/V slow (band 19), 1.38 GHz/V fast (band 2); the slope at vmid is steeper, 2.26 GHz/V at tt from band 8 at 0.60 and 0.63 V (the loop bench's ring runs), and the VCO bench does not print it yet | 0.6 to 1.5 GHz/V planned | same runs; the slope at vmid from the loop bench in CI | schematic |
| VCO bench CPU | 249 s tt, 415 s slow, 670 s fast alone; 360 s, 471 s and 736 s in CI beside the other benches | about 10 min | same runs, and CI's `signoff run` | schematic |
| Hold: vctrl excursion over 8 us | 0.0004 mV tt, 0.080 mV slow, 0.0006 mV fast | at most 10 mV | `signoff sim signoff/pewter.toml hold --corner C` | schematic |
| Pump up against down current, largest over vctrl 0.30, 0.60 and 0.90 V at icp 4 and 15 | 1.46 % tt, 2.01 % slow, 1.35 % fast, each at icp 15 and 0.30 V | at most 2 % | `benches/pump/run C` | schematic |
| Reference spur in lock with the ring's gain at the loop band, worse of icp 4 and 15 | -57.7 dBc tt, -55.4 dBc slow, -60.0 dBc fast, each at icp 15 | at most -33 dBc | same runs | schematic |
| Pump bench CPU | pump deck 76 s tt, 101 s slow, 101 s fast, plus 74 s, 108 s and 115 s of ring runs | about 3 min plus the ring runs | same runs, tt under `signoff sim signoff/pewter.toml pump --corner tt` | schematic |
| Bias outputs | 51.0 uA each | 50 uA nominal | benches/bias.sp, tt | schematic |
| Temperature drift margin | -2.11 % tt, +5.27 % slow, -14.5 % fast | at least 0 | CI's `signoff run`, bench drift | schematic |
| Sampler sweep, largest code step, backward steps | 1 code and none at tt, slow and fast | at most 1, none | `benches/sweep/run C` | schematic |
| Sampler sweep, smallest copy margin (d1) | 0.50 codes tt, 0.25 slow, 0.50 fast | at least 1 code | same runs | schematic |
| Sampler sweep across one swallow | -12 codes, every word, at tt, slow and fast | 12 codes | same runs | schematic |
| Power at 3.2 GHz, monitor idle, loop in lock | 16.28 mW tt: vdd25 6.10 mA (15.26 mW), vdd 0.85 mA (1.02 mW), VCO at 3.195 GHz | at most 70 mW | `signoff sim signoff/pewter.toml power --corner tt` | schematic |
| Output buffer into 50 fF, swing per side and lowest Vce of the output pair | 0.414 and 0.454 V tt, 0.393 and 0.399 V slow, 0.440 and 0.477 V fast | | `signoff sim signoff/pewter.toml outbuf --corner C` | schematic |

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
