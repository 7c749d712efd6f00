# Pump: lock offset from the steering gaps

With 4 um NMOS steering switches, the net pump charge per reference cycle was negative with ref and fb aligned. A transient of the pfd driving the pump into a 0.6 V source at tt (schematic, icp 4) put the zero of the net charge at fb 38 ps late, beyond the 25 ps static phase offset budget.

The flip-flop's Q_N output leads Q by one inverter (about 20 ps). On the up side the output switch (upb) therefore opens before the dump switch (up) closes at the end of each pulse, and the source current in that gap ends up in the dump node. On the down side the dump switch (dnb) opens before the output switch (dn) closes at the start, and the charge drawn from the starved source node is taken back from vctrl. Both gaps count against up, about 2 x 20 ps worth of charge.

The NMOS steering switches were widened to 20 um (5 um, m = 4). Their gate load delays dn by about 45 ps, which balances the two gaps. The pump bench printed the lock offset from the charge into the filter in aligned and 40 ps late cycles: 0.08 ps at tt, -1.1 ps at slow and 1.2 ps at fast (schematic).

The balance is bought with timing, so in lock up still starts about 45 ps before dn and vctrl carries a short doublet each cycle. The same bench read its 100 MHz part as 0.72 mV at tt, 1.0 mV at slow and 0.57 mV at fast, which with 1.5 GHz/V is a reference spur of -45.3, -42.4 and -47.4 dBc. Equal Q and Q_N timing in the phase detector would remove both the gaps and the doublet.

The spur figures above come from aligned cycles at rz 6 with a fixed gain. The spur in lock is in pump-spur-in-lock.md.
