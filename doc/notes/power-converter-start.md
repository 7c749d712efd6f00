# First ck4 edge 9 ns into the power run

## Symptom
In the first power runs at tt, the ring and both CML dividers ran from the first nanosecond, but ck4 gave its first edge at 9.3 ns and fb at 13.2 ns. The wait for fb cost 65 s of the run's 200 s of CPU (hand run of benches/power/run on the schematic, with ck4, d1 and d2 saved).

## Cause
The power run takes the voltages of div2s from the start run, 2 ns into the power-up. There the rising d2n had pulled the converter's ac-coupled input xi to 1.52 V through XCi, against a trip point (vtrip) of 0.65 V. XRi and XCi give it a 3 ns time constant, so the first inverter stayed high for three of them.

## Fix
The power run starts xi and the dummy input xd at vtrip, where they sit in the running converter. The first fb edge then came at 5.8 ns, and the run's CPU fell to 115 s with three reference cycles (a hand run, band 8). The loop bench builds its start the same way and does not preset xi either.
