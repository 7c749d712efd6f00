# Offset deck started one cycle slipped at one seed

## Symptom
Of the 12 fixed seeds of the offset deck at tt, seed 5 read a lock offset of -322.8 ps, while the others lay within about 26 ps (CI's run on da86a41, schematic). Its up switch stayed on for nearly a whole reference cycle in every measured cycle.

## Cause
The deck started the pfd from its operating point alone. With seed 5's mismatch that operating point left one flip-flop set, so the detector began a whole cycle behind, and with fixed ref and fb edges nothing ever brought it back. A closed loop would slip a cycle and recover, so this was the deck's fault and not a lock offset.

## Fix
The pfd's hold input is driven high for the first 1 ns, before the first edges, as the logic leaves it at reset, and the filter's hold stays low. A hand run of seed 5's deck with this start (netlist of CI's run on da86a41) read +11.07 ps. In CI's run on 13026a5, with the pump's dump follower, the 12 seeds read -12.9 to +15.3 ps (schematic).

The same change runs the deck at a 5 ps time step in place of 2 ps. At seed 1 the lock offset read 1.294 ps against 1.355 ps at 2 ps, in 109 s of CPU against 283 s (hand runs of seed 1's deck on da86a41's netlist).
