# Balance load on p2/n2 was a third of the div2 clock input

## Symptom
The ring's balance load on p2/n2 was a 10 fF cap_cmim per side, the estimate used before div2 existed. The div2 clock input measures 33.7 fF per side at tt, 33.1 fF at slow and 33.3 fF at fast (ac at 3.2 GHz on the divider's operating point, div2 alone with 50 uA of bias), so stage 0 drove about 23 fF per side more than stage 2.

## Cause
The ring was balanced against an estimate, and div2's 150 fF coupling capacitor in series with the gates of its two clock devices came out three times larger.

## Fix
The balance load copies the div2 clock input: the same 150 fF cap_cmim into the gate area of the two clock devices (lv nmos, w 10 um, l 0.13 um, m 2), biased from the ring's ibias through the same 5.3 kOhm rppd. In the same ac deck it presents 33.5 fF at tt, 32.7 fF at slow and 33.9 fF at fast, against 32.8, 32.2 and 32.8 fF for div2 beside it. A plain cap_cmim of 33 fF was rejected because it follows the cap corner and gave 29.9 fF at fast and 36.4 fF at slow.

The heavier load lowered band 0 at 0.60 V from 2.78 to 2.61 GHz at tt (VCO bench deck, schematic, with the ring's loads before ring-fine-range-slow.md).
