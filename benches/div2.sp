PEWTER div2 block testbench
* ==============================================================================
* div2.sp    Divide ratio, swing, delay, current, top frequency
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vdd25=2.5

.include ../circuits/div2.sp
.include ../circuits/div2s.sp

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
.param fck=3.2e9 edge=35p
.param period={1/fck}
vdiv   vdiv  0 {vdd25}
vdd25  vdd25 0 {vdd25}
vdd    vdd   0 {vdd}
ibias1 0 ibias1 50u
rbias1 ibias1 0 1Meg
ibias2 0 ibias2 50u
rbias2 ibias2 0 1Meg

* ==============================================================================
* Ring-like clock: 0.35 V per side through 75 Ohm
* ==============================================================================
vckp  ckp_source 0 pulse({vdd25} {vdd25-0.35} 0 {edge} {edge} {period/2-edge} {period}) ac 1
vckn  ckn_source 0 pulse({vdd25-0.35} {vdd25} 0 {edge} {edge} {period/2-edge} {period})
rckp  ckp_source ckp 75
rckn  ckn_source ckn 75

* ==============================================================================
* Divider and its loads: div2s, two sampler latches on d1 and two on d1m,
* 7 fF of route each
* ==============================================================================
xdut     ckp ckn d1p d1n d1mp d1mn ibias1 vdiv 0 div2
xdiv2s   d1p d1n 0 d2p d2n d2mp d2mn ck4 ibias2 vdd25 vdd 0 div2s
xsamp1   d1p d1n vdd25 0 sampler_input
xsamp2   d1p d1n vdd25 0 sampler_input
xsamp3   d2p d2n vdd25 0 sampler_input
xsamp4   d2p d2n vdd25 0 sampler_input
xsamp5   d1mp d1mn vdd25 0 sampler_input
xsamp6   d1mp d1mn vdd25 0 sampler_input
xsamp7   d2mp d2mn vdd25 0 sampler_input
xsamp8   d2mp d2mn vdd25 0 sampler_input
xroute_p d1p 0 cparasitic c=7f
xroute_n d1n 0 cparasitic c=7f
xroute_mp d1mp 0 cparasitic c=7f
xroute_mn d1mn 0 cparasitic c=7f
xck4     ck4 0 cap_cmim w=4u l=4u

.options method=trap

.control
set num_threads=1

* The dividers oscillate freely with the clocks at dc, so the operating point
* comes from a 3 ns transient from zero rather than from gmin stepping.
optran 0 0 0 5p 3n 0

* clock input capacitance at the operating point
op
ac lin 1 3.2e9 3.2e9
let cin = abs(imag(i(vckp)/v(ckp)))/(2*pi*3.2e9)
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"

* nominal run at 3.2 GHz
tran 6.25p 16n
let d1 = v(d1p) - v(d1n)
let ck = v(ckp) - v(ckn)
meas tran t_first when d1=0 rise=8
meas tran t_last  when d1=0 rise=20
let f_out_ghz = 12/(t_last - t_first)/1e9
meas tran d1_max max v(d1p) from=6n to=16n
meas tran d1_min min v(d1p) from=6n to=16n
meas tran vdd25_level avg v(vdd25) from=6n to=16n
let swing_v = d1_max - d1_min
let high_drop_mv = (vdd25_level - d1_max)*1000
meas tran t_ck when ck=0 rise=20
meas tran t_d1 when d1=0 cross=1 from=$&t_ck
let tcq_ps = (t_d1 - t_ck)*1e12
let d1m = v(d1mp) - v(d1mn)
meas tran t_d1m when d1m=0 rise=1 from=$&t_ck
meas tran t_d1r when d1=0 rise=1 from=$&t_d1m
let d1m_lead_ps = (t_d1r - t_d1m)*1e12
meas tran d1m_max max v(d1mp) from=6n to=16n
meas tran d1m_min min v(d1mp) from=6n to=16n
let d1m_swing_v = d1m_max - d1m_min
let d1m_high_drop_mv = (vdd25_level - d1m_max)*1000
meas tran i_div avg i(vdiv) from=6n to=16n
let i_vdd25_ma = -i_div*1000
echo "f_out_ghz = $&f_out_ghz"
echo "swing_v = $&swing_v"
echo "high_drop_mv = $&high_drop_mv"
echo "tcq_ps = $&tcq_ps"
echo "d1m_swing_v = $&d1m_swing_v"
echo "d1m_high_drop_mv = $&d1m_high_drop_mv"
echo "d1m_lead_ps = $&d1m_lead_ps"
echo "i_vdd25_ma = $&i_vdd25_ma"

* input frequency sweep: divides if the output period is 2/f within 3% and
* the swings of d1 and d1m stay above 0.2 V
set f_max = 0
set failed = 0
foreach f 2.4e9 3.0e9 3.4e9 4.0e9 5.0e9 6.0e9 7.0e9 8.0e9 9.0e9
  alterparam fck = $f
  reset
  let step = 1/$f/50
  tran $&step 7n
  let d1 = v(d1p) - v(d1n)
  meas tran t_a when d1=0 rise=1 from=3n
  meas tran t_b when d1=0 rise=5 from=3n
  meas tran s_max max v(d1p) from=3n to=7n
  meas tran s_min min v(d1p) from=3n to=7n
  meas tran m_max max v(d1mp) from=3n to=7n
  meas tran m_min min v(d1mp) from=3n to=7n
  let ratio = (t_b - t_a)/4*$f
  let swing = s_max - s_min
  let swing_m = m_max - m_min
  let ok = abs(ratio - 2) lt 0.06 and swing gt 0.2 and swing_m gt 0.2
  echo "sweep: $f Hz, ratio $&ratio, swing $&swing, d1m swing $&swing_m"
  if ok
    if $failed eq 0
      set f_max = $f
    end
  else
    set failed = 1
  end
end
let f_max_ghz = $f_max/1e9
echo "f_max_ghz = $&f_max_ghz"
.endc
.end
