# Loop response slower and longer than its linear model

## Symptom
From the preset start (fb 311 ps early) the transistor loop at tt gave the edge errors -311, -258, -122, -11, +40, +38, +10, -20, -38, -42, -37, -30 and -25 ps. An event-driven linear model of the same loop (8 kOhm, 40 pF, 1 pF plus 0.2 pF of vtoi gate and wires, 135 uA as the offset bench measures it, 2.26 GHz/V, N = 32, a -14 ps static offset) gives -311, -160, -30, +29, +36, +20, +4, -5 and -6 ps. The transistor loop corrects too little in its first two cycles, overshoots later and then drifts to -42 ps before it turns back.

## Runs
The loop bench was run by hand at tt with the pump's nbias, dump, replica and pbias, the filter's C1 node, the ring's vg, vref and vrep, ib_ring, vmid, ifine, iband and the switch gates saved as well. These saves are for this investigation only and are not in the bench. The first run used the circuits before the matched switch drivers (pump-lock-offset.md), the second the circuits after them. Both are schematic, at band 8, with vctrl preset to 0.60417 V. A third run held the counter in reset and never started the reference, so that the ring ran free from the same presets for 120 ns, with the ring's npn temperature nodes saved. The linear model is a short event-driven integration of the filter and the VCO phase at 1 ps steps, written for this investigation.

## Findings
The findings are listed in the table below, largest first. Phase figures are VCO time, positive when the VCO runs ahead.

| Cause | Evidence | Size | Where |
|---|---|---|---|
| The ring runs faster in the closed loop than free-running at the same vctrl | Over the last 40 ns of both tt runs the ring ran 4.7 and 4.9 MHz faster than the free-running ring at the same mean vctrl (2.26 GHz/V). From the second loop cycle on it gained 11 to 18 ps a cycle on what the static curve gives for its vctrl | C1 must settle about 2 mV below the preset, which takes the zero's 320 ns and leaves a tail of -20 to -40 ps | ring and vtoi, or coupling of the loop's clocks into them, not found |
| The free-running ring creeps | With vctrl held at 0.60417 V the ring went from 3.19990 GHz (8 to 14 ns) to 3.20236 GHz (116 to 122 ns), still rising by about 0.1 MHz in 6 ns at the end. The npn self-heating nodes of the ring settled within 30 ns and do not explain it | 2.5 MHz over the run, a further 1 mV for C1 | ring and its bias |
| The first fb edge after the counter's reset is late | In both tt runs the first fb edge came 926 ps after the third VCO edge before it, every later edge 888 to 893 ps. The loop sees -311 ps at its first edge and a further -33 to -35 ps at its second | -35 ps step at the second edge | counter and the bench's start |
| The ring answers a fast vctrl step slowly | In the first cycle after the 311 ps dn pulse the VCO lost 85.5 ps where its vctrl and the static curve give 110.5 ps (ring-fine-step-response.md) | about 25 ps short in the first cycle | ring (replica loop) |
| dump and nbias lag a large pulse | The first 311 ps dn pulse drove dump 92 to 102 mV above vctrl, because the up source kept dumping while dn alone drew from vctrl. The dump buffer brought it back in about 3 ns, overshot to -15 mV and was still 10 to 12 mV low at the next edge. The replica rose 32 to 39 mV above vctrl and nbias sat 7 to 8 mV high 3 ns after the pulse, about 9 % more down current | about 1 fC, 8 ps, on each of the first two cycles | pump |
| Skewed switches kicked dump in lock | Before the matched drivers dump moved 16 to 18 mV either side of vctrl every cycle, after them 4 to 6 mV | small once fixed | pump and pfd, fixed |

The filter itself behaves as its model. Cycle by cycle the charge through the zero resistor equals the change of charge on C1 within 1 fC, and the first dn pulse stepped vctrl by 28 mV, as 135 uA for 311 ps into about 1.2 pF predicts.

With the first-edge lag, the 4.8 MHz step at the loop's start and the 2.5 MHz creep added, the linear model gives -311, -205, -69, 0, +13, -1, -17, -26, -29, -28, -26, -25 and -25 ps for the first tt run. The tail now matches the transistor run within about 13 ps. The first cycles still correct more slowly in the transistor run and its overshoot is larger (+40 against +13 ps), which fits the ring's slow answer to fast steps, not modelled here. No disturbance of the size of the tail lies in the pfd, pump or filter.

## Fix
The pump and pfd part is fixed with the matched switch drivers (pump-lock-offset.md). With them the tt run gave -311, -250, -104, +14, +66, +61, +30, -2, -21, -24, -19, -11 ps and then within 6 ps of -4 ps, a settled offset of -6.4 ps and 29.6 ps over the last ten cycles. The overshoot is larger (+66 ps against +40 ps) because the -12 ps offset no longer pulls it down, and the tail is smaller because the offset no longer adds to it. At slow (band 21, 1.31 GHz/V) the second edge still read -314.8 ps, so the first cycle there corrected nothing that the pfd could see. That run saved no inner nodes and was not analysed further.

Three changes outside these blocks are proposed and were not made.

- The counter's first edge out of reset is examined. The bench cannot simply place the reference from the second fb edge, because the first would leave dn high for a whole period, and hold would also switch the filter to vmid. Until then the start error that the bench prints understates the VCO's phase error by about 35 ps.
- A ring run with the reference and the counter running and the pump idle separates what speeds the ring under the loop's clocks. Once found, the speed-up is removed at its source or taken into the vctrl preset.
- The ring's answer to fast vctrl steps is made faster, as ring-fine-step-response.md proposes.

The dump buffer's return after a one-sided pulse would need more tail current (its 12.5 uA slews 0.5 pF at 25 mV/ns). It was left as it is, because such pulses occur only in the first cycles after a phase step and cost about 8 ps there.
