* ==============================================================================
* vtoi.sp    Control voltage to fine tail current
* ==============================================================================

.subckt vtoi vctrl vmid iband ifine vdd25 vss
* floorplan: reference and input pair in a 30 x 20 um block beside the ring's tail reference, gain cell and output mirror beside it
* A fixed-current pair, degenerated far enough to stay nearly linear over
* 0.3 to 0.9 V, splits its tail into ia (vctrl side) and ib (vmid side). A
* translinear gain cell repeats that split on the band current: the ring sinks
* iband from the cell's emitters, and the output side carries iband ib / (ia + ib).
* The output mirror returns 9/8 of that as ifine, so ifine runs from about
* 0.43 to 0.9 iband over the window whatever the band.

* ------------------------------------------------------------------------------
* Reference and tail
* ------------------------------------------------------------------------------
* The tail is set by a resistor of the same rppd as the degeneration, so the
* steering range tracks vdd25 - Vsg and not the sheet resistance.
xmref  gref  gref  vdd25 vdd25 sg13_hv_pmos w=8u l=1.8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ diode, 20 uA at Vsg near 0.9 V
xrref  gref  vss   vss   rppd w=0.5u l=160u b=0 $ 82 kOhm
xmtail tail  gref  vdd25 vdd25 sg13_hv_pmos w=8u l=1.8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1 : 1, Vsd 0.6 V or more with tail at 1.7 V

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
xrctl  tail  sctl  vss   rppd w=0.5u l=40u b=0 $ 21 kOhm, 0.42 V at the whole tail, so the window uses about three quarters of the range
xrmid  tail  smid  vss   rppd w=0.5u l=40u b=0
xmctl  dctl  vctrl sctl  sctl  sg13_hv_pmos w=24u l=0.9u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ weak inversion, 1/gm about a tenth of the degeneration; own well
xmmid  dmid  vmid  smid  smid  sg13_hv_pmos w=24u l=0.9u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ ib falls as vctrl falls

* ia and ib folded into sinks under the gain cell's diodes
xqcd   dctl  dctl  vss   vss   npn13G2v Nx=1 le=1u $ holds the pair's drains near 0.75 V, so the pair stays saturated down to 0.3 V
xqco   cella dctl  vss   vss   npn13G2v Nx=1 le=1u
xqmd   dmid  dmid  vss   vss   npn13G2v Nx=1 le=1u
xqmo   cellb dmid  vss   vss   npn13G2v Nx=1 le=1u

* ------------------------------------------------------------------------------
* Gain cell
* ------------------------------------------------------------------------------
* The emitters sit near 0.9 V, which leaves the ring's iband sink out of
* saturation down to 2.375 V at -40 C.
xqda   vdd25 vdd25 cella vss npn13G2v Nx=1 le=1u $ diode carrying ia
xqdb   vdd25 vdd25 cellb vss npn13G2v Nx=1 le=1u $ diode carrying ib
xqout  fold  cella iband vss npn13G2v Nx=1 le=1u $ iband ib / (ia + ib)
xqdump vdd25 cellb iband vss npn13G2v Nx=1 le=1u $ iband ia / (ia + ib)

* ------------------------------------------------------------------------------
* Output mirror, 16 : 18
* ------------------------------------------------------------------------------
* Its gate was the slow node of the tuning path (44 to 90 MHz with 47 um2 of
* gate at 2.6 to 9 uA). It now carries four times the current through 7 um2
* of gate, and its pole lies above 1 GHz at band 0. The price is flicker
* noise: the mirror's share of the fine current's noise rises about 2.6 times
* in power for the same current ratio.
xmfold fold  fold  vdd25 vdd25 sg13_hv_pmos w=1u l=0.45u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 to 37 uA at vmid
xmfine ifine fold  vdd25 vdd25 sg13_hv_pmos w=1u l=0.45u ng=1 m=18 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 9/8 sets the fine range, 9 to 11 % either side at the loop band

xw_gref  gref  vss cparasitic c=2f $ wire estimate, 20 um
xw_tail  tail  vss cparasitic c=2f $ wire estimate, 20 um
xw_sctl  sctl  vss cparasitic c=1f $ wire estimate, 10 um
xw_smid  smid  vss cparasitic c=1f $ wire estimate, 10 um
xw_cella cella vss cparasitic c=2f $ wire estimate, 20 um
xw_cellb cellb vss cparasitic c=2f $ wire estimate, 20 um
xw_fold  fold  vss cparasitic c=2f $ wire estimate, 20 um
.ends vtoi
