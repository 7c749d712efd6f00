# Sampler: low code bits above 0.3 vdd at slow

## Symptom
With the master-copy latches added, the first quarter-code sweep at slow (benches/sweep/run, schematic) read 60 rising-edge words with a bit between 0.3 and 0.7 vdd, and in 45 of them the decoded phase depended on that bit. The low outputs of the CML latches rested at 0.33 to 0.36 V, against 0.342 V for 0.3 vdd. Before the change they rested at 0.28 to 0.30 V.

## Cause
Each CML latch turns its state into a 1.2 V level through a PMOS, a diode and a 3x mirror (XM3) against a 30 kOhm pull-up, so the mirror sinks about 60 uA against 40 uA at tt and has little to spare at slow. The tails and follower sinks of all fourteen latches mirror one reference diode, and fourteen latches load it with 40% more base current than ten, which lowers every tail and so the PMOS current that feeds the mirror. The tail currents were not measured separately.

## Fix
XM3 is 2.5 um wide, a 5x mirror. The slow sweep then read every word with no used bit at mid-rail (3 unused bits on each edge), with no step over one code and none backwards, and took 873 s of CPU.
