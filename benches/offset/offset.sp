PEWTER lock offset testbench
* ==============================================================================
* offset.sp    Pump lock offset into the filter with the loop's edges
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vdd25=2.5

.include ../../circuits/pfd.sp
.include ../../circuits/pump.sp
.include ../../circuits/filter.sp
.include ../../circuits/bias.sp

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* icp 4, rz 3, hold low, pd low
vdd       vdd       0 {vdd}
vdd25     vdd25     0 {vdd25}
vhigh     high      0 {vdd}
vhold     hold_src  0 0
rhold     hold_src  hold 1k

* ------------------------------------------------------------------------------
* Reference as in the loop bench: 60 ps edges through 50 Ohm
* ------------------------------------------------------------------------------
vref      ref_src   0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rref      ref_src   ref 50
xw_ref    ref       0 cparasitic c=15f
xref_n    ref_rx    ref 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xref_p    ref_rx    ref vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xw_ref_rx ref_rx    0 cparasitic c=25f

* ------------------------------------------------------------------------------
* Feedback as in the loop: the counter's fb buffer, sampler input and wire
* ------------------------------------------------------------------------------
* The buffer's input edge stands for the counter's top bit; the control
* section moves it by the offset under test.
.param fb_delay = 2n
vq2       q2_src    0 pulse(0 {vdd} {fb_delay} 60p 60p 4.94n 10n)
rq2       q2_src    q2 2k
xw_q2     q2        0 cparasitic c=4f
xfb       fb        q2 vdd 0 sg13g2_buf_2
xw_fb     fb        0 cparasitic c=11f
xfb_n     fb_rx     fb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfb_p     fb_rx     fb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* ------------------------------------------------------------------------------
* Phase detector, pump, filter and bias
* ------------------------------------------------------------------------------
xbias     0 i0 i1 i2 i3 i4 iref vmid vdd25 vdd 0 bias
xpfd      ref fb pfd_hold up upb dn dnb vdd 0 pfd

* The pfd leaves reset before the first edges, as the logic releases it. From
* the operating point alone, seed 5 started with a flip-flop set and stayed a
* whole cycle slipped, which read -322.8 ps.
vstart    start_src 0 pwl(0 {vdd} 1n {vdd} 1.06n 0)
rstart    start_src pfd_hold 1k
xpump     up upb dn dnb 0 high 0 0 iref pump_out vdd 0 pump
vsense    pump_out  vctrl 0
xfilter   vctrl vmid hold 0 high high vdd 0 filter

* Wire estimates from the top level, and the vtoi input device's gate, held in
* inversion
xw_up     up        0 cparasitic c=3f
xw_upb    upb       0 cparasitic c=3f
xw_dn     dn        0 cparasitic c=3f
xw_dnb    dnb       0 cparasitic c=3f
xw_vctrl  vctrl     0 cparasitic c=17f
xw_vmid   vmid      0 cparasitic c=20f
xw_iref   iref      0 cparasitic c=10f
xvtoi_in  vdd25 vctrl vdd25 vdd25 sg13_hv_pmos w=48u l=0.9u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u

* remaining bias outputs into diode-connected receivers
xload0    i0 i0 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload1    i1 i1 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload2    i2 i2 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload3    i3 i3 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload4    i4 i4 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ic v(vctrl)={vdd/2} v(xfilter.c1top)={vdd/2} v(vmid)={vdd/2}
* Gear integration: with trap the time step collapsed at a switch edge for
* some mismatch seeds (seed 8 stopped at 21.9 ns), and 1 TOhm shunts on
* every node moved the failure to seed 7.
.options method=gear
.csparam half={vdd/2}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Net charge per cycle at three feedback offsets
* ------------------------------------------------------------------------------
* Two cycles settle the detector, the next two are measured. Each offset is
* the measured fb - ref at the pins, so the 97 ps taken for the fb buffer's
* delay (tt) only centres the three runs.
let offsets = vector(3)
let charges = vector(3)
let high = 2 * half
let low_level = 0.1 * high
let high_level = 0.9 * high
let index = 0
foreach shift -40 0 40
  let shifted = 2n - 97p + $shift * 1e-12
  alterparam fb_delay = $&shifted
  reset
  * A 5 ps step read seed 1 within 0.06 ps of a 2 ps step, in 0.39 of the CPU
  tran 2p 38n 0 5p
  meas tran ref_at when v(ref)=half rise=3
  meas tran fb_at when v(fb)=half rise=3
  meas tran charge integ i(vsense) from=17n to=37n
  let offsets[index] = fb_at - ref_at
  let charges[index] = charge / 2

  * edges and switch gates in the middle run, skews with fb's own offset taken out
  if $shift = 0
    meas tran fb_rise trig v(fb) val=$&low_level rise=3 targ v(fb) val=$&high_level rise=3
    meas tran ref_rise trig v(ref) val=$&low_level rise=3 targ v(ref) val=$&high_level rise=3
    meas tran up_q_rise when v(xpfd.up_q)=half rise=3
    meas tran dn_q_rise when v(xpfd.dn_q)=half rise=3
    meas tran upb_fall when v(upb)=half fall=3
    meas tran upb_rise when v(upb)=half rise=3
    meas tran up_rise when v(up)=half rise=3
    meas tran dn_rise when v(dn)=half rise=3
    meas tran dn_fall when v(dn)=half fall=3
    meas tran dnb_fall when v(dnb)=half fall=3
    let fb_edge_ps = fb_rise * 1e12
    let ref_edge_ps = ref_rise * 1e12
    let q_skew_ps = (dn_q_rise - up_q_rise - fb_at + ref_at) * 1e12
    let on_skew_ps = (dn_rise - upb_fall - fb_at + ref_at) * 1e12
    let off_skew_ps = (dn_fall - upb_rise) * 1e12
    let up_pair_skew_ps = (up_rise - upb_fall) * 1e12
    let dn_pair_skew_ps = (dn_rise - dnb_fall) * 1e12
    echo "fb_edge_ps = $&fb_edge_ps"
    echo "ref_edge_ps = $&ref_edge_ps"
    echo "q_skew_ps = $&q_skew_ps"
    echo "on_skew_ps = $&on_skew_ps"
    echo "off_skew_ps = $&off_skew_ps"
    echo "up_pair_skew_ps = $&up_pair_skew_ps"
    echo "dn_pair_skew_ps = $&dn_pair_skew_ps"
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Zero of the net charge, by a least-squares line
* ------------------------------------------------------------------------------
let mean_offset = mean(offsets)
let mean_charge = mean(charges)
let slope = mean((offsets - mean_offset) * (charges - mean_charge)) / mean((offsets - mean_offset)^2)
let zero = mean_offset - mean_charge / slope
let fit = charges - (mean_charge + slope * (offsets - mean_offset))
let lock_offset_ps = zero * 1e12
let pump_ua = slope * 1e6
let fit_error_fc = vecmax(abs(fit)) * 1e15
let aligned_charge_fc = charges[1] * 1e15
echo "lock_offset_ps = $&lock_offset_ps"
echo "pump_ua = $&pump_ua"
echo "fit_error_fc = $&fit_error_fc"
echo "aligned_charge_fc = $&aligned_charge_fc"
.endc
.end
