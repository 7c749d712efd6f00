PEWTER hold testbench
* ==============================================================================
* hold.sp    vctrl held at vmid with ref and fb 3% apart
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
* Supplies, clocks and controls
* ------------------------------------------------------------------------------
* ref at 100 MHz and fb at 103 MHz, 40 ps edges through 200 Ohm. hold is high
* throughout; icp 4, rz 3, pd low.
vdd       vdd       0 {vdd}
vdd25     vdd25     0 {vdd25}
vref      ref_src   0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)
rref      ref_src   ref 200
vfb       fb_src    0 pulse(0 {vdd} 1.3n 40p 40p 4.8144n 9.7087n)
rfb       fb_src    fb 200
vhold     hold_src  0 {vdd}
rhold     hold_src  hold 1k
vhigh     high      0 {vdd}

* ------------------------------------------------------------------------------
* Phase detector, pump, filter and bias
* ------------------------------------------------------------------------------
xbias     0 i0 i1 i2 i3 i4 iref vmid vdd25 vdd 0 bias
xpfd      ref fb hold up upb dn dnb vdd 0 pfd
xpump     up upb dn dnb 0 high 0 0 iref vctrl vdd 0 pump
xfilter   vctrl vmid hold 0 high high vdd 0 filter

* Wire estimates from the top level, and the vtoi input: an hv PMOS gate of the
* same size as its input device, held in inversion, stands in for it here.
xw_vctrl  vctrl     0 cparasitic c=17f
xw_vmid   vmid      0 cparasitic c=20f
xw_iref   iref      0 cparasitic c=10f
xvtoi_in  vdd25 vctrl vdd25 vdd25 sg13_hv_pmos w=24u l=0.9u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* remaining bias outputs into diode-connected receivers
xload0    i0 i0 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload1    i1 i1 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload2    i2 i2 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload3    i3 i3 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload4    i4 i4 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.options method=trap
.tran 1n 8.5u 0 1n

.control
set num_threads=1
run
let excursion = abs(v(vctrl) - v(vmid))
meas tran worst max excursion from=0.5u to=8.5u
meas tran up_worst max v(up) from=0.5u to=8.5u
meas tran dn_worst max v(dn) from=0.5u to=8.5u
let vctrl_excursion_mv = worst*1000
let up_max_mv = up_worst*1000
let dn_max_mv = dn_worst*1000
print vctrl_excursion_mv up_max_mv dn_max_mv
.endc
.end
