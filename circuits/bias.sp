* ==============================================================================
* bias.sp    Beta-multiplier reference currents and buffered vmid
* ==============================================================================

.subckt bias pd iout0 iout1 iout2 iout3 iout4 iout5 vmid vdd25 vdd vss
* floorplan: 70 x 50 um; core and start-up west, six output mirrors in a row
* along the south edge, vmid divider, amplifier and capacitor east

* ------------------------------------------------------------------------------
* Beta multiplier, 25 uA per branch
* ------------------------------------------------------------------------------
* pbias sits near 1.65 V and the core drains near 1.6 V, so the core is hv.
xn1 nbias        nbias vss          vss   sg13_hv_nmos w=10u l=1.8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ gm/ID 6 at 25 uA; L 1.8 for output resistance against the 0.9 V drain step
xn2 pbias        nbias degeneration vss   sg13_hv_nmos w=10u l=1.8u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ K = 4, gm/ID 11
xrs degeneration vss   vss                rppd w=2u l=41u b=0 $ 5.3 kOhm sets 25 uA at tt
xp1 pbias        pbias vdd25        vdd25 sg13_hv_pmos w=30u l=0.9u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ 0.84 uA/um (gm/ID 8), gm/gds 520
xp2 nbias        pbias vdd25        vdd25 sg13_hv_pmos w=30u l=0.9u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ matches xp1

* ------------------------------------------------------------------------------
* Start-up and power-down
* ------------------------------------------------------------------------------
* start is high only while the core carries no current; it then pulls pbias
* down. pd clamps nbias and start low, so nothing restarts the core.
xs_load   start vss   vdd25 vdd25 sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-up, about 10 uA: raises start within 5 ns of the supply
xs_sense  start nbias vss   vss   sg13_hv_nmos w=8u l=1.8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror of xn1 at 20 uA, twice xs_load once the core runs
xs_kick   pbias start vss   vss   sg13_hv_nmos w=2u l=0.9u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.3 mA at full drive pulls the 3 pF of pbias down in a few ns
xpd_core  nbias pd    vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nbias stays below 1 V, so lv is safe here
xpd_start start pd    vss   vss   sg13_hv_nmos w=1u l=0.9u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start reaches vdd25, so hv

* ------------------------------------------------------------------------------
* Outputs, 50 uA each
* ------------------------------------------------------------------------------
xout0 iout0 pbias vdd25 vdd25 sg13_hv_pmos w=30u l=0.9u ng=3 m=2 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ 2 x xp1; gm/gds 850 keeps the change under 1% for pins 0.4 to 1.1 V
xout1 iout1 pbias vdd25 vdd25 sg13_hv_pmos w=30u l=0.9u ng=3 m=2 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ as xout0
xout2 iout2 pbias vdd25 vdd25 sg13_hv_pmos w=30u l=0.9u ng=3 m=2 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ as xout0
xout3 iout3 pbias vdd25 vdd25 sg13_hv_pmos w=30u l=0.9u ng=3 m=2 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ as xout0
xout4 iout4 pbias vdd25 vdd25 sg13_hv_pmos w=30u l=0.9u ng=3 m=2 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ as xout0
xout5 iout5 pbias vdd25 vdd25 sg13_hv_pmos w=30u l=0.9u ng=3 m=2 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ as xout0

* ------------------------------------------------------------------------------
* vmid buffer
* ------------------------------------------------------------------------------
xrd_top    vdd      half     vss            rppd w=0.5u l=100u b=0 $ 51 kOhm, 12 uA divider
xrd_bot    half     vss      vss            rppd w=0.5u l=100u b=0 $ matches xrd_top
xamp_feed  amp_bias pbias    vdd25    vdd25 sg13_hv_pmos w=30u l=0.9u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ 25 uA into the lv domain
xamp_diode amp_bias amp_bias vss      vss   sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/ID 9
xamp_tail  amp_tail amp_bias vss      vss   sg13_lv_nmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 50 uA: slews 40 pF at 1.2 V/us
xamp_in1   amp_load half     amp_tail vss   sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 1.2 uA/um (gm/ID 17), Vgs 0.32 V leaves the tail 0.25 V at vmid 0.57 V
xamp_in2   vmid     vmid     amp_tail vss   sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ matches xamp_in1
xamp_load1 amp_load amp_load vdd      vdd   sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ Vsg 0.58 V puts the diode near vmid, small systematic offset
xamp_load2 vmid     amp_load vdd      vdd   sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xamp_load1
xamp_cap   vmid     vss                     cap_cmim w=36.5u l=36.5u $ 2 pF keeps the light-load unity gain well below the mirror pole

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
xw_pbias pbias    vss cparasitic c=8f $ wire estimate, 80 um along the output row
xw_nbias nbias    vss cparasitic c=2f $ wire estimate, 20 um
xw_start start    vss cparasitic c=2f $ wire estimate, 20 um
xw_half  half     vss cparasitic c=3f $ wire estimate, 30 um
xw_tail  amp_bias vss cparasitic c=3f $ wire estimate, 30 um
.ends bias
