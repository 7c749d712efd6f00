# Ring slows down for a moment when vctrl steps up

## Symptom
With the reference started 1.9 ns ahead of fb, the transistor loop had not settled 180 ns later: the phase error was still 0.73 ns, falling by about 19 ps a cycle, with vctrl near 0.72 V (`benches/loop/run tt --band 8`, 275 ns, schematic). Right after the first 1.9 ns up pulse raised vctrl from 0.60 to 0.70 V, the VCO period rose from 308 to 327 ps, where a faster ring was expected, and it took about 20 ns to come back.

## Cause
vtoi adds its fine current to the tail at once, but the replica loop that sets the load gate vg can only slew at about 15 to 40 V/us into its 1.35 pF. Until vg has moved, the larger tail current makes a larger swing, and a larger swing makes a slower ring. Small steps stay inside the replica loop's linear range, which is why a start with a small phase error settles in about 50 ns.

## Fix
Not fixed yet. The loop bench now starts the reference 0.4 ns ahead of fb, inside the range that the specification asks for, and the ring's response to a large vctrl step stays an open item of the ring (a faster replica loop, or a fine control that does not move the swing). The first run with a 59 ps start locked in 50 ns.
