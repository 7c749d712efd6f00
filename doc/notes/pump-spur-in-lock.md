# Pump: reference spur taken from aligned cycles

## Symptom
The first pump bench took the 100 MHz part of the vctrl ripple over cycles in which ref and fb were aligned, and turned it into sidebands with a fixed 1.5 GHz/V at tt alone. Run at every corner with the ring's own gain, the same reading gave -32.4 dBc at icp 15 at the slow corner (3.68 mV of ripple at 1.31 GHz/V), over the -33 dBc limit (schematic, hand run of the pump bench).

## Cause
With aligned edges the pump's net charge per cycle is not zero (17.6 fC at icp 15 at slow, where the lock offset is -43 ps). Each cycle that charge lands on C2 (1 pF) and leaves through the zero resistor with a time constant of 8 ns, close to the reference period, so the reading measured the pump's offset rather than the ripple of a locked loop. In lock the loop moves fb until the net charge is zero.

## Fix
The bench runs the pfd, pump and filter at icp 4 and at icp 15, each with four aligned cycles and four with fb 40 ps late. The lock offset is where the net charge crosses zero between the two, and the 100 MHz part of the ripple there is interpolated between the two runs' parts (in-phase and quadrature alike). One more run at icp 15 at the slow corner with fb 43 ps early gave 282 uV directly, against 259 uV interpolated, and a residual of -1.7 fC a cycle. The gain is the ring's slope at the loop band, measured in the same bench at that corner.

The table gives the spur in lock (schematic, hand runs of the pump bench).

| Corner | Band, gain | Ripple at icp 4 and 15 | Spur at icp 4 and 15 |
|---|---|---|---|
| tt | 8, 2.26 GHz/V | 68 and 116 uV | -62.3 and -57.7 dBc |
| slow | 21, 1.31 GHz/V | 66 and 259 uV | -67.3 and -55.4 dBc |
| fast | 1, 3.71 GHz/V | 51 and 54 uV | -60.5 and -60.0 dBc |
