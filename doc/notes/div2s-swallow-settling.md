# ck4 drifts after start-up and after each swallow

## Symptom
With d2 itself shifting by exactly 625 ps at each swallow, the ck4 edges moved 20 to 35 ps further at the slow corner and came back over about 10 ns. After the operating point the ck4 edges drifted by up to 250 ps over the first 15 ns at slow, and the first swallow then measured 565 ps instead of 625 ps (an earlier benches/div2s.sp with the first swallow at 20 ns and edges counted from 14 ns, slow model lines, and a copy that writes the ck4 and d2 edge times).

## Cause
The converter is ac-coupled with a 3 ns time constant. A swallow makes one half period of d2 twice as long, so the input level droops and the trip point is crossed late until the coupling recovers. At start-up the coupling capacitor holds the static d2 level of the operating point instead of its mean. The slow corner is the worst because the first inverter then switches slowly for a 0.26 V input.

## Fix
The first two inverters were doubled (2 um NMOS), which cut the converter delay at slow from 305 to 260 ps. The bench now counts edges from 20 ns and measures each shift over 16 ck4 edges. At slow it reads 612 ps for the first swallow and 624 ps for the second, at tt 623 and 625 ps. The drift is left in the design. A loop run should allow about 20 ns for the converter to settle, and a swallow reading carries up to 20 ps of error at slow in the first fb edge after the step. A dc-coupled converter from the 2.5 V to the 1.2 V domain was not found within the budget.
