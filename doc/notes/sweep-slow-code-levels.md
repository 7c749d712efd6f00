# Sampled words left unread at the slow corner

## Symptom
At slow, 12 of 12 rising-edge words and 4 of 12 falling-edge words were flagged as unsettled when read at 1.05 and 1.55 ns after their edge with a settled band of vdd/4 to 3 vdd/4 (sweep deck, 14 reference cycles, schematic at slow). At tt every word was read.

## Cause
The sampler's 1.2 V outputs come from a 30 kOhm pull-up against a mirrored sink. At slow a low output rests at 0.28 to 0.30 V, close to vdd/4 (0.285 V), and a rising output reaches 0.7 vdd only 1.4 ns after the reference edge.

## Fix
A bit counts as read below 0.3 vdd or above 0.7 vdd, the usual CMOS input levels, and the words are read at 1.5 and 1.8 ns after their edge. The same runs then read every word at tt, slow and fast. In the loop the logic has from 1.4 to 5.6 ns after each edge at the 100 MHz reference.
