# ck4 rested at mid-rail at dc

## Symptom
In the converged operating point of div2s, ck4 sat at 0.43 V, so the counter's clock buffers started half on (operating point of benches/div2s.sp with the counter replaced by a capacitor, tt).

## Cause
The converter's first inverter is biased exactly at its own trip point through the replica, and at dc the divider's outputs are equal, so all three inverters rested at their trip points.

## Fix
The replica NMOS is 20% wider than the signal inverter's, which biases the input about 20 mV below the trip point. ck4 now rests at vdd at dc. The offset moves each ck4 edge by a few picoseconds against a 0.3 V input swing, and the duty cycle stays at 51% at tt.
