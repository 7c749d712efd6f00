PEWTER div2s block testbench
* ==============================================================================
* div2s.sp    d2, ck4 duty cycle and the swallow shift
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vdd25=2.5

.include ../circuits/div2s.sp
.include ../circuits/counter.sp

* ==============================================================================
* Sampler input stand-in
* ==============================================================================
* The input pair of one sampler CML latch (npn13G2 at 100 uA), so the bench
* carries the sampler's load without its 150 transistors.
.subckt sampler_input inp inn vdd25 vss
XR1   vdd25 c1 vss rppd      w=1u l=13.2u b=0
XR2   vdd25 c2 vss rppd      w=1u l=13.2u b=0
XQ1   c1 inp e vss npn13G2   Nx=1
XQ2   c2 inn e vss npn13G2   Nx=1
XQ3   e bt vss vss npn13G2   Nx=1
XRb   vdd25 bt vss rppd      w=0.5u l=35u b=0
XQb   bt bt vss vss npn13G2  Nx=1
.ends sampler_input

* ==============================================================================
* Supplies and bias
* ==============================================================================
.param fin=1.6e9 edge=40p
.param period={1/fin}
vdiv   vdiv  0 {vdd25}
vdivl  vdivl 0 {vdd}
vdd25  vdd25 0 {vdd25}
vdd    vdd   0 {vdd}
ibias  0 ibias 50u
rbias  ibias 0 1Meg

* ==============================================================================
* d1 from a div2-like source: 0.35 V per side through 75 Ohm
* ==============================================================================
vd1p  d1p_source 0 pulse({vdd25} {vdd25-0.35} 0 {edge} {edge} {period/2-edge} {period}) ac 1
vd1n  d1n_source 0 pulse({vdd25-0.35} {vdd25} 0 {edge} {edge} {period/2-edge} {period})
rd1p  d1p_source d1p 75
rd1n  d1n_source d1n 75

* ==============================================================================
* Swallow from the logic through a kit buffer: a 20 ns request, then a 5 ns one
* ==============================================================================
vsw   swallow_source 0 pwl(0 0 24.3n 0 24.35n {vdd} 44.3n {vdd} 44.35n 0 64.3n 0 64.35n {vdd} 69.3n {vdd} 69.35n 0)
xbuf  swallow swallow_source vdd 0 sg13g2_buf_1

* ==============================================================================
* Divider and its loads: two sampler latches each on d2 and d2m, the counter on ck4
* ==============================================================================
xdut      d1p d1n swallow d2p d2n d2mp d2mn ck4 ibias vdiv vdivl 0 div2s
xsamp1    d2p d2n vdd25 0 sampler_input
xsamp2    d2p d2n vdd25 0 sampler_input
xsamp3    d2mp d2mn vdd25 0 sampler_input
xsamp4    d2mp d2mn vdd25 0 sampler_input
xroute_mp d2mp 0 cparasitic c=4f
xroute_mn d2mn 0 cparasitic c=4f
xroute_p  d2p 0 cparasitic c=4f
xroute_n  d2n 0 cparasitic c=4f
xroute_ck ck4 0 cparasitic c=3f
xcounter  ck4 vdd q2 q1 q0 qn2 qn1 qn0 fb vdd 0 counter
xfb       fb 0 cparasitic c=20f

.options method=trap

.control
set num_threads=1

* The dividers oscillate freely with the clocks at dc, so the operating point
* comes from a 3 ns transient from zero rather than from gmin stepping.
optran 0 0 0 5p 3n 0

* d1 input capacitance at the operating point
op
ac lin 1 1.6e9 1.6e9
let cin = abs(imag(i(vd1p)/v(d1p)))/(2*pi*1.6e9)
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"

tran 6.25p 84n

* d2 frequency, swing, ck4 duty cycle and current while the request is held
* The converter input settles with its 3 ns time constant before 20 ns.
let d2 = v(d2p) - v(d2n)
meas tran t_d2a when d2=0 rise=1 td=34n
meas tran t_d2b when d2=0 rise=7 td=34n
let f_d2_ghz = 6/(t_d2b - t_d2a)/1e9
meas tran d2_max max v(d2p) from=34n to=42n
meas tran d2_min min v(d2p) from=34n to=42n
let d2_swing_v = d2_max - d2_min
meas tran d2m_max max v(d2mp) from=34n to=42n
meas tran d2m_min min v(d2mp) from=34n to=42n
let d2m_swing_v = d2m_max - d2m_min
let d2m = v(d2mp) - v(d2mn)
meas tran t_d2m when d2m=0 rise=1 td=34n
meas tran t_d2n when d2=0 rise=1 from=$&t_d2m
let d2m_lead_ps = (t_d2n - t_d2m)*1e12
let d1 = v(d1p) - v(d1n)
meas tran t_d2r when d2=0 rise=1 td=34n
let t_from = t_d2r - 300e-12
meas tran t_d1r when d1=0 rise=1 td=$&t_from
meas tran t_ckr when v(ck4)=0.6 rise=1 td=$&t_d2r
let d2_delay_ps  = (t_d2r - t_d1r)*1e12
let ck4_delay_ps = (t_ckr - t_d1r)*1e12
meas tran t_up   when v(ck4)=0.6 rise=1 td=34n
meas tran t_down when v(ck4)=0.6 fall=1 from=$&t_up
meas tran t_next when v(ck4)=0.6 rise=2 td=34n
let duty_pct = 100*(t_down - t_up)/(t_next - t_up)

* ck4 edge shifts against the undisturbed 1.25 ns grid
* Swallow rises at 24.3 ns, stays high to 44.3 ns and rises again at 64.3 ns.
* Each interval spans 16 edges, so the converter has recovered from the long
* half period at its end.
let t4 = 2/1.6e9
meas tran t_e1  when v(ck4)=0.6 rise=1 td=20n
meas tran t_e17 when v(ck4)=0.6 rise=17 td=20n
meas tran t_e33 when v(ck4)=0.6 rise=33 td=20n
meas tran t_e49 when v(ck4)=0.6 rise=49 td=20n
let shift_ps        = (t_e17 - t_e1 - 16*t4)*1e12
let held_shift_ps   = (t_e33 - t_e17 - 16*t4)*1e12
let second_shift_ps = (t_e49 - t_e33 - 16*t4)*1e12
let cycles_removed  = (t_e49 - t_e1 - 48*t4)*1.6e9

meas tran i_div  avg i(vdiv)  from=34n to=42n
meas tran i_divl avg i(vdivl) from=34n to=42n
let i_vdd25_ma = -i_div*1000
let i_vdd_ma   = -i_divl*1000

echo "f_d2_ghz = $&f_d2_ghz"
echo "d2_swing_v = $&d2_swing_v"
echo "d2m_swing_v = $&d2m_swing_v"
echo "d2m_lead_ps = $&d2m_lead_ps"
echo "duty_pct = $&duty_pct"
echo "d2_delay_ps = $&d2_delay_ps"
echo "ck4_delay_ps = $&ck4_delay_ps"
echo "shift_ps = $&shift_ps"
echo "held_shift_ps = $&held_shift_ps"
echo "second_shift_ps = $&second_shift_ps"
echo "cycles_removed = $&cycles_removed"
echo "i_vdd25_ma = $&i_vdd25_ma"
echo "i_vdd_ma = $&i_vdd_ma"
.endc
.end
