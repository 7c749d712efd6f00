# Sampler: the latches' state pulled the ring

## Design
Each ring phase pair reaches its two sampling latches through one always-on buffer in the sampler: two emitter followers, each with a 100 uA sink, into a resistor-loaded pair of 0.2 mA with 1.75 kOhm loads, the master-copy buffer of div2 and div2s. The ring therefore sees the followers' bases alone, whatever the latches do, and the latches see the ring phases at the level and with the edges of d1m and d2m. sample_en gates the latch clocks and nothing else. While it is low the rising and falling track clocks stay low and the hold clocks high, so every latch holds with its tail on, and the window detector runs on a clock gate of its own that sample_en does not reach.

## Symptom
The design review's finding DR-33 gives the ring at tt, band 17 and 0.6 V, with the div2, outbuf and sampler loads, at 312.83 ps with sample_en low and 308.66 ps with it high. sample_en then turned the latch tails on and off, and the ring phases drove the latch input pairs directly.

A first fix fed each phase pair through the master-copy pair alone, straight from the ring, with the latch tails always on. The pull bench deck (ring, vtoi, bias, div2, outbuf and sampler, band 13, vmid, tt, schematic, hand runs in /work/runs/sampler) still gave the ring 0.305 % faster with sample_en high than low over 12 to 32 ns, and 0.23 % to 0.35 % in each 2 ns window, the least just after each rising reference edge.

## Cause
The pair's collectors swing 0.35 V against its bases, so the ring saw the pair's base-collector capacitance multiplied by the pair's gain over each edge. That gain depends on how fast the outputs move, which depends on the latches' input pairs behind them: a tracking latch loads its buffer with a conducting pair, a holding one with a pair whose emitters float. With the ring latches taken off the buffers and fed from fixed levels, the pull fell to 0.007 %, and the ring ran 2.8 % slower than with them, because the unloaded outputs moved faster. Neutralizing the pair with two base-collector junctions cross-coupled to the opposite outputs left 0.128 % and slowed the ring by 2.5 %.

## Fix
Followers between the ring and the pair keep their collectors at vdd25, so no Miller charge from the pair's outputs reaches the ring. The pair's emitters then sit two Vbe below the ring, which leaves its tail 0.6 V of Vce or more, and each follower sink carries a 3.5 kOhm resistor in its collector to stay under 1.4 V. The same two short runs then gave 0.0096 % at tt, and the ring ran at 3.326 GHz at band 13, 4.3 % faster than with the latches fed straight, so the loop band moves down.

The latch tails stay on with sample_en low, so the 200 kOhm bleed that kept the idle followers on is gone.

## Power
| Part | vdd25 current, design |
|---|---|
| Three phase buffers, 0.2 mA pair and 2 x 0.1 mA followers each | 1.2 mA |
| Fourteen latch tails and follower sinks, now on with sample_en low | 2.1 mA |
| 200 kOhm bleeds removed | -0.07 mA |

## Results
`signoff sim signoff/pewter.toml pull --corner C` (schematic) gave the figures below. The pull is taken over three reference periods, 12 to 42 ns, at the band nearest 3.2 GHz at vmid.

| Corner | Band | Ring with sample_en low, high | Pull | CPU |
|---|---|---|---|---|
| tt | 10 | 3.1801, 3.1804 GHz | 0.0084 % | 1145 s and 203 s of ring runs |
| slow | 28 | 3.1872, 3.1876 GHz | 0.0134 % | 1517 s and 239 s of ring runs |
| fast | | | not measured | |

At fast every ring run of the band search was refused. The VCO bench's points mode bounds the frequency at 14 GHz per mA of tail current to set its time step, and the lighter ring now runs faster than that (band 19 at 0.63 V: 4.488 GHz at 0.300 mA, 46.6 steps a cycle against the 48.5 it accepts). The bound has not been raised here, and the fast corner has not been run again.
