* vtoi bench: fine current against vctrl into the ring's tail reference, band 12
* ==============================================================================
* vtoi.sp    V-to-I testbench at tt
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdd25=2.5
.temp 27

.include ../circuits/vtoi.sp
.include ../circuits/ring.sp

* ------------------------------------------------------------------------------
* Supplies, bias and control voltages
* ------------------------------------------------------------------------------
vsup   vdd25 0 {vdd25}
iring  vdd25 ibias 50u
vmid   vmid_source  0 {vdd/2}
rmid   vmid_source  vmid  1k
vctrl  vctrl_source 0 {vdd/2} ac 1
rctrl  vctrl_source vctrl 1k

* band 12, through 1 kOhm
vband3 band3_source 0 {vdd}
rband3 band3_source band3 1k
rband6 band6 0 1k
rband5 band5 0 1k
rband4 band4 0 1k
vband2 band2_source 0 {vdd}
rband2 band2_source band2 1k
rband1 band1 0 1k
rband0 band0 0 1k

* ------------------------------------------------------------------------------
* vtoi into the ring's iband and ifine pins; zero-volt sources carry the currents
* ------------------------------------------------------------------------------
xvtoi  vctrl vmid iband_pin ifine_pin vdd25 0 vtoi
vfine  ifine_pin ifine 0
vband  iband_pin iband 0
xring  p0 n0 p1 n1 p2 n2 band6 band5 band4 band3 band2 band1 band0 ifine iband ibias vdd25 0 ring
xw_ifine ifine 0 cparasitic c=4f
xw_iband iband 0 cparasitic c=4f

.control
set num_threads=1

* transfer: x = ifine / iband from 0.2 to 1.0 V; the ring is not started in DC
dc vctrl 0.2 1.0 0.01
let x = i(vfine) / i(vband)
meas dc x_0p3 find x at=0.3
meas dc x_0p6 find x at=0.6
meas dc x_0p9 find x at=0.9
meas dc iband_ua find i(vband) at=0.6
let iband_ua = iband_ua * 1e6
let slope = deriv(x)
meas dc gain_per_v find slope at=0.6
let gain_ua_per_v = gain_per_v * iband_ua
* linearity: largest departure from the line through the 0.3 and 0.9 V points,
* as a share of the full scale of ifine
let line = x_0p3 + (x_0p9 - x_0p3) * (v(vctrl_source) - 0.3) / 0.6
let error = abs(x - line)
meas dc nonlinearity max error from=0.3 to=0.9
let nonlinearity_pct = nonlinearity * 100
print iband_ua x_0p3 x_0p6 x_0p9 gain_per_v gain_ua_per_v nonlinearity_pct

* bandwidth from vctrl to ifine at vmid
ac dec 20 1e6 1e11
let response = mag(i(vfine))
meas ac lowfreq find response at=1e6
let corner = lowfreq / sqrt(2)
meas ac bw when response=corner fall=1
let bandwidth_mhz = bw / 1e6
print bandwidth_mhz
.endc
.end
