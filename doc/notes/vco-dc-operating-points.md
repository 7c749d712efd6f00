# VCO bench DC points were slow and garbled

## Symptom
384 separate operating points (alter the band sources, op) took 3 minutes at tt, most of them through gmin stepping with VBIC temperature warnings, and a note from ngspice landed inside an echoed result line, which the summary then rejected (VCO bench at tt, stand-in div2 and sampler). A later nested sweep (vctrl inside, band outside) stalled at band 34 to 35 for six minutes and aborted, because every band step also made vctrl jump back from 0.90 to 0.30 V. The bench then ran one `dc vctrl` sweep per band, each from its own operating point, and with the real div2 and sampler in the deck each of those went through gmin stepping, which put the DC part alone over the CPU budget.

## Cause
Every band started from its own operating point, the dividers and the idle sampler made each one slow, and ngspice's notes and the echo output shared one log.

## Fix
The band code is a bench voltage decoded into the seven band sources by behavioural sources, and between whole codes each bit moves linearly, so a DC sweep over the code is continuous. The bench runs one sweep over all 128 codes per vctrl value (0.30, 0.60 and 0.90 V), in whole-code steps, and leaves the ring's loads out of these sweeps (see vco-operating-point-loads.md). wrdata writes the currents to a file, ngspice's stdout and stderr go to separate files, and only whole result lines are read.

The three sweeps took 10.9 s at tt, 93 s at slow, where 96 of the 384 steps fell back to gmin stepping, and 9.9 s at fast (VCO bench sweeps, schematic). Half-code steps took 39 s at slow but 91 s at tt; the restarts come and go with the step. A band sweep of the whole deck, loads included, took 117 s for one vctrl value at tt in quarter-code steps, and the sweep without the loads in quarter-code steps gave the same currents to 1e-8 (tt).
