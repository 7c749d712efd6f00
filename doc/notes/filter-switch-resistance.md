# Filter: bypass switch resistance and the effective zero resistor

A first transmission gate of 10 um NMOS and 20 um PMOS (L = 0.13 um, PMOS bulk on vdd) measured 475 Ohm at 0.6 V and 550 Ohm at 0.7 V in a DC sweep at tt (schematic). At rz 0 three such gates sit in the resistor path, against a limit of 100 Ohm in total. Near mid-rail both devices have little overdrive, the NMOS also losing to body effect.

The gates were widened to 120 um NMOS and 300 um PMOS. benches/filter.sp at tt (schematic) reads the switch share of the rz 0 path as 26, 79 and 34 Ohm at vctrl 0.3, 0.6 and 0.9 V. At slow the worst is 123 Ohm at 0.6 V, and that case is not met.

The wide gates add about 0.5 pF to each string node. That capacitance lowered the effective value of each segment below it: with the segments in the order 2k, 2k, 4k, 8k and nominal lengths, an impedance fit at 1 MHz at tt gave 15.4 kOhm at rz 7 and 9.4 kOhm at rz 4. The 8k segment now follows the base segment directly and the lengths were trimmed, so every code is within 1.2% of 2 kOhm x (rz + 1) at tt over 0.3 to 0.9 V.
