# VCO bench found no operating point with div2 and the sampler

## Symptom
With the real div2 and sampler in the VCO bench, the operating point failed at bands 0 and 127 at tt (points mode, vctrl 0.60 V): dynamic and true gmin stepping, source stepping and the transient operating point all failed, with "trouble with xqdiv2s", after about 3 minutes of CPU each. The same deck converged in 1 to 6 s with either div2 or the sampler taken out, and failed the same way with the bias block replaced by ideal 50 uA sources.

## Cause
div2 has no stable DC point (see div2s-operating-point.md), and with sample_en low the emitters of the idle sampler's input pairs are held by junction leakage alone. Together they make the gmin continuation fail or succeed with small changes to the matrix.

## Fix
The bench deck carries `.options rshunt=1e9`, 1 GOhm from every node to ground, which draws at most 2.6 nA from any node. With it the operating point converged at every point of the tt sweep, but band 13 at 0.60 V still failed at the fast corner (with the present ring). For such a point the bench takes one operating point of the whole deck where it converges (the seed, band 0 at 0.60 V, with three more points to fall back on), writes it out with `wrnodev`, and runs the failed points again with it as nodesets. From these nodesets Newton converged at bands 13, 64 and 127 of the fast corner in under 2 s each without gmin stepping. Nodesets from the ring, vtoi and bias alone were not enough: band 13 at fast still failed after 212 s. The nodesets are a second try only, because at tt Newton from them failed and fell back to gmin stepping, which made every operating point about four times slower (21 s against 5 s, VCO bench deck at tt).

The DC sweeps of the tail current leave the loads out, because they do not set it: at band 0, tt, the tail current with and without the loads differs by 2e-5 of its value.
