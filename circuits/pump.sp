* ==============================================================================
* pump.sp    Current-steering charge pump with replica bias
* ==============================================================================

.subckt pump up upb dn dnb icp3 icp2 icp1 icp0 iref vctrl vdd vss
* floorplan: 110 x 60 um; DAC and reference diodes west, the up and down
* sources with their replicas interdigitated in the middle next to vctrl,
* steering switches between them, the amplifiers east, the Miller cap over
* the sources and the dump and trim caps (two 36.5 um MIM squares) over the
* amplifiers

* ------------------------------------------------------------------------------
* Reference and current DAC
* ------------------------------------------------------------------------------
* Unit 6.25 uA. pbias carries 6.25 uA x (icp + 1); the sources run at 4x.
* Units of 2 um2 spread by about 2% each (Pelgrom from the kit's mismatch models).
xin    iref  iref  vss  vss sg13_lv_nmos w=1u l=2u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ iref diode, gm/ID 5 to 7: pin at 0.45 to 0.57 V over the corners, inside the bias output's range
xdac0  pbias iref  vss  vss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ always-on unit, same density as the diode
xdac1  bit0  iref  vss  vss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ icp0 unit
xdac2  bit1  iref  vss  vss sg13_lv_nmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ icp1, two units
xdac3  bit2  iref  vss  vss sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ icp2, four units
xdac4  bit3  iref  vss  vss sg13_lv_nmos w=1u l=2u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ icp3, eight units
xsw0   pbias icp0  bit0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit switch, width follows its bit current
xsw1   pbias icp1  bit1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit switch, width follows its bit current
xsw2   pbias icp2  bit2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bit switch, width follows its bit current
xsw3   pbias icp3  bit3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bit switch, width follows its bit current
xpbias pbias pbias vdd  vdd sg13_lv_pmos w=80u l=0.6u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u $ up reference diode, one unit of xup

* ------------------------------------------------------------------------------
* Output sources and steering switches
* ------------------------------------------------------------------------------
* Up against down current is set by how well each source matches its replica.
* Each pair spreads by about 0.4% at icp 4 (Pelgrom, 192 and 400 um2 each).
* Each source node swings between dump and vctrl through its switch at every
* pulse, and a node that settles slowly inside the 0.46 ns reset pulse leaves
* charge behind: with 24 um switches and a 640 um up source the lock offset moved
* by about 40 ps. The switches are therefore twice as wide and the up source
* no wider than its headroom needs.
xup       up_node   pbias vdd       vdd sg13_lv_pmos w=80u l=0.6u ng=10 m=4 as=17.6p ad=15.2p ps=100.4u pd=83.8u $ up source, 4 x diode: gm/ID 10 at icp 15 and 15 at icp 4 (slow); Vsd 0.20 V at vctrl 0.9 V, icp 15, slow, at its vdsat
xup_on    vctrl     upb   up_node   vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 48 um: 32 mV at icp 15 and vctrl 0.9 V at the slow corner
xup_off   dump      up    up_node   vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xup_on
xdown     down_node nbias vss       vss sg13_lv_nmos w=50u l=2u ng=10 m=4 as=11p ad=9.5p ps=64.4u pd=53.8u $ down source: gm/ID 8.4 at icp 15 and 12.6 at icp 4 (slow); Vds 0.29 V against its vdsat of 0.23 V at vctrl 0.3 V, icp 15, slow
xdown_on  vctrl     dn    down_node vss sg13_lv_nmos w=6u l=0.13u ng=1 m=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 48 um, as wide as xup_on, so the pfd's two switch drivers see equal gate loads
xdown_off dump      dnb   down_node vss sg13_lv_nmos w=6u l=0.13u ng=1 m=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xdown_on

* ------------------------------------------------------------------------------
* Replica, a full copy of the output branch, switches held on
* ------------------------------------------------------------------------------
* A full copy needs 1.6 times less gate area than a quarter copy for the same
* spread, for 0.75 x the output current more supply current.
xreplica_up   replica_up   pbias vdd          vdd sg13_lv_pmos w=80u l=0.6u ng=10 m=4 as=17.6p ad=15.2p ps=100.4u pd=83.8u $ copy of xup
xreplica_upsw replica      vss   replica_up   vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ copy of xup_on, gives the same drain voltage
xreplica_dnsw replica      vdd   replica_down vss sg13_lv_nmos w=6u l=0.13u ng=1 m=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ copy of xdown_on
xreplica_down replica_down nbias vss          vss sg13_lv_nmos w=50u l=2u ng=10 m=4 as=11p ad=9.5p ps=64.4u pd=53.8u $ copy of xdown

* ------------------------------------------------------------------------------
* Replica amplifier: replica against vctrl, drives nbias
* ------------------------------------------------------------------------------
* Both input pairs are needed because vctrl spans 0.3 to 0.9 V on a 1.14 V
* supply. nbias sits at 0.17 to 0.38 V, below the NMOS pair's source at high
* vctrl, so the NMOS half reaches nbias through mirrors on both sides.
xamp_n1  amp_nload replica   amp_ntail vss       sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS pair, 4 um2 for a 2 mV spread
xamp_n2  amp_nfold vctrl     amp_ntail vss       sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xamp_n1
xamp_nl1 amp_nload amp_nload vdd       vdd       sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror load; W/L 16 keeps Vsg low so the NMOS pair stays saturated at vctrl 0.9 V
xamp_nl2 nbias     amp_nload vdd       vdd       sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sources xamp_n1's current into nbias
xamp_nl3 amp_nfold amp_nfold vdd       vdd       sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xamp_nl1
xamp_nl4 amp_nsink amp_nfold vdd       vdd       sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xamp_nl1
xamp_ns1 amp_nsink amp_nsink vss       vss       sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sink mirror, saturated down to nbias 0.15 V
xamp_ns2 nbias     amp_nsink vss       vss       sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sinks xamp_n2's current from nbias
xamp_nt  amp_ntail iref      vss       vss       sg13_lv_nmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail, two units (12.5 uA)
xamp_p1  amp_pload replica   amp_ptail amp_ptail sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PMOS pair, bulk on source for headroom at vctrl 0.3 V
xamp_p2  nbias     vctrl     amp_ptail amp_ptail sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xamp_p1
xamp_pl1 amp_pload amp_pload vss       vss       sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror load, as xamp_ns1
xamp_pl2 nbias     amp_pload vss       vss       sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xamp_pl1
xamp_pt  amp_ptail pbias     vdd       vdd       sg13_lv_pmos w=40u l=0.6u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ tail, half a unit of xpbias: 16 uA at icp 4, scales with the pump

* nbias carries about 5 pF of source gates, so the second pole of the Miller
* loop is near gm/C of xreplica_down. The larger cap lowers the crossover
* below it and the 9.6 kOhm zero resistor takes out the rest of the ringing.
xamp_rz  nbias     comp      vss                 rppd w=1u l=36u b=0 $ 9.6 kOhm, chosen by the 50 mV step at icp 0 and 15
xamp_cc  comp      replica                       cap_cmim w=31.6u l=31.6u $ 1.5 pF Miller cap

* ------------------------------------------------------------------------------
* Dump buffer: fast follower, holds dump at vctrl through a pulse
* ------------------------------------------------------------------------------
* During a pulse of one sign the idle source's whole current runs into dump,
* and vctrl rings down through the filter's zero for several ns after each
* pulse. dump has to follow both within a cycle, or the source nodes carry
* the difference into vctrl at the next pulse. The follower is the folded
* amplifier of the replica loop at eight times the current with short
* mirrors. Its own offset reaches 25 mV at the ends of the vctrl range and is
* taken out by the hold loop below.
xbuf_n1  buf_nload vctrl     buf_ntail vss       sg13_lv_nmos w=4u l=1u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS pair, 32 um at 50 uA: gm/ID 16
xbuf_n2  buf_nfold dump      buf_ntail vss       sg13_lv_nmos w=4u l=1u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xbuf_n1
xbuf_nl1 buf_nload buf_nload vdd       vdd       sg13_lv_pmos w=16u l=0.5u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ mirror load, gm/ID 16 at 50 uA; L 0.5 keeps its pole well above the follower's
xbuf_nl2 dump      buf_nload vdd       vdd       sg13_lv_pmos w=16u l=0.5u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ sources xbuf_n1's current into dump
xbuf_nl3 buf_nfold buf_nfold vdd       vdd       sg13_lv_pmos w=16u l=0.5u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ matches xbuf_nl1
xbuf_nl4 buf_nsink buf_nfold vdd       vdd       sg13_lv_pmos w=16u l=0.5u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ matches xbuf_nl1
xbuf_ns1 buf_nsink buf_nsink vss       vss       sg13_lv_nmos w=16u l=1u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ sink mirror, gm/ID 20 at 50 uA, saturated down to dump 0.3 V
xbuf_ns2 dump      buf_nsink vss       vss       sg13_lv_nmos w=16u l=1u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ sinks xbuf_n2's current from dump
xbuf_nt  buf_ntail iref      vss       vss       sg13_lv_nmos w=1u l=2u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail, sixteen units (100 uA)
xbuf_p1  buf_pload vctrl     buf_ptail buf_ptail sg13_lv_pmos w=8u l=0.5u ng=1 m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PMOS pair, 64 um at 50 uA: gm/ID 16
xbuf_p2  buf_pfold dump      buf_ptail buf_ptail sg13_lv_pmos w=8u l=0.5u ng=1 m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xbuf_p1
xbuf_pl1 buf_pload buf_pload vss       vss       sg13_lv_nmos w=16u l=1u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ mirror load, as xbuf_ns1
xbuf_pl2 dump      buf_pload vss       vss       sg13_lv_nmos w=16u l=1u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ sinks xbuf_p1's current from dump
xbuf_pl3 buf_pfold buf_pfold vss       vss       sg13_lv_nmos w=16u l=1u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ matches xbuf_pl1
xbuf_pl4 buf_psrc  buf_pfold vss       vss       sg13_lv_nmos w=16u l=1u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ matches xbuf_pl1
xbuf_ps1 buf_psrc  buf_psrc  vdd       vdd       sg13_lv_pmos w=16u l=0.5u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as xbuf_nl1
xbuf_ps2 dump      buf_psrc  vdd       vdd       sg13_lv_pmos w=16u l=0.5u ng=2 m=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ sources xbuf_p2's current into dump
* The PMOS tail has a diode of its own. On pbias its gate coupling kicked the
* sources' bias at each vctrl step and the replica overshot a 50 mV step by
* 39 % at icp 15.
xbuf_pt  buf_ptail buf_pbias vdd       vdd       sg13_lv_pmos w=40u l=0.6u ng=5 m=8 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ tail, 100 uA at every icp
xbuf_pd  buf_pbias buf_pbias vdd       vdd       sg13_lv_pmos w=40u l=0.6u ng=5 m=2 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ tail diode, a quarter of xbuf_pt
xbuf_pr  buf_pbias iref      vss       vss       sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four units (25 uA) into the tail diode
xbuf_cap dump      vss                           cap_cmim w=36.5u l=36.5u $ 2 pF: a 300 ps pulse of the idle source moves dump by 19 mV, not 75 mV

* ------------------------------------------------------------------------------
* Hold loop: slow accurate amplifier trims the follower's offset
* ------------------------------------------------------------------------------
* The amplifier of the former buffer compares dump with vctrl and integrates
* on trim, which steers a small inverter into dump. Its inputs are swapped
* because the inverter inverts. Its output sits at 0.26 to 0.72 V instead of
* at dump, nearer its mirrors' diode voltages, so its own offset is smaller
* than it was at dump. The 2 pF integrator keeps this loop far slower than
* the follower, so the two do not fight during a pulse.
xhold_n1  hold_nload dump       hold_ntail vss        sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xamp_n1
xhold_n2  hold_nfold vctrl      hold_ntail vss        sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xhold_n1
xhold_nl1 hold_nload hold_nload vdd        vdd        sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ mirror load, W/L 16 as xamp_nl1
xhold_nl2 trim       hold_nload vdd        vdd        sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ sources xhold_n1's current into trim
xhold_nl3 hold_nfold hold_nfold vdd        vdd        sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ matches xhold_nl1
xhold_nl4 hold_nsink hold_nfold vdd        vdd        sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ matches xhold_nl1
xhold_ns1 hold_nsink hold_nsink vss        vss        sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ sink mirror, W/L 8 as xamp_ns1
xhold_ns2 trim       hold_nsink vss        vss        sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ sinks xhold_n2's current from trim
xhold_nt  hold_ntail iref       vss        vss        sg13_lv_nmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail, two units (12.5 uA)
xhold_p1  hold_pload dump       hold_ptail hold_ptail sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xamp_p1
xhold_p2  hold_pfold vctrl      hold_ptail hold_ptail sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xhold_p1
xhold_pl1 hold_pload hold_pload vss        vss        sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ as xhold_ns1
xhold_pl2 trim       hold_pload vss        vss        sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ sinks xhold_p1's current from trim
xhold_pl3 hold_pfold hold_pfold vss        vss        sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ matches xhold_pl1
xhold_pl4 hold_psrc  hold_pfold vss        vss        sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ matches xhold_pl1
xhold_ps1 hold_psrc  hold_psrc  vdd        vdd        sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ as xhold_nl1
xhold_ps2 trim       hold_psrc  vdd        vdd        sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ sources xhold_p2's current into trim
xhold_pt  hold_ptail pbias      vdd        vdd        sg13_lv_pmos w=40u l=0.6u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ tail, as xamp_pt
xhold_cap trim       vss                              cap_cmim w=36.5u l=36.5u $ 2 pF integrator
xtrim_p   dump       trim       vdd        vdd        sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ trim source, gm/ID 5.4 at 20 uA with trim at 0.5 V
xtrim_n   dump       trim       vss        vss        sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trim sink, a quarter of xtrim_p's W/L: 16 uA at trim 0.5 V, gm/ID 6.5

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
xw_pbias pbias     vss cparasitic c=8f $ wire estimate, 80 um
xw_nbias nbias     vss cparasitic c=6f $ wire estimate, 60 um
xw_dump  dump      vss cparasitic c=3f $ wire estimate, 30 um
xw_iref  iref      vss cparasitic c=4f $ wire estimate, 40 um inside the block
xw_rload amp_pload vss cparasitic c=3f $ wire estimate, 30 um
.ends pump
