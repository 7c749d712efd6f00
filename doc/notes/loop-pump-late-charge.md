# Loop overshoots further with the long-channel pump

## Symptom
With the repaired ring, vtoi and sampler, the probe run and the long-channel pump (pump-mismatch-sizing.md), the loop started with fb 311 ps early overshot to +97 ps at tt, +117 ps at slow and +63 ps at fast, and the run stopped on the first ten edges within 50 ps while the error was still in its tail: the phase offset of those ten edges read +32.8 ps at tt and +25.7 ps at fast, past the 25 ps of the phase_offset row (hand runs of `benches/loop/run C --band B`, schematic). The same run at tt with the behavioural pump stand-in in place of the pump overshot to +64 ps and levelled off at +16 ps.

| Run, tt, band 14 | Edge errors from the start, ps |
|---|---|
| long-channel pump | -311, -297, -214, -115, -23, +46, +84, +97, +92, +79, +62, +48, +37, +30, +27, +27, +29, +30, +32, +32, +32 |
| behavioural pump (`--standin pump`) | -311, -287, -192, -95, -18, +32, +57, +64, +60, +50, +40, +30, +24, +19, +17, +16, +16, +16, +16, +16 |
| long-channel pump, dump buffer's tails four times larger (netlist edited by hand, stopped at 150 ns) | -311, -297, -204, -95, -4, +57, +90, +96, +88 |
| as above, dump capacitor 0.25 pF | -311, -297, -199, -87, +5, +68, +96, +98, +86 |

## Cause
A run at tt that also saved C1's top plate, dump and the pfd's up and dn outputs gives the charge that reached the filter in each reference cycle (40 pF times the change of C1's voltage plus 1 pF times the change of vctrl, from 4 ns before to 6 ns after each reference edge) against the charge that the up and dn pulse widths ask for at the static 125 uA:

| Cycle | Edge error | up, dn width | Charge asked | Charge delivered |
|---|---|---|---|---|
| 1 | -294 ps | 406, 694 ps | -35.9 fC | -25.6 fC |
| 2 | -212 ps | 406, 619 ps | -26.6 fC | -26.3 fC |
| 3 | -113 ps | 406, 519 ps | -14.1 fC | -21.2 fC |
| 4 | -25 ps | 419, 437 ps | -2.3 fC | -12.0 fC |
| 5 | +50 ps | 462, 413 ps | +6.3 fC | -2.5 fC |
| 6 | +87 ps | 506, 406 ps | +12.5 fC | +4.3 fC |

The pump delivers less than asked in the first cycle and then keeps removing charge for about three cycles after the error has fallen, so the loop behaves as if part of its proportional kick came 10 to 30 ns late. The same pump's charge at fixed vctrl is close to its static current: the offset deck, with 0.6 V held and fb moved by -300 to +150 ps, gives 113 to 140 uA of charge slope (hand run at tt). So the late charge comes with vctrl's movement.

A second run that also saved the source nodes, pbias, nbias and the replica node shows where it goes. Between pulses each source node sits at dump plus its off switch's drop (up_node 46 mV above, down_node 15 mV below in lock). During an error pulse only one source leaves dump, so the other one's 125 uA charges dump: 40 to 55 mV off vctrl during the pulse in cycle 3. The buffer then pulls dump back too slowly and overshoots, so that dump sits 15 to 20 mV below vctrl when the next pulses begin (cycles 2 to 4; within 1.6 mV from cycle 6 on). At each pulse both source nodes move from dump to vctrl, and their capacitance, about 0.5 pF together, takes C (vctrl - dump) from vctrl: about -9 fC a cycle, the missing charge of the table. pbias and nbias moved by less than 1 mV over the whole run. Two more runs confirm that the bias nodes are not the cause: 100 pF on pbias gave +90 ps, and 100 pF on pbias and on nbias +109 ps (netlists edited by hand, stopped at 150 ns). A dump buffer four times faster did not help either (table above); the disturbance is the idle source's whole current for the length of the error pulse, and a follower that recovers from it within a cycle without ringing has not been designed yet.

The behavioural pump's own overshoot (+64 ps, against about +24 ps from a throwaway time-step model of the linear loop with the same icp, rz, C1, C2 and gain, which is not part of the project; with about 1 pF more behind 2 kOhm of the string, as below, that model reaches +48 ps) comes from the filter: at tt and rz 3 its impedance at 6 MHz is 7.13 kOhm at -29.5 deg against 7.51 kOhm at -21.1 deg for the ideal network (ac run of the filter subcircuit alone), because the bypass switches put about 1 pF on the string node 2 kOhm from vctrl. The phase lost there and in the reference sampling (about 11 deg at 6 MHz) leaves a phase margin near 45 deg where the damping of 1.75 promised more.

## Fix
Not made yet. The phase_offset row stays on the pending list with the figures above. What is left to do: hold dump at vctrl through an error pulse, with a follower that can take the idle source's current for the pulse without moving dump by more than a mV or two and without a static offset (each mV between dump and vctrl moves the lock point by about 4 ps), or keep the idle source's current off dump; then rerun the loop at every corner. The filter's switch capacitance belongs to the filter's repair (DR-45).
