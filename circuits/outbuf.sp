* ==============================================================================
* outbuf.sp    Two-stage CML buffer to the serializer clock
* ==============================================================================

.subckt outbuf inp inn outp outn ibias vdd25 vss
* floorplan: bias, input stage and output stage in a 30 x 20 um row; the input pair sits at the ring's edge, the output pair at the serializer end

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xqref ibias ibias eref vss npn13G2 Nx=1 $ ibias diode, 50 uA: 0.92 V at tt, 0.83 V slow, 0.97 V fast
xrref eref  vss   vss  rppd w=1u l=12u b=0 $ 3.15 kOhm, 0.16 V of degeneration

xw_ibias ibias vss cparasitic c=2f $ wire estimate, 20 um to the input tail

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Smallest pair at low gain, to keep the load on the ring phase p1/n1 low:
* the base-collector capacitance is multiplied by the stage gain. This stage
* stays on ibias, because its swing sets no Vce of the output pair. Its
* loads hold the input capacitance to at most 11.0 fF per side at every
* corner.
xq1   o1n   inp   e1   vss npn13G2 Nx=1 $ 0.5 mA
xq2   o1p   inn   e1   vss npn13G2 Nx=1
xqt1  e1    ibias et1  vss npn13G2 Nx=10 $ 10 x xqref at its density
xrt1  et1   vss   vss  rppd w=1u l=12u b=0 m=10 $ 315 Ohm
xrl1  vdd25 o1n   vss  rppd w=2u l=2.3u b=0 $ 332 Ohm, 0.17 V swing, gain 3
xrl2  vdd25 o1p   vss  rppd w=2u l=2.3u b=0

xw_o1n o1n vss cparasitic c=2f $ wire estimate, 20 um to the output pair
xw_o1p o1p vss cparasitic c=2f $ wire estimate, 20 um
xw_e1  e1  vss cparasitic c=1f $ wire estimate, 10 um

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The tail runs from vdd25 - Vbe across rppd rather than from ibias, so the
* swing follows the load resistors and stays near 0.4 V at every corner. On
* ibias the swing grew to 0.51 V at the slow corner, where Vbe is lowest, and
* left the pair 0.29 V of Vce.
xrtop vdd25 nt    vss  rppd w=1u l=40u b=0 $ 10.3 kOhm: 150 uA reference
xqtr  nt    nt    etr  vss npn13G2 Nx=3 $ reference diode at the tail's density
xrtr  etr   vss   vss  rppd w=1u l=12u b=0 m=3 $ 1.05 kOhm, 0.16 V of degeneration

* 1.5 mA into 270 Ohm: a 20 ps time constant with the 50 fF load.
xq3   outn  o1p   e2   vss npn13G2 Nx=2 $ 1.5 mA, below the fT peak
xq4   outp  o1n   e2   vss npn13G2 Nx=2
xqt2  e2    nt    et2  vss npn13G2 Nx=10 m=3 $ 10 x xqtr, so that its base current takes little of the reference
xrt2  et2   vss   vss  rppd w=1u l=12u b=0 m=30 $ 105 Ohm
xrl3  vdd25 outn  vss  rppd w=4u l=3.9u b=0 $ 270 Ohm, 0.4 V swing
xrl4  vdd25 outp  vss  rppd w=4u l=3.9u b=0

xw_e2  e2  vss cparasitic c=1f $ wire estimate, 10 um
xw_nt  nt  vss cparasitic c=1f $ wire estimate, 10 um
.ends outbuf
