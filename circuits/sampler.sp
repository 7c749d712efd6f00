* ==============================================================================
* sampler.sp    Phase and count sampler with lock window detector
* ==============================================================================

* ------------------------------------------------------------------------------
* CML sampling latch with 1.2 V output
* ------------------------------------------------------------------------------
* The clock pair is driven by the 1.2 V clock gates, so its emitters sit near
* 0.4 V and the tail source keeps 0.4 V of headroom under the input pair.
.subckt sampler_cml inp inn trk hld y nb vdd25 vdd vss

* latch
XQ1 on  inp ei  vss npn13G2 Nx=1                  $ 100 uA, smallest emitter to keep the phase load low
XQ2 op  inn ei  vss npn13G2 Nx=1                  $ matches XQ1
XQ3 on  op  eh  vss npn13G2 Nx=1                  $ regeneration pair, gm R = 14 at 100 uA
XQ4 op  on  eh  vss npn13G2 Nx=1                  $ matches XQ3
XR1 vdd25 op vss rppd w=0.5u l=6.6u b=0           $ 3.5 kOhm, 0.35 V swing at 100 uA
XR2 vdd25 on vss rppd w=0.5u l=6.6u b=0           $ matches XR1

* clock pair and tail
XQ5 ei  trk et  vss npn13G2 Nx=1                  $ steers the tail to the input pair while trk is high
XQ6 eh  hld et  vss npn13G2 Nx=1                  $ steers the tail to the regeneration pair
XQ7 et  nb  vss vss npn13G2 Nx=1 m=2              $ 100 uA, twice the 50 uA reference

* level shift
XQ8 vdd25 op f vss npn13G2 Nx=1                   $ follower, one Vbe below op
XR3 f  fs vss rppd w=0.5u l=19.4u b=0             $ 10 kOhm, keeps the sink Vce under 1.3 V
XQ9 fs nb vss vss npn13G2 Nx=1                    $ 50 uA follower sink

* conversion to 1.2 V
XM1 z  f  on vdd25 sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Vsg = Vbe + swing = 1.1 V and 20 uA when op is low, 0.4 V and off when high
XM2 z  z  vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ diode, holds z near 0.65 V at 20 uA
XM3 y  z  vss vss sg13_lv_nmos w=2.5u l=0.26u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 5x mirror, 100 uA against the 40 uA pull-up: a low stays under 0.3 vdd at slow
XR4 vdd y vss rppd w=0.5u l=29u b=1               $ 30 kOhm pull-up

.ends sampler_cml

* ------------------------------------------------------------------------------
* CMOS sampling latch, inverting, with a clocked keeper
* ------------------------------------------------------------------------------
* The keeper closes the loop only while the gate is open, so a level caught in
* its edge regenerates to a rail during the hold instead of staying there.
.subckt sampler_hold d trk trkb y vdd vss
XM1 d trk  s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ transmission gate, 2 fF store
XM2 d trkb s vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ pairs with XM1
XM3 y s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives 20 fF in 60 ps
XM4 y s vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ balanced with XM3
XM5 kp y   vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, loses to the gate in the 20 ps of overlap
XM6 s  trk kp  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper enable, off while tracking
XM7 s  trkb kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper enable, off while tracking
XM8 kn y   vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, pairs with XM5
.ends sampler_hold

* ------------------------------------------------------------------------------
* Phase buffer, always on
* ------------------------------------------------------------------------------
* The ring sees two followers alone, biased the same way whether the latches
* behind them track, hold or sleep. Their collectors sit at the supply, so no
* Miller charge from the pair's outputs, whose edges the latches' state
* shapes, reaches the ring; a pair fed straight from the ring pulled it by
* 0.3 %. The pair is the master-copy buffer of div2 and div2s, so the ring
* phases reach their latches at the level of d1m and d2m.
.subckt sampler_buffer inp inn outp outn nb vdd25 vss
XQ6 vdd25 inp fp vss npn13G2 Nx=1                 $ follower, 100 uA: 260 Ohm into the pair's base
XQ7 vdd25 inn fn vss npn13G2 Nx=1                 $ matches XQ6
XR4 fp fps vss rppd w=0.5u l=6.4u b=0             $ 3.5 kOhm: holds the sink Vce under 1.4 V
XR5 fn fns vss rppd w=0.5u l=6.4u b=0             $ matches XR4
XQ8 fps nb vss vss npn13G2 Nx=1 m=2               $ 100 uA, twice the 50 uA reference
XQ9 fns nb vss vss npn13G2 Nx=1 m=2               $ matches XQ8
XQ1 outn fp e  vss npn13G2 Nx=1                   $ 0.2 mA, smallest emitter
XQ2 outp fn e  vss npn13G2 Nx=1                   $ matches XQ1
XR1 vdd25 outp vss rppd w=1u l=6.4u b=0           $ 1.75 kOhm: 0.35 V swing at 0.2 mA, as d1m
XR2 vdd25 outn vss rppd w=1u l=6.4u b=0           $ matches XR1
XQ3 e  nb  vss vss npn13G2 Nx=1 m=4               $ 4 x the 50 uA reference; two Vbe below the ring, Vce 0.6 V or more
XW1 outp vss cparasitic c=4f                      $ wire estimate, 40 um to the rising and falling latch
XW2 outn vss cparasitic c=4f                      $ wire estimate, 40 um
XW3 fp   vss cparasitic c=0.5f                    $ wire estimate, 5 um
XW4 fn   vss cparasitic c=0.5f                    $ wire estimate, 5 um
XW5 e    vss cparasitic c=0.3f                    $ wire estimate, 3 um
.ends sampler_buffer

* ------------------------------------------------------------------------------
* Sampler
* ------------------------------------------------------------------------------
.subckt sampler ref tap1 tap0 p0 n0 p1 n1 p2 n2 d1p d1n d2p d2n d1mp d1mn d2mp d2mn
+ q2 q1 q0 qn2 qn1 qn0 fb sample_en
+ code_r12 code_r11 code_r10 code_r9 code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_f12 code_f11 code_f10 code_f9 code_f8 code_f7 code_f6 code_f5 code_f4 code_f3 code_f2 code_f1 code_f0
+ early late ibias vdd25 vdd vss
* floorplan: 30 x 60 um clock and bias block at the left, then two 175 um rows, each seven 25 x 25 um CML latches over a strip of 8 x 10 um CMOS latches, rising edge above and falling edge below; the three 15 x 10 um phase buffers sit between the rows under their latches; 210 x 80 um

* reference receiver and taps
XM1  a   ref  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2 kOhm into the tap node, 5 fF on ref
XM2  a   ref  vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sized so the tap steps match on both edges
XM3  tb0 tap0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static tap complement
XM4  tb0 tap0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ pairs with XM3
XM5  tb1 tap1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM3
XM6  tb1 tap1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as XM4
* full transmission gates, so a tap cap loads the rising and falling edge alike
XM7  a   tap0 t0  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.5 kOhm with XM8, small next to the tap cap
XM8  a   tb0  t0  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pairs with XM7
XC1  t0  vss cap_cmim w=1.76u l=1.76u               $ one 13 ps step
XM9  a   tap1 t1  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice XM7
XM10 a   tb1  t1  vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twice XM8
XC2  t1  vss cap_cmim w=2.43u l=2.43u               $ two 13 ps steps
XM11 bb  a    vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ restores the tap edge, 25 fF load
XM12 bb  a    vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u $ pairs with XM11
XM13 b   bb   vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 45 fF of gate inputs, 55 ps edges
XM14 b   bb   vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u $ pairs with XM13
XM15 c   b    vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ drives the rising-edge track gate
XM16 c   b    vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u $ pairs with XM15

* hold stretch
XR1  b   s    vss rppd w=0.5u l=19u b=1             $ 20 kOhm
XC3  s   vss  cap_cmim w=2.5u l=2.5u                $ 10 fF, 0.5 ns with XR1 and the inverter load
XM17 e   s    vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ drives two gate inputs
XM18 e   s    vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u $ pairs with XM17
XM19 d   e    vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ drives two gate inputs
XM20 d   e    vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u $ pairs with XM19

* rising-edge clocks: trk_r = nor(c, e, enb), hld_r = nand(b, d, en)
* hld_r is taken from b, one stage ahead of c, so the regeneration pair turns
* on just before the input pair turns off and the tail never starves.
* sample_en gates these clocks and nothing else: while it is low the latches
* hold with their tails on, and the window detector keeps its own clock.
XM21 trk_r c  vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 75 fF clock net with seven latches
XM22 trk_r e  vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ matches XM21
XM63 nre   enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ enable, static, at the supply end of the series trio
XM23 nr    c  nre vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ series trio, slow edge allowed
XM24 trk_r e  nr  vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ matches XM23
XM64 trk_r enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds trk_r low while sampling is off
XM25 hld_r b  nh  vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ series trio, slow edge allowed
XM26 nh    d  nhe vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ matches XM25
XM65 nhe   en vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ enable, static, at the ground end
XM27 hld_r b  vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 40 fF clock net, 80 ps rise
XM28 hld_r d  vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches XM27
XM66 hld_r en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ holds hld_r high while sampling is off
XM29 trkb_r trk_r vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u $ transmission gate complement, 20 fF
XM30 trkb_r trk_r vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u $ pairs with XM29
XW1  trk_r  vss cparasitic c=20f                   $ wire estimate, 200 um
XW2  hld_r  vss cparasitic c=18f                   $ wire estimate, 175 um
XW3  trkb_r vss cparasitic c=8f                    $ wire estimate, 80 um

* falling-edge clocks: trk_f = nor(b, d, enb), hld_f = nand(bb, e, en)
XM31 trk_f b  vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 70 fF clock net with seven latches
XM32 trk_f d  vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ matches XM31
XM67 nfe   enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ enable, static, at the supply end of the series trio
XM33 nf    b  nfe vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ series trio, slow edge allowed
XM34 trk_f d  nf  vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ matches XM33
XM68 trk_f enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds trk_f low while sampling is off
XM35 hld_f bb nfs vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ series trio, slow edge allowed
XM36 nfs   e  nfse vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ matches XM35
XM69 nfse  en vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ enable, static, at the ground end
XM37 hld_f bb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 40 fF clock net, 80 ps rise
XM38 hld_f e  vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches XM37
XM70 hld_f en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ holds hld_f high while sampling is off
XM39 trkb_f trk_f vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u $ transmission gate complement, 15 fF
XM40 trkb_f trk_f vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u $ pairs with XM39
XW4  trk_f  vss cparasitic c=20f                   $ wire estimate, 200 um
XW5  hld_f  vss cparasitic c=18f                   $ wire estimate, 175 um
XW6  trkb_f vss cparasitic c=8f                    $ wire estimate, 80 um

* window clock: trk_w = nor(c, e), never gated
XM71 trk_w  c  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 fF net, the edge of trk_r at a fifth of its load
XM72 trk_w  e  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XM71
XM73 nw     c  vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ series pair, a fifth of XM23
XM74 trk_w  e  nw  vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ matches XM73
XM75 trkb_w trk_w vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ transmission gate complement, 4 fF
XM76 trkb_w trk_w vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ pairs with XM75
XW14 trk_w  vss cparasitic c=3f                    $ wire estimate, 30 um
XW15 trkb_w vss cparasitic c=2f                    $ wire estimate, 20 um

* bias and sampling enable
* The latch tails stay on whatever sample_en is, so the supply current does
* not step when the monitor starts.
XQ1  ibias ibias vss vss npn13G2 Nx=1              $ 50 uA reference diode, pin at one Vbe
XC4  ibias vss cap_cmim w=15u l=15u                $ 340 fF, keeps clock kicks off the mirror line
XW7  ibias vss cparasitic c=39f                    $ wire estimate, 390 um
XM41 enb sample_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, drives two enable pmos of 12 um
XM42 enb sample_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pairs with XM41
XM43 en  enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, drives two enable nmos of 7 um
XM44 en  enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pairs with XM43
XW16 enb vss cparasitic c=10f                      $ wire estimate, 100 um to both clock gate groups
XW17 en  vss cparasitic c=10f                      $ wire estimate, 100 um

* phase buffers, always on
XB0  p0 n0 b0p b0n ibias vdd25 vss sampler_buffer
XB1  p1 n1 b1p b1n ibias vdd25 vss sampler_buffer
XB2  p2 n2 b2p b2n ibias vdd25 vss sampler_buffer

* rising-edge CML latches
XL1  b0p b0n trk_r hld_r code_r0 ibias vdd25 vdd vss sampler_cml
XL2  b1p b1n trk_r hld_r code_r1 ibias vdd25 vdd vss sampler_cml
XL3  b2p b2n trk_r hld_r code_r2 ibias vdd25 vdd vss sampler_cml
XL4  d1p d1n trk_r hld_r code_r3 ibias vdd25 vdd vss sampler_cml
XL5  d2p d2n trk_r hld_r code_r4 ibias vdd25 vdd vss sampler_cml
XL11 d1mp d1mn trk_r hld_r code_r11 ibias vdd25 vdd vss sampler_cml
XL12 d2mp d2mn trk_r hld_r code_r12 ibias vdd25 vdd vss sampler_cml

* falling-edge CML latches
XL6  b0p b0n trk_f hld_f code_f0 ibias vdd25 vdd vss sampler_cml
XL7  b1p b1n trk_f hld_f code_f1 ibias vdd25 vdd vss sampler_cml
XL8  b2p b2n trk_f hld_f code_f2 ibias vdd25 vdd vss sampler_cml
XL9  d1p d1n trk_f hld_f code_f3 ibias vdd25 vdd vss sampler_cml
XL10 d2p d2n trk_f hld_f code_f4 ibias vdd25 vdd vss sampler_cml
XL13 d1mp d1mn trk_f hld_f code_f11 ibias vdd25 vdd vss sampler_cml
XL14 d2mp d2mn trk_f hld_f code_f12 ibias vdd25 vdd vss sampler_cml

* count inputs, inverted once here and once in the latch
XM45 q0b  q0  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input buffer, 2 fF on the counter output
XM46 q0b  q0  vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ pairs with XM45
XM47 q1b  q1  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM45
XM48 q1b  q1  vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as XM46
XM49 q2b  q2  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM45
XM50 q2b  q2  vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as XM46
XM51 qn0b qn0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM45
XM52 qn0b qn0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as XM46
XM53 qn1b qn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM45
XM54 qn1b qn1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as XM46
XM55 qn2b qn2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM45
XM56 qn2b qn2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as XM46
XW8  q0b  vss cparasitic c=4f                      $ wire estimate, 40 um
XW9  q1b  vss cparasitic c=4f                      $ wire estimate, 40 um
XW10 q2b  vss cparasitic c=4f                      $ wire estimate, 40 um
XW11 qn0b vss cparasitic c=4f                      $ wire estimate, 40 um
XW12 qn1b vss cparasitic c=4f                      $ wire estimate, 40 um
XW13 qn2b vss cparasitic c=4f                      $ wire estimate, 40 um

* count latches
XH1  q0b  trk_r trkb_r code_r5  vdd vss sampler_hold
XH2  q1b  trk_r trkb_r code_r6  vdd vss sampler_hold
XH3  q2b  trk_r trkb_r code_r7  vdd vss sampler_hold
XH4  qn0b trk_r trkb_r code_r8  vdd vss sampler_hold
XH5  qn1b trk_r trkb_r code_r9  vdd vss sampler_hold
XH6  qn2b trk_r trkb_r code_r10 vdd vss sampler_hold
XH7  q0b  trk_f trkb_f code_f5  vdd vss sampler_hold
XH8  q1b  trk_f trkb_f code_f6  vdd vss sampler_hold
XH9  q2b  trk_f trkb_f code_f7  vdd vss sampler_hold
XH10 qn0b trk_f trkb_f code_f8  vdd vss sampler_hold
XH11 qn1b trk_f trkb_f code_f9  vdd vss sampler_hold
XH12 qn2b trk_f trkb_f code_f10 vdd vss sampler_hold

* lock window
* The late latch takes fb two gates after the pin and the early latch 300 ps
* later, both at the rising sample 200 ps after ref, so the window runs from
* 150 ps before to 150 ps after the ref edge.
XM57 fb1 fb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input buffer, 2 fF on fb
XM58 fb1 fb  vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ pairs with XM57
XM59 fb2 fb1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ drives the late latch and the delay
XM60 fb2 fb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ pairs with XM59
XR2  fb2 w   vss rppd w=0.5u l=12.5u b=1            $ 13 kOhm
XC5  w   vss cap_cmim w=2.5u l=2.5u                 $ 10 fF, 300 ps with XR2
XM61 fb3 w   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit inverter
XM62 fb3 w   vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ pairs with XM61
XH13 fb3 trk_w trkb_w early vdd vss sampler_hold
XH14 fb2 trk_w trkb_w late  vdd vss sampler_hold

.ends sampler
