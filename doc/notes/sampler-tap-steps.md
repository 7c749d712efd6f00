# Sampler: uneven tap steps

## Symptom
With the tap capacitors switched by single NMOS devices, benches/sampler.sp at tt (schematic) gave steps of 10.1 ps at the rising edge and 14.5 ps at the falling edge. Moving the switch to the bottom plate of each capacitor made the steps non-monotonic (273.7, 272.4, 286.8 and 290.8 ps from ref to the track clock).

## Cause
An NMOS passes a high level only up to about 0.75 V, so each capacitor loaded the two edges of the tap node over different parts of their swing. At the bottom plate the switch left the plate floating when off, and the coupled edge forward-biased its drain junction, so an unselected capacitor still loaded the node.

## Fix
Each tap capacitor hangs on a full transmission gate, with a static inverter for the complement, and the receiver PMOS was widened to 3 um so that the tap node rises and falls with equal drive. The bench now reads 233.2, 245.8, 257.9 and 270.7 ps at taps 0 to 3, a step of 12.5 ps at the rising edge and 13.1 ps at the falling edge.
