================================================================================
PEWTER design review
================================================================================

The architecture was reviewed before design work began, by reviewers who had
only the specification, the plan and the locked limits and who worked concrete
cases by hand. Their eight findings, DR-1 to DR-8, are answered below. Every fix
was made in the architecture before any circuit was drawn, and no limit was
eased. A second reading of the plan and the specification brought two more
cases, DR-9 and DR-10, which were then run on the first transistor circuits.
A review of the first closed loop brought DR-11 to DR-28. Those answered so
far are in the table with the others.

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
     - *Built:* the sampler sweep bench (benches/sweep/run, by hand), reference edge
       stepped over one ck4 period in 5 ps steps, largest decoded step.
       *Built:* the code assembly unit test (make test-code), counter delays
       of 3.5 and 9.6 codes and a half-code skew on q2. *Pending:* the sweep
       fails at tt and fast (key dr1-sweep).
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
       27 C at tt still holds at 125 C, by 1.0%. Not fixed yet: the ring
       needs a bias whose temperature slope cancels the drift, and the
       sequencer a new search after loss of lock.
     - *Built:* the drift bench (bench drift, row drift_hold), which finds the
       band at -40 and 125 C and checks each at the other extreme. *Pending:*
       the row itself (key pewter:spec:drift_hold) and the search after loss
       of lock (key logic).
   * - DR-10
     - The divider bits d1 and d2 switch a latch delay or more after the
       ring phase wraps, so near a wrap a sample can pair the new ring phase
       with the old d1 or d2 and read 6 or 12 codes wrong, and only the count
       has a second copy.
     - Blocks the monitor
     - Held in the sampler sweep: steps of up to 12 codes and 10 backward
       steps at tt, 7 and 8 at fast, over one ck4 period (all 24 codes). Not
       fixed yet: quadrature copies of d1 and d2, chosen by the next finer
       phase, are the fix to try.
     - *Built:* the sampler sweep bench (benches/sweep/run), run by hand
       because it takes 37 to 48 min a corner. *Pending:* key dr1-sweep.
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
   * - DR-23
     - From a 440 ps start the tt loop undershot to -176 ps, where a linear
       model of the same loop gives -42 to -72 ps, and fb's period grew from
       308 to 327 ps after the first up pulse.
     - Degrades lock and the monitor
     - Partly answered. Most of that undershoot was the frequency error at
       the release (DR-21): from the preset start, which has none, the
       undershoot after a 311 ps start is 40 ps at tt, 20 ps at slow and
       88 ps at fast, read from the edge errors of CI's run. The ring's slow
       answer to a large vctrl step, through the replica loop, is not
       mended yet.
     - *Built:* the loop bench prints undershoot_ps and phase_offset_ps
       (the mean of the last ten cycles) at every corner. *Pending:* the
       ring's step response (key ring-fine-step).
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
