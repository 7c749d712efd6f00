# Pull bench stopped before the ring edge after its last reading

## Symptom
In CI's run on da86a41 the pull bench failed at tt and slow: "no crossings around 4.2e-08 s in idle.dat" at tt and "no crossings around 2.92e-07 s in sampling.dat" at slow (`signoff run signoff/pewter.toml`, schematic). The same bench had given its figures at fast in a hand run of `benches/pull/run fast --band 3`.

## Cause
figures.awk reads the ring's phase at each reading time between two rising zero crossings of p0 - n0. The idle run stopped at 42.2 ns and the long run at 292.2 ns, 0.2 ns after their last readings, and a ring period at the loop band is about 0.31 ns. Whether an edge fell into those 0.2 ns depended on the ring's phase at the corner, so the bench could fail at any corner.

## Fix
Both runs go on 1 ns past their last reading (43 and 293 ns), which holds three ring periods at 3.2 GHz.
