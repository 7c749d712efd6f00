# Tuning path slow between vctrl and the stage tails

## Symptom
At tt the path from vctrl to the ring's stage tail current was -3 dB at 47, 56 and 90 MHz at bands 0, 17 and 127 (vtoi bench, ac from vctrl to the voltage across stage 0's emitter resistor, schematic). A pole that low is a pole of the loop, about -8 degrees at the 6 MHz crossover.

## Cause
Two nodes set the bandwidth. The first was the gate of vtoi's output mirror, 47 um2 of hv pmos gate at 2.6 uA (band 0) to 9 uA (band 127). In weak inversion its transconductance follows its current and not its size, so the pole moved with the band and stayed far below 300 MHz. With that mirror shrunk to 7 um2 and fed four times the current, the ring's tail reference node came next: 29 bases of npn13G2v unit devices, about 280 fF, behind 1.6 kOhm of diode and degeneration, 275 to 340 MHz at slow (review runs of the vtoi bench at bands 0, 17 and 127).

## Fix
The ring's iband is now half of the DAC sum instead of an eighth, and vtoi's output mirror runs at 16 : 18 instead of 4 : 9, with 1 um by 0.45 um units. The fine current is the same fraction of the tail as before. The mirror's pole lies above 1 GHz at band 0 at every corner. Its gate area fell from 47 to 15 um2 in all, so its flicker noise, relative to the fine current, rises about 2.6 times in power. The jitter bench, which does not exist yet, has to weigh that.

The tail reference diode xqts now carries the whole DAC sum plus the fine current in one unit, twice the old unit current, and each stage tail is four units instead of eight. That halves both the node's resistance and the number of bases on it.

Table 1 lists the bandwidth at the end, each from `signoff sim signoff/pewter.toml vtoi --corner C` on the schematic. The bench runs every band at vmid and reports the worst, which is band 0 at every corner, so the loop bands (21, 41 and 7 at tt, slow and fast) lie above it.

| Corner | Band 0 | Band 127 | Worst band |
|---|---|---|---|
| tt | 533 MHz | 1734 MHz | 0 |
| slow | 431 MHz | 1060 MHz | 0 |
| fast | 664 MHz | 2702 MHz | 0 |

Each run takes under a minute of CPU.

The ring's own answer to a vctrl step is in ring-fine-step-response.md.
