# Pump: lock offset from the switch timing

## Symptom
The transistor loop settled with fb early, by 11.7 ps at tt, 44.3 ps at slow and 5.6 ps at fast (mean of the last ten cycles in CI's `signoff run`, schematic), against the 25 ps budget. The pump bench, whose ref and fb come from 40 ps sources through 200 Ohm and whose pump drives the filter, had put the lock point within 1.2 ps of zero at every corner.

## Cause
In lock, up conducted longer than dn for three reasons.

- In sg13g2_dfrbp_1, Q_N is one inverter after the internal node and Q two, so Q_N leads Q. The up output switch took its gate from Q_N and the dn output switch from Q.
- The dn switch gates (20 um NMOS) loaded Q more heavily than the 12 um PMOS gates loaded Q_N.
- fb comes from the counter's buf_2 with 67 ps edges at tt and 96 ps at slow, against 48 ps for ref, and the flip-flop's clock-to-output delay grows with a slower clock edge.

The earlier balance, wide NMOS switches whose extra gate delay evened out the gaps in each switch pair, was tuned in the pump bench with equal 40 ps edges, so it did not hold with the loop's edges. benches/offset/offset.sp measures the lock point the way the loop sees it. ref comes from 60 ps edges through 50 Ohm, fb from the counter's own output buffer, both with the sampler's input and the wire estimates as load. The pump runs from the bias block into the filter at icp 4 and rz 3. The bench finds the zero of the net charge per cycle from three fb offsets about 40 ps apart. For the old circuits it read -14.2 ps at tt and -32.7 ps at slow (schematic, `signoff sim signoff/pewter.toml offset --corner C`). At tt the dn output switch turned on 78 ps after the up output switch and off 39 ps after it.

## Fix
Three changes were made.

- Both switch pairs take their gates from Q. Each flip-flop's Q drives a driver (pfd_driver) that splits it into an inverter and an always-on transmission gate of the same delay, and each switch gate has its own final inverter. Q_N is left open.
- ref and fb each reach the flip-flop clock through a kit buf_1, so both flip-flops see equal clock edges.
- The NMOS steering switches and their replica are as wide as the PMOS switches, so the two drivers carry equal loads. That was 12 um (3 um, m = 4) when the figures below were taken. The up source's headroom fix (pump-up-headroom.md) then doubled the PMOS switches, and the NMOS switches went to 24 um with them. The up and down currents are unchanged (0.78 %, 0.07 % and -0.22 % apart at 0.3, 0.6 and 0.9 V, icp 4, benches/pump.sp at tt).

The offset bench then gives the figures in the table below (schematic, `signoff sim signoff/pewter.toml offset --corner C`). Before the change on_skew_ps was 78 ps and off_skew_ps 39 ps at tt.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock_offset_ps | +3.7 | -2.6 | +7.6 |
| q_skew_ps, dn flip-flop's Q after up's, fb's offset taken out | 8.7 | 18.7 | 0.9 |
| on_skew_ps, dn output switch gate on after up's, fb's offset taken out | 19.7 | 40.1 | 9.1 |
| off_skew_ps, dn output switch gate off after up's | 15.2 | 18.4 | 10.6 |

The loop bench after the change gives the figures below (hand runs of `benches/loop/run C`, schematic; the tt run saved the nodes of loop-ringing.md as well). The offset was -11.7, -44.3 and -5.6 ps before, in CI's `signoff run`. The remaining skew comes mostly from fb's slower edge, which the input buffer evens out only in part (fb 65 ps and 93 ps against ref 48 ps at tt and slow).

| Figure | tt | slow | fast |
|---|---|---|---|
| phase_offset_ps | -6.4 | -2.9 | -2.9 |
| phase_error_ps | 29.6 | 47.0 | 27.9 |
| undershoot_ps | 65.6 | 58.3 | 99.8 |
| cycles_per_ref | 32.012 | 32.020 | 31.998 |
| settle_ns | 60 | 70 | 50 |
| cpu_s, and the ring runs | 534, 83 | 724, 133 | 686, 97 |

The undershoot grew because the old offset, fb early, used to pull the first overshoot down (loop-ringing.md).

With the switches changing nearly together, the doublet on vctrl in lock is smaller. The pump bench reads the 100 MHz part of the vctrl ripple as 0.42 mV at tt against 0.72 mV before, a spur estimate of -50.0 dBc at 1.5 GHz/V against -45.3 dBc. The same bench now puts its own lock point at +12.4 ps at tt, because its equal 40 ps edges are not the loop's. In the loop run at tt the dump node stays within 6 mV of vctrl in lock, against 18 mV before.

The spur in lock, with the ring's own gain, is in pump-spur-in-lock.md.
