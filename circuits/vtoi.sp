* ==============================================================================
* vtoi.sp    Control voltage to fine tail current
* ==============================================================================

.subckt vtoi vctrl vmid iband ifine vdd25 vss
* floorplan: mirror pair and input pair in a 25 x 15 um block beside the ring's tail reference
* The ring sinks iband (its DAC sum / 8) from xmband and takes ifine into its tail
* reference diode; ifine runs from 0 to iband as vctrl goes from 0.3 to 0.9 V,
* which the ring turns into a tail current of I_band x (1 + ifine / (4 iband)).

* ------------------------------------------------------------------------------
* Tail, a copy of iband
* ------------------------------------------------------------------------------
xmband iband iband vdd25 vdd25 sg13_hv_pmos w=16u l=1.8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ diode, 7 to 24 uA at Vsg 0.9 to 1.1 V; 4x min L against flicker
xmtail tail  iband vdd25 vdd25 sg13_hv_pmos w=16u l=1.8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 1 : 1, Vsd 1.2 V

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Light degeneration only: the steering range then grows with the square root
* of the tail rather than in proportion, so the pair still steers fully inside
* 0.3 to 0.9 V at band 127, at the price of a steeper middle at band 0.
xrctl  tail  sctl  vss   rppd w=1u l=11.4u b=0 $ 3 kOhm, 35 mV at the top band
xrmid  tail  smid  vss   rppd w=1u l=11.4u b=0
xmctl  vss   vctrl sctl  sctl  sg13_hv_pmos w=48u l=0.9u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u $ weak inversion at 3 to 12 uA a side; full steer within 0.2 V of vmid at band 12; own well
xmmid  ifine vmid  smid  smid  sg13_hv_pmos w=48u l=0.9u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u $ the vmid side feeds the ring, so ifine rises with vctrl

xw_tail tail vss cparasitic c=2f $ wire estimate, 20 um
xw_sctl sctl vss cparasitic c=1f $ wire estimate, 10 um
xw_smid smid vss cparasitic c=1f $ wire estimate, 10 um
.ends vtoi
