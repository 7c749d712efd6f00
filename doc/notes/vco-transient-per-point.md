# A transient per band and vctrl does not fit the CPU budget

## Symptom
The first VCO bench ran a transient at each of the 384 band and vctrl points. Settling and measuring a point takes 8 ns of circuit time (the replica loop settles in about 6 ns), and at 50 steps a cycle that is 1000 to 3500 steps a point, about 10 s of CPU a point with stand-in loads and more with the sampler's transistors: over an hour per corner against the 10 minutes allowed.

## Cause
The cost scales with points times cycles, and no point can be shortened below the replica loop's settling.

## Fix
The ring's frequency depends on band and vctrl only through the stage tail current, so the bench sweeps every point in DC for that current (one nested DC sweep with the band code as a voltage), runs transients at about 20 anchor points, and interpolates log f over log I between anchors. Three points left out of the interpolation check it (interp_check_pct, 0.1 to 0.2 % at tt, slow and fast), and the limits' corner points and the loop band's points are transients themselves. Anchors are all at 0.60 V except the two range ends, because transients of different points at nearly equal currents disagree by up to 0.2 % and would bend the interpolation.
