PEWTER pump block testbench
* ==============================================================================
* pump.sp    Pump currents, match, lock offset and reference spur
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
.include ../circuits/filter.sp

vdd       vdd       0 {vdd}

* ------------------------------------------------------------------------------
* Static pump for the current and match test, vctrl from a source
* ------------------------------------------------------------------------------
vup       up_src    0 0
vupb      upb_src   0 {vdd}
vdn       dn_src    0 0
vdnb      dnb_src   0 {vdd}
rup       up_src    up_s   1k
rupb      upb_src   upb_s  1k
rdn       dn_src    dn_s   1k
rdnb      dnb_src   dnb_s  1k
vicp3     icp3      0 0
vicp2     icp2      0 {vdd}
vicp1     icp1      0 0
vicp0     icp0      0 0
iref_s    0         iref_s 50u
vout_s    vctrl_s   0 0.6
xstatic   up_s upb_s dn_s dnb_s icp3 icp2 icp1 icp0 iref_s vctrl_s vdd 0 pump

* ------------------------------------------------------------------------------
* Pump driven by the pfd at icp 4 into the filter at rz 3
* ------------------------------------------------------------------------------
* ref every 10 ns; fb aligned for cycles 1 to 4, 40 ps late for cycles 5 to 8.
vref      ref_src   0 pulse(0 {vdd} 1.98n 40p 40p 4.96n 10n)
rref      ref_src   ref 200
vfb       fb_src    0 pwl(0 0 1.98n 0 2.02n {vdd} 6.98n {vdd} 7.02n 0 11.98n 0 12.02n {vdd}
+ 16.98n {vdd} 17.02n 0 21.98n 0 22.02n {vdd} 26.98n {vdd} 27.02n 0 31.98n 0 32.02n {vdd}
+ 36.98n {vdd} 37.02n 0 41.98n 0 42.02n {vdd} 46.98n {vdd} 47.02n 0 52.02n 0 52.06n {vdd}
+ 57.02n {vdd} 57.06n 0 62.02n 0 62.06n {vdd} 67.02n {vdd} 67.06n 0 72.02n 0 72.06n {vdd}
+ 77.02n {vdd} 77.06n 0 82.02n 0 82.06n {vdd} 87.02n {vdd} 87.06n 0)
rfb       fb_src    fb 200
xpfd      ref fb 0 up upb dn dnb vdd 0 pfd
iref_d    0         iref_d 50u
xdriven   up upb dn dnb 0 icp2 0 0 iref_d pump_out vdd 0 pump
vsense    pump_out  vctrl 0
xfilter   vctrl vmid 0 icp2 icp2 0 vdd 0 filter
vmid      vmid      0 0.6
.ic v(vctrl)=0.6 v(xfilter.c1top)=0.6

* Wire to the vtoi input, and the vtoi input itself: an hv PMOS gate of the
* same size as its input device, held in inversion, stands in for it here.
xw_vctrl  vctrl     0 cparasitic c=17f
xvtoi_in  vdd25 vctrl vdd25 vdd25 sg13_hv_pmos w=24u l=0.9u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
vdd25     vdd25     0 {vdd25}

.options method=trap
.csparam logic={vdd}

.control
set num_threads=1

* currents and match at icp 0, 4 and 15 over the control window
foreach code 0 4 15
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let b3 = floor($code/8) % 2
  alter vicp0 dc = logic*b0
  alter vicp1 dc = logic*b1
  alter vicp2 dc = logic*b2
  alter vicp3 dc = logic*b3
  foreach level 300 600 900
    let out = $level/1000
    alter vout_s dc = out
    alter vup dc = logic
    alter vupb dc = 0
    op
    let up_ua = i(vout_s)*1e6
    set up_value = "$&up_ua"
    alter vup dc = 0
    alter vupb dc = logic
    alter vdn dc = logic
    alter vdnb dc = 0
    op
    let down_ua = -i(vout_s)*1e6
    set down_value = "$&down_ua"
    alter vdn dc = 0
    alter vdnb dc = logic
    let mismatch = 200*($up_value - $down_value)/($up_value + $down_value)
    echo "up_ua_icp{$code}_v{$level} = $up_value"
    echo "down_ua_icp{$code}_v{$level} = $down_value"
    echo "mismatch_pct_icp{$code}_v{$level} = $&mismatch"
  end
end

* lock offset: net charge into the filter per cycle, aligned and 40 ps late
alter vicp0 dc = 0
alter vicp1 dc = 0
alter vicp2 dc = logic
alter vicp3 dc = 0
tran 5p 92n 0 5p
meas tran charge_aligned integ i(vsense) from=11n to=51n
meas tran charge_late integ i(vsense) from=51n to=91n
let aligned_fc = charge_aligned*1e15/4
let late40_fc = charge_late*1e15/4
let lock_offset_ps = -40*aligned_fc/(late40_fc - aligned_fc)
let pump_ua = (late40_fc - aligned_fc)/40e-3
print aligned_fc late40_fc lock_offset_ps pump_ua

* reference spur: 100 MHz part of the vctrl ripple over three aligned cycles,
* drift removed, turned into FM sidebands with the top of the architecture's
* VCO gain range (1.5 GHz/V)
linearize v(vctrl)
let first = 12n/5p
let last = 42n/5p - 1
let ripple = v(vctrl)[first,last]
let moment = time[first,last]
let span = moment[length(moment)-1] - moment[0]
let trend = ripple[0] + (ripple[length(ripple)-1] - ripple[0])*(moment - moment[0])/span
let flat = ripple - trend
let in_phase = 2*mean(flat*cos(2*pi*1e8*moment))
let quadrature = 2*mean(flat*sin(2*pi*1e8*moment))
let ripple_uv = 1e6*sqrt(in_phase^2 + quadrature^2)
let spur_dbc = 20*log10(1.5e9*ripple_uv*1e-6/(2*1e8))
print ripple_uv spur_dbc
.endc
.end
