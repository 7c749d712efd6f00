# Closing the loop, block by block

The loop was first closed with every block as a behavioural stand-in
(benches/standins/), then each transistor block was swapped in alone or with
the block it needs. Each line names the run (`benches/loop/run tt` with the
stand-in list given) and its result. Figures come from the loop bench's
measurement, on the schematic (transistor netlists with wire estimates), at
tt.

| Step | Blocks on transistors | Result | Run |
|---|---|---|---|
| 0 | none | Locks: phase error 12.6 ps over the last ten cycles, 31.998 VCO cycles per reference cycle, settled 40 ns after the first compared edge, window 10 of 10, 12.8 s CPU | `--band 40 --vctrl 0.5992 --standin` all eleven cells, 500 ns |
| 1 | bias | Locks: 8.5 ps, 31.999, settled 40 ns, window 10 of 10, 107 s CPU | `--standin` all but bias, 500 ns |
| 2 | bias, filter | Locks: 18.5 ps (offset -16.8 ps), 31.999, settled 50 ns, window 10 of 10, 112 s CPU | 300 ns |
| 3 | bias, filter, pump | Locks: 9.3 ps, 31.998, settled 50 ns, window 10 of 10, 217 s CPU | 300 ns |
| 4 | bias, filter, pump, pfd | Locks: 11.2 ps, 31.998, settled 40 ns, window 10 of 10, 448 s CPU | 300 ns |
| 5 | bias, filter, pump, pfd, sampler | No operating point (gmin, source stepping and transient operating point all failed) | `--standin` ring, vtoi, outbuf, div2, div2s, counter |
| 6 | all eleven | No operating point, with any one of sampler, dividers, ring and vtoi, or pump, filter and pfd put back as stand-ins | `--band 12`, several stand-in lists |
| 7 | bias, filter, pump, pfd (step 4 again, from power-up) | Locks: 31.1 ps (offset -26.5 ps), 31.997, settled 90 ns, window 10 of 10, 471 s CPU | `benches/loop/run tt --band 40 --standin sampler,counter,div2s,div2,ring,vtoi,outbuf`, 355 ns, commit f45b64c |
| 8 | bias, filter, pump, pfd, sampler | First try: the power-up stopped at 0.16 ns with every ramp (Timestep too small at the sampler's xl10.xq9), because the stand-in CML outputs did not follow vdd25. With those outputs scaled by vdd25 it locks: 31.0 ps (offset -26.3 ps), 31.997, settled 90 ns, window 10 of 10, 1669 s CPU. A 300 ns run gave 47.8 ps, 31.992, settled 90 ns, window 10 of 10, 982 s CPU | `benches/loop/run tt --band 40 --standin counter,div2s,div2,ring,vtoi,outbuf`, 355 ns, and with `--stop 300n` for the first try and the 300 ns run, commit f45b64c |
| 9 | bias, filter, pump, pfd, sampler, counter | Locks: 49.5 ps (offset -45.1 ps), 31.997, settled 140 ns, window 10 of 10, 2035 s CPU | `benches/loop/run tt --band 40 --standin div2s,div2,ring,vtoi,outbuf`, 355 ns, commit f45b64c |
| 10 | bias, filter, pump, pfd, sampler, counter, div2s | Locks: 49.8 ps (offset -44.8 ps), 31.997, settled 140 ns, window 10 of 10, 2917 s CPU | `benches/loop/run tt --band 40 --standin div2,ring,vtoi,outbuf`, 355 ns, commit f45b64c |
| 11 | bias, filter, pump, pfd, sampler, counter, div2s, div2 | Fails: 50.1 ps over the last ten cycles against the 50 ps limit (offset -45.3 ps), 31.997, settled 150 ns, so the last ten cycles start one cycle before settling, window 10 of 10, 3255 s CPU | `benches/loop/run tt --band 40 --standin ring,vtoi,outbuf`, 355 ns, commit f45b64c |
| 12 | all but outbuf (ring and vtoi added together) | Three tries, each with a different load in the buffer stand-in. No load, band 8: no lock, 417 ps over the last ten cycles (offset -361 ps), not settled, 31.962, window 0 of 10, 1928 s CPU. 10.6 fF per side, band 10 from the search (3.201 GHz): fails, 67.4 ps (offset -57.6 ps), not settled, 31.995, window 10 of 10, 2278 s CPU plus 100 s of band search. 6.4 fF per side, band 8 from the search (3.183 GHz): locks, 15.0 ps (offset -12.2 ps), 31.999, settled 60 ns, window 10 of 10, 2304 s CPU plus 192 s of band search | `benches/loop/run tt --band 8 --standin outbuf`, then `benches/loop/run tt --standin outbuf` for the second and third tries, 355 ns, commit f45b64c |
| 13 | all eleven | Locks: 37.9 ps (offset -32.1 ps), 31.997, settled 70 ns, window 10 of 10, 1919 s CPU plus 86 s of band search (band 8, 3.191 GHz at vmid) | `benches/loop/run tt`, 355 ns, commit f45b64c |

Steps 5 and 6 failed for want of an operating point, not for the loop's
behaviour (Closed loop found no operating point, and Idle sampler left its
level-shift followers floating). After the sampler's followers were biased
and the bench moved to a power-up start, all eleven blocks were first closed
together. That run locked with 23.6 ps (offset -12.5 ps), 32.004 VCO cycles
per reference cycle, settling in 50 ns and a window of 10 of 10, in 1575 s
of CPU for the loop run and 121 s for the band search (band 8, 3.198 GHz at
vmid, 255 ns, release at 90 ns). In it the first reference edge led the
first fb edge by only 59 ps, because the counter's first fb edge came
earlier than the bench assumed, and the bench now places the reference from
the first two fb edges.

Steps 7 to 13 were run after that first full loop, on the finished blocks,
from the power-up start. They used the bench and circuits of the project at
commit f45b64c, 355 ns of circuit time with release at 90 ns, and added one
block a step. The ring and vtoi went in together, because the ring takes
vtoi's ifine and vtoi takes the ring's iband. Step 7 repeats step 4 on this
bench as the reference for the steps after it. While the ring is a stand-in
the runs use band 40, which by its tuning puts it at 3.201 GHz with vctrl at
vmid. With the transistor ring the band comes from the bench's own band
search, except in the first try of step 12.

Two stand-ins were changed for these runs. The CML outputs of the ring, div2
and div2s stand-ins sat at 2.15 and 2.5 V from the first instant while vdd25
was still ramping, which drove the transistor sampler's inputs above its
supply. Those outputs are now scaled by vdd25. The output buffer stand-in
had no input load. Beside the transistor ring that left p1 and n1 lighter
than the transistor buffer does, and late in the power-up (95 to 102 ns,
before hold falls) the ring ran at 3.37 GHz at band 8, against 3.24 GHz with
the transistor buffer. The loop did not pull in from there within the run.
With the buffer's small-signal input capacitance of 10.6 fF per side the
band search chose band 10, so that load was heavier than the buffer's. 6.4
fF per side, interpolated between the two, brought the search back to band 8
at 3.183 GHz, against 3.191 GHz with the transistor buffer. While the ring
is a stand-in its outputs are ideal sources, so the buffer stand-in's load
changes nothing in steps 7 to 11.

The sampler, div2s and div2 each moved the error over the last ten cycles by
less than 1 ps. The counter moved the error by about -19 ps at every cycle
from the fifth compared edge on (step 9 against step 8). Its fb edge rises
from 10 to 90% in 69 ps, against 24 ps from the stand-in and 48 ps for ref.
Whether the pfd's flip-flops answer to that slower edge was not checked. In
every run on the stand-in ring the error still fell by about 1 ps a cycle at
the end, and in step 11 it fell from 50.1 to 41.1 ps over the last ten
cycles. On the transistor ring the error over the last ten cycles followed
where vctrl came to rest. It was 67.4 ps with vctrl at 0.5973 V (step 12,
second try), 37.9 ps at 0.6010 V (step 13) and 15.0 ps at 0.6038 V (step 12,
third try). C1 starts at vmid, and at rz 3 its time constant is 8 kOhm x 40
pF = 320 ns, longer than the run after release. The start error was 391 to
396 ps on the stand-in ring and 440 to 452 ps on the transistor ring.

CPU times were taken with up to six ngspice runs sharing the machine, and
they vary with its load. The deck of step 8 took 11.6 ms a time point in its
300 ns run and 16.7 ms in its 355 ns run.
