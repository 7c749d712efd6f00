* ==============================================================================
* div2.sp    CML master-slave divide-by-2 on the ring clock
* ==============================================================================

* ------------------------------------------------------------------------------
* Latch: bipolar data and hold pairs, cascoded lv clock pair, npn tail
* ------------------------------------------------------------------------------
* The npn cascodes keep the lv clock pair drains below 1.3 V, because the
* pair emitters sit near 1.5 V at the fast corner.
.subckt div2_latch dp dn qp qn ck ckb vcasc vtail vdd25 vss rl=3.42u nx=8
XRLn  vdd25 qn vss rppd         w=1u l={rl} b=0  $ 0.35 V swing at the tail current
XRLp  vdd25 qp vss rppd         w=1u l={rl} b=0  $ 0.35 V swing at the tail current
XQ1   qn dp et vss npn13G2      Nx=1             $ 0.4 mA, fT 220 GHz
XQ2   qp dn et vss npn13G2      Nx=1             $ 0.4 mA, fT 220 GHz
XQ3   qn qp eh vss npn13G2      Nx=1             $ 0.4 mA, fT 220 GHz
XQ4   qp qn eh vss npn13G2      Nx=1             $ 0.4 mA, fT 220 GHz
XQ5   et vcasc dt vss npn13G2   Nx=1             $ smallest device, 0.4 mA
XQ6   eh vcasc dh vss npn13G2   Nx=1             $ smallest device, 0.4 mA
XM1   dt ck s vss sg13_lv_nmos  w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 20 uA/um at balance, gm/ID 10.5
XM2   dh ckb s vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 20 uA/um at balance, gm/ID 10.5
XQ7   s vtail vss vss npn13G2   Nx={nx}          $ nx x the 50 uA reference

Xw1   et vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw2   eh vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw3   dt vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw4   dh vss cparasitic c=0.3f  $ wire estimate, 3 um
Xw5   s  vss cparasitic c=0.5f  $ wire estimate, 5 um
.ends div2_latch

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
.subckt div2 ckp ckn d1p d1n d1mp d1mn ibias vdd25 vss
* floorplan: a 12 x 30 um column of clock caps and bias on the west, then the
* master and slave latches, 16 x 20 um each, in a row. d1 runs 30 um back to
* the master. The master copy's buffer sits at the east end of the master.
* With both clock gates at the same dc bias the divider oscillates freely, so
* a deck takes its operating point from a short transient (optran 0 0 0 5p 3n 0).

* clock coupling, biased from ibias
XCp   ckp gp cap_cmim           w=10u l=10u      $ 150 fF: 80% of the clock reaches 35 fF of gate
XCn   ckn gn cap_cmim           w=10u l=10u      $ 150 fF: 80% of the clock reaches 35 fF of gate
XRbp  gp ibias vss rppd         w=0.5u l=10u b=0 $ 5.3 kOhm: 1 ns bias time constant
XRbn  gn ibias vss rppd         w=0.5u l=10u b=0 $ 5.3 kOhm: 1 ns bias time constant
XMb   ibias ibias nref vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 10 uA/um: clock gate bias one Vgs above the mirror
XMr   nref nref vss vss sg13_lv_nmos  w=5u l=0.26u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 10 uA/um: 0.45 V, tail headroom

* tail and cascode reference
* The tails run from vdd25 - Vbe across rppd rather than from ibias, so the
* swing follows the load resistors and holds 0.35 V at every corner.
XR1   vdd25 nm vss rppd         w=0.5u l=6.4u b=0 $ 3.5 kOhm: 0.175 V, half the swing
XR2   nm vtail vss rppd         w=0.5u l=58u b=0  $ 30 kOhm: 50 uA reference
XQr   vtail vtail vss vss npn13G2 Nx=1            $ mirror reference, 50 uA
XQc   vdd25 nm vcasc vss npn13G2 Nx=1             $ cascode bias at the pair emitter level
XRcs  vcasc vcs vss rppd        w=0.5u l=11u b=0  $ 6 kOhm: holds the sink Vce under 1.4 V
XQcs  vcs vtail vss vss npn13G2 Nx=1              $ 50 uA sink
XCc   vcasc vss cap_cmim        w=10u l=10u       $ 150 fF decoupling

* divider, master transparent while ckp is low
Xmaster d1n d1p mp mn gn gp vcasc vtail vdd25 vss div2_latch rl=3.42u nx=8
Xslave  mp mn d1p d1n gp gn vcasc vtail vdd25 vss div2_latch rl=2.69u nx=10

* master copy for the sampler
* d1m leads d1 by half a VCO cycle. A resistor-loaded pair rather than a
* follower puts it at the level of d1, so its sampling latches see the same
* Vce as the others.
XQm1  d1mn mp em vss npn13G2    Nx=1              $ 0.2 mA, base load on the master under 3 fF
XQm2  d1mp mn em vss npn13G2    Nx=1              $ matches XQm1
XRm1  vdd25 d1mp vss rppd       w=1u l=6.4u b=0   $ 1.75 kOhm: 0.35 V swing at 0.2 mA
XRm2  vdd25 d1mn vss rppd       w=1u l=6.4u b=0   $ matches XRm1
XRme  em ems vss rppd           w=0.5u l=2.6u b=0 $ 1.5 kOhm: holds the sink Vce under 1.4 V
XQme  ems vtail vss vss npn13G2 Nx=4              $ 4 x the 50 uA reference

Xw1   gp    vss cparasitic c=4f   $ wire estimate, 40 um to both latches
Xw2   gn    vss cparasitic c=4f   $ wire estimate, 40 um
Xw3   mp    vss cparasitic c=2.5f $ wire estimate, 25 um
Xw4   mn    vss cparasitic c=2.5f $ wire estimate, 25 um
Xw5   d1p   vss cparasitic c=3f   $ wire estimate, 30 um back to the master
Xw6   d1n   vss cparasitic c=3f   $ wire estimate, 30 um
Xw7   nref  vss cparasitic c=0.5f $ wire estimate, 5 um
Xw8   nm    vss cparasitic c=1f   $ wire estimate, 10 um
Xw9   vtail vss cparasitic c=4f   $ wire estimate, 40 um to both tails and the sink
Xw10  vcasc vss cparasitic c=4f   $ wire estimate, 40 um to four cascodes
Xw11  vcs   vss cparasitic c=0.3f $ wire estimate, 3 um
Xw12  ibias vss cparasitic c=1f   $ wire estimate, 10 um to the bias resistors
Xw13  em    vss cparasitic c=0.3f $ wire estimate, 3 um
Xw14  d1mp  vss cparasitic c=1f   $ wire estimate, 10 um to the block edge
Xw15  d1mn  vss cparasitic c=1f   $ wire estimate, 10 um
.ends div2
