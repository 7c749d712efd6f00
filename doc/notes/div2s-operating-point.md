# div2s operating point failed once other blocks shared the deck

## Symptom
The div2s bench stopped at the operating point: dynamic and true gmin stepping, source stepping and ngspice's own transient operating point all failed, with NaN on every node and "trouble with xdut.xqr". div2s alone, or with only a few devices beside it, converged through true gmin stepping. Adding the counter, forty kit inverters on their own supply, or the internal node of a cap_cmim was enough to tip it (benches/div2s.sp and reduced copies, tt).

## Cause
With the clocks ac-coupled, both clock gates sit at the same dc bias, every latch splits its tail between the data and the hold pair, and the master-slave loop is a free-running oscillator whose dc point is unstable. The gmin continuation through that point is fragile and fails or succeeds with small changes to the matrix. The default transient operating point steps 100 ns at a time and cannot follow a circuit that oscillates at a few GHz.

## Fix
The decks take the operating point from a short transient from zero, `optran 0 0 0 5p 3n 0` in the control section. It converged in every run made with it: the div2s bench (div2s and the counter) at tt, slow and fast, the div2 bench at tt, slow and fast, and the reduced deck of div2s with the counter that had failed before. Node sets on the latch outputs and an offset between the two clock-gate biases were tried and did not help. A deck that holds div2 or div2s needs the same line.
