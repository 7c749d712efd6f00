# Slow d1 edges with the div2s and sampler loads

## Symptom
With div2s and two sampler latch inputs on d1, the slave output rose in about 150 ps and reached only 0.32 V of swing at 3.2 GHz (first div2 bench, tt).

## Cause
The slave ran at 0.4 mA into 875 Ohm, and its load (the div2s clock coupling, two sampler pairs, 7 fF of route and the master) is about 60 fF.

## Fix
The slave runs at 0.5 mA into 770 Ohm and the master's load resistors grew by 10%, which gives 0.34 V per side and 43 ps from the clock edge at tt. A narrower clock pair (6 and 4 um instead of 10 um) was tried to cut the clock input from 30 to 21 and 16 fF, but the divider then missed edges at 6 GHz (output period off by 13%), so the 10 um pair stays.
