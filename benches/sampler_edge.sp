PEWTER sampler testbench, bits caught on their edge
* ==============================================================================
* sampler_edge.sp    Count and window latches sampling a switching input
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vdd25=2.5
.temp 27
.include ../circuits/sampler.sp

* ==============================================================================
* Stimulus timing
* ==============================================================================
* One rising ref edge at 2 ns. q0 rises at tq and fb at tfb, each with a
* 40 ps edge through 500 Ohm. Each bisection moves one of them until the
* latch output sits on its decision point, where a latch without regeneration
* holds a mid-level.
.param tq    = 20n
.param tfb   = 20n
.param tedge = 2n
.param high  = {vdd25}
.param low   = {vdd25 - 0.35}

* ==============================================================================
* Supplies and bias
* ==============================================================================
Vvdd25 vdd25 0 {vdd25}
Vvdd   vdd   0 {vdd}
Ibias  0 ibias 50u
Rbias  ibias 0 1meg

* ==============================================================================
* Static phases and divider bits, 250 Ohm
* ==============================================================================
Vhi shi 0 {high}
Vlo slo 0 {low}
Rhi shi hi 250
Rlo slo lo 250

* ==============================================================================
* Count bits, 500 Ohm: q0 switching, the others low
* ==============================================================================
Vq0  sq0  0 pwl(0 0 {tq} 0 {tq + 40p} {vdd})
Rq0  sq0  q0 500
Vzero szero 0 0
Rzero szero zero 500

* ==============================================================================
* Reference, feedback and controls
* ==============================================================================
Vref  sref 0 pwl(0 0 {tedge} 0 {tedge + 40p} {vdd})
Rref  sref ref 200
Vfb   sfb  0 pwl(0 0 {tfb} 0 {tfb + 40p} {vdd})
Rfb   sfb  fb 500
Ven   sen  0 {vdd}
Ren   sen  sample_en 1k

* ==============================================================================
* Sampler and loads
* ==============================================================================
X1 ref zero zero hi lo hi lo hi lo hi lo hi lo hi lo hi lo
+ zero zero q0 zero zero zero fb sample_en
+ r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+ f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ early late ibias vdd25 vdd 0 sampler
* the three outputs judged drive one flip-flop data input each, 3 fF
XCq0 r5    0 cap_cmim w=1.4u l=1.4u
XCe  early 0 cap_cmim w=1.4u l=1.4u
XCl  late  0 cap_cmim w=1.4u l=1.4u

.options method=trap

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Bisections
* ------------------------------------------------------------------------------
* Each run is read 1.5 ns after the ref edge, where the logic first takes the
* word, and 4.5 ns after it, before the hold ends. A read between 0.2 and
* 0.8 vdd is a mid-rail bit. Twelve halvings of a 400 ps span leave the input
* edge within 0.1 ps of the decision point.
let read1 = 3.5n
let read2 = 6.5n
let midrail = 0
let worst = 0
let closest = vector(3)
let k = 0
while k lt 3
  if k eq 0
    let lo_t = 1.9n
    let hi_t = 2.5n
  end
  if k eq 1
    let lo_t = 1.5n
    let hi_t = 2.2n
  end
  if k eq 2
    let lo_t = 1.8n
    let hi_t = 2.5n
  end
  let n = 0
  while n lt 12
    let mid = (lo_t + hi_t)/2
    if k eq 0
      alterparam tq = $&mid
      alterparam tfb = 20n
    else
      alterparam tq = 20n
      alterparam tfb = $&mid
    end
    reset
    tran 2p 6.6n 0 6.25p
    if k eq 0
      meas tran y1 find v(r5) at=$&read1
      meas tran y2 find v(r5) at=$&read2
    end
    if k eq 1
      meas tran y1 find v(early) at=$&read1
      meas tran y2 find v(early) at=$&read2
    end
    if k eq 2
      meas tran y1 find v(late) at=$&read1
      meas tran y2 find v(late) at=$&read2
    end
    meas tran vdd_level find v(vdd) at=$&read1
    let level1 = y1/vdd_level
    let level2 = y2/vdd_level
    let off1 = 0.5 - abs(level1 - 0.5)
    let off2 = 0.5 - abs(level2 - 0.5)
    if off1 gt worst
      let worst = off1
    end
    if off2 gt worst
      let worst = off2
    end
    if off1 gt 0.2
      let midrail = midrail + 1
    end
    if off2 gt 0.2
      let midrail = midrail + 1
    end
    echo "edge: case $&k input at $&mid read $&y1 $&y2"
    * a high count or early read, or a low late read, means the input switched
    * before the decision point
    let before = y1 gt vdd_level/2
    if k eq 2
      let before = y1 lt vdd_level/2
    end
    if before
      let lo_t = mid
    else
      let hi_t = mid
    end
    let n = n + 1
  end
  let closest[k] = (lo_t + hi_t)/2 - 2n
  let k = k + 1
end
let count_ps = closest[0]*1e12
let early_ps = closest[1]*1e12
let late_ps = closest[2]*1e12
let worst_pct = worst*100
echo "count_decision_ps = $&count_ps"
echo "early_decision_ps = $&early_ps"
echo "late_decision_ps = $&late_ps"
echo "edge_reads = 72"
echo "edge_midrail_reads = $&midrail"
echo "edge_worst_level_pct = $&worst_pct"
.endc
.end
