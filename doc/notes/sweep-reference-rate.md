# Sweep reference one ck4 period long left the sampler unread

## Symptom
With the reference at 1.255 ns (one ck4 period and 5 ps) the falling-edge track clock of the sampler only pulsed to 0.8 V, and the CML code outputs sat between 0.2 and 0.6 V at every read (a first sweep deck with div2, div2s, counter and sampler, 40 ns, schematic at tt).

## Cause
The sampler tracks again only after its hold stretch, 0.75 ns after the opposite reference edge at tt, and a code word then needs about 0.5 ns at tt and 1.4 ns at slow to settle. Half periods of 0.63 ns leave no tracking time and no settled word.

## Fix
The sweep reference runs at 2.505 ns (two ck4 periods and 5 ps), so each half period is 1.25 ns. Every word is then steady from 1.4 to 1.9 ns after its own edge at tt, slow and fast (sweep deck, 14 reference cycles per corner, schematic). The bench reads each word at 1.5 and 1.8 ns.
