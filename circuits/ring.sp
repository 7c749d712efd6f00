* ==============================================================================
* ring.sp    Three-stage CML ring oscillator with band DAC
* ==============================================================================

.subckt ring p0 n0 p1 n1 p2 n2 band6 band5 band4 band3 band2 band1 band0 ifine iband ibias vdd25 vss
* floorplan: three 20 x 24 um stages in a row at 26 um pitch; replica, swing reference and amplifier east of stage 2; band DAC and mirrors in a 60 x 40 um block under the stages
* Every stage tail is 4 x the current of the reference diode xqts, which takes
* the DAC sum plus ifine from vtoi. iband is half the DAC sum, so ifine =
* x iband gives a tail of I0 (1 + band/48) (1 + x/2).

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
xstage0 n2 p2 p0 n0 vg ifine vdd25 vss ring_stage
xstage1 p0 n0 p1 n1 vg ifine vdd25 vss ring_stage
xstage2 p1 n1 p2 n2 vg ifine vdd25 vss ring_stage

* stage to stage wires
xw_p0 p0 vss cparasitic c=4f $ wire estimate, 36 um stage 0 to stage 1
xw_n0 n0 vss cparasitic c=4f $ wire estimate, 36 um
xw_p1 p1 vss cparasitic c=4f $ wire estimate, 36 um stage 1 to stage 2
xw_n1 n1 vss cparasitic c=4f $ wire estimate, 36 um
xw_p2 p2 vss cparasitic c=6f $ wire estimate, 62 um wrap-around, stage 2 back to stage 0
xw_n2 n2 vss cparasitic c=6f $ wire estimate, 62 um wrap-around

* balance load on p2/n2, the same as the div2 clock input on p0/n0
xdummy p2 n2 vdd25 vss ring_dummy

* ------------------------------------------------------------------------------
* Band DAC
* ------------------------------------------------------------------------------
* Each bit switches the emitters of its leg, and every switch is scaled with
* its leg, so all bits see the same small drop and stay in ratio.
xqref  ibias ibias vss vss npn13G2v Nx=1 le=1u m=61 $ ibias diode, 0.84 uA per unit at tt; 61 units put band 0 at 0.30 V under 3.0 GHz at fast and 125 C
xqbase dlow  ibias vss vss npn13G2v Nx=1 le=1u m=48 $ the 48 always-on units of 1 + band/48; dlow reaches 1.8 V
xqb0   dlow  ibias sw0 vss npn13G2v Nx=1 le=1u m=1  $ bit k: 2^k units
xqb1   dlow  ibias sw1 vss npn13G2v Nx=1 le=1u m=2
xqb2   dlow  ibias sw2 vss npn13G2v Nx=1 le=1u m=4
xqb3   dlow  ibias sw3 vss npn13G2v Nx=1 le=1u m=8
xqb4   dlow  ibias sw4 vss npn13G2v Nx=1 le=1u m=16
xqb5   dlow  ibias sw5 vss npn13G2v Nx=1 le=1u m=32
xqb6   dlow  ibias sw6 vss npn13G2v Nx=1 le=1u m=64
xs0    sw0   band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 um per unit at Vgs 1.2 V, under 1 mV drop
xs1    sw1   band1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2    sw2   band2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3    sw3   band3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs4    sw4   band4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs5    sw5   band5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs6    sw6   band6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=64 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC sum mirror, 8 : 4 : 1
xpsum  dlow  dlow vdd25 vdd25 sg13_hv_pmos w=4u l=0.9u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode, 40 to 146 uA; 2x min L against flicker
xptail ifine dlow vdd25 vdd25 sg13_hv_pmos w=4u l=0.9u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the DAC sum into the tail reference
xpband bandr dlow vdd25 vdd25 sg13_hv_pmos w=4u l=0.9u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half the DAC sum for iband

xw_ibias ibias vss cparasitic c=4f $ wire estimate, 40 um across the DAC
xw_dlow  dlow  vss cparasitic c=4f $ wire estimate, 40 um

* ------------------------------------------------------------------------------
* Tail reference and iband
* ------------------------------------------------------------------------------
* vtoi adds its fine current straight into the tail reference diode.
xqts  ifine ifine ets vss npn13G2v Nx=1 le=1u $ tail reference diode, about 50 to 190 uA at tt; at twice the old unit current it halves the ifine node's resistance and capacitance, whose pole held the tuning path to 275 MHz
xrts  ets   vss   vss rppd w=1u l=7u b=0 m=2 $ 0.93 kOhm, 0.05 to 0.18 V of degeneration
xqbd  bandr bandr vss vss npn13G2v Nx=1 le=1u $ iband mirror, 1 : 1
xqbo  iband bandr vss vss npn13G2v Nx=1 le=1u $ iband sits near 1.5 V when hot

xw_ifine ifine vss cparasitic c=10f $ wire estimate, 100 um along the tails, replica and reference
xw_ets   ets   vss cparasitic c=1f  $ wire estimate, 10 um
xw_bandr bandr vss cparasitic c=2f  $ wire estimate, 20 um

* ------------------------------------------------------------------------------
* Replica and swing control
* ------------------------------------------------------------------------------
* A quarter-scale half stage carries the whole tail current through its load,
* and the amplifier sets vg so that its drop equals vdd25 - vref. Its resistor
* is 1.7 x the scaled stage resistor: at the lowest bands the replica then
* leans harder on its pmos than the ring does, which offsets the ring's larger
* swing there.
xqrep  vrep  ifine erep  vss   npn13G2v Nx=1 le=1u $ a quarter of a stage tail, same density as xqts
xrrep  erep  vss   vss   rppd w=1u l=7u b=0 m=2
xprep  vrep  vg    vdd25 vdd25 sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ a quarter of a stage load
xrprep vdd25 vrep  vss   rppd w=0.5u l=105u b=0 $ 54 kOhm

* Drop reference, shaped. The drop is set by a copy of the DAC's own
* reference current through xrtop, so that the ratio of tail current to
* swing, which sets the frequency, does not follow the bias current's drift
* over temperature. A Vbe/rppd share of the drop (xqvb, xqvf, xrvb), 18 % at
* tt, lets that ratio rise with temperature, against the npn stages, which
* slow down when hot. The ring's swing as a fraction of the replica drop
* falls with the tail current at the lowest bands and rises toward the top
* bands: xqvar adds drop in proportion to the tail current against the first,
* and xpknee, which conducts as vg falls, takes drop back against the second.
* Keep xpknee weak: a strong knee turns the replica loop over.
xrtop  vdd25 vref  vss   rppd w=1u l=54.8u b=0 $ 14.1 kOhm, which sets how far xqvar and xpknee move the drop
xqsw   vref  ibias vss   vss   npn13G2v Nx=1 le=1u m=75 $ 63 uA at tt, 75 units of xqref; vref reaches 1.9 V
xrvc   vdd25 vbc   vss   rppd w=0.5u l=150u b=0 $ 77 kOhm, about 12 uA into xqvb
xqvb   vbc   vbb   vss   vss   npn13G2v Nx=1 le=1u $ holds Vbe across xrvb; its Vce is 2 Vbe, 1.6 V when cold
xqvf   vref  vbc   vbb   vss   npn13G2 Nx=1 $ follower closing the Vbe loop; sinks Vbe / xrvb from vref
xrvb   vbb   vss   vss   rppd w=0.5u l=110u b=0 $ 57 kOhm, 14 uA at tt
xcvb   vbc   vss   cap_cmim w=5u l=5u $ 37 fF, phase margin of the Vbe loop
xqvar  vref  ifine evar  vss   npn13G2v Nx=1 le=1u $ 6.5 to 17 uA, a quarter of xqts at lower density
xrvar  evar  vss   vss   rppd w=1u l=56u b=0
xpknee vref  vg    vdd25 vdd25 sg13_hv_pmos w=1.6u l=0.7u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 7 uA at band 0, 40 uA at band 127 (tt)

* amplifier: npn pair, folded pmos mirrors, npn mirror onto vg
xqa1  pa1  vrep  eamp  vss   npn13G2 Nx=1 $ pair at 25 uA each
xqa2  pa2  vref  eamp  vss   npn13G2 Nx=1
xqamp eamp ibias vss   vss   npn13G2v Nx=1 le=1u m=60 $ 50 uA tail, 60 of the 61 units of xqref
xpa1  pa1  pa1   vdd25 vdd25 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Vsg 0.95 V at 25 uA; min L keeps the mirror pole near 1 GHz
xpa2  pa2  pa2   vdd25 vdd25 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpa3  vg   pa1   vdd25 vdd25 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpa4  qa4  pa2   vdd25 vdd25 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqa4  qa4  qa4   vss   vss   npn13G2v Nx=1 le=1u
xqa5  vg   qa4   vss   vss   npn13G2v Nx=1 le=1u $ vg reaches 1.7 V at the lowest bands
xrz   vg   vgz   vss   rppd w=2u l=4.5u b=0 $ 610 Ohm, a zero at 190 MHz for phase margin
xcvg  vgz  vss   cap_cmim w=30u l=30u $ 1.35 pF, dominant pole of the replica loop

xw_vg   vg   vss cparasitic c=10f $ wire estimate, 100 um along the six loads
xw_vrep vrep vss cparasitic c=2f  $ wire estimate, 20 um
xw_vref vref vss cparasitic c=2f  $ wire estimate, 20 um
xw_vbc  vbc  vss cparasitic c=1f  $ wire estimate, 10 um
xw_vbb  vbb  vss cparasitic c=1f  $ wire estimate, 10 um
xw_evar evar vss cparasitic c=1f  $ wire estimate, 10 um
xw_eamp eamp vss cparasitic c=1f  $ wire estimate, 10 um
xw_pa1  pa1  vss cparasitic c=1f  $ wire estimate, 10 um
xw_pa2  pa2  vss cparasitic c=1f  $ wire estimate, 10 um
xw_qa4  qa4  vss cparasitic c=1f  $ wire estimate, 10 um
.ends ring

* ------------------------------------------------------------------------------
* One stage
* ------------------------------------------------------------------------------
.subckt ring_stage inp inn outp outn vg ts vdd25 vss
xpl1 outn  vg   vdd25 vdd25 sg13_hv_pmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ triode load; its width sets the top band at the slow corner, where vg falls to 0.6 V
xpl2 outp  vg   vdd25 vdd25 sg13_hv_pmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrl1 vdd25 outn vss   rppd w=0.5u l=62u b=0 m=4 $ 8 kOhm in parallel keeps the load resistive at the lowest bands
xrl2 vdd25 outp vss   rppd w=0.5u l=62u b=0 m=4
xq1  outn  inp  e     vss npn13G2 Nx=1 $ 0.2 to 1 mA, below the fT peak at 2.4 mA
xq2  outp  inn  e     vss npn13G2 Nx=1
xqt  e     ts   et    vss npn13G2v Nx=1 le=1u m=4 $ 4 x xqts; e sits at 1.5 to 1.7 V, past the npn13G2 vce_max when hot
xrt  et    vss  vss   rppd w=1u l=7u b=0 m=8 $ 233 Ohm

xw_e  e  vss cparasitic c=1f $ wire estimate, 10 um
xw_et et vss cparasitic c=1f $ wire estimate, 10 um
.ends ring_stage

* ------------------------------------------------------------------------------
* Balance load
* ------------------------------------------------------------------------------
.subckt ring_dummy inp inn vdd25 vss
xcp inp vss cap_cmim w=2.6u l=2.6u $ 10 fF, the div2 clock input estimate
xcn inn vss cap_cmim w=2.6u l=2.6u
.ends ring_dummy
