# The flip-flop counter did not fit 180 transistors

## Symptom
Three kit flip-flops, the next-state gates, three falling-edge copies and the fb buffer came to 182 transistors at the least, against a budget of 180 (count of kit cells by transistors).

## Cause
The copies need either a flip-flop on an inverted clock (32 plus an inverter) or a latch transparent while ck4 is low (sg13g2_dllrq_1, 20), and fb needs a buffer of its own.

## Fix
Bit 0 is a latch transparent while ck4 is high (sg13g2_dlhrq_1) that takes the inverted copy qn0, so the copy latch of bit 0 also serves as its master. The counter is 174 transistors. Its q0 changes only after the rising edge, as a flip-flop's would, because qn0 changes only after the falling edge. The bench checks the count and the copies over 40 cycles at tt and at slow (benches/counter.sp).
