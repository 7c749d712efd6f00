* ==============================================================================
* mos.sp    gm/ID sweeps of the kit MOS devices at tt
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27

* lv_nmos
vgln g_lv_nmos 0 0
vdln d_lv_nmos 0 0.6
xlv_nmos0 d_lv_nmos g_lv_nmos 0 0 sg13_lv_nmos w=10.0u l=0.13u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xlv_nmos1 d_lv_nmos g_lv_nmos 0 0 sg13_lv_nmos w=10.0u l=0.26u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xlv_nmos2 d_lv_nmos g_lv_nmos 0 0 sg13_lv_nmos w=10.0u l=0.5u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xlv_nmos3 d_lv_nmos g_lv_nmos 0 0 sg13_lv_nmos w=10.0u l=1.0u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xlv_nmos4 d_lv_nmos g_lv_nmos 0 0 sg13_lv_nmos w=10.0u l=2.0u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u

* lv_pmos
vglp g_lv_pmos 0 0
vdlp d_lv_pmos 0 -0.6
xlv_pmos0 d_lv_pmos g_lv_pmos 0 0 sg13_lv_pmos w=10.0u l=0.13u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xlv_pmos1 d_lv_pmos g_lv_pmos 0 0 sg13_lv_pmos w=10.0u l=0.26u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xlv_pmos2 d_lv_pmos g_lv_pmos 0 0 sg13_lv_pmos w=10.0u l=0.5u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xlv_pmos3 d_lv_pmos g_lv_pmos 0 0 sg13_lv_pmos w=10.0u l=1.0u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xlv_pmos4 d_lv_pmos g_lv_pmos 0 0 sg13_lv_pmos w=10.0u l=2.0u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u

* hv_nmos
vghn g_hv_nmos 0 0
vdhn d_hv_nmos 0 1.25
xhv_nmos0 d_hv_nmos g_hv_nmos 0 0 sg13_hv_nmos w=10.0u l=0.45u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xhv_nmos1 d_hv_nmos g_hv_nmos 0 0 sg13_hv_nmos w=10.0u l=0.9u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xhv_nmos2 d_hv_nmos g_hv_nmos 0 0 sg13_hv_nmos w=10.0u l=1.8u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u

* hv_pmos
vghp g_hv_pmos 0 0
vdhp d_hv_pmos 0 -1.25
xhv_pmos0 d_hv_pmos g_hv_pmos 0 0 sg13_hv_pmos w=10.0u l=0.45u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xhv_pmos1 d_hv_pmos g_hv_pmos 0 0 sg13_hv_pmos w=10.0u l=0.9u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u
xhv_pmos2 d_hv_pmos g_hv_pmos 0 0 sg13_hv_pmos w=10.0u l=1.8u ng=1 as=3.400p ad=3.400p ps=20.68u pd=20.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @n.xlv_nmos0.nsg13_lv_nmos[ids] @n.xlv_nmos0.nsg13_lv_nmos[gm] @n.xlv_nmos0.nsg13_lv_nmos[gds] @n.xlv_nmos0.nsg13_lv_nmos[cgg] @n.xlv_nmos0.nsg13_lv_nmos[cgsol] @n.xlv_nmos0.nsg13_lv_nmos[cgdol] @n.xlv_nmos0.nsg13_lv_nmos[vth] @n.xlv_nmos1.nsg13_lv_nmos[ids] @n.xlv_nmos1.nsg13_lv_nmos[gm] @n.xlv_nmos1.nsg13_lv_nmos[gds] @n.xlv_nmos1.nsg13_lv_nmos[cgg] @n.xlv_nmos1.nsg13_lv_nmos[cgsol] @n.xlv_nmos1.nsg13_lv_nmos[cgdol] @n.xlv_nmos1.nsg13_lv_nmos[vth] @n.xlv_nmos2.nsg13_lv_nmos[ids] @n.xlv_nmos2.nsg13_lv_nmos[gm] @n.xlv_nmos2.nsg13_lv_nmos[gds] @n.xlv_nmos2.nsg13_lv_nmos[cgg] @n.xlv_nmos2.nsg13_lv_nmos[cgsol] @n.xlv_nmos2.nsg13_lv_nmos[cgdol] @n.xlv_nmos2.nsg13_lv_nmos[vth] @n.xlv_nmos3.nsg13_lv_nmos[ids] @n.xlv_nmos3.nsg13_lv_nmos[gm] @n.xlv_nmos3.nsg13_lv_nmos[gds] @n.xlv_nmos3.nsg13_lv_nmos[cgg] @n.xlv_nmos3.nsg13_lv_nmos[cgsol] @n.xlv_nmos3.nsg13_lv_nmos[cgdol] @n.xlv_nmos3.nsg13_lv_nmos[vth] @n.xlv_nmos4.nsg13_lv_nmos[ids] @n.xlv_nmos4.nsg13_lv_nmos[gm] @n.xlv_nmos4.nsg13_lv_nmos[gds] @n.xlv_nmos4.nsg13_lv_nmos[cgg] @n.xlv_nmos4.nsg13_lv_nmos[cgsol] @n.xlv_nmos4.nsg13_lv_nmos[cgdol] @n.xlv_nmos4.nsg13_lv_nmos[vth]
dc vgln 0 1.2 0.01
wrdata mos_lv_nmos.dat @n.xlv_nmos0.nsg13_lv_nmos[ids] @n.xlv_nmos0.nsg13_lv_nmos[gm] @n.xlv_nmos0.nsg13_lv_nmos[gds] @n.xlv_nmos0.nsg13_lv_nmos[cgg] @n.xlv_nmos0.nsg13_lv_nmos[cgsol] @n.xlv_nmos0.nsg13_lv_nmos[cgdol] @n.xlv_nmos0.nsg13_lv_nmos[vth] @n.xlv_nmos1.nsg13_lv_nmos[ids] @n.xlv_nmos1.nsg13_lv_nmos[gm] @n.xlv_nmos1.nsg13_lv_nmos[gds] @n.xlv_nmos1.nsg13_lv_nmos[cgg] @n.xlv_nmos1.nsg13_lv_nmos[cgsol] @n.xlv_nmos1.nsg13_lv_nmos[cgdol] @n.xlv_nmos1.nsg13_lv_nmos[vth] @n.xlv_nmos2.nsg13_lv_nmos[ids] @n.xlv_nmos2.nsg13_lv_nmos[gm] @n.xlv_nmos2.nsg13_lv_nmos[gds] @n.xlv_nmos2.nsg13_lv_nmos[cgg] @n.xlv_nmos2.nsg13_lv_nmos[cgsol] @n.xlv_nmos2.nsg13_lv_nmos[cgdol] @n.xlv_nmos2.nsg13_lv_nmos[vth] @n.xlv_nmos3.nsg13_lv_nmos[ids] @n.xlv_nmos3.nsg13_lv_nmos[gm] @n.xlv_nmos3.nsg13_lv_nmos[gds] @n.xlv_nmos3.nsg13_lv_nmos[cgg] @n.xlv_nmos3.nsg13_lv_nmos[cgsol] @n.xlv_nmos3.nsg13_lv_nmos[cgdol] @n.xlv_nmos3.nsg13_lv_nmos[vth] @n.xlv_nmos4.nsg13_lv_nmos[ids] @n.xlv_nmos4.nsg13_lv_nmos[gm] @n.xlv_nmos4.nsg13_lv_nmos[gds] @n.xlv_nmos4.nsg13_lv_nmos[cgg] @n.xlv_nmos4.nsg13_lv_nmos[cgsol] @n.xlv_nmos4.nsg13_lv_nmos[cgdol] @n.xlv_nmos4.nsg13_lv_nmos[vth]
destroy all

save @n.xlv_pmos0.nsg13_lv_pmos[ids] @n.xlv_pmos0.nsg13_lv_pmos[gm] @n.xlv_pmos0.nsg13_lv_pmos[gds] @n.xlv_pmos0.nsg13_lv_pmos[cgg] @n.xlv_pmos0.nsg13_lv_pmos[cgsol] @n.xlv_pmos0.nsg13_lv_pmos[cgdol] @n.xlv_pmos0.nsg13_lv_pmos[vth] @n.xlv_pmos1.nsg13_lv_pmos[ids] @n.xlv_pmos1.nsg13_lv_pmos[gm] @n.xlv_pmos1.nsg13_lv_pmos[gds] @n.xlv_pmos1.nsg13_lv_pmos[cgg] @n.xlv_pmos1.nsg13_lv_pmos[cgsol] @n.xlv_pmos1.nsg13_lv_pmos[cgdol] @n.xlv_pmos1.nsg13_lv_pmos[vth] @n.xlv_pmos2.nsg13_lv_pmos[ids] @n.xlv_pmos2.nsg13_lv_pmos[gm] @n.xlv_pmos2.nsg13_lv_pmos[gds] @n.xlv_pmos2.nsg13_lv_pmos[cgg] @n.xlv_pmos2.nsg13_lv_pmos[cgsol] @n.xlv_pmos2.nsg13_lv_pmos[cgdol] @n.xlv_pmos2.nsg13_lv_pmos[vth] @n.xlv_pmos3.nsg13_lv_pmos[ids] @n.xlv_pmos3.nsg13_lv_pmos[gm] @n.xlv_pmos3.nsg13_lv_pmos[gds] @n.xlv_pmos3.nsg13_lv_pmos[cgg] @n.xlv_pmos3.nsg13_lv_pmos[cgsol] @n.xlv_pmos3.nsg13_lv_pmos[cgdol] @n.xlv_pmos3.nsg13_lv_pmos[vth] @n.xlv_pmos4.nsg13_lv_pmos[ids] @n.xlv_pmos4.nsg13_lv_pmos[gm] @n.xlv_pmos4.nsg13_lv_pmos[gds] @n.xlv_pmos4.nsg13_lv_pmos[cgg] @n.xlv_pmos4.nsg13_lv_pmos[cgsol] @n.xlv_pmos4.nsg13_lv_pmos[cgdol] @n.xlv_pmos4.nsg13_lv_pmos[vth]
dc vglp 0 -1.2 -0.01
wrdata mos_lv_pmos.dat @n.xlv_pmos0.nsg13_lv_pmos[ids] @n.xlv_pmos0.nsg13_lv_pmos[gm] @n.xlv_pmos0.nsg13_lv_pmos[gds] @n.xlv_pmos0.nsg13_lv_pmos[cgg] @n.xlv_pmos0.nsg13_lv_pmos[cgsol] @n.xlv_pmos0.nsg13_lv_pmos[cgdol] @n.xlv_pmos0.nsg13_lv_pmos[vth] @n.xlv_pmos1.nsg13_lv_pmos[ids] @n.xlv_pmos1.nsg13_lv_pmos[gm] @n.xlv_pmos1.nsg13_lv_pmos[gds] @n.xlv_pmos1.nsg13_lv_pmos[cgg] @n.xlv_pmos1.nsg13_lv_pmos[cgsol] @n.xlv_pmos1.nsg13_lv_pmos[cgdol] @n.xlv_pmos1.nsg13_lv_pmos[vth] @n.xlv_pmos2.nsg13_lv_pmos[ids] @n.xlv_pmos2.nsg13_lv_pmos[gm] @n.xlv_pmos2.nsg13_lv_pmos[gds] @n.xlv_pmos2.nsg13_lv_pmos[cgg] @n.xlv_pmos2.nsg13_lv_pmos[cgsol] @n.xlv_pmos2.nsg13_lv_pmos[cgdol] @n.xlv_pmos2.nsg13_lv_pmos[vth] @n.xlv_pmos3.nsg13_lv_pmos[ids] @n.xlv_pmos3.nsg13_lv_pmos[gm] @n.xlv_pmos3.nsg13_lv_pmos[gds] @n.xlv_pmos3.nsg13_lv_pmos[cgg] @n.xlv_pmos3.nsg13_lv_pmos[cgsol] @n.xlv_pmos3.nsg13_lv_pmos[cgdol] @n.xlv_pmos3.nsg13_lv_pmos[vth] @n.xlv_pmos4.nsg13_lv_pmos[ids] @n.xlv_pmos4.nsg13_lv_pmos[gm] @n.xlv_pmos4.nsg13_lv_pmos[gds] @n.xlv_pmos4.nsg13_lv_pmos[cgg] @n.xlv_pmos4.nsg13_lv_pmos[cgsol] @n.xlv_pmos4.nsg13_lv_pmos[cgdol] @n.xlv_pmos4.nsg13_lv_pmos[vth]
destroy all

save @n.xhv_nmos0.nsg13_hv_nmos[ids] @n.xhv_nmos0.nsg13_hv_nmos[gm] @n.xhv_nmos0.nsg13_hv_nmos[gds] @n.xhv_nmos0.nsg13_hv_nmos[cgg] @n.xhv_nmos0.nsg13_hv_nmos[cgsol] @n.xhv_nmos0.nsg13_hv_nmos[cgdol] @n.xhv_nmos0.nsg13_hv_nmos[vth] @n.xhv_nmos1.nsg13_hv_nmos[ids] @n.xhv_nmos1.nsg13_hv_nmos[gm] @n.xhv_nmos1.nsg13_hv_nmos[gds] @n.xhv_nmos1.nsg13_hv_nmos[cgg] @n.xhv_nmos1.nsg13_hv_nmos[cgsol] @n.xhv_nmos1.nsg13_hv_nmos[cgdol] @n.xhv_nmos1.nsg13_hv_nmos[vth] @n.xhv_nmos2.nsg13_hv_nmos[ids] @n.xhv_nmos2.nsg13_hv_nmos[gm] @n.xhv_nmos2.nsg13_hv_nmos[gds] @n.xhv_nmos2.nsg13_hv_nmos[cgg] @n.xhv_nmos2.nsg13_hv_nmos[cgsol] @n.xhv_nmos2.nsg13_hv_nmos[cgdol] @n.xhv_nmos2.nsg13_hv_nmos[vth]
dc vghn 0 2.5 0.01
wrdata mos_hv_nmos.dat @n.xhv_nmos0.nsg13_hv_nmos[ids] @n.xhv_nmos0.nsg13_hv_nmos[gm] @n.xhv_nmos0.nsg13_hv_nmos[gds] @n.xhv_nmos0.nsg13_hv_nmos[cgg] @n.xhv_nmos0.nsg13_hv_nmos[cgsol] @n.xhv_nmos0.nsg13_hv_nmos[cgdol] @n.xhv_nmos0.nsg13_hv_nmos[vth] @n.xhv_nmos1.nsg13_hv_nmos[ids] @n.xhv_nmos1.nsg13_hv_nmos[gm] @n.xhv_nmos1.nsg13_hv_nmos[gds] @n.xhv_nmos1.nsg13_hv_nmos[cgg] @n.xhv_nmos1.nsg13_hv_nmos[cgsol] @n.xhv_nmos1.nsg13_hv_nmos[cgdol] @n.xhv_nmos1.nsg13_hv_nmos[vth] @n.xhv_nmos2.nsg13_hv_nmos[ids] @n.xhv_nmos2.nsg13_hv_nmos[gm] @n.xhv_nmos2.nsg13_hv_nmos[gds] @n.xhv_nmos2.nsg13_hv_nmos[cgg] @n.xhv_nmos2.nsg13_hv_nmos[cgsol] @n.xhv_nmos2.nsg13_hv_nmos[cgdol] @n.xhv_nmos2.nsg13_hv_nmos[vth]
destroy all

save @n.xhv_pmos0.nsg13_hv_pmos[ids] @n.xhv_pmos0.nsg13_hv_pmos[gm] @n.xhv_pmos0.nsg13_hv_pmos[gds] @n.xhv_pmos0.nsg13_hv_pmos[cgg] @n.xhv_pmos0.nsg13_hv_pmos[cgsol] @n.xhv_pmos0.nsg13_hv_pmos[cgdol] @n.xhv_pmos0.nsg13_hv_pmos[vth] @n.xhv_pmos1.nsg13_hv_pmos[ids] @n.xhv_pmos1.nsg13_hv_pmos[gm] @n.xhv_pmos1.nsg13_hv_pmos[gds] @n.xhv_pmos1.nsg13_hv_pmos[cgg] @n.xhv_pmos1.nsg13_hv_pmos[cgsol] @n.xhv_pmos1.nsg13_hv_pmos[cgdol] @n.xhv_pmos1.nsg13_hv_pmos[vth] @n.xhv_pmos2.nsg13_hv_pmos[ids] @n.xhv_pmos2.nsg13_hv_pmos[gm] @n.xhv_pmos2.nsg13_hv_pmos[gds] @n.xhv_pmos2.nsg13_hv_pmos[cgg] @n.xhv_pmos2.nsg13_hv_pmos[cgsol] @n.xhv_pmos2.nsg13_hv_pmos[cgdol] @n.xhv_pmos2.nsg13_hv_pmos[vth]
dc vghp 0 -2.5 -0.01
wrdata mos_hv_pmos.dat @n.xhv_pmos0.nsg13_hv_pmos[ids] @n.xhv_pmos0.nsg13_hv_pmos[gm] @n.xhv_pmos0.nsg13_hv_pmos[gds] @n.xhv_pmos0.nsg13_hv_pmos[cgg] @n.xhv_pmos0.nsg13_hv_pmos[cgsol] @n.xhv_pmos0.nsg13_hv_pmos[cgdol] @n.xhv_pmos0.nsg13_hv_pmos[vth] @n.xhv_pmos1.nsg13_hv_pmos[ids] @n.xhv_pmos1.nsg13_hv_pmos[gm] @n.xhv_pmos1.nsg13_hv_pmos[gds] @n.xhv_pmos1.nsg13_hv_pmos[cgg] @n.xhv_pmos1.nsg13_hv_pmos[cgsol] @n.xhv_pmos1.nsg13_hv_pmos[cgdol] @n.xhv_pmos1.nsg13_hv_pmos[vth] @n.xhv_pmos2.nsg13_hv_pmos[ids] @n.xhv_pmos2.nsg13_hv_pmos[gm] @n.xhv_pmos2.nsg13_hv_pmos[gds] @n.xhv_pmos2.nsg13_hv_pmos[cgg] @n.xhv_pmos2.nsg13_hv_pmos[cgsol] @n.xhv_pmos2.nsg13_hv_pmos[cgdol] @n.xhv_pmos2.nsg13_hv_pmos[vth]
destroy all

.endc
.end
