# Band DAC output settles in nanoseconds

## Symptom
After a band step inside one transient the tail current crept to its final value with a time constant near 3 ns, and frequencies read 4 ns after the step were up to 6 % off (tt, draft ring with a band 32 to 40 step).

## Cause
The DAC sum node carries the collectors of 175 unit npn13G2 devices and the mirror gates, about 1.5 pF, against the 2 kOhm of the pmos diode at band 32 (measured by an ac current into the node). A common-base npn with its base on the replica node, tried to isolate that capacitance, closed a second loop through the DAC, the mirror and the replica tail and oscillated near 1 GHz.

## Fix
The cascode was removed. The VCO bench starts every transient from its own operating point, so the DAC has settled before the ring starts. In the loop a band change needs several of these 3 ns time constants (measured on the draft ring; the final ring was not stepped), which the band search must allow before it counts.
