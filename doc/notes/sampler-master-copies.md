# Sampler: second copies of d1 and d2

## Symptom
With one sample of d1 and of d2, no decoder could tell a word sampled just before a divider edge from one six or twelve codes away (see the notes on the d1 edges and on the count windows). Master copies taken through emitter followers would have put the input pair's emitters two Vbe below vdd25, leaving the track transistor 0.24 V of Vce at the slow-cold crossing against about 1.2 V for the other latches, so their sampling instants would have moved with temperature.

## Fix
div2 and div2s each buffer their master output through a resistor-loaded pair (XQm1, XQm2, 1.75 kOhm loads, a 0.2 mA tail from the block's own mirror), so d1m and d2m reach the sampler at the level of d1 and d2. The master sees only the buffer's base. The sampler takes each copy in one more CML latch per reference edge (XL11 to XL14), and the code words grow to 13 bits with d1m and d2m on top.

The table gives the divider benches at the slow corner with the clock of the highest band at slow (6.972 GHz into div2, 3.486 GHz into div2s), each loaded with its sampler latches, before and after the change (benches/div2.sp and benches/div2s.sp, schematic, hand runs).

| Figure | Before | After |
|---|---|---|
| div2 top frequency of the sweep (swings of d1 and d1m over 0.2 V) | 8 GHz | 8 GHz |
| div2 d1 swing at 6.972 GHz | 0.224 V | 0.226 V |
| div2 clock to d1 | 49.4 ps | 49.4 ps |
| div2 d1m swing, lead over d1 | | 0.287 V, 55.6 ps |
| div2 current from vdd25 | 0.86 mA | 1.02 mA |
| div2s d2 at 1.743 GHz, swing | 0.284 V | 0.278 V |
| div2s d1 to d2 | 62.5 ps | 61.8 ps |
| div2s d2m swing, lead over d2 | | 0.336 V, 132 ps |
| div2s current from vdd25 | 1.02 mA | 1.18 mA |

The lead of each copy falls short of half its clock period by the delay of its buffer, 16 ps in div2 and 11 ps in div2s.

With the four latches added, benches/sampler.sp at tt (schematic, hand run) read 104 of 104 bits right, d1m and d2m included, on both edges. The tap steps stayed at 12.5 ps on the rising edge and 13.1 ps on the falling one, and the track clock now falls 238 ps after ref at tap 0 (233 ps before), because each clock net carries two more latches. The lock window read every fb offset right.
