# Sampler: lock window latch held a mid-level

## Symptom
With fb rising together with ref, benches/sampler.sp at tt (schematic) read late at 0.89 V instead of a clean low or high, and with fb 80 ps late it read late high, so the window looked shifted by about 150 ps.

## Cause
The transmission gates of the CMOS latches had their NMOS on the track clock and their PMOS on the hold clock, which rises 45 ps before the track clock falls. In that gap only the NMOS conducted, and an NMOS alone cannot pull its store above about 0.65 V. A rising fb that arrived in the gap was held at that level.

## Fix
The PMOS gates now take trkb, an inverter of the track clock, so both devices turn off within about 20 ps of each other. A bisection on the fb offset (static ring, 7 steps, tt) then put the window at -190 and +148 ps, and with the second delay trimmed to 13 kOhm at -166 and +143 ps around the ref edge at tap 0. The bench reads early and late correctly for fb at -400, -100, 0, +80 and +400 ps, with the sampler on and idle.
