# Pump: sources sized for matching

## Symptom
With the kit's mismatch models at the slow corner over 12 seeds, up against down current spread with a sigma of 8.5 % at icp 4 and 0.6 V (worst 16.6 %) and 5.2 % at icp 15 and 0.3 V. The offset deck put the lock point at -72.1, -86.5 and -4.0 ps for seeds 1 to 3, against -10.9 ps without mismatch. Without mismatch the slow corner's 1.97 % rested on one point, with 4.53 % at 0.25 V and 0.96 % at 0.35 V.

## Cause
Up against down current is set by how well each output source matches its replica, because the replica amplifier makes the replica's up and down currents equal. The down source and its replica were 2 um by 0.13 um units, 0.26 um2 for the replica. With the kit's 3.9 mV um for the NMOS threshold, that is 7.6 mV, or 8 % at a gm/ID of 11. At L = 0.13 um the kit also draws a length spread of 2 nm, 1.5 % of the current, whatever the area. The down source also sat in triode at vctrl 0.3 V at the slow corner, so the replica amplifier's offset showed up as current mismatch there.

## Fix
The sources, the replica and the current DAC are long-channel devices, and the replica is a full copy of the output branch rather than a quarter, which needs 1.6 times less gate area for the same spread. The table gives the sizes.

| Device | Before | After | Gate area |
|---|---|---|---|
| Down source and its replica | 4 x 2 um / 0.13 um, replica 1 x | 4 x 50 um / 2 um, each | 400 um2 each |
| Up source and its replica | 4 x 64 um / 0.5 um, replica 1 x | 4 x 80 um / 0.6 um, each | 192 um2 each |
| Steering switches and replica switches | 24 um / 0.13 um | 48 um / 0.13 um | |
| DAC unit and its diode | 0.5 um / 0.5 um | 1 um / 2 um | 2 um2 a unit |

By Pelgrom from the kit's models (3.9 and 2.2 mV um) each source pair spreads by about 0.4 % at icp 4 (gm/ID 17 and 22 at tt). The down source runs at a gm/ID of 8.4 at icp 15 at the slow corner, and keeps 0.29 V against its saturation voltage of 0.23 V at vctrl 0.3 V. The up source keeps 0.20 V at vctrl 0.9 V and icp 15 at the slow corner, which is its saturation voltage. The switches doubled for the reason in pump-source-node-charge.md, and the wider up switch gives the up source back the headroom that a narrower source needs.

The long down source puts nbias at 0.15 to 0.38 V. With the old amplifier the NMOS half could not pull nbias below its own tail node at high vctrl, and the first long-channel netlist read -12 % at 0.9 V at the slow corner with the replica 358 mV below vctrl. The NMOS half now reaches nbias through a PMOS and an NMOS mirror, so either half can drive nbias anywhere above about 0.15 V. The amplifier's pairs grew from 1 um by 0.26 um to 4 um by 1 um (NMOS) and 8 um by 0.5 um (PMOS), because with seed 10 at the slow corner the old pairs left the replica 29 mV above vctrl at 0.9 V and icp 15, which read 2.8 %. Its PMOS loads are W/L 16, so that the NMOS pair stays saturated at vctrl 0.9 V.

The DAC units were 0.25 um2, about 7 % each. They set the pump current, not up against down, and at 2 um2 they spread by about 2 % each. The iref pin moves from 0.47 V to 0.45 to 0.57 V over the corners, inside the bias output's range.

## Results
All figures come from the schematic.

Without mismatch, the pump bench gives the largest of icp 4 and 15 at 0.30, 0.60 and 0.90 V (hand runs of `signoff sim signoff/pewter.toml pump --corner C`).

| Figure | tt | slow | fast |
|---|---|---|---|
| mismatch_pct | 0.146 | 0.468 | 0.095 |
| at 0.25 V, icp 4 and 15 | 0.068, 0.086 | 0.102, 0.169 | 0.055, 0.070 |
| at 0.95 V, icp 4 and 15 | 0.001, 0.188 | 0.029, 1.107 | 0.004, 0.106 |

With the kit's mismatch models over seeds 1 to 12 at tt, the static deck (`signoff sim signoff/pewter.toml pump_static --corner tt --samples 12`) gives a largest mismatch from 0.092 % to 1.156 % (seed 12), with a mean of 0.59 % and a sigma of 0.32 % across seeds. At icp 4 and 0.6 V the mismatch over the seeds has a sigma of 0.57 % (worst 1.08 %), and at icp 15 and 0.3 V 0.46 % (worst 0.96 %), against 8.5 % and 5.2 % before (those at the slow corner). Hand runs of the same sweep at the slow corner over the same seeds, with the MOS mismatch models alone, gave a largest of 1.37 %.

The offset deck with the same seeds is in pump-source-node-charge.md.

The pump's supply current grew with the full replica and the dump buffer's folded halves: 465 uW against 299 uW at icp 4, and 1291 uW against 838 uW at icp 15, from the 1.2 V supply at tt with vctrl at 0.6 V (operating point of the pump alone).
