* ==============================================================================
* div2s.sp    CML divide-by-2 with retimed one-shot swallow
* ==============================================================================

* ------------------------------------------------------------------------------
* Slave latch, 0.3 mA
* ------------------------------------------------------------------------------
* The npn cascodes keep the lv clock pair drains below 1.3 V.
.subckt div2s_latch dp dn qp qn ck ckb vcasc vtail vdd25 vss
XRLn  vdd25 qn vss rppd         w=1u l=4.2u b=0  $ 1.16 kOhm: 0.35 V swing at 0.3 mA
XRLp  vdd25 qp vss rppd         w=1u l=4.2u b=0  $ 1.16 kOhm: 0.35 V swing at 0.3 mA
XQ1   qn dp et vss npn13G2      Nx=1             $ 0.3 mA, fT 190 GHz
XQ2   qp dn et vss npn13G2      Nx=1             $ 0.3 mA, fT 190 GHz
XQ3   qn qp eh vss npn13G2      Nx=1             $ 0.3 mA, fT 190 GHz
XQ4   qp qn eh vss npn13G2      Nx=1             $ 0.3 mA, fT 190 GHz
XQ5   et vcasc dt vss npn13G2   Nx=1             $ smallest device, 0.3 mA
XQ6   eh vcasc dh vss npn13G2   Nx=1             $ smallest device, 0.3 mA
XM1   dt ck s vss sg13_lv_nmos  w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ 20 uA/um at balance, gm/ID 10.5
XM2   dh ckb s vss sg13_lv_nmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ 20 uA/um at balance, gm/ID 10.5
XQ7   s vtail vss vss npn13G2   Nx=6             $ 6 x the 50 uA reference

Xw1   et vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw2   eh vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw3   dt vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw4   dh vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw5   s  vss cparasitic c=0.5f  $ wire estimate, 5 um
.ends div2s_latch

* ------------------------------------------------------------------------------
* Master latch with swallow steering, 0.3 mA
* ------------------------------------------------------------------------------
* While nps is high the track current feeds the crossed pair (q follows the
* inverted slave). While nps is low it feeds the straight pair, which loads
* the state the master already holds, so the divider skips one input cycle.
.subckt div2s_master sp sn qp qn ck ckb nps vcasc vtail vdd25 vss
XRLn  vdd25 qn vss rppd         w=1u l=4.2u b=0  $ 1.16 kOhm: 0.35 V swing at 0.3 mA
XRLp  vdd25 qp vss rppd         w=1u l=4.2u b=0  $ 1.16 kOhm: 0.35 V swing at 0.3 mA
XQ1   qn sn en vss npn13G2      Nx=1             $ 0.3 mA, fT 190 GHz
XQ2   qp sp en vss npn13G2      Nx=1             $ 0.3 mA, fT 190 GHz
XQ1s  qn sp es vss npn13G2      Nx=1             $ 0.3 mA, fT 190 GHz
XQ2s  qp sn es vss npn13G2      Nx=1             $ 0.3 mA, fT 190 GHz
XQ3   qn qp eh vss npn13G2      Nx=1             $ 0.3 mA, fT 190 GHz
XQ4   qp qn eh vss npn13G2      Nx=1             $ 0.3 mA, fT 190 GHz
XQs1  en nps dt vss npn13G2     Nx=1             $ steering, 0.3 mA
XQs2  es vcasc dt vss npn13G2   Nx=1             $ steering, 0.3 mA
XQ6   eh vcasc dh vss npn13G2   Nx=1             $ smallest device, 0.3 mA
XM1   dt ck s vss sg13_lv_nmos  w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ 20 uA/um at balance, gm/ID 10.5
XM2   dh ckb s vss sg13_lv_nmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ 20 uA/um at balance, gm/ID 10.5
XQ7   s vtail vss vss npn13G2   Nx=6             $ 6 x the 50 uA reference

Xw1   en vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw2   es vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw3   eh vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw4   dt vss cparasitic c=0.5f  $ wire estimate, 5 um
Xw5   dh vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw6   s  vss cparasitic c=0.5f  $ wire estimate, 5 um
.ends div2s_master

* ------------------------------------------------------------------------------
* Retiming latch, 0.1 mA
* ------------------------------------------------------------------------------
.subckt div2s_sync dp dn qp qn ck ckb vcasc vtail vdd25 vss
XRLn  vdd25 qn vss rppd         w=1u l=13.2u b=0 $ 3.5 kOhm: 0.35 V swing at 0.1 mA
XRLp  vdd25 qp vss rppd         w=1u l=13.2u b=0 $ 3.5 kOhm: 0.35 V swing at 0.1 mA
XQ1   qn dp et vss npn13G2      Nx=1             $ smallest device, 0.1 mA
XQ2   qp dn et vss npn13G2      Nx=1             $ smallest device, 0.1 mA
XQ3   qn qp eh vss npn13G2      Nx=1             $ smallest device, 0.1 mA
XQ4   qp qn eh vss npn13G2      Nx=1             $ smallest device, 0.1 mA
XQ5   et vcasc dt vss npn13G2   Nx=1             $ smallest device, 0.1 mA
XQ6   eh vcasc dh vss npn13G2   Nx=1             $ smallest device, 0.1 mA
XM1   dt ck s vss sg13_lv_nmos  w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 20 uA/um at balance, gm/ID 10.5
XM2   dh ckb s vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 20 uA/um at balance, gm/ID 10.5
XQ7   s vtail vss vss npn13G2   Nx=2             $ 2 x the 50 uA reference

Xw1   et vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw2   eh vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw3   dt vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw4   dh vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw5   s  vss cparasitic c=0.5f  $ wire estimate, 5 um
.ends div2s_sync

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
.subckt div2s d1p d1n swallow d2p d2n d2mp d2mn ck4 ibias vdd25 vdd vss
* floorplan: clock caps and bias in a 12 x 30 um column on the west, master
* and slave (16 x 20 um each) east of it, the four retiming latches
* (12 x 16 um each) in a row under them, and the level shift and CMOS
* converter (15 x 20 um) at the east end, 40 um from the slave.
* With both clock gates at the same dc bias the divider oscillates freely, so
* a deck takes its operating point from a short transient (optran 0 0 0 5p 3n 0).

* clock coupling, biased from ibias
XCp   d1p gp cap_cmim           w=10u l=10u      $ 150 fF: 75% of d1 reaches 50 fF of gate
XCn   d1n gn cap_cmim           w=10u l=10u      $ 150 fF: 75% of d1 reaches 50 fF of gate
XRbp  gp ibias vss rppd         w=0.5u l=10u b=0 $ 5.3 kOhm: 1 ns bias time constant
XRbn  gn ibias vss rppd         w=0.5u l=10u b=0 $ 5.3 kOhm: 1 ns bias time constant
XMb   ibias ibias nref vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 10 uA/um: clock gate bias one Vgs above the mirror
XMr   nref nref vss vss sg13_lv_nmos  w=5u l=0.26u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 10 uA/um: 0.45 V, tail headroom

* tail and cascode reference, as in div2
XR1   vdd25 nm vss rppd         w=0.5u l=6.4u b=0 $ 3.5 kOhm: 0.175 V, half the swing
XR2   nm vtail vss rppd         w=0.5u l=58u b=0  $ 30 kOhm: 50 uA reference
XQr   vtail vtail vss vss npn13G2 Nx=1            $ mirror reference, 50 uA
XQc   vdd25 nm vcasc vss npn13G2 Nx=1             $ cascode bias, also the steering threshold
XRcs  vcasc vcs vss rppd        w=0.5u l=11u b=0  $ 6 kOhm: holds the sink Vce under 1.4 V
XQcs  vcs vtail vss vss npn13G2 Nx=1              $ 50 uA sink
XCc   vcasc vss cap_cmim        w=10u l=10u       $ 150 fF decoupling

* divider, master transparent while d1p is low
Xmaster d2p d2n mp mn gn gp nps vcasc vtail vdd25 vss div2s_master
Xslave  mp mn d2p d2n gp gn vcasc vtail vdd25 vss div2s_latch

* master copy for the sampler, as in div2
* d2m leads d2 by half a d1 cycle, also across a swallow.
XQm1  d2mn mp em vss npn13G2    Nx=1              $ 0.2 mA, base load on the master under 3 fF
XQm2  d2mp mn em vss npn13G2    Nx=1              $ matches XQm1
XRm1  vdd25 d2mp vss rppd       w=1u l=6.4u b=0   $ 1.75 kOhm: 0.35 V swing at 0.2 mA
XRm2  vdd25 d2mn vss rppd       w=1u l=6.4u b=0   $ matches XRm1
XRme  em ems vss rppd           w=0.5u l=2.6u b=0 $ 1.5 kOhm: holds the sink Vce under 1.4 V
XQme  ems vtail vss vss npn13G2 Nx=4              $ 4 x the 50 uA reference

* swallow request into the 2.5 V domain
* Swallow high pulls reqp 0.33 V below vdd25. Xsynca compares it with nm,
* which sits half a swing down.
XMls  reqd swallow vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ hv switch, 1.2 V gate, 2.5 V drain
XRls1 vdd25 reqp vss rppd       w=0.5u l=12u b=0  $ 6.4 kOhm: 0.33 V at 52 uA
XRls2 reqp reqd vss rppd        w=0.5u l=80u b=0  $ 42 kOhm: sets 52 uA from vdd25

* retiming flip-flops A and B on the rising d1 edge
Xsynca nm reqp a1p a1n gn gp vcasc vtail vdd25 vss div2s_sync
Xsyncb a1p a1n ap an gp gn vcasc vtail vdd25 vss div2s_sync
Xsyncc ap an cp cn gn gp vcasc vtail vdd25 vss div2s_sync
Xsyncd cp cn bp bn gp gn vcasc vtail vdd25 vss div2s_sync

* one-shot
* nps = (not A) or B is low for exactly one d1 cycle after A rises. It
* changes only while d1 is high, when the master holds.
XQo1  vdd25 an nps vss npn13G2  Nx=1              $ emitter-dotted or, 50 uA
XQo2  vdd25 bp nps vss npn13G2  Nx=1              $ emitter-dotted or, 50 uA
XRos  nps nos vss rppd          w=0.5u l=15u b=0  $ 8 kOhm: holds the sink Vce under 1.5 V
XQos  nos vtail vss vss npn13G2 Nx=1              $ 50 uA sink

* CML to CMOS
* d2n is ac-coupled into an inverter biased at its own trip point. The replica
* inverter sets the bias, so the input crosses the trip point at the mean of
* d2 and the duty cycle stays near 50% at every corner. d2p sees an equal
* capacitive dummy.
XCi   d2n xi cap_cmim           w=8u l=8u         $ 97 fF: 95% of d2 reaches the gate
XRi   xi vtrip vss rppd         w=0.5u l=60u b=0  $ 31 kOhm with XCi: 3 ns, a swallow moves ck4 by under 20 ps
XCd   d2p xd cap_cmim           w=8u l=8u         $ dummy of XCi
XRd   xd vtrip vss rppd         w=0.5u l=60u b=0  $ dummy of XRi
XCdl  xd vss cap_cmim           w=3u l=3u         $ 14 fF, the inverter gate
XMrp  vtrip vtrip vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of XMp1
XMrn  vtrip vtrip vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 20% wider than XMn1: 20 mV low, so ck4 rests high at dc
XCt   vtrip vss cap_cmim        w=6u l=6u         $ 55 fF decoupling
XMp1  y1 xi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2:1 for a trip point near vdd/2, 2 um for 0.26 ns at slow
XMn1  y1 xi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 for a trip point near vdd/2, 2 um for 0.26 ns at slow
XMp2  y2 y1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same trip point as the first stage
XMn2  y2 y1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same trip point as the first stage
XMp3  ck4 y2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ drives 25 fF in 40 ps
XMn3  ck4 y2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives 25 fF in 40 ps

Xw1   gp    vss cparasitic c=6f   $ wire estimate, 60 um to six latches
Xw2   gn    vss cparasitic c=6f   $ wire estimate, 60 um
Xw3   mp    vss cparasitic c=2.5f $ wire estimate, 25 um
Xw4   mn    vss cparasitic c=2.5f $ wire estimate, 25 um
Xw5   d2p   vss cparasitic c=4f   $ wire estimate, 40 um to the master and converter
Xw6   d2n   vss cparasitic c=4f   $ wire estimate, 40 um
Xw7   nps   vss cparasitic c=3f   $ wire estimate, 30 um to the master
Xw8   nos   vss cparasitic c=0.3f $ wire estimate, 3 um
Xw9   nref  vss cparasitic c=0.5f $ wire estimate, 5 um
Xw10  nm    vss cparasitic c=2f   $ wire estimate, 20 um
Xw11  vtail vss cparasitic c=8f   $ wire estimate, 80 um to seven tails and sinks
Xw12  vcasc vss cparasitic c=8f   $ wire estimate, 80 um
Xw13  vcs   vss cparasitic c=0.3f $ wire estimate, 3 um
Xw14  reqp  vss cparasitic c=2f   $ wire estimate, 20 um
Xw15  reqd  vss cparasitic c=0.5f $ wire estimate, 5 um
Xw16  a1p   vss cparasitic c=1.5f $ wire estimate, 15 um
Xw17  a1n   vss cparasitic c=1.5f $ wire estimate, 15 um
Xw18  ap    vss cparasitic c=1.5f $ wire estimate, 15 um
Xw19  an    vss cparasitic c=2f   $ wire estimate, 20 um
Xw20  cp    vss cparasitic c=1.5f $ wire estimate, 15 um
Xw21  cn    vss cparasitic c=1.5f $ wire estimate, 15 um
Xw22  bp    vss cparasitic c=2f   $ wire estimate, 20 um
Xw23  bn    vss cparasitic c=1f   $ wire estimate, 10 um
Xw24  xi    vss cparasitic c=0.5f $ wire estimate, 5 um
Xw25  xd    vss cparasitic c=0.5f $ wire estimate, 5 um
Xw26  vtrip vss cparasitic c=2f   $ wire estimate, 20 um
Xw27  y1    vss cparasitic c=0.3f $ wire estimate, 3 um
Xw28  y2    vss cparasitic c=0.3f $ wire estimate, 3 um
Xw29  ck4   vss cparasitic c=0.5f $ wire estimate, 5 um to the block edge
Xw30  ibias vss cparasitic c=1f   $ wire estimate, 10 um to the bias resistors
Xw31  em    vss cparasitic c=0.3f $ wire estimate, 3 um
Xw32  d2mp  vss cparasitic c=1f   $ wire estimate, 10 um to the block edge
Xw33  d2mn  vss cparasitic c=1f   $ wire estimate, 10 um
.ends div2s
