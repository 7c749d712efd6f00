# Ring tails near breakdown

## Symptom
The ring's stage tails sat at Vce 1.48 V at tt and 1.65 V at the fast process, 125 C and 2.625 V, where their base current reversed (-0.86 uA at 344 uA). The ring followed vdd25 at 0.51 GHz/V in band 17 at tt, 0.42 of its gain there, and band 0 at the fast process and 125 C moved by 9.5 % between the supply ends. An operating point of the VCO bench's deck at the fast corner's supplies with the header at 125 C, band 0 and 0.30 V, found more npn13G2 devices of the ring and vtoi at or past the kit's vce_max of 1.6 V, listed in table 1 (schematic, before the fix).

| Device | Node at its collector | Vce, fast process, 125 C | Vce, fast corner, -40 C |
|---|---|---|---|
| vtoi xqmo, xqco | the gain cell's diodes, vdd25 - Vbe | 2.05 V | 1.84 V |
| ring xqbase, DAC units | dlow, vdd25 - Vsg | 1.78 V | 1.74 V |
| ring stage tails xqt | the stage's emitters | 1.66 V | 1.59 V |
| ring xqa5 | vg | 1.63 V | 1.69 V |
| ring xqsw (band 127, 0.90 V) | vref | 1.63 V | 1.91 V |
| ring xqvb | 2 Vbe | 1.22 V | 1.62 V |
| vtoi xqdump | vdd25 | 1.15 V | 1.56 V |

## Cause
Each of these devices has its collector tied to a node that follows vdd25, while its emitter sits a Vbe or less above ground. More degeneration cannot bring the stage tails down at 2.375 V and -40 C (the reviewer's hand calculation), and most of the other devices carry no degeneration to raise.

## Fix
Every device in table 1, and every device that must match one of them, is now an npn13G2v (vce_max 2.2 V) of the kit's smallest legal size, one emitter of 0.12 by 1 um (Nx = 1, le = 1 um; the kit allows Nx 1 to 4 and le 1 to 5 um). Its saturation current is within 20 % of an npn13G2 of Nx = 1, so the mirrors and the Vbe/rppd share of the drop reference kept their levels. Ratios are set by multiplicity, never by Nx or le, because the npn13G2v model does not scale linearly in le. The switching pairs, the replica amplifier's input pair and xqvf stay npn13G2.

| Family | Devices now npn13G2v |
|---|---|
| DAC and what shares its ibias diode | xqref, xqbase, xqb0 to xqb6, xqsw, xqamp |
| Tail reference and what shares it | xqts, the stage tails xqt, xqrep, xqvar |
| iband mirror | xqbd, xqbo |
| Replica amplifier output mirror | xqa4, xqa5 |
| Vbe reference | xqvb |
| vtoi sinks and gain cell | xqcd, xqco, xqmd, xqmo, xqda, xqdb, xqout, xqdump |

The largest npn13G2v Vce is 2.06 V (vtoi xqmo at the fast process and 125 C), under its 2.2 V.

## Supply pushing left
The fix removed the reversed base currents but not all of the pushing. At slow, band 41 at 0.57 V runs at 3.2009 GHz with vdd25 at 2.375 V and 3.2414 GHz at 2.625 V, 0.162 GHz/V or 0.165 of the gain there, against at most 0.1 (VCO bench at slow). DC operating points of the same deck without its loads, at the same band and vctrl, give the share of each path in table 2.

| Current | Change from 2.375 to 2.625 V |
|---|---|
| ibias into the DAC's diode xqref (bias block output) | +1.41 % |
| xqsw, the drop reference's copy of ibias | +1.52 % |
| Tail reference xqts (DAC sum through xptail, and ifine) | +2.09 % |
| Stage 0 tail | +2.34 % |

The tail follows ibias and adds about 0.7 % from the output conductance of the DAC's pmos mirror (xptail, whose drain sits at the tail reference, 0.8 V, while its source follows vdd25) and 0.25 % from the Early effect of the tails. The drop reference follows ibias with its Vbe share held fixed, so the ratio of tail current to swing rises by about 1 % across the supply range. A cascode on xptail, xpband and vtoi's xmfine, with its gate a fixed distance below vdd25, and a bias output that does not follow vdd25, would remove most of it. Neither was tried.

## Figures
At the fast process, 125 C and 2.625 V the stage tails now sit at Vce 1.673 V with 277.6 uA and a base current of +0.326 uA at band 0 and 0.30 V, and at 1.315 V with 1211.6 uA and +1.570 uA at band 127 and 0.90 V. The tail reference's base current is +0.081 and +0.388 uA. Band 0 at 0.30 V runs at 2.391 GHz there, under the 3.0 GHz the band range needs. These come from operating points of the VCO bench's deck with its loads and from `benches/vco/run fast --bands 0 --vctrl 0.30,0.63` with the header's temperature set to 125 C (hand runs, schematic). The same points with vdd25 at 2.375 V found no operating point on the first try, and the seeded retry was stopped before it ended, so that crossing was not run.

Table 3 lists the VCO bench at each corner (`signoff sim signoff/pewter.toml vco --corner C`, schematic). The slow run was made in a copy of the worktree whose circuits and VCO bench were the same files.

| Figure | tt | slow | fast |
|---|---|---|---|
| Lowest band at 0.30 V | 1.925 GHz | 1.648 GHz | 2.263 GHz |
| Highest band at 0.90 V | 7.051 GHz | 5.543 GHz | 9.019 GHz |
| Fine range, worst side of worst band | 8.77 % (band 74) | 7.33 % (band 91) | 8.42 % (band 74) |
| Band step, widest | 2.22 % | 2.11 % | 2.35 % |
| Loop band, frequency at vmid | 21, 3.2199 GHz | 41, 3.2005 GHz | 7, 3.1780 GHz |
| Gain at vmid, at the 0.30 V end, at the 0.90 V end | 1.231, 1.276, 1.060 GHz/V | 0.984, 0.998, 0.819 GHz/V | 1.486, 1.507, 1.316 GHz/V |
| Loop band at vmid, vdd25 at 2.375 and 2.625 V | 3.1899, 3.2487 GHz | 3.2009, 3.2414 GHz | 3.0974, 3.1784 GHz |
| Supply pushing, and over the gain at vmid | 0.235 GHz/V, 0.191 | 0.162 GHz/V, 0.165 | 0.324 GHz/V, 0.218 |
| Swing | 0.184 to 0.229 V | 0.218 to 0.285 V | 0.168 to 0.195 V |
| CPU | 687 s | 697 s | 651 s |

The gain at the fast corner's 0.30 V end, 1.507 GHz/V, is 0.5 % above the 1.5 GHz/V that the loop is designed for. A mirror ratio of 16 : 17 in vtoi would bring it to about 1.42 GHz/V and the slow fine range to about 6.9 %; it was not run. The CPU figures were taken with the machine loaded to about 12 runs on 8 cores, and include two supply transients of about 45 s each.

Table 4 lists the drift bench at each corner (`signoff sim signoff/pewter.toml drift --corner C`, schematic). The largest npn13G2 Vce comes from the operating points at band 0 and 0.30 V and band 127 and 0.90 V, at -40 and 125 C. It is set by the idle sampler's latch devices xl1 to xl14 xq9, which carry no current. Left out of the listing by hand, the same operating points give the largest Vce of the ring and vtoi and of the whole deck without the sampler, in the last two rows.

| Figure | tt | slow | fast |
|---|---|---|---|
| Bands found at -40 and 125 C | 19, 22 | 34, 41 | 7, 8 |
| Margin of 3.2 GHz inside the fine range at the other end | 5.811 % | 3.433 % | 7.704 % |
| Gain at the lock voltage over the gain at vmid | 0.961 | 0.906 | 0.988 |
| Largest npn13G2 Vce, and where | 1.700 V, sampler xl5 xq9, 125 C | 1.582 V, sampler xl5 xq9, 125 C | 1.815 V, sampler xl5 xq9, 125 C |
| Largest npn13G2 Vce in the ring and vtoi | 1.024 V, xqvf, -40 C | 0.933 V, xqvf, -40 C | 1.109 V, xqvf, -40 C |
| Largest npn13G2 Vce without the sampler | 1.478 V, outbuf xqt2, 125 C | 1.371 V, outbuf xqt2, 125 C | 1.581 V, outbuf xqt2, 125 C |
| CPU | not kept | 1475 s | 1396 s |

The tt run's CPU figure was lost when the next run emptied its folder. Both CPU figures are well over the 7 minutes planned. One 9.6 ns transient of the VCO bench's deck at band 16 took 57.8 s with the ring before the fix and 56.6 s with it, run one after the other on the same loaded machine (6913 and 7156 Newton iterations), so the rise comes from the machine's load and not from the new devices.

