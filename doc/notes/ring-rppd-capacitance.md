# Load resistor capacitance set the ring frequency

## Symptom
Changing the ring's 8 kOhm parallel load resistors from w 1 um, l 124 um to w 0.5 um, l 62 um (the same resistance) raised band 0 at 0.30 V from 2.2 to 3.14 GHz at tt in the VCO bench. At that speed the lowest band would have missed 3.0 GHz at the fast corner.

## Cause
The kit's rppd model carries area and perimeter capacitance to the substrate. The wide, long resistor added about 16 fF to every ring node, a fifth of the node's total.

## Fix
The narrow resistor was kept and the band DAC unit current was lowered from 1.56 to 1.09 uA (xqref from 32 to 46 units), which brought band 0 at 0.30 V back to 2.2 GHz at tt and 2.4 GHz at the fast corner with the ring as it then was. Resistor geometry on the ring nodes is chosen for its capacitance as well as its value.
