PEWTER bias block testbench
* ==============================================================================
* bias.sp    Start-up, output currents, vmid with 40 pF, power-down
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vdd25=2.5

.include ../circuits/bias.sp
.include ../circuits/filter.sp

* ------------------------------------------------------------------------------
* Supplies ramp in 1 us, vdd lagging by 0.5 us; pd at 9 us
* ------------------------------------------------------------------------------
vdd25     vdd25     0 dc {vdd25} pwl(0 0 1u {vdd25})
vdd       vdd       0 dc {vdd} pwl(0 0 0.5u 0 1.5u {vdd})
vpd       pd_src    0 pwl(0 0 9u 0 9.05u {vdd})
rpd       pd_src    pd 1k
xbias     pd i0 i1 i2 i3 i4 i5 vmid vdd25 vdd 0 bias

* ------------------------------------------------------------------------------
* Diode-connected receivers, as at the pump's iref pin, with ammeters
* ------------------------------------------------------------------------------
* vshift moves the iout0 pin over 0.4 to 1.1 V in the output resistance sweep.
vm0       i0 p0 0
vshift    p0 d0 0
vm1       i1 d1 0
vm2       i2 d2 0
vm3       i3 d3 0
vm4       i4 d4 0
vm5       i5 d5 0
xload0    d0 d0 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload1    d1 d1 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload2    d2 d2 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload3    d3 d3 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload4    d4 d4 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload5    d5 d5 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* vmid load: the filter, C1 and C2 left at 0 V by the ramp, hold at 4 us
* ------------------------------------------------------------------------------
vhold     hold_src  0 pwl(0 0 4u 0 4.05u {vdd})
rhold     hold_src  hold 1k
xfilter   vctrl vmid hold rz 0 0 vdd 0 filter
vrz       rz        0 {vdd}
xw_vmid   vmid      0 cparasitic c=20f $ wire to filter and vtoi, as in the top level

.options method=trap

.control
set num_threads=1
tran 5n 10u 0 5n

meas tran i0_end find i(vm0) at=3.9u
meas tran i1_end find i(vm1) at=3.9u
meas tran i2_end find i(vm2) at=3.9u
meas tran i3_end find i(vm3) at=3.9u
meas tran i4_end find i(vm4) at=3.9u
meas tran i5_end find i(vm5) at=3.9u
let iout0_ua = i0_end*1e6
let iout1_ua = i1_end*1e6
let iout2_ua = i2_end*1e6
let iout3_ua = i3_end*1e6
let iout4_ua = i4_end*1e6
let iout5_ua = i5_end*1e6
print iout0_ua iout1_ua iout2_ua iout3_ua iout4_ua iout5_ua

* start-up: iout0 at 90% of its settled value
let target = 0.9*i0_end
meas tran started when i(vm0)=target rise=1
let startup_us = started*1e6
meas tran pin0 find v(i0) at=3.9u
meas tran supply25 avg i(vdd25) from=3.5u to=3.9u
let pin0_v = pin0
let vdd25_ua = -supply25*1e6
print startup_us pin0_v vdd25_ua

* vmid before hold, and after C1 is charged from 0 V
let half = 0.5*v(vdd)
let vmid_error = v(vmid) - half
let c1_error = abs(v(xfilter.c1top) - half)
meas tran vmid_free find vmid_error at=3.9u
meas tran vmid_held find vmid_error at=8.9u
meas tran c1_in when c1_error=5m fall=last
let vmid_error_mv = 1000*vmid_free
let vmid_error_hold_mv = 1000*vmid_held
let c1_charge_us = (c1_in - 4u)*1e6
print vmid_error_mv vmid_error_hold_mv c1_charge_us

* power-down
meas tran off0 find i(vm0) at=9.9u
meas tran off5 find i(vm5) at=9.9u
let iout_off_na = max(abs(off0), abs(off5))*1e9
print iout_off_na

* output resistance: iout0 with its pin swept over 0.4 to 1.1 V
dc vshift -0.2 0.8 0.01
meas dc low find i(vm0) when v(i0)=0.4
meas dc high find i(vm0) when v(i0)=1.1
let iout_change_pct = 100*(low - high)/low
print iout_change_pct
.endc
.end
