# VCO bench DC points from scratch were slow and garbled

## Symptom
384 separate operating points (alter the band sources, op) took 3 minutes at tt, most of them through gmin stepping with VBIC temperature warnings, and a note from ngspice landed inside an echoed result line, which the summary then rejected (VCO bench at tt, stand-in div2 and sampler).

## Cause
Every op started from zero, and ngspice's notes and the echo output shared one log.

## Fix
The band code is now a bench voltage decoded into the seven band sources by behavioural sources, so one nested DC sweep (vctrl inside, band outside) continues from point to point, and wrdata writes the currents to a file. ngspice's stdout and stderr go to separate files, and only whole result lines are read.

A later nested sweep (vctrl inside, band outside) stalled at band 34 to 35 for six minutes and aborted (lock search at tt, and the fast corner sweep): every band step also made vctrl jump back from 0.90 to 0.30 V. Each vctrl now gets a band sweep of its own from a fresh operating point, the decoded bits move linearly between whole codes so that no step flips several switches at once, the sweep takes quarter-code steps, and only whole codes are read.
