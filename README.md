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
layout. Unless the last column names a hand run, each comes from CI's
`signoff run signoff/pewter.toml` on commit c91024e, whose table lands in
build/signoff/pewter/spec/table.md. CI's run on commit ab7b9b3, whose circuits
are the same, gave every one of those figures again, and the new Vce row
below. Every limit that is not met yet, and every part not built yet, is
listed in signoff/pending.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Loop phase error, last ten cycles | 46.2 ps | 36.9 ps | 31.4 ps | at most 50 ps | bench loop |
| VCO cycles per reference cycle | 32.001 | 32.010 | 31.988 | 31.97 to 32.03 | bench loop |
| Settled phase offset, mean fb - ref of the last ten cycles | +19.8 ps | -17.8 ps | +17.1 ps | -25 to +25 ps | bench loop |
| Largest undershoot after a start with fb 311 ps early | 46.2 ps | 76.1 ps | 31.4 ps | | bench loop |
| Time to stay within 50 ps, from the reference's start | 50 ns | 90 ns | 50 ns | | bench loop |
| Lock window, cycles inside of the last ten, and undefined readings | 10, 0 | 10, 0 | 10, 0 | | bench loop |
| Loop band, ring gain at vmid | 17, 1.214 GHz/V | 39, 0.993 GHz/V | 4, 1.446 GHz/V | | bench loop |
| icp and rz set from that gain, design crossover and damping | 4, 3, 6.04 MHz, 1.74 | 5, 3, 5.93 MHz, 1.73 | 3, 3, 5.76 MHz, 1.70 | crossover 5 to 8 MHz | bench loop |
| Loop run CPU, and the ring runs before it | 654 s, 144 s | 863 s, 189 s | 859 s, 143 s | 20 min planned | bench loop |
| Lowest band, lowest frequency | 2.055 GHz | 1.721 GHz | 2.459 GHz | at most 3.0 GHz | bench vco |
| Highest band, highest frequency | 7.281 GHz | 5.610 GHz | 9.447 GHz | at least 3.4 GHz | bench vco |
| Fine range about vmid, worst side of worst band | 8.70 % | 7.45 % | 8.27 % | at least 6 % | bench vco |
| Band step, widest | 2.14 % | 2.03 % | 2.27 % | at most 3 % | bench vco |
| VCO gain at the loop band, at vmid and at the 0.30 V and 0.90 V ends | 1.22, 1.22, 1.04 GHz/V | 0.99, 0.98, 0.81 GHz/V | 1.45, 1.45, 1.30 GHz/V | 0.6 to 1.5 GHz/V planned | bench vco |
| VCO bench CPU | 295 s | 381 s | 439 s | 10 min planned | bench vco |
| Drift margin, 3.2 GHz inside the fine range of the band found at the other temperature end | +7.99 % | +2.65 % | +2.82 % | at least 0 | bench drift |
| Gain at that band's lock voltage over its gain at vmid | 0.992 | 0.892 | 0.925 | at least 0.5 | bench drift |
| Drift bench CPU | 821 s | 853 s | 675 s | 7 min planned | bench drift |
| vctrl excursion over 8 us with hold asserted | 0.0005 mV | 0.081 mV | 0.0007 mV | at most 10 mV | bench hold |
| Pump up against down current, largest at icp 4 and 15 over 0.30 to 0.90 V | 1.44 % | 1.97 % | 1.33 % | at most 2 % | bench pump |
| Reference spur in lock with the ring's gain, worse of icp 4 and 15 | -56.8 dBc | -52.7 dBc | -58.3 dBc | at most -33 dBc | bench pump |
| Pump bench CPU, and its ring runs | 87 s, 149 s | 109 s, 191 s | 138 s, 186 s | 3 min planned | bench pump |
| Pump lock offset into the filter with the loop's ref and fb edges | -2.5 ps | -11.0 ps | +2.5 ps | | hand runs of `signoff sim signoff/pewter.toml offset --corner C`; no row reads this bench, so CI does not run it |
| Sampler sweep, largest decoded step and backward steps | 1 code, 0 | 1 code, 0 | 1 code, 0 | at most 1, none | bench sweep |
| Sampler sweep, smallest copy margin (d1) | 0.50 codes | 0.25 codes | 0.50 codes | at least 1 code, missed | bench sweep |
| Sampler sweep across one swallow | -12 codes, 12 of 12 words | -12 codes, 12 of 12 words | -12 codes, 12 of 12 words | 12 codes | bench sweep |
| Sampler sweep CPU | 1001 s | 949 s | 1277 s | 15 min planned, missed at tt and fast | bench sweep |
| Largest npn13G2 Vce in the closed loop, over one VCO cycle at the end of the run | 1.778 V (vtoi xqco) | 1.774 V | 1.825 V | at most 1.5 V, missed | bench loop, CI on ab7b9b3 |
| Power at 3.2 GHz, monitor idle, loop in lock, analog blocks alone (the logic is not built, so its power is left out) | 17.89 mW | | | at most 70 mW | bench power |
| Output buffer into 50 fF each side, swing per side and lowest Vce of the output pair | 0.414 V, 0.454 V | 0.393 V, 0.399 V | 0.440 V, 0.477 V | | hand runs of `signoff sim signoff/pewter.toml outbuf --corner C`; no row reads this bench, so CI does not run it |
| Bias outputs | 51.0 uA each | | | 50 uA nominal | hand run of benches/bias.sp |

The power bench splits the 17.89 mW at tt by block as the next table shows
(vdd25 draws 6.66 mA and vdd 1.02 mA).

| Block | Power | Block | Power |
|---|---|---|---|
| outbuf | 5.41 mW | bias | 1.06 mW |
| div2s | 3.60 mW | pump | 0.30 mW |
| div2 | 3.05 mW | counter | 0.18 mW |
| ring | 2.97 mW | vtoi | 0.16 mW |
| sampler, idle | 1.11 mW | pfd | 0.05 mW |

CI took 34 min of wall time in `signoff run` on 8 cores, with the sampler
sweep at fast the longest bench. The run on ab7b9b3 took 59 min, with hand
runs of other benches sharing the cores for its first minutes.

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
