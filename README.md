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
| Loop phase error, last ten cycles | 34.1 ps tt, 47.6 ps slow, 27.9 ps fast | at most 50 ps | `benches/loop/run C` by hand | schematic |
| VCO cycles per reference cycle | 32.004 tt, 32.000 slow, 31.992 fast | 31.97 to 32.03 | same runs | schematic |
| Loop start error, undershoot and settling | fb 311 ps early at the start; largest undershoot 34.1 ps tt, 48.0 ps slow, 27.9 ps fast; within 50 ps from 50 ns tt, 150 ns slow, 50 ns fast; 10 of 10 cycles in the lock window | at least 300 ps at the start | same runs | schematic |
| Settled phase offset, mean of the last ten cycles | +5.5 ps tt, -41.6 ps slow, +13.0 ps fast (negative: fb early) | at most 25 ps planned (DR-24) | same runs | schematic |
| Loop run CPU and circuit time | 497 s tt (158 ns), 777 s slow (262 ns), 623 s fast (156 ns), plus 99 to 141 s of ring runs | 15 min aimed at, tt | same runs, three corners side by side | schematic |
| Loop band, gain at vmid, vctrl preset | band 17 tt (3.191 GHz at vmid, 1.213 GHz/V, 0.607 V), 39 slow (3.212 GHz, 0.994 GHz/V, 0.558 V), 4 fast (3.188 GHz, 1.444 GHz/V, 0.639 V) | | ring runs of `benches/loop/run C` by hand | schematic |
| Pump current and zero resistor set from that gain, design crossover and damping | icp 4, rz 3 tt (6.03 MHz, 1.74); icp 5, rz 3 slow (5.93 MHz, 1.73); icp 3, rz 3 fast (5.75 MHz, 1.70) | crossover 5 to 8 MHz | same runs | schematic |
| Lowest band, lowest frequency | 2.053 GHz tt, 1.721 GHz slow, 2.456 GHz fast | at most 3.0 GHz | `benches/vco/run C` by hand | schematic |
| Highest band, highest frequency | 7.284 GHz tt, 5.615 GHz slow, 9.451 GHz fast | at least 3.4 GHz | same runs | schematic |
| Fine range about vmid, worst side of worst band | 8.71 % tt, 7.45 % slow, 8.29 % fast | at least 6 % | same runs | schematic |
| Band step, widest | 2.14 % tt, 2.03 % slow, 2.27 % fast | at most 3 % | same runs | schematic |
| VCO gain at the VCO bench's loop band (nearest 3.2 GHz at vmid), over 60 mV about vmid, then 0.30 to 0.33 V and 0.87 to 0.90 V | 1.22, 1.22 and 1.04 GHz/V tt (band 17); 0.99, 0.99 and 0.81 GHz/V slow (band 39); 1.45, 1.45 and 1.30 GHz/V fast (band 4) | 0.6 to 1.5 GHz/V planned | same runs | schematic |
| VCO bench CPU | 199 s tt, 291 s slow, 403 s fast, three corners side by side | about 10 min | same runs | schematic |
| Hold: vctrl excursion over 8 us | 0.026 mV tt, 0.100 mV slow, 0.030 mV fast | at most 10 mV | `signoff sim signoff/pewter.toml hold --corner C` | schematic |
| Bias outputs | 51.0 uA each | 50 uA nominal | benches/bias.sp, tt | schematic |
| Temperature drift margin | +7.98 % tt, +2.71 % slow, +2.66 % fast | at least 0 | `benches/drift/run C` by hand | schematic |
| Gain at the lock voltage found at the other temperature extreme, over the gain at vmid | 0.992 tt, 0.891 slow, 0.921 fast | at least 0.5 | same runs | schematic |
| Drift bench CPU | 640 s tt, 614 s slow, 518 s fast, three corners side by side | about 7 min | same runs | schematic |
| Sampler sweep, largest code step | 12 codes tt, 7 codes fast | at most 1 | `benches/sweep/run C` | schematic |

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
| benches/ | Block testbenches, the VCO, loop, hold, sweep and drift benches, and the behavioural stand-ins used to close the first loop |
| tools/ | Loop measurement code (C++17), the code decoder around the Verilated code assembly, and the sizing table generator |
| rtl/ | SystemVerilog logic (the sampler's code assembly so far) |
| tests/ | Tests of the measurement code and the code assembly |
| signoff/ | Sign-off configuration, locked limits and the open items |
| doc/ | Design review table and design notes (doc/notes/, one per design failure met) |
