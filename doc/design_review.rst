================================================================================
PEWTER design review
================================================================================

The architecture was reviewed before design work began, by reviewers who had
only the specification, the plan and the locked limits and who worked concrete
cases by hand. Their eight findings, DR-1 to DR-8, are answered below. Every fix
was made in the architecture before any circuit was drawn, and no limit was
eased. A second reading of the plan and the specification brought two more
cases, DR-9 and DR-10, which were then run on the first transistor circuits.
A review of the first closed loop brought DR-11 to DR-28, and a review of
the corners work brought DR-29 to DR-43, which are in the table with the
others.

1. Findings
================================================================================

The table gives each finding's failing case, its severity, the fix, and the
test or run that covers it. A covering item marked *built* runs today; one
marked *pending* is listed in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 32

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-1
     - Both reference edges sample q[2:0] in the middle of its 011 to 100 and
       111 to 000 transitions, because fb is q2 and the loop aligns it with
       ref. The counter's clock-to-output delay moves by about 4 codes
       between corners, and a wrong q0 costs 24 codes.
     - Blocks the monitor
     - The counter keeps a copy qn registered on the falling ck4 edge, and
       the code assembly takes the copy that the sampled d2 shows to be
       stable. The fine phase (ring bits, d1, d2) is unwrapped sample by
       sample.
     - *Built:* the sampler sweep (bench sweep) at every corner, reference
       walked over one ck4 period in quarter codes, rows sweep_step and
       sweep_backward, and the code assembly unit test (make test-code).
       *Pending:* the copy margin (key pewter:spec:sweep_margin, DR-12).
   * - DR-2
     - With bands at 2.4 to 4.8 GHz on the typical schematic and an
       extracted ring at 0.45 to 0.8 of it, the top band after extraction is
       2.16 to 3.84 GHz, so 3.4 GHz can be missed.
     - Blocks lock with the drawn ring
     - The schematic carries wire estimates from a floorplan sketch, and the
       7-bit band DAC reaches at most 3.0 GHz at the fast corner and at least
       4.9 GHz at the slow corner on that schematic.
     - *Built:* the VCO bench (bench vco) at every corner on the wire-loaded
       schematic. *Pending:* the same bench on the extracted ring, with the
       extracted-over-schematic ratio per band (key ring-layout).
   * - DR-3
     - At the nominal setting the quantised code reaches the lock code 50 to
       72 ns after the step depending on where lock sits inside its code, so
       the crossover reading moves by -11% to +25%.
     - Misses bw_reading
     - Four selectable sampler reference delays (13 ps apart) and one step at
       each, averaged; a least-squares crossover through the code
       transitions; a monitor grid limited to 11 MHz.
     - *Built:* the four taps in the sampler and their spacing in the sampler
       block bench. *Pending:* the model bench's lock-point sweep (key
       model) and the crossover unit test (key logic).
   * - DR-4
     - At icp 1, rz 0 and 0.6 GHz/V one code of overshoot moves the peaking
       reading by 2.0 to 2.5 dB.
     - Misses peaking_reading
     - The grid starts at icp 2, and the overshoot is refined by its dwell
       time and averaged over the four taps.
     - *Pending:* the model bench's lock-point sweep at the rz 0 settings
       (key model).
   * - DR-5
     - A toggling early/late bit never toggles in a noiseless settled loop,
       so lock is never declared.
     - Blocks the sequencer
     - An always-on window detector samples fb with two delayed copies of ref
       about 300 ps apart, either side of the lock point. Lock needs equal
       counts and fb inside the window for 64 cycles.
     - *Built:* the loop bench reports window_cycles over its last ten
       cycles. *Pending:* the logic bench with pump mismatch of +3%, 0 and
       -3% and a case 0.5% off frequency (key logic).
   * - DR-6
     - The loop stays closed during the band search, so bands inside the
       fine range all read the same and the search ends anywhere in them.
     - Blocks lock
     - The sequencer asserts hold, which keeps up and dn low in the PFD and
       switches vctrl and the C1 node to vmid in the filter.
     - *Built:* the hold bench (bench hold), ref and fb 3% apart for 8 us,
       largest excursion of vctrl from vmid. *Pending:* the logic bench's
       band search from -90, 0 and +90 codes (key logic).
   * - DR-7
     - A band search that cannot succeed returns the top band silently, and
       lock wait has no time-out, so every status bit stays at zero.
     - Blocks lock with no status
     - band_failed at band 0 or 127 more than 4% off frequency, a 20 us lock
       time-out with one retry, then lock_failed.
     - *Pending:* the logic bench with the tuning curve scaled by 0.85 and 1.2
       and a loss of lock during trim (key logic).
   * - DR-8
     - A 25-minute loop run at each corner with benches in series makes one
       corner's chain take 46 to 56 minutes.
     - Degrades margin
     - The transistor loop starts near lock with preset codes and voltages
       and lasts at most 1 us; benches and corners run side by side.
     - *Built:* the loop bench prints settle_ns and cpu_s at each corner, and
       CI prints its wall time per configuration.
   * - DR-9
     - The ring's tail current follows the bias block's beta multiplier and
       rises with temperature, while the fine range is about +-10% of the
       band. A band found at one temperature extreme can miss 3.2 GHz at the
       other, and the sequencer never searches again in run.
     - Loses lock over temperature
     - Held in the drift bench: 3.2 GHz lies 3.75% outside the fine range at
       tt and 14.6% at fast, and 6.07% inside at slow. At the fast corner's
       process and supplies no band reaches 3.2 GHz at 125 C. A band found at
       27 C at tt still holds at 125 C, by 1.0%. The ring's fix is DR-15
       and DR-25.
     - *Built:* the drift bench (bench drift, row drift_hold), which finds the
       band at -40 and 125 C and checks each at the other extreme.
       *Pending:* the search after loss of lock (key drift-fix).
   * - DR-10
     - The divider bits d1 and d2 switch a latch delay or more after the
       ring phase wraps, so near a wrap a sample can pair the new ring phase
       with the old d1 or d2 and read 6 or 12 codes wrong, and only the count
       has a second copy.
     - Blocks the monitor
     - Held in the sampler sweep: steps of up to 12 codes and 10 backward
       steps at tt, 7 and 8 at fast, over one ck4 period (all 24 codes).
       Fixed by the master copies d1m and d2m and the fine-to-coarse
       assembly of DR-12 and DR-28.
     - *Built:* the sampler sweep (bench sweep) at every corner, rows
       sweep_step and sweep_backward. *Pending:* the copy margin (key
       pewter:spec:sweep_margin).
   * - DR-11
     - The code wraps every 32 VCO cycles, so one count per reference cycle
       reads 6.4 GHz as 3.2 GHz. A fast part whose lowest band is 2.4 GHz
       tries bands 64, 96 and 80 and ends near band 80 (6.4 GHz) without
       band_failed.
     - Blocks lock
     - The band search accumulates the unsigned phase advance between
       successive reference edges, rising and falling, which is unambiguous
       below 6.4 GHz, climbs from band 0 in steps of 16 and then refines by
       binary search.
     - *Pending:* the logic bench case with that tuning curve (key logic).
   * - DR-12
     - Near a d2 edge the code assembly decided the half by comparing q
       with qn, which needs both steady from 1.94 codes before to 2.06
       codes after the edge, while q changes 10.3 codes after a d2 edge at
       tt and up to 14.7 at slow. At tt a rising edge near code 14.07
       decoded 23 instead of 35, a -11 then +12 step.
     - Blocks the monitor
     - The code is resolved fine to coarse with one set of switch points
       for every corner (code-fine-to-coarse.md): the ring state picks d1
       or d1m, the position in the d1 period picks d2 or d2m, and the
       24-code position picks q + 1, qn + 1 or q. d1m and d2m come from the
       divider masters through resistor-loaded CML buffers (DR-28).
     - *Built:* the code assembly unit test (make test-code), with the
       copies at both ends of their windows, known answers with each copy
       pair swapped and mid-rail bits used and unused; the sampler sweep
       (bench sweep) at every corner, rows sweep_step and sweep_backward,
       and a step of -12 codes on every word after a swallow. *Pending:*
       the d1 margin, 0.50, 0.25 and 0.50 codes at tt, slow and fast in
       hand runs against 1, because d1 is sampled within half a code of a
       ring-state boundary (key pewter:spec:sweep_margin).
   * - DR-13
     - The count and window hold latch was a transmission gate into an
       inverter, so a bit caught on its edge stayed at mid-rail for the
       whole hold: 7 of 54 words unread in the tt slice, and early at
       0.598 V for 5 ns in the tt loop run, which the loop measurement read
       at ref + T/2 and counted as not early by 2 mV.
     - Degrades the monitor and lock detection
     - A clocked keeper in the hold cell, for count and window bits alike
       (sampler-hold-keeper.md). The sweep fails a run in which a used bit
       is read at mid-rail. loopmeas reads early and late in the middle of
       the half in which the rising-edge latches hold, counts a level
       between 20 % and 80 % of vdd as undefined, and prints
       window_undefined beside window_cycles.
     - *Built:* benches/sampler_edge.sp at tt, each input bisected onto its
       latch's decision point, 0 of 72 reads at mid-rail (48 of 72 with the
       old latch); the sweep's mid-rail count at every corner; meas_test in
       make test with a mid-rail case, a detector holding the opposite
       level in its tracking half, and unequal early and late counts; the
       loop bench's window_cycles and window_undefined at every corner.
   * - DR-14
     - The VCO bench had no operating point at fast, band 12, vctrl
       0.63 V: the idle sampler and div2 give the deck no dc solution, and
       the loop's band search stopped on that failure, so the loop never ran
       at fast.
     - Blocks the fast corner
     - The VCO bench takes its dc tail currents without the loads, with
       rshunt and a nodeset retry (vco-dc-operating-points.md). The loop's
       band search runs the nearest band not yet tried when a ring run
       fails, and the next band out when a neighbour fails.
     - *Built:* the VCO and loop benches at fast in CI's run. The band
       search's handling of a failed ring run was tried with a stand-in
       that fails at chosen bands, not with a real failure.
   * - DR-15
     - At tt the tail of band 8 at vmid rose from 243 to 356 uA (+47 %)
       from -40 to 125 C and its frequency from 3.089 to 3.447 GHz, more
       than half its fine range; at fast band 0 ran at 3.61 GHz at 0.30 V
       at 125 C, so no band reached 3.2 GHz there.
     - Loses lock over temperature
     - The ring's drop reference is a copy of its DAC reference through
       rppd with an 18 % Vbe/rppd share, so the ratio of tail current to
       swing no longer follows the bias current (DR-25). The DAC reference
       takes 61 units, so band 0 at fast and 125 C runs at 2.868 GHz at
       0.30 V (drift-band-across-temperature.md).
     - *Built:* row drift_hold at every corner (bench drift). *Pending:*
       the sequencer's new band search after a loss of lock and its logic
       bench case (key drift-fix).
   * - DR-16
     - The VCO bench centred each band's fine range at 0.60 V while vmid
       is 0.57 V at slow and 0.63 V at fast, and its 4.5 to 7 ns window
       read a start-up error of up to 0.13 % (slow, band 0, 0.30 V).
     - Misreads a row
     - The bench takes vmid = vdd/2 of the corner as the centre of every
       band for the fine range, the band step, the anchors and the loop
       band, and reads its transients from 7 to 9.5 ns, within 0.03 % of
       the settled frequency (vco-start-settling.md).
     - *Built:* row fine_range of the VCO bench at every corner;
       benches/vco/test-summary in make test, with a case centred at
       0.57 V.
   * - DR-17
     - At the slow corner, vdd 1.14 V, vctrl 0.9 V and icp 15, the up
       current fell to 314 uA against 374 uA at 0.6 V, and the down current
       followed it within 2.9 %, about 13 ps of static phase offset through
       the 0.46 ns overlap.
     - Moves bandwidth
     - The up source, its reference diode and its replica doubled to 64 um
       units (gm/ID 12 at icp 15), and the steering and replica switches to
       24 um, so that the source keeps about 0.18 V at 0.9 V; the amplifier
       and dump buffer tails doubled with the diode (pump-up-headroom.md).
     - *Built:* bench pump at every corner, which prints up and down current
       at 0.3, 0.6 and 0.9 V for icp 4 and 15 and the largest mismatch, row
       pump_mismatch (at most 2 %). The slow corner's worst point is now at
       0.3 V and icp 15, where the down source is in triode, and meets the
       row by a small margin (1.974 % in a hand run with the 24 um NMOS
       switches of DR-24).
   * - DR-18
     - The reference spur was estimated at tt alone with a fixed 1.5 GHz/V,
       from a deck with hard-coded tt models and a filter at rz 6 whose
       comment said rz 3; scaled to icp 15 and the slow corner it came to
       about -32.5 dBc against -33 dBc.
     - May miss spur
     - The pump bench is a command bench at every corner with the corner's
       models, the ring's gain at the loop band measured in the same run,
       and the filter at rz 3. The ripple is taken in lock, interpolated to
       the zero of the net charge between aligned and 40 ps late cycles, at
       icp 4 and 15, and spur_dbc is the worse (pump-spur-in-lock.md).
     - *Built:* bench pump, row spur, at every corner, and
       benches/pump/test-pump in make test.
   * - DR-19
     - At the slow corner (2.375 V, 125 C) the output buffer's swing grew to
       0.51 V per side and left xq3 and xq4 0.29 V of Vce, because both
       tails followed the beta multiplier.
     - Degrades the clock
     - The output tail mirrors, at a tenth, a 150 uA reference set by
       vdd25 - Vbe across rppd, and the output swing is 0.4 V
       (outbuf-slow-saturation.md). The input stage stays on ibias, with
       its pin network unchanged, because its swing sets no Vce of the
       output pair; its loads went from 393 to 332 Ohm so that the ring
       sees no more input capacitance than before.
     - *Built:* bench outbuf prints the swing, the lowest Vce of each
       output transistor and the input capacitance, with the bias block on
       the pin and 50 fF per side (0.393 V swing and 0.399 V of Vce at slow).
       No row reads it, so CI does not run it: it was run by hand at every
       corner with signoff sim.
   * - DR-20
     - Reading early in place of late in the window figure still passed
       meas_test, the VCO summary test was not in make test, the drift
       margin had no test, and .ci/run stopped without a message on an
       empty pending list or a failed apt install.
     - Weakens sign-off
     - A late case in meas_test (a cycle with late alone, and one with
       both), benches/vco/test-summary and benches/drift/test-drift in make
       test (the drift bench's search and margin now live in
       benches/drift/search.awk and figures.awk), a pending check that
       accepts an empty list, and the apt log printed on failure.
     - *Built:* make test, and .ci/run on a fresh clone.
   * - DR-21
     - The loop was released before power-up had settled: free-running at
       tt the VCO ran 3.257 GHz at the release (90 ns) against 3.198 GHz
       steady, with a 20 ns time constant, and the run took 2353 s of CPU
       plus 178 s of band search.
     - Degrades margin
     - The loop run starts from presets (loop-preset-start.md): the slow
       blocks from their operating point with each bias pin on its own
       network, the control inputs at their source levels, the dividers'
       clock bias at its running level, and vctrl and C1 where the ring
       runs at 3.2 GHz. The counter is released once the ring's frequency
       holds within 0.1 % over a 2 ns window, the reference starts 311 ps
       after the first fb edge, and the run stops ten settled cycles later.
       CI's run released at 8.0, 6.0 and 10.0 ns with the ring 0.02 to
       0.06 % slow and took 720 s of CPU at tt, 1161 s at slow and 980 s at
       fast.
     - *Built:* the loop bench (bench loop) prints cpu_s, settle_ns,
       release_ghz and release_drift_pct at every corner.
   * - DR-22
     - Band 8 at tt had 2.23 GHz/V at vmid against 1.0 planned (3.71 GHz/V
       at fast), so icp 4 and rz 3 put the crossover near 11 MHz.
     - Moves bandwidth out of the trim window
     - vtoi is a fixed-current pmos pair with 21 kOhm of degeneration a
       side, whose split a translinear npn gain cell repeats on iband, and a
       4 : 9 mirror returns it as ifine; the gain is nearly constant over
       0.30 to 0.90 V at every band (vtoi-gain-at-vmid.md). The loop bench
       sets icp and rz from the measured gain for 6 MHz and a damping of
       1.75, which keeps rz at 3 (benches/loop/settings.awk,
       loop-pump-current-offset.md).
     - *Built:* the VCO bench prints the gain at vmid and at both ends of
       the window at every corner; the loop bench prints icp, rz and the
       design crossover; benches/loop/test-settings in make test.
       *Pending:* no check yet that the loop's settling matches a loop of
       that gain (the model's agreement row, key pewter:spec:agreement).
   * - DR-23
     - From a 440 ps start the tt loop undershot to -176 ps, where a linear
       model of the same loop gives -42 to -72 ps, and fb's period grew from
       308 to 327 ps after the first up pulse.
     - Degrades lock and the monitor
     - Most of that undershoot was the frequency error at the release
       (DR-21). The rest was traced with the pump, filter and ring nodes
       saved in tt loop runs and a free-running ring run
       (loop-ringing.md). The filter matches its model. The ring runs
       4.8 MHz faster under the loop's clocks than free-running at the
       same vctrl and creeps another 2.5 MHz in 110 ns, the counter's first
       fb edge after reset is 35 ps late, and the ring delivers 85.5 of
       110.5 ps in the first cycle after a large step. In the pump, dump
       and nbias lag a one-sided pulse for about 3 ns, and the matched
       switch drivers of DR-24 cut the dump kick in lock from 17 to 5 mV.
       The ring and counter causes are not mended.
     - *Built:* the loop bench prints undershoot_ps and phase_offset_ps at
       every corner. *Pending:* the ring's step response (key
       ring-fine-step).
   * - DR-24
     - The first tt loop settled at -31 ps (fb early), and CI's loop runs at
       -11.7 ps at tt, -44.3 ps at slow and -5.6 ps at fast, while the pump
       bench put its lock point within 1.2 ps of zero. Q_N leads Q by one
       inverter in the kit flip-flop, the dn switch gates were the heavier
       load, and fb's edges (67 ps at tt, 96 ps at slow) are slower than
       ref's (48 ps).
     - Moves the lock point
     - Both switch pairs are driven from Q through matched drivers (an
       inverter and an always-on transmission gate, then one inverter per
       switch gate), ref and fb reach the flip-flops through equal buffers,
       and the NMOS switches are as wide as the PMOS ones
       (pump-lock-offset.md). The offset bench measures the lock point into
       the filter with the loop's own edges.
     - *Built:* the row phase_offset (loop.phase_offset_ps within -25 to
       +25 ps at every corner), met in CI's run. The offset bench (bench
       offset) read -2.5, -11.0 and +2.5 ps at tt, slow and fast in hand
       runs with signoff sim; no row reads it, so CI does not run it.
   * - DR-25
     - With the bias drift flattened by a fixed Vbe/rppd share, slow band
       22 found cold topped out 2.0 % below 3.2 GHz at 125 C and fast band
       1 bottomed out 1.4 % above it, so no share held both.
     - Loses lock over temperature
     - Both directions were run on the drift bench by hand. A 20 % share in
       the DAC reference gave +1.863 % at slow and -4.547 % at fast. The
       drop reference taken from the DAC reference gave -1.489 % and
       +8.280 %, and with an 18 % Vbe/rppd share of the drop and the fine
       range at 9 to 11 % it held at both, so that design is kept
       (drift-band-across-temperature.md). The drift bench prints the gain
       about the lock voltage at the other extreme against the gain at
       vmid.
     - *Built:* row drift_hold and the project row drift_gain (at least
       0.5) at every corner, bench drift; benches/drift/test-drift with the
       lock voltage and gain cases.
   * - DR-26
     - The monitor's 12-code step leaves the lock window for up to 15
       cycles at the low-bandwidth settings (icp 2, rz 0 and 0.6 GHz/V: fb
       still 4.5 codes late at 150 ns), so a loss of lock judged on the
       window would restart the band search in the middle of a reading.
     - Blocks the monitor grid
     - A loss of lock that restarts the search is judged on the count
       criterion alone, and the window criterion is masked from a step
       until its reading ends.
     - *Pending:* the logic bench case with a step at icp 2, rz 0 and
       0.6 GHz/V, which must end with the band unchanged and the reading
       complete (key logic).
   * - DR-27
     - The 5 ps sweep took 2224 to 2908 s of CPU a corner, which in CI
       would lengthen the critical path to 48 to 61 minutes against a
       30-minute aim.
     - Degrades margin
     - In sign-off the sweep is one transient whose reference is two ck4
       periods and a quarter code long, so 96 cycles walk all 24 codes in
       quarter-code steps, followed by a swallow. The 5 ps walk is the make
       target sweep-full.
     - *Built:* bench sweep with rows sweep_step, sweep_backward and
       sweep_margin at every corner, and CI's wall time per configuration
       (34 min). In CI the sweep took 1001, 949 and 1277 s of CPU at tt,
       slow and fast, over the 15 minutes planned at tt and fast. *Not
       run:* the 5 ps walk on this design.
   * - DR-28
     - Emitter followers on d1m and d2m would put the input pair's emitters
       at vdd25 - 2 Vbe, leaving the track transistor 0.24 V of Vce at the
       slow-cold crossing against about 1.2 V for the other latches.
     - Degrades the monitor
     - div2 and div2s buffer their master outputs through resistor-loaded
       pairs (1.75 kOhm, 0.2 mA), so d1m and d2m reach the sampler at the
       level of d1 and d2 (sampler-master-copies.md).
     - *Built:* the div2 and div2s benches at slow with the highest band's
       clock, top frequency 8 GHz and clock to d1 49.4 ps before and after
       (hand runs); the sweep's margins of d1m at every corner. *Not run:*
       the slow-cold crossing.
   * - DR-29
     - The loop run stopped at the first ten consecutive reference edges
       within 50 ps and judged those same edges, so at tt the lock figure of
       46.2 ps was the overshoot when the rule fired and the +19.8 ps offset
       the mean of a decaying tail. Run 20 cycles longer, the same loop read
       5.7 ps with an offset of -4.7 ps.
     - Lock rows can fail only by time-out
     - The run stops once ten consecutive edges lie within 3 ps of their own
       mean, after the error first stays under 50 ps, and lock, count,
       offset and residual are judged on those ten edges.
     - *Pending:* the settling rule and its control test with a ringing
       trace (key loop-settle). Until then the lock rows pass by the run's
       own stop rule. With the repaired circuits and the long-channel pump
       the ten edges of that rule are still in the tail of the overshoot,
       and the offset they give misses at tt and fast (+32.8 and +25.7 ps,
       key pewter:spec:phase_offset).
   * - DR-30
     - At tt the ring was released 6 MHz off its settled frequency and kept
       getting faster at fixed vctrl by about 1200 ppm/us, and the first fb
       edge after the counter's reset came 38 ps late, so the start error
       was about -349 ps and not -311 ps.
     - The loop start is not a pure phase step
     - The idle latch input pairs, whose tails were off, worked as peak
       detectors on the ring nodes: with the old sampler the ring ran
       +1906 ppm/us over 12 to 92 ns at tt (sampler-idle-creep.md). The ring
       now sees only the biased followers of the phase buffers, and the
       latch tails never turn off.
     - *Built:* bench pull prints the drift at release and 200 ns later,
       -267 and +11.5 ppm/us at tt, -168 and -63 ppm/us at slow and -593
       and -47 ppm/us at fast (hand runs of bench pull), unjudged because
       its estimate resolves about 100 ppm/us.
       *Pending:* the residual settling at tt and the loop bench's start
       error from the VCO's own phase (key loop-start).
   * - DR-31
     - At tt, band 17, vctrl steps of -10, +60 and +100 mV reached 61 to
       67 % of their frequency change at 5 ns and all of it at 20 ns, about
       -10 deg at 6 MHz. vtoi's vctrl-to-ifine response was -3 dB at 44 to
       90 MHz, set by the fold mirror's gate.
     - Degrades the loop and the model
     - vtoi's output mirror is 16 : 18 of 1 um by 0.45 um devices, fed from
       an iband of half the DAC sum, and the ring's tail reference runs at
       twice its unit current (vtoi-tuning-bandwidth.md). The mirror's
       share of the fine current's flicker noise rises about 2.6 times in
       power. A 60 mV step at tt now reaches 78 % at 2 ns and 96 % at 5 ns
       (-3.9 deg at 6 MHz); the lag left comes from the ring's replica
       loop (ring-fine-step-response.md).
     - *Built:* bench vtoi at every corner, project row tuning_bandwidth
       (at least 300 MHz, worst of bands 0 to 127 at vmid).
   * - DR-32
     - The ring's stage tails sat at a Vce of 1.48 V at tt and 1.65 V at
       the fast process, 125 C and 2.625 V, where their base current
       reversed and was copied into every tail. Band 17 at tt moved by
       0.51 GHz/V of vdd25, 0.42 of its gain.
     - Degrades jitter and reliability
     - The stage tails, tail reference, DAC, drop reference, iband mirror
       and vtoi's sinks and gain cell are npn13G2v (vce_max 2.2 V), at the
       kit's smallest size with ratios set by multiplicity
       (ring-tail-breakdown.md). The base current is forward at every
       corner and at the fast process and 125 C. The pushing fell to 0.19
       of the gain at tt. What is left comes from the bias block's ibias
       (+1.4 % from 2.375 to 2.625 V) and the DAC's PMOS mirror (+0.7 %),
       which the drop reference does not follow.
     - *Built:* the VCO bench prints pushing_ratio at every corner, project
       row supply_pushing (at most 0.1). *Pending:* the row misses at
       0.188, 0.167 and 0.218 (key pewter:spec:supply_pushing). A second
       attempt, cascodes on the bias block's core and outputs, the DAC's
       outputs and vtoi's fine mirror, read 0.069, 0.061 and 0.091 in the
       VCO bench, but the closed loop's power-up at fast then stopped in
       the solver, so it is not in the design (ring-supply-pushing.md).
   * - DR-33
     - The ring at tt, band 17, 0.6 V, ran at 312.83 ps with sample_en low
       and 308.66 ps with it high, a pull of 1.35 %, through the ring nodes.
       No bench ran the ring with the sampler on.
     - Breaks the band search and the monitor's step
     - One always-on buffer per ring phase pair feeds its latches, the latch
       tails stay on, and sample_en gates the latch clocks alone
       (sampler-phase-buffers.md). The VCO and loop benches run the sampler
       clocked by a real reference with sample_en high, and the power bench
       runs it clocked with sample_en low, the monitor idle.
     - *Built:* bench pull at every corner, project row sampler_pull (at
       most 0.05 %): 0.0086, 0.0116 and 0.0050 % at tt, slow and fast in
       hand runs.
   * - DR-34
     - With the kit's mismatch models at slow over 12 seeds, up against down
       current had a sigma of 8.5 % at icp 4 and 0.6 V (worst 16.6 %), and
       the offset deck gave lock offsets of -72.1, -86.5 and -4.0 ps for
       seeds 1 to 3. The down source was 2 um by 0.13 um.
     - Moves the lock point
     - Long-channel sources with a full-copy replica (down 4 x 50 um by
       2 um, up 4 x 80 um by 0.6 um), 1 um by 2 um DAC units, a folded
       replica amplifier with larger pairs, and 48 um switches with a
       folded dump buffer, which hold the lock offset against the larger
       source-node capacitance (pump-mismatch-sizing.md,
       pump-source-node-charge.md).
     - *Built:* pump_mismatch at every corner and the project row
       pump_mismatch_seeds (12 fixed seeds at tt, static deck bench
       pump_static, worst 1.156 % in a hand run) and the project row
       offset_seeds (12 seeds of the offset deck, at most 25 ps), -12.9 to
       +15.3 ps with the dump follower of DR-43 (CI's run on 13026a5).
   * - DR-35
     - The sweep checks twelve settled words two reference cycles after one
       swallow, at 20.7 to 22.1 codes of the 24-code window, never reads the
       words of the swallowed cycle, and skips garbled words unjudged.
     - Leaves the monitor's step unguarded
     - Swallow at several positions of the walk and judge the step and the
       garbled words.
     - *Pending:* project rows swallow_step and garbled words in the sweep
       bench (key swallow-rows).
   * - DR-36
     - d1 changes 0.25 to 0.5 code after a ring-state boundary and d1m 3
       codes later, so over any switch point the best d1 copy margin is
       0.85 code against the 1-code row.
     - Degrades the monitor
     - Remove the 0.25-code skew of the d1 and d1m latches, delay both
       sampled copies by about 20 ps so they change mid-state, and move the
       d1 switch point.
     - *Pending:* one recorded attempt, judged by sweep_margin at every
       corner (key pewter:spec:sweep_margin).
   * - DR-37
     - The drift margin is taken at the one position of 3.2 GHz that the
       found band happens to have, and at each process's own supply. Half a
       band step the other way, the slow margin falls from 2.65 % to about
       1.2 %.
     - Hides a band lost over temperature
     - Take the margin at the worst position within a band step and at both
       supply ends of each process.
     - *Pending:* drift_hold with the worst position and both supply ends
       (key drift-worst).
   * - DR-38
     - The pump delivers 7 to 18 % more charge per ps of phase error than
       its static current (448.6 against 389.9 uA at slow and icp 15), and
       the loop's icp and rz come from the static value.
     - Biases the loop design
     - Set the loop's settings and fit the model from the measured charge
       slope, and find where the extra charge comes from.
     - *Pending:* the loop bench's settings and printed design crossover
       from the charge slope (key pump-charge).
   * - DR-39
     - The kit's npn13G2 has a vce_max of 1.6 V, and bringing the ring's
       tails to 1.3 V by degeneration alone needs 1.28 V across the
       resistor at band 127, where 2.375 V and -40 C leave about 0.9 V.
     - Keeps the supply pushing
     - The tails and every device that must match them are npn13G2v (DR-32).
       The ring's and vtoi's npn13G2 stay at or under 1.11 V at every corner
       and temperature end (drift bench operating points).
     - *Built:* project rows npn_vce (the closed loop over one VCO cycle at
       the end of its run) and npn_vce_drift (the drift bench's operating
       points at band 0, 0.30 V and band 127, 0.90 V, at both temperature
       ends), at every corner. *Pending:* both miss in the sampler, whose
       latches and phase buffers reach 1.83 to 1.85 V in the loop and
       1.74 to 1.76 V in the drift bench's points, and the output buffer's
       tail 1.58 V at fast (keys pewter:spec:npn_vce and
       pewter:spec:npn_vce_drift). A second attempt, cascoded phase
       buffers and npn13G2v latch clock pairs, kept every sampler
       npn13G2 under 1.27 V at every corner and temperature end, but the
       sampler bench then read two wrong bits of 98, so it is not in the
       design yet (sampler-vce.md).
   * - DR-40
     - Clocked latches behind biased inputs would still pull the ring by
       0.15 to 1.65 %. A differential pair fed straight from the ring, the
       first buffer tried, still pulled it by 0.305 % at tt through Miller
       charge set by the latches' state, and 0.128 % when neutralized.
     - The monitor still moves the VCO
     - Emitter followers, collectors at vdd25, sit between the ring and each
       buffer pair, which is the master-copy buffer of div2 and div2s. The
       window detector has its own clock gate, never gated.
     - *Built:* row sampler_pull, as DR-33.
   * - DR-41
     - The loop costs 4.8 to 6.5 s of CPU per ns, so 20 minutes buys 185
       to 250 ns, and on its time limit the control fell straight into the
       measurements, so a loop ringing by 20 ps forever would still pass.
     - A loop that never settles could pass
     - The time limit is 30 minutes of CPU at the corner's rate, and a run
       that reaches it fails lock and count and moves that corner to the
       two-run form.
     - *Pending:* with DR-29 (key loop-settle), with the control test of a
       run that never settles.
   * - DR-42
     - Climbing until the count reaches its target and then bisecting
       leaves the found band up to one full step above 3.2 GHz, while the
       drift margin assumes at most half a step.
     - Halves the drift margin
     - The band search ends by counting the two bands either side of the
       target and keeping the nearer.
     - *Pending:* a logic bench case with the target just above a band's
       centre (key logic).
   * - DR-43
     - The long-channel sources put about 5 pF on nbias, and the 1 pF
       Miller loop then overshot 13 to 14 % at icp 0.
     - The replica rings during the monitor's step
     - The Miller capacitor is 1.5 pF and its zero resistor 9.6 kOhm
       (pump-replica-compensation.md).
     - *Built:* the pump bench prints the replica's settling to 1 mV and
       its overshoot after a 50 mV vctrl step at icp 0 and 15, at every
       corner. *Fixed:* in the closed loop the long-channel pump delivered
       part of each large correction up to three cycles late, and the loop
       overshot to +97 ps at tt against +64 ps with the behavioural pump,
       because the idle source charged dump during each error pulse and the
       dump buffer left dump 15 to 20 mV off vctrl at the next pulses. dump
       is now held by a fast follower whose offset a slow hold loop trims,
       which keeps dump within 2.7 mV of vctrl after a 300 ps pulse at every
       corner, and the overshoot fell to +84 ps at tt and +42 ps at fast
       (loop-pump-late-charge.md). The follower's tail coupling leaves the
       replica 10.6 % of overshoot at icp 15. The phase_offset row still
       misses at tt, because the loop run stops in the overshoot's tail
       (keys pewter:spec:phase_offset and loop-settle).
   * - DR-44
     - The README gave crossover as the 5 to 8 MHz limit, and a settling
       time without its start.
     - Misleading
     - The limit cell names the -3 dB bandwidth after trim; the settling row
       names its preset start.
     - None: documents only.
