# Closing the loop, block by block

The loop was first closed with every block as a behavioural stand-in
(benches/standins/), then each transistor block was swapped in alone or with
the block it needs. Each line names the run (`benches/loop/run tt` with the
stand-in list given) and its result. Figures come from the loop bench's
measurement, on the schematic, at tt.

| Step | Blocks on transistors | Result | Run |
|---|---|---|---|
| 0 | none | Locks: phase error 12.6 ps over the last ten cycles, 31.998 VCO cycles per reference cycle, settled 40 ns after the first compared edge, window 10 of 10, 12.8 s CPU | `--band 40 --vctrl 0.5992 --standin` all eleven cells, 500 ns |
| 1 | bias | Locks: 8.5 ps, 31.999, settled 40 ns, window 10 of 10, 107 s CPU | `--standin` all but bias, 500 ns |
| 2 | bias, filter | Locks: 18.5 ps (offset -16.8 ps), 31.999, settled 50 ns, window 10 of 10, 112 s CPU | 300 ns |
| 3 | bias, filter, pump | Locks: 9.3 ps, 31.998, settled 50 ns, window 10 of 10, 217 s CPU | 300 ns |
| 4 | bias, filter, pump, pfd | Locks: 11.2 ps, 31.998, settled 40 ns, window 10 of 10, 448 s CPU | 300 ns |
| 5 | bias, filter, pump, pfd, sampler | No operating point (gmin, source stepping and transient operating point all failed) | `--standin` ring, vtoi, outbuf, div2, div2s, counter |
| 6 | all eleven | No operating point, with any one of sampler, dividers, ring and vtoi, or pump, filter and pfd put back as stand-ins | `--band 12`, several stand-in lists |
| 7 | all eleven, from power-up | Locks: 23.6 ps (offset -12.5 ps), 32.004, settled 50 ns, window 10 of 10, 1575 s CPU for the loop run and 121 s for the band search (band 8, 3.198 GHz at vmid) | `benches/loop/run tt`, 255 ns, release at 90 ns, reference 3.5 ns after release |

Steps 5 and 6 failed for want of an operating point, not for the loop's
behaviour (loop-operating-point.md, sampler-idle-follower.md). After the
sampler's followers were biased and the bench moved to a power-up start,
the remaining seven blocks went in together, so their swaps were not
recorded one at a time. In step 7 the first reference edge led the first fb
edge by only 59 ps, because the counter's first fb edge came earlier than
the bench assumed; the reference now starts 2.3 ns after release.
