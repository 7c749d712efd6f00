# Transient stopped at its last time point

## Symptom
An anchor transient ending at 8.5 ns failed with "Timestep too small; time = 8.5e-09" on the output buffer's npn13G2 (VCO bench at tt).

## Cause
ngspice shortens the last step to land on the stop time, and the VBIC model did not converge on the sliver of a step that was left.

## Fix
Every transient runs 0.1 ns past the end of its measurements (to 7.1 ns, with the measurements ending at 7.0 ns).
