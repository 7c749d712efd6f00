# Count copies change inside the assembly's d2 windows

## Symptom
The decoded code jumped by 11 to 13 codes near one d2 edge at tt and slow (benches/sweep/run, schematic). At tt, rising-edge words at 14.02 and 14.11 codes read 12 codes low, and falling-edge words from 3.02 to 3.41 codes did the same. At slow the rising-edge words from 7.58 to 9.60 codes read 12 codes low, the falling-edge words from 22.99 to 0.53 codes that were not garbled read 12 codes high, and 22 words near the copy changes on both edges were flagged as garbled. Fast showed no such jump. Words with a count bit between 0.3 and 0.7 vdd at both reads were left unread: 7 per edge at tt, 5 at fast, 10 and 11 at slow.

## Cause
The assembly decides the 12-code half from the copies q and qn from one code before to three codes after each d2 change, so neither copy may change there. In the sampled words the copies change 1.2 to 3.6 codes later after the counting d2 edge than at the pins. This lag was not traced further. The sampler's count inputs pass through minimum-size inverters (XM45 to XM56) and transmission gates, while d2 goes through a CML latch. The table gives both, in codes after the counting d2 edge.

| Corner | q0 at the pins | q sampled, rising / falling edge | qn sampled, rising / falling edge |
|---|---|---|---|
| fast | 5.5 | 7.3 / 6.3 to 7.0 | 18.1 to 19.3 / 19.5 |
| tt | 7.8 | 10.3 / 8.8 to 9.9 | 20.4 to 22.2 / 22.6 |
| slow | 11.0 | 12.7 to 14.3 / 14.5 to 14.7 | 27.0 / 23.7 to 26.4 |

At tt the rising-edge q and the falling-edge qn change in the code before a d2 change, and at slow both copies change between 0.3 codes before and 3 codes after one. The count bits are also sampled by latches without regeneration, so a bit caught in its edge stays near mid-rail for the whole hold. With the reference at 10.005 ns (8 cycles over the tt rising-edge slice, schematic) the same word read 12 codes low and the same two words were left unread, so the slice does not come from the fast sweep reference.

## Fix
Not made here. Each copy must change between about 2 and 10 codes after a d2 edge (counting 12 codes a half) at every corner. The sampled changes span 6.3 to 14.7 codes over corners, wider than that 8-code window, so no added delay can place them and the count path has to get faster: by about 5 codes (260 ps) at slow and half a code at tt. The path runs through the div2s CML-to-CMOS converter (2.3 to 4.8 codes), the counter's clock to output (3.2 to 6.2 codes) and the sampler's count inputs (1.2 to 3.6 codes). Narrowing the assembly's copy window to the code that holds the d2 change would clear tt and fast but not slow. It would also need the d2 change well inside that code, and at tt d2 is sampled 0.94 to 0.96 codes into it.

The assembly was later rebuilt to choose q + 1, qn + 1 or q by the 24-code position, which the d2 or d2m choice resolves first, with fixed switch points 6 and 17 codes after the d1 rise before the d2 rise. The q and qn margins came to at least one code at every corner (see the note Code assembly: fine to coarse, and the d1 margin), and the count latches now regenerate (see the note Sampler: count and window latches held a mid-level).
