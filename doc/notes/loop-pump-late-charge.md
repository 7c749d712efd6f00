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
The dump buffer is now a fast follower inside a slow hold loop. The follower is the folded complementary amplifier of the old buffer at eight times the current, 100 uA in each tail at every icp, with 0.5 and 1 um mirrors in place of 2 and 4 um ones, and it drives 2 pF on dump in place of 0.5 pF. Its PMOS tail sits on a diode of its own rather than on pbias (see the replica step below). The short mirrors leave the follower alone with an offset of up to 25 mV at the ends of the vctrl range. The old amplifier removes it. With its inputs swapped, it integrates dump against vctrl on a 2 pF trim node, which steers a small inverter into dump. Its output sits at 0.26 to 0.65 V over the corners instead of at dump, and the hold loop is far slower than the follower. The two capacitors are 36.5 um MIM squares, about 2700 um2 together, placed over the amplifiers. In the floorplan estimate the block grows from 90 x 60 um to 110 x 60 um. The pump's supply current at tt and vctrl 0.6 V rises from 0.39 to 0.86 mA at icp 4 and from 1.08 to 1.55 mA at icp 15 (operating point, hand run, schematic).

### Pump alone

A pump-only transient reproduces the disturbance: the pfd, the pump and the filter at rz 3 and icp 4, with vctrl and C1 starting at 0.6 V, ref every 10 ns, and fb aligned except for one cycle 300 ps late (a long up pulse) and, 60 ns later, one cycle 300 ps early (a long dn pulse). The table gives dump - vctrl 50 ps before the ref edges that follow each long pulse (hand runs base_C and fixB_C in /work/runs/pump/dist, schematic). Base is the pump before this fix and fix the pump of commit b0e6cba.

| Corner, pump | Aligned, before the pulses | After the up pulse, cycles 1 to 4 | After the dn pulse, cycles 1 to 4 |
|---|---|---|---|
| tt, base | -2.4, -1.1 mV | -9.1, +12.2, +3.5, -6.6 mV | +4.7, -17.5, -8.4, +1.9 mV |
| tt, fix | +0.1, -0.1 mV | +1.2, +0.4, +0.1, +0.1 mV | -1.2, -0.5, -0.3, -0.3 mV |
| slow, base | -4.0, -0.8 mV | -17.9, +5.2, +9.0, +1.0 mV | +8.3, -13.0, -14.9, -6.8 mV |
| slow, fix | -0.2, -0.4 mV | +2.0, -0.1, -0.2, -0.4 mV | -2.7, -0.8, -0.8, -0.7 mV |
| fast, base | -1.1, -0.5 mV | -1.0, +13.2, -3.1, -6.1 mV | -2.5, -16.3, +1.7, +4.3 mV |
| fast, fix | -0.0, -0.1 mV | +0.6, +0.4, +0.2, +0.1 mV | -0.5, -0.5, -0.3, -0.2 mV |

The charge into the filter in each cycle tells the same story. Before the fix, the five cycles after the long up pulse at tt carry -0.6, +3.7, +1.1, -1.3 and -1.1 fC against an aligned cycle, after it +1.2, +0.6, +0.2, 0.0 and 0.0 fC. The long pulse itself still delivers less than asked: 31.3 fC against 37.5 fC at tt after the fix and 29.5 fC before, 30.5 fC at slow and 32.1 fC at fast after it.

The static difference between dump and vctrl with the pump idle, from an operating point at each vctrl, is smaller as well (hand runs, schematic, nominal devices):

| Corner, pump | icp 4 at 0.30, 0.60, 0.90 V | icp 15 at 0.30, 0.60, 0.90 V |
|---|---|---|
| tt, base | +6.5, -2.4, -14.1 mV | +7.1, -1.0, -6.9 mV |
| tt, fix | +1.3, +0.1, +3.5 mV | +1.5, -0.8, +3.6 mV |
| slow, fix | +3.1, -0.1, +0.9 mV | +3.6, -0.6, +1.4 mV |
| fast, fix | +0.1, 0.0, +2.2 mV | -0.3, -1.4, +1.9 mV |

In the loop runs the lock vctrl lies between 0.56 and 0.62 V, where dump is within 0.2 mV of vctrl at icp 3 to 5.

### Loop

Hand runs of `benches/loop/run C --band B` with BENCH_RUNS set (schematic). L2 and L3 ran on commit b0e6cba. L1 ran on commit 6b5cf38, whose follower tail was still on pbias and which is otherwise the same circuit.

| Run | Corner, band | Edge errors from the start, ps | Overshoot | phase_offset_ps |
|---|---|---|---|---|
| L1 | tt, 14 | -311, -300, -216, -121, -36, +26, +64, +80, +82, +74, +62, +49, +39, +31, +26, +23, +23, +23, +23, +23, +24 | +81.7 | 28.3 |
| L1 | slow, 31 | -311, -342, -259, -148, -42, +39, +89, +108, +105, +88, +64, +41, +22, +10, +3, +2, +5, +9, +13, +17, +19 | +108.4 | 14.1 |
| L1 | fast, 3 | -311, -279, -207, -131, -64, -14, +18, +35, +41, +40, +35, +29, +23, +18, +15 | +41.0 | 24.0 |
| L2 | tt, 14 | -311, -300, -215, -119, -35, +28, +65, +82, +84, +76, +64, +52, +41, +34, +28, +26, +25, +25, +25, +25, +26, +25 | +83.8 | 28.0 |
| L3 | fast, 3 | -311, -279, -207, -130, -63, -13, +19, +36, +42, +41, +36, +30, +24, +20, +16 | +41.9 | 25.1 |

Every run locked: settled 1, 32.0 cycles per reference, no early or late cycles. At slow the run stopped while the error was still rising again (+19 ps at its last edge).

At tt the fix brings the level the loop settles to from +27..+32 ps down to +23..+25 ps, against +16 ps with the behavioural pump, and the overshoot from +97 ps to +82..+84 ps. The overshoot falls from +117 to +108 ps at slow and from +63 to +41 ps at fast. The phase_offset row is not met at tt, where the run still stops with the error in its tail and its ten edges average 28.0 ps (28.3 ps in L1). At fast it reads 25.1 ps on commit b0e6cba, just past the limit, against 24.0 ps in L1, and at slow 14.1 ps in L1. The slow corner was not run on commit b0e6cba. The phase_offset row stays on the pending list at tt and fast with these figures.

What is left is the charge of the long pulses themselves. A 300 ps pulse delivers about 17 % less than 125 uA for 300 ps, as in the first cycle of the table under Cause, so the loop's proportional kick is short during the large errors and the loop overshoots further than with the behavioural pump. The likely cause, not confirmed by a run, is the source that joins at the end of the pulse. Its node sits at dump, while vctrl has moved by some 37 mV on the filter's 1 pF by then, so the node takes its capacitance times that step from vctrl and hands it to dump when the reset ends. The filter's switch capacitance belongs to the filter's repair (DR-45).

### Other pump figures

The pump bench at tt on commit b0e6cba (`signoff sim signoff/pewter.toml pump --corner tt`, schematic) gives a spur of -49.7 dBc (-50.2 dBc on commit 6b5cf38), 0.146 % for pump_mismatch, and its own lock offset with equal 40 ps edges at +6.0 ps at icp 4 and +13.0 ps at icp 15 (+4.0 and +11.1 ps on commit 6b5cf38). At slow the same bench gives -50.3 dBc, 0.469 % for pump_mismatch, and the replica step settles in 83.8 ns at icp 0 and 74.3 ns at icp 15 with 0.0 and 3.2 % overshoot (124.8 and 71.2 ns, 1.4 and 0.0 % before the fix). At fast it gives -51.0 dBc, 0.094 % for pump_mismatch, and replica settling in 41.7 and 35.8 ns with 0.0 and 10.6 % overshoot (76.8 and 34.8 ns, 4.0 and 0.5 % before the fix). The static deck at tt gives 0.146 % for pump_mismatch, and its twelve seeds 0.09 to 1.16 % (`signoff sim signoff/pewter.toml pump_static --corner tt`, with and without `--samples 0`). The offset deck at tt with nominal devices puts the lock offset at -2.3 ps, against -4.3 ps on commit 6b5cf38 (`signoff sim signoff/pewter.toml offset --corner tt --samples 0`). Its twelve seeds were not run.

The replica step is the one figure the fix made worse. With the follower's tail on pbias (commit 6b5cf38) the replica overshot a 50 mV vctrl step by 38.8 % at icp 15, against 1.4 % before the fix, and the tail's gate coupling kicked pbias by 1.8 mV at the step. With a diode of its own for the tail the kick is 0.7 mV and the overshoot 10.6 %. Settling within 1 mV stays near 50 ns at icp 15 and falls from 94 ns to 54 to 59 ns at icp 0 (pump bench at tt and a hand run of its replica deck, schematic). The remaining overshoot has not been traced.
