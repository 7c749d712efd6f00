# Power bench stops converging at the reference start

## Symptom
With the repaired ring, sampler and pump, the power bench at tt reaches its first fb edge after the counter's release, places the reference, and then ngspice prints "Too many iterations without convergence" and makes no more progress until the bench's time limit. It happened in CI's run on da86a41 and again in a hand run of `signoff sim signoff/pewter.toml power --corner tt` on b895cd5 (schematic). The loop bench, which starts the same circuits through its own release and probe controls, runs through the same point at every corner.

## Cause
Not found. Two differences from the loop bench are suspects, neither tested: the power deck's split supplies with an ammeter per block, and the sampler now clocked with sample_en high in every deck that benches/lib/loop.sh builds.

## Fix
Not made. The power row is on the pending list (pewter:spec:power), and the README's 17.89 mW is marked as the figure from before the repairs.
