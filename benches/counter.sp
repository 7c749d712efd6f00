PEWTER counter block testbench
* ==============================================================================
* counter.sp    Count sequence, falling-edge copies and delays
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vdd25=2.5

.include ../circuits/counter.sp

* ==============================================================================
* Supplies
* ==============================================================================
.param fck=0.8e9 edge=40p
.param period={1/fck}
vcnt  vcnt 0 {vdd}
vdd   vdd  0 {vdd}

* ==============================================================================
* ck4 from a kit buffer, as div2s drives it; reset released at 3.1 ns
* ==============================================================================
vck   ck4_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
xck   ck4 ck4_source vdd 0 sg13g2_buf_2
vrst  rst_source 0 pwl(0 0 3.1n 0 3.15n {vdd})
rrst  rst_source rst_b 1k

* ==============================================================================
* Counter and its loads
* ==============================================================================
* fb drives the pfd flip-flop, one more kit flip-flop clock pin, the sampler's
* input inverter and 11 fF of route. Each q and qn drives one sampler input
* inverter (kit inv_1, slightly larger) and 5 fF of route.
xdut   ck4 rst_b q2 q1 q0 qn2 qn1 qn0 fb vcnt 0 counter
xfb1   fb_q1 fb_qn1 fb vdd vdd vdd 0 sg13g2_dfrbp_1
xfb2   fb_q2 fb vdd vdd vdd 0 sg13g2_dfrbpq_1
xfb3   fb_b fb vdd 0 sg13g2_inv_1
xfbw   fb 0 cparasitic c=11f
xck4w  ck4 0 cparasitic c=3f
xl0    l0 q0  vdd 0 sg13g2_inv_1
xl1    l1 q1  vdd 0 sg13g2_inv_1
xl2    l2 q2  vdd 0 sg13g2_inv_1
xm0    m0 qn0 vdd 0 sg13g2_inv_1
xm1    m1 qn1 vdd 0 sg13g2_inv_1
xm2    m2 qn2 vdd 0 sg13g2_inv_1
xq0w   q0  0 cparasitic c=5f
xq1w   q1  0 cparasitic c=5f
xq2w   q2  0 cparasitic c=5f
xqn0w  qn0 0 cparasitic c=5f
xqn1w  qn1 0 cparasitic c=5f
xqn2w  qn2 0 cparasitic c=5f

.options method=trap

.control
set num_threads=1
tran 5p 56n
meas tran i_cnt avg i(vcnt) from=10n to=50n
let i_vdd_ua = -i_cnt*1e6
echo "i_vdd_ua = $&i_vdd_ua"
linearize v(ck4) v(q0) v(q1) v(q2) v(qn0) v(qn1) v(qn2) v(fb)

* ck4 edge times and the sample points
* The count is read 1.0 ns after each rising edge, the copy 0.5 ns after each
* falling edge, and the copy again 20 ps before the next rising edge.
let t_period = 1.25e-9
meas tran t_first when v(ck4)=0.6 rise=1 td=4n
let count_errors = 0
let copy_errors = 0
let early_errors = 0
let q_prev = -1
let k = 0
let step = 5e-12
while k < 40
  let t_rise = t_first + k*t_period
  let i_q  = floor((t_rise + 1.0e-9)/step)
  let i_qn = floor((t_rise + 0.625e-9 + 0.5e-9)/step)
  let i_pre = floor((t_rise + t_period - 0.02e-9)/step)
  let q  = (v(q2)[i_q] gt 0.6)*4 + (v(q1)[i_q] gt 0.6)*2 + (v(q0)[i_q] gt 0.6)
  let qn = (v(qn2)[i_qn] gt 0.6)*4 + (v(qn1)[i_qn] gt 0.6)*2 + (v(qn0)[i_qn] gt 0.6)
  let qn_pre = (v(qn2)[i_pre] gt 0.6)*4 + (v(qn1)[i_pre] gt 0.6)*2 + (v(qn0)[i_pre] gt 0.6)
  if q_prev ge 0
    let expected = q_prev + 1 - 8*floor((q_prev + 1)/8)
    let count_errors = count_errors + (q ne expected)
  end
  let copy_errors = copy_errors + (qn ne q)
  let early_errors = early_errors + (qn_pre ne q)
  let q_prev = q
  let k = k + 1
end

* clock-to-output delays at 0.6 V: q after the rising ck4 edge, qn after the
* falling one
meas tran t_q0r when v(q0)=0.6 rise=2 td=4n
meas tran t_q0f when v(q0)=0.6 fall=2 td=4n
meas tran t_q2r when v(q2)=0.6 rise=1 td=4n
meas tran t_fbr when v(fb)=0.6 rise=1 td=4n
meas tran t_n0r when v(qn0)=0.6 rise=2 td=4n
meas tran t_n2r when v(qn2)=0.6 rise=1 td=4n
let tcq_q0_rise_ps = ((t_q0r - t_first) - t_period*floor((t_q0r - t_first)/t_period))*1e12
let tcq_q0_fall_ps = ((t_q0f - t_first) - t_period*floor((t_q0f - t_first)/t_period))*1e12
let tcq_q2_ps      = ((t_q2r - t_first) - t_period*floor((t_q2r - t_first)/t_period))*1e12
let tcq_fb_ps      = ((t_fbr - t_first) - t_period*floor((t_fbr - t_first)/t_period))*1e12
let t_fall0 = t_first + t_period/2
let tcq_qn0_ps     = ((t_n0r - t_fall0) - t_period*floor((t_n0r - t_fall0)/t_period))*1e12
let tcq_qn2_ps     = ((t_n2r - t_fall0) - t_period*floor((t_n2r - t_fall0)/t_period))*1e12

* feedback clock
meas tran t_fb1 when v(fb)=0.6 rise=2
meas tran t_fb2 when v(fb)=0.6 rise=4
let f_fb_mhz = 2/(t_fb2 - t_fb1)/1e6
meas tran fb_up   when v(fb)=0.6 rise=2
meas tran fb_down when v(fb)=0.6 fall=1 td=$&fb_up
let fb_duty_pct = 100*(fb_down - fb_up)/((t_fb2 - t_fb1)/2)

echo "cycles_checked = $&k"
echo "count_errors = $&count_errors"
echo "copy_errors = $&copy_errors"
echo "copy_early_errors = $&early_errors"
echo "tcq_q0_rise_ps = $&tcq_q0_rise_ps"
echo "tcq_q0_fall_ps = $&tcq_q0_fall_ps"
echo "tcq_q2_ps = $&tcq_q2_ps"
echo "tcq_fb_ps = $&tcq_fb_ps"
echo "tcq_qn0_ps = $&tcq_qn0_ps"
echo "tcq_qn2_ps = $&tcq_qn2_ps"
echo "f_fb_mhz = $&f_fb_mhz"
echo "fb_duty_pct = $&fb_duty_pct"
.endc
.end
