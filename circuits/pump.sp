* ==============================================================================
* pump.sp    Current-steering charge pump with replica bias
* ==============================================================================

.subckt pump up upb dn dnb icp3 icp2 icp1 icp0 iref vctrl vdd vss
* floorplan: 60 x 40 um; DAC and reference diodes west, sources and steering
* switches in the middle next to vctrl, replica and both amplifiers east

* ------------------------------------------------------------------------------
* Reference and current DAC
* ------------------------------------------------------------------------------
* Unit 6.25 uA. pbias carries 6.25 uA x (icp + 1); the sources run at 4x.
xin    iref  iref  vss  vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ iref diode, 12.5 uA/um at 0.47 V (gm/ID 9): pin above 0.4 V at every corner
xdac0  pbias iref  vss  vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ always-on unit, same density as the diode
xdac1  bit0  iref  vss  vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ icp0 unit
xdac2  bit1  iref  vss  vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ icp1, two units
xdac3  bit2  iref  vss  vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ icp2, four units
xdac4  bit3  iref  vss  vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ icp3, eight units
xsw0   pbias icp0  bit0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit switch, width follows its bit current
xsw1   pbias icp1  bit1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit switch, width follows its bit current
xsw2   pbias icp2  bit2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bit switch, width follows its bit current
xsw3   pbias icp3  bit3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bit switch, width follows its bit current
xpbias pbias pbias vdd  vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ up reference diode, 0.49 uA/um at icp 4 and 1.6 at icp 15 (gm/ID 18 and 12)

* ------------------------------------------------------------------------------
* Output sources and steering switches
* ------------------------------------------------------------------------------
xup       up_node   pbias vdd       vdd sg13_lv_pmos w=64u l=0.5u ng=8 m=4 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ up source, 4 x diode: vdsat 0.16 V at icp 15 (gm/ID 12), inside the 0.18 V left at vctrl 0.9 V at the slow corner
xup_on    vctrl     upb   up_node   vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 24 um: 60 mV at icp 15 and vctrl 0.9 V at the slow corner
xup_off   dump      up    up_node   vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xup_on
xdown     down_node nbias vss       vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ down source, 16 uA/um (gm/ID 11); L 0.13 keeps nbias near 0.58 V, inside the amplifier's output range
xdown_on  vctrl     dn    down_node vss sg13_lv_nmos w=6u l=0.13u ng=1 m=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 24 um, as wide as xup_on, so the pfd's two switch drivers see equal gate loads
xdown_off dump      dnb   down_node vss sg13_lv_nmos w=6u l=0.13u ng=1 m=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xdown_on

* ------------------------------------------------------------------------------
* Replica, one quarter of the output branch, switches held on
* ------------------------------------------------------------------------------
xreplica_up   replica_up   pbias vdd          vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ quarter of xup
xreplica_upsw replica      vss   replica_up   vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ quarter of xup_on, gives the same drain voltage
xreplica_dnsw replica      vdd   replica_down vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ quarter of xdown_on
xreplica_down replica_down nbias vss          vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ quarter of xdown

* ------------------------------------------------------------------------------
* Replica amplifier: replica against vctrl, drives nbias
* ------------------------------------------------------------------------------
* Both input pairs are needed because vctrl spans 0.3 to 0.9 V on a 1.14 V supply.
xamp_n1  amp_nload replica   amp_ntail vss       sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NMOS pair, 5.4 uA/um (gm/ID 14); Vgs 0.42 V so the output reaches 0.5 V at vctrl 0.9 V
xamp_n2  nbias     vctrl     amp_ntail vss       sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xamp_n1
xamp_nl1 amp_nload amp_nload vdd       vdd       sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load, gm/ID 10: Vsg 0.56 V puts the diode near nbias
xamp_nl2 nbias     amp_nload vdd       vdd       sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xamp_nl1
xamp_nt  amp_ntail iref      vss       vss       sg13_lv_nmos w=0.5u l=0.5u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tail, two units (12.5 uA)
xamp_p1  amp_pload replica   amp_ptail amp_ptail sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS pair, 1.8 uA/um (gm/ID 14), bulk on source for headroom at vctrl 0.3 V
xamp_p2  nbias     vctrl     amp_ptail amp_ptail sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xamp_p1
xamp_pl1 amp_pload amp_pload vss       vss       sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load, gm/ID 11
xamp_pl2 nbias     amp_pload vss       vss       sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xamp_pl1
xamp_pt  amp_ptail pbias     vdd       vdd       sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ tail, half a unit of xpbias: 16 uA at icp 4, scales with the pump
xamp_rz  nbias     comp      vss                 rppd w=1u l=12u b=0 $ 3.2 kOhm, near 1/gm of xreplica_down, cancels the Miller zero
xamp_cc  comp      replica                       cap_cmim w=25.8u l=25.8u $ 1 pF Miller cap: a 50 mV vctrl step settles in under 50 ns without ringing

* ------------------------------------------------------------------------------
* Dump buffer: unity gain, holds dump at vctrl
* ------------------------------------------------------------------------------
xbuf_n1  buf_nload vctrl     buf_ntail vss       sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same pair as the replica amplifier
xbuf_n2  dump      dump      buf_ntail vss       sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xbuf_n1
xbuf_nl1 buf_nload buf_nload vdd       vdd       sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
xbuf_nl2 dump      buf_nload vdd       vdd       sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xbuf_nl1
xbuf_nt  buf_ntail iref      vss       vss       sg13_lv_nmos w=0.5u l=0.5u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tail, two units (12.5 uA)
xbuf_p1  vss       vctrl     buf_ptail buf_ptail sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS pair, drain to ground
xbuf_p2  dump      dump      buf_ptail buf_ptail sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xbuf_p1
xbuf_pl  dump      amp_pload vss       vss       sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sink borrowed from the replica amplifier's mirror, equal tails
xbuf_pt  buf_ptail pbias     vdd       vdd       sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ tail, as xamp_pt
xbuf_cap dump      vss                           cap_cmim w=18u l=18u $ 0.5 pF holds dump through a pulse

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
xw_pbias pbias     vss cparasitic c=4f $ wire estimate, 40 um
xw_nbias nbias     vss cparasitic c=3f $ wire estimate, 30 um
xw_dump  dump      vss cparasitic c=3f $ wire estimate, 30 um
xw_iref  iref      vss cparasitic c=4f $ wire estimate, 40 um inside the block
xw_rload amp_pload vss cparasitic c=3f $ wire estimate, 30 um between the amplifiers
.ends pump
