* ==============================================================================
* filter.sp    Loop filter with programmable zero resistor and hold
* ==============================================================================

.subckt filter vctrl vmid hold rz2 rz1 rz0 vdd vss
* floorplan: C1 as a 163 um square; resistor string, bypass switches, C2 and
* the hold switches in a 40 x 60 um strip along its east edge

* ------------------------------------------------------------------------------
* Zero resistor, 2 kOhm x (rz + 1)
* ------------------------------------------------------------------------------
* The 8k segment comes first after the base because the switch capacitance on
* each string node lowers the effective value of every segment below it. The
* lengths are trimmed for that at tt (within 1.2% of nominal at every code).
xr_base vctrl z1    vss rppd w=2u l=15.2u b=0 $ 2.0 kOhm, always in
xr_8k   z1    z2    vss rppd w=2u l=62.2u b=0 $ 8.0 kOhm, rz2
xr_4k   z2    z3    vss rppd w=2u l=32u b=0 $ 4.0 kOhm, rz1
xr_2k   z3    c1top vss rppd w=2u l=16.3u b=0 $ 2.0 kOhm, rz0

xinv2  rz2_b rz2   vdd   vss sg13g2_inv_1 $ static, any size will do
xinv1  rz1_b rz1   vdd   vss sg13g2_inv_1 $ static
xinv0  rz0_b rz0   vdd   vss sg13g2_inv_1 $ static
xby_n2 z1    rz2_b z2    vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ bypass, 28 Ohm worst (0.6 V) at tt: three in series stay under 5% of 2 kOhm
xby_p2 z1    rz2   z2    vdd sg13_lv_pmos w=300u l=0.13u ng=30 as=60p ad=57p ps=332u pd=311.4u $ 2.5 x the NMOS width, balances the two at mid-rail
xby_n1 z2    rz1_b z3    vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ as xby_n2
xby_p1 z2    rz1   z3    vdd sg13_lv_pmos w=300u l=0.13u ng=30 as=60p ad=57p ps=332u pd=311.4u $ as xby_p2
xby_n0 z3    rz0_b c1top vss sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ as xby_n2
xby_p0 z3    rz0   c1top vdd sg13_lv_pmos w=300u l=0.13u ng=30 as=60p ad=57p ps=332u pd=311.4u $ as xby_p2

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
xc1 c1top vss cap_cmim w=163.3u l=163.3u $ C1 40 pF
xc2 vctrl vss cap_cmim w=25.8u l=25.8u $ C2 1 pF

* ------------------------------------------------------------------------------
* Hold switches to vmid
* ------------------------------------------------------------------------------
xinvh    hold_b hold   vdd  vss sg13g2_inv_1 $ static during hold
xhold_n1 vctrl  hold   vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 0.8 kOhm with xhold_p1: C1 settles in well under 2 us
xhold_p1 vctrl  hold_b vmid vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 x the NMOS width
xhold_n2 c1top  hold   vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xhold_n1
xhold_p2 c1top  hold_b vmid vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xhold_p1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
xw_z1    z1     vss cparasitic c=2f $ wire estimate, 20 um
xw_z2    z2     vss cparasitic c=2f $ wire estimate, 20 um
xw_z3    z3     vss cparasitic c=2f $ wire estimate, 20 um
xw_c1top c1top  vss cparasitic c=8f $ wire estimate, 80 um to the C1 plate
xw_holdb hold_b vss cparasitic c=4f $ wire estimate, 40 um to both hold switches
.ends filter
