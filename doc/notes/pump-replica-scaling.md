# Pump: replica scaled by width did not track

With the down source drawn as one 4 um device and its replica as one 1 um device (both L = 0.13 um), the same DC sweep at tt (schematic, icp 4) gave a down current 28% above the up current at every vctrl, with the replica itself balanced.

Narrow devices at minimum length do not scale with width, so the 4:1 width ratio gave a different current ratio. The replica amplifier balanced the replica, not the output branch.

Every replica device is now one unit of its output device, and the output devices are that unit with m = 4 (sources and steering switches alike). The same sweep then matched within 0.8% over 0.3 to 0.9 V.
