# Drift bench stopped on its Vce operating points

## Symptom
The first run of the drift bench with the largest npn13G2 Vce stopped at tt after all its ring points, with "ngspice failed" on the deck that held both operating points at 125 C (band 0 at 0.30 V, then band 127 at 0.90 V, loads included). The deck at -40 C had passed. The run's folder was emptied by the next run before its ngspice log was read (`signoff sim signoff/pewter.toml drift --corner tt`, schematic).

## Cause
Not found. By hand, the same deck converged at tt and 125 C with the hand-run header in 19 s, and at slow and 125 C with the sign-off run's own header and cells in 16 s. The deck's operating point with the dividers and the idle sampler is known to be fragile (vco-operating-point-loads.md).

## Fix
Each of the four points is now a deck of its own, so one failure does not hide the others, and a point that fails is tried once more with rshunt lowered from 1e9 to 1e8 Ohm. The failing lines of ngspice go to the bench's stderr. On the rerun at tt every point converged at the first try, in 4.5 to 16 s of CPU each.
