# Pump: lock offset from the steering gaps

With 4 um NMOS steering switches, the net pump charge per reference cycle was negative with ref and fb aligned. A transient of the pfd driving the pump into a 0.6 V source at tt (schematic, icp 4) put the zero of the net charge at fb 38 ps late, beyond the 25 ps static phase offset budget.

The flip-flop's Q_N output leads Q by one inverter (about 20 ps). On the up side the output switch (upb) therefore opens before the dump switch (up) closes at the end of each pulse, and the source current in that gap ends up in the dump node. On the down side the dump switch (dnb) opens before the output switch (dn) closes at the start, and the charge drawn from the starved source node is taken back from vctrl. Both gaps count against up, about 2 x 20 ps worth of charge.

The NMOS steering switches were widened to 20 um (5 um, m = 4). Their gate load delays dn, which balances the two gaps. benches/pump.sp prints the lock offset from the aligned and 40 ps late cycles: 1.8 ps at tt. The same measurement with the pump and pfd netlists at slow and fast (schematic) gave 4.1 ps and -0.6 ps.
