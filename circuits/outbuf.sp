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

xw_ibias ibias vss cparasitic c=3f $ wire estimate, 30 um to both tails

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Smallest pair at low gain, to keep the load on the ring phase p1/n1 low:
* the base-collector capacitance is multiplied by the stage gain.
xq1   o1n   inp   e1   vss npn13G2 Nx=1 $ 0.5 mA
xq2   o1p   inn   e1   vss npn13G2 Nx=1
xqt1  e1    ibias et1  vss npn13G2 Nx=10 $ 10 x xqref at its density
xrt1  et1   vss   vss  rppd w=1u l=12u b=0 m=10 $ 315 Ohm
xrl1  vdd25 o1n   vss  rppd w=2u l=2.8u b=0 $ 393 Ohm, 0.2 V swing, gain 4
xrl2  vdd25 o1p   vss  rppd w=2u l=2.8u b=0

xw_o1n o1n vss cparasitic c=2f $ wire estimate, 20 um to the output pair
xw_o1p o1p vss cparasitic c=2f $ wire estimate, 20 um
xw_e1  e1  vss cparasitic c=1f $ wire estimate, 10 um

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* 1.5 mA into 300 Ohm: a 20 ps time constant with the 50 fF load.
xq3   outn  o1p   e2   vss npn13G2 Nx=2 $ 1.5 mA, below the fT peak
xq4   outp  o1n   e2   vss npn13G2 Nx=2
xqt2  e2    ibias et2  vss npn13G2 Nx=10 m=3 $ 30 x xqref
xrt2  et2   vss   vss  rppd w=1u l=12u b=0 m=30 $ 105 Ohm
xrl3  vdd25 outn  vss  rppd w=4u l=4.4u b=0 $ 300 Ohm, 0.45 V swing, 0.34 V with 25% less bias
xrl4  vdd25 outp  vss  rppd w=4u l=4.4u b=0

xw_e2  e2  vss cparasitic c=1f $ wire estimate, 10 um
.ends outbuf
