# A transient per band and vctrl does not fit the CPU budget

## Symptom
The first VCO bench ran a transient at each of the 384 band and vctrl points. Settling and measuring a point takes 8 ns of circuit time (the replica loop settles in about 6 ns), and at 50 steps a cycle that is 1000 to 3500 steps a point, about 10 s of CPU a point with stand-in loads and more with the sampler's transistors: over an hour per corner against the 10 minutes allowed.

## Cause
The cost scales with points times cycles, and no point can be shortened below the replica loop's settling.

## Fix
The ring's frequency depends on band and vctrl only through the stage tail current, so every point gets its tail current from a DC sweep and its frequency by interpolation in log f over log I through seven transient anchors: both ends of the range (band 0 at 0.30 V, band 127 at 0.90 V), band 0 at 0.60 V, and four bands at 0.60 V spaced evenly in log current. Straight segments between the anchors missed transients at the fast corner by up to 0.5 % (band 6 at 0.60 V), and a monotone cubic through the same anchors misses them by under 0.1 %, so the interpolation is the cubic.

The points that the rows are judged on are transients of their own: band 0 at 0.30 V, band 127 at 0.90 V, the loop band at 0.30, 0.60 and 0.90 V, and the worst band step and the worst fine range when they come within 0.5 and 1 point of their limits. They are compared with the interpolation for interp_check_pct. Running the new worst band after each such transient chased a flat minimum of the fine range across four bands at fast (bands 60 to 63, 5 minutes of CPU), so a band the interpolation puts within 0.1 point of one already run is not run.

Each transient is 7.1 ns long with its maximum step at 50 steps a cycle of an upper bound of its frequency: the interpolation plus 3 %, or along the anchors the exponent of f(I) over the last interval (at least 1) plus 2 %. The bench took 249 s of CPU at tt, 415 s at slow and 670 s at fast (`signoff sim signoff/pewter.toml vco --corner C`, present ring, one thread, with other runs on the machine). The fast corner costs most because its ring runs fastest, up to 10.2 GHz, and because three of its points need a second run from the seed (vco-anchor-step-chain.md).
