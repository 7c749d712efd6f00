# Pulse sources for the ring phases doubled the sweep time

## Symptom
With the six ring phases from pulse sources, the sweep deck took 250 s of CPU for 40 ns, with an average time step of 3.6 ps against the 6.25 ps maximum (first sweep deck, schematic at tt).

## Cause
Each pulse source sets four breakpoints a period, so six phases at 3.2 GHz put a breakpoint every 13 ps, and the solver shortens its step after each one. The deck holds about 350 MOS instances, at about 4.6 ms a Newton iteration, so the number of time points sets the run time.

## Fix
Each phase is a tanh of a sine, which gives a 40 ps edge (10 to 90%) at the source with flat tops and no breakpoints. A 40 ns run of that deck took 137 s with an average step of 6.1 ps. That run also used the KLU solver and a reference at 2.505 ns instead of 1.255 ns. KLU alone, in a 10 ns run with the pulse sources, took about as long as the default solver.
