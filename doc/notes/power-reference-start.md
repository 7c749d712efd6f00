# Power bench stops converging at the reference start

## Symptom
With the repaired ring, sampler and pump, the power bench at tt reached its first fb edge after the counter's release, placed the reference, and then made almost no progress until the bench's time limit. It happened in CI's run on da86a41 and again in a hand run of `signoff sim signoff/pewter.toml power --corner tt` on b895cd5 (schematic). The loop bench, which starts the same circuits through its own release and probe controls, ran through the same point at every corner.

The message "Too many iterations without convergence" that the log shows after the first fb edge is not the failure. ngspice prints it whenever a `stop when` condition interrupts the first `run`, and the loop bench's logs carry it at their first stop too. The power log showed nothing after it because ngspice's output to a file is buffered.

## Cause
The run did not stop. It slowed down, because ngspice's KLU solver handled the split top level badly once the reference had started. The split top level puts a zero-volt ammeter in each block's supply.

The decks below were cut from the power deck of a hand run of `benches/power/run tt --band 14` on 53db194, in /work/runs/power. Each one runs to the first fb edge (5.85 ns) and then 2.4 ns past it in 0.1 ns steps, printing ngspice's iteration and time-point counts. The time points stay near 19 every 0.1 ns in all of them, so the iterations per point measure the cost. Before the fb edge the figure is the average from time zero. After it the figure covers 0.3 to 1.2 ns after the edge, where the reference has risen and the pump has given its first pulse.

| Deck (tt, band 14, schematic) | Solver | Iterations per point, before | After |
|---|---|---|---|
| Power deck as built, every block split | KLU | 4.51 | 11.4, rising to 25 to 27 by 2.3 ns |
| The same with sample_en low | KLU | 4.73 | 14.2 |
| Top level not split | KLU | 3.75 | 3.87 |
| Every block split | Sparse | 3.75 | 3.87 |
| Filter on the shared supply, the rest split | KLU | 4.11 | 10.7 |
| vdd25 of every block and vdd of bias, pump, div2s and sampler split | KLU | 4.12 | 11.4 |
| vdd25 of every block split, vdd shared | KLU | 3.79 | 3.87 |
| vdd of bias, pump, div2s and sampler split, vdd25 shared | KLU | 3.75 | 3.87 |
| vdd25 of every block and vdd of the pump split | KLU | 3.80 | 3.87 |
| vdd25 split for bias, vtoi and ring, or for div2s and sampler, or for outbuf or div2 alone | KLU | 3.75 | 3.87 |

The node voltages of the split and unsplit decks at the fb edge and 1.6 ns later differ by at most 14 mV, on nodes whose edges fall one step apart, so the circuit does the same thing in both. The extra iterations come from the linear solver alone. In these decks KLU slowed down only when some block had ammeters on both of its supplies (bias, div2s and the sampler have both), and the Sparse solver did not slow down on the fully split deck. The likely reason is that KLU keeps the pivot order of its first factorization, which is poor for this matrix once the circuit moves away from its starting point. That was not traced inside the solver.

With KLU the original deck's CPU per 0.1 ns of circuit time rose from 2.5 s just after the reference start to 11 s 2.7 ns later. The power run needs 40 ns after the reference, so it could not end within the bench's 30 minutes.

One other fault was found on the way. The power row is "with the monitor idle", but the decks that benches/lib/loop.sh builds all set sample_en high, the power bench's included. Setting it low did not cure the slowdown (second row above). No circuit defect was found: the same circuits run at 3.87 iterations a point once the top level is not split.

## Fix
The bench's power run now uses the Sparse solver (`.options sparse` in place of `klu`). The start run and the preset keep KLU, which gives them no trouble. loop.sh takes sample_en from a `sampling` setting, 1 unless a bench sets it, and the power bench sets it to 0, so its start run and its power run both have the monitor idle.

The solver changes neither the equations nor a tolerance. The comparison of the total with and without it is in the results below.

## Results
`signoff sim signoff/pewter.toml power --corner tt` on e85ac87 (schematic, band 14, icp 4, rz 3, sample_en low) finished in 11.4 minutes of wall time. Its four reference cycles drew 24.878, 24.877, 24.874 and 24.879 mW, so the figure, the mean of the last two, is 24.877 mW against the limit of 70 mW. vdd25 drew 9.5353 mA (23.838 mW) and vdd 0.8653 mA (1.038 mW). The VCO ran at 3.19065 GHz over those cycles, with fb within 28.9 ps of the reference. The power run took 421.2 s of CPU (109.3 s up to the reference start, 311.9 s for the cycles), the start and preset runs 20.1 s and the ring runs before them 239.2 s.

| Block | Power | Block | Power |
|---|---|---|---|
| sampler, monitor idle | 7.829 mW | bias | 1.057 mW |
| outbuf | 5.409 mW | pump | 0.474 mW |
| div2s | 3.602 mW | vtoi | 0.227 mW |
| div2 | 3.052 mW | counter | 0.174 mW |
| ring | 2.983 mW | pfd | 0.070 mW |
| | | filter | under 0.1 uW |

The ammeters account for the whole of both supplies' power. The sampler draws 3.1043 mA at 2.5 V and 0.0572 mA at 1.2 V, because its phase buffers and latch tails stay on while it is idle. The logic is not part of the deck, so its power is not in the figure.

The same power deck with KLU on the unsplit top level, built from the bench run's own deck and initial voltages and run by hand in /work/runs/power/cmp, gave the same supply currents to five or six digits in every cycle. It also gave 24.877 mW, 9.5353 mA on vdd25, 0.8653 mA on vdd, 3.19065 GHz and 28.9 ps. So the Sparse solver leaves the figures unchanged. That run took 319.7 s of analysis time against the bench run's 419.7 s.
