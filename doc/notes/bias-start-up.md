# Bias core took over 10 ns to start

## Symptom
In a power-up transient of the whole loop (supplies ramped from zero in 1 ns, tt) the beta multiplier had not started 10 ns later: pbias was still 2.22 V, every output carried a few microamperes and the ring did not oscillate.

## Cause
The start-up pull-up xs_load (w 0.5 um, l 20 um) gave about 1 uA, so the start node rose at about 0.1 V/ns, and xs_kick (w 1 um) then pulled the 3 pF of pbias down slowly.

## Fix
xs_load went to l 2 um (about 10 uA), xs_sense to w 8 um (20 uA, still twice the pull-up once the core runs), and xs_kick to w 2 um. In the same power-up run the core started within 6 ns and the ring oscillated from 7.5 ns.
