# Pump: up source out of saturation at the slow corner

## Symptom
At the slow corner (ss, vdd 1.14 V, 125 C) with icp 15 the up current fell from 374 uA at vctrl 0.6 V to 314 uA at 0.9 V, and the down current followed it only within 2.9 %. The pump bench (schematic) gave the figures below before the change.

## Cause
At vctrl 0.9 V the up source and its steering switch share 0.24 V. The source, in 32 um units at L = 0.5 um, ran at 3.1 uA/um at icp 15 (gm/ID about 9), and the 12 um switch took 0.10 V of the 0.24 V, which left the source 0.14 V against a saturation voltage near 0.2 V. In triode the up current depends steeply on its drain voltage, so the replica amplifier's offset (10 to 20 mV at icp 15) shows up as current mismatch.

## Fix
The source, its reference diode and its replica were doubled in width to 64 um units (1.6 uA/um and gm/ID 12 at icp 15, saturation voltage about 0.16 V), and the steering switches and the replica switch to 24 um (6 um, m = 4), which take 60 mV at icp 15 and 0.9 V. The replica amplifier's and dump buffer's PMOS tails, half a unit of the diode each, were doubled with it, so that their currents stay as they were.

A four-times source (128 um units) reached 1.1 % at 0.9 V, but it moved the pump's lock offset at icp 4 by 21 to 24 ps at tt. In the gap between the output switch opening and the dump switch closing (Q_N leads Q by one inverter) the source current charges up_node, and the larger drain capacitance keeps the source saturated through the gap, so that its whole charge goes to the dump node. The doubled source moves the lock offset by about 8 ps (table below). The lower gate voltage of the wider diode also raises pbias, and with it the drain voltage of the current DAC, so the pump current at icp 4 rose by 1.7 % at tt.

The table gives the pump bench's figures at icp 15 before and after the change (schematic, hand runs of the pump bench at slow and tt).

| Figure | Before, slow | After, slow | Before, tt | After, tt |
|---|---|---|---|---|
| Up current at 0.3, 0.6 and 0.9 V | 379, 374, 314 uA | 393, 390, 363 uA | 399, 396, 372 uA | 411, 408, 389 uA |
| Mismatch at 0.3, 0.6 and 0.9 V | 1.93, 0.25, 2.88 % | 2.01, 0.21, 1.48 % | 1.41, 0.19, 0.27 % | 1.46, 0.19, 0.17 % |
| Lock offset at icp 4 | -2.9 ps | 3.9 ps | 0.0 ps | 8.2 ps |

## Open
At the slow corner the largest mismatch is now at vctrl 0.3 V and icp 15, 2.01 %, and it was 1.93 % there before the change. That point is set on the down side. The down source (L = 0.13 um, about 50 uA/um at icp 15) is in triode at 0.3 V, and the replica amplifier, with only its PMOS half working, leaves the replica 24 mV above vctrl. A larger up current there makes it slightly worse, so no size of the up source brings it under 2 %. With the NMOS steering switches at 24 um (pump-lock-offset.md) the same point reads 1.974 % at slow, 1.441 % at tt and 1.332 % at fast (hand runs of `benches/pump/run C`, schematic), inside the 2 % row by a small margin at slow.

The long-channel down source of pump-mismatch-sizing.md is saturated at vctrl 0.3 V at the slow corner, and the same point now reads 0.12 % (schematic, `signoff sim signoff/pewter.toml pump --corner slow`). The up source is now 4 x 80 um at L = 0.6 um with 48 um switches, and the largest point at the slow corner is 0.468 % at 0.9 V and icp 15.
