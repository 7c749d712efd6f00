# Idle sampler made the free-running ring creep

## Symptom
The design review's finding DR-30 gives the ring, released in the tt loop at fixed vctrl, getting faster by about 1200 ppm/us over 350 ns while vg, ifine, iband and vmid stayed within 0.1 mV. The loop then ran with sample_en low, which turned the sampler's latch tails off.

## Cause
With its tail off, each latch input pair sat on two ring nodes with its emitters floating. Such a pair is a peak detector: its emitters charge through the base-emitter junctions at each crest of the ring phases and discharge only through leakage, so each cycle the ring gives less charge to them as they rise, and it speeds up as they settle. The loop preset start note records the emitters rising by 0.1 to 0.2 V over 24 ns.

The pull bench deck (ring, vtoi, bias, div2, outbuf and sampler, tt, band 13, vmid, schematic, hand run in /work/runs/sampler/ab), started from its operating point with the sampler of the time and sample_en low, shows the creep. The ring's mean frequency rose from 3.026632 GHz over 12 to 52 ns to 3.026883 GHz over 52 to 92 ns, and the parabola through the phase read once a reference period gave +1906 ppm/us over 12 to 92 ns. Over later 80 ns windows it gave -38, +9 and +146 ppm/us, so in this deck the creep ends after about 60 ns. The loop run starts the emitters from its power-up run instead of an operating point, which may be why the creep lasted longer there. That was not run.

## Fix
The ring now sees only the always-on followers of the sampler's phase buffers, and the latch tails stay on whatever sample_en is (see the note Sampler: the latches' state pulled the ring). The pull bench prints the drift of the same parabola at release and 200 ns later. `signoff sim signoff/pewter.toml pull --corner tt` (schematic) gave +344.9 ppm/us over 12 to 92 ns and +20.7 ppm/us over 212 to 292 ns. The frequency over 20 ns windows rose by 25 ppm from 12 to 62 ns and then held, so a smaller settling of some other node remains after the operating point, which was not found. At slow the same bench gave -20.2 and +122.9 ppm/us, with 20 ns windows scattered by 15 ppm and no trend over 12 to 272 ns. The parabola over eight reference periods therefore resolves about 100 ppm/us, not the 50 ppm/us aimed at, and no row reads it.
