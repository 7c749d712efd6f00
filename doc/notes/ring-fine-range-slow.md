# Fine range short of 6 % at the slow corner

## Symptom
With its real loads and the new balance load, the VCO bench gave fine_range_pct = 5.89 % at slow, on the 0.60 to 0.90 V side of bands 20 to 45, against the 6 % row (tt 7.5 %, fast 6.7 %; VCO bench sweeps, schematic). The lower side had 8 % and more there.

## Cause
At slow, vmid is 0.57 V, so vtoi's pair is already past balance at 0.60 V: at band 31 it steers 58 % of its current to the ring there and only 41 % is left for the upper side. The ring also turned that current into frequency weakly, as I^0.67 in the middle bands at slow against I^0.78 at tt, because its swing grew with the tail current (0.18 V at band 0, 0.21 V at band 28). xqvar, which added replica drop in proportion to the tail current, made most of that growth.

## Fix
Two attempts preceded the fix.

1. vtoi as two weak-inversion pairs with opposite offsets of about 47 mV (widths 4 : 1 and 1 : 4) to spread the steering: the upper side of band 29 at slow went only from 5.92 to 5.99 %, at 142 MHz of vtoi bandwidth instead of 213 MHz and three more MOS. Not kept.
2. xqvar taken out alone: band 29 at slow reached 6.4 % and the fast band step fell from 2.38 to 2.17 %, but vg then ran into the amplifier rail at the top bands at slow (0.04 V at band 127, 0.60 V) and band 127's upper side collapsed to 1.2 %. xqvar had been holding the top bands.

The fix keeps xqvar out and widens the loads from 20 to 30 um (the replica pmos from 5 to 7.5 um), so the replica loop needs less gate drive at the top bands: vg stays at 0.50 V at band 127, 0.90 V, slow. The VCO bench then gives fine ranges of 8.17 % at tt, 6.27 % at slow and 7.42 % at fast, and band steps of 2.01, 1.60 and 2.68 % (sweeps at tt, slow and fast, schematic). The wider loads lowered the ring's swing by 10 to 15 %, to 0.15 to 0.20 V per side; div2 still divides by two on it (ratio 2.00, 0.39 to 0.43 V out, band 12 at tt and band 5 at fast in the VCO bench deck).
