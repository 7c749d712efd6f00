PEWTER pfd block testbench
* ==============================================================================
* pfd.sp    Phase detector pulses against fb offset, and hold
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vdd25=2.5

.include ../circuits/pfd.sp
.include ../circuits/pump.sp

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* ref rises every 10 ns from 2 ns. fb is offset per cycle: 0, -100, -20, 0,
* +20, +100, +100, +100 ps (negative: fb early). hold rises at 58 ns, so the
* last two +100 ps cycles must give no pulse.
vdd       vdd       0 {vdd}
vref      ref_src   0 pulse(0 {vdd} 1.98n 40p 40p 4.96n 10n)
rref      ref_src   ref 200
vfb       fb_src    0 pwl(0 0 1.98n 0 2.02n {vdd} 6.98n {vdd} 7.02n 0 11.88n 0 11.92n {vdd}
+ 16.88n {vdd} 16.92n 0 21.96n 0 22n {vdd} 26.96n {vdd} 27n 0 31.98n 0 32.02n {vdd}
+ 36.98n {vdd} 37.02n 0 42n 0 42.04n {vdd} 47n {vdd} 47.04n 0 52.08n 0 52.12n {vdd}
+ 57.08n {vdd} 57.12n 0 62.08n 0 62.12n {vdd} 67.08n {vdd} 67.12n 0 72.08n 0 72.12n {vdd}
+ 77.08n {vdd} 77.12n 0)
rfb       fb_src    fb 200
vhold     hold_src  0 pwl(0 0 58n 0 58.05n {vdd})
rhold     hold_src  hold 1k

* ------------------------------------------------------------------------------
* Phase detector and its load, the pump at icp 4
* ------------------------------------------------------------------------------
xpfd      ref fb hold up upb dn dnb vdd 0 pfd
xpump     up upb dn dnb 0 icp2 0 0 iref vctrl vdd 0 pump
vicp2     icp2      0 {vdd}
iref      0         iref 50u
vctrl     vctrl     0 0.6

.options method=trap
.tran 5p 80n 0 5p

.control
set num_threads=1
run

* pulse edges per cycle, at half supply
foreach cycle 1 2 3 4 5
  let start = 2n + 10n*$cycle - 1n
  meas tran up_rise when v(up)=0.6 rise=1 td=$&start
  meas tran up_fall when v(up)=0.6 fall=1 td=$&start
  meas tran dn_rise when v(dn)=0.6 rise=1 td=$&start
  meas tran dn_fall when v(dn)=0.6 fall=1 td=$&start
  meas tran rst_fall when v(xpfd.reset_b)=0.6 fall=1 td=$&start
  meas tran rst_rise when v(xpfd.reset_b)=0.6 rise=1 td=$&start
  let up_w = (up_fall - up_rise)*1e12
  let dn_w = (dn_fall - dn_rise)*1e12
  let rst_w = (rst_rise - rst_fall)*1e12
  let ok = (up_rise gt start)*(up_fall gt up_rise)*(dn_rise gt start)*(dn_fall gt dn_rise)*(rst_rise gt rst_fall)*(up_fall lt start + 5n)
  set up$cycle = "$&up_w"
  set dn$cycle = "$&dn_w"
  set rst$cycle = "$&rst_w"
  set ok$cycle = "$&ok"
  unlet up_rise up_fall dn_rise dn_fall rst_fall rst_rise
end

echo "fb_early_100_up_ps = $up1"
echo "fb_early_100_dn_ps = $dn1"
echo "fb_early_20_up_ps = $up2"
echo "fb_early_20_dn_ps = $dn2"
echo "aligned_up_ps = $up3"
echo "aligned_dn_ps = $dn3"
echo "fb_late_20_up_ps = $up4"
echo "fb_late_20_dn_ps = $dn4"
echo "fb_late_100_up_ps = $up5"
echo "fb_late_100_dn_ps = $dn5"
echo "reset_pulse_ps = $rst3"
let edges_found = $ok1 + $ok2 + $ok3 + $ok4 + $ok5
print edges_found

* hold: no pulse in the last two cycles
meas tran up_hold_max max v(up) from=61n to=80n
meas tran dn_hold_max max v(dn) from=61n to=80n
let up_hold_mv = up_hold_max*1000
let dn_hold_mv = dn_hold_max*1000
print up_hold_mv dn_hold_mv
.endc
.end
