* ==============================================================================
* pll.sp    PEWTER top level: blocks and wire estimates
* ==============================================================================
* floorplan: filter C1 at the west edge, pump and pfd on its east side, then
* counter, div2s, div2, ring and outbuf in a row along the north; sampler under
* the dividers and ring, vtoi between filter and ring, bias at the south-west.
* Wire estimates are 0.1 fF per um of route length from that sketch.

.subckt pll ref band6 band5 band4 band3 band2 band1 band0 icp3 icp2 icp1 icp0 rz2 rz1 rz0
+ hold swallow sample_en tap1 tap0 rst_b pd outp outn
+ code_r12 code_r11 code_r10 code_r9 code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_f12 code_f11 code_f10 code_f9 code_f8 code_f7 code_f6 code_f5 code_f4 code_f3 code_f2 code_f1 code_f0
+ early late fb vdd25 vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias pd ib_ring ib_div2 ib_div2s ib_sampler ib_outbuf ib_pump vmid vdd25 vdd vss bias

* ------------------------------------------------------------------------------
* Phase detector, pump and filter
* ------------------------------------------------------------------------------
xpfd ref fb hold up upb dn dnb vdd vss pfd
xpump up upb dn dnb icp3 icp2 icp1 icp0 ib_pump vctrl vdd vss pump
xfilter vctrl vmid hold rz2 rz1 rz0 vdd vss filter

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
xvtoi vctrl vmid iband ifine vdd25 vss vtoi
xring p0 n0 p1 n1 p2 n2 band6 band5 band4 band3 band2 band1 band0 ifine iband ib_ring vdd25 vss ring
xoutbuf p1 n1 outp outn ib_outbuf vdd25 vss outbuf

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------
xdiv2 p0 n0 d1p d1n d1mp d1mn ib_div2 vdd25 vss div2
xdiv2s d1p d1n swallow d2p d2n d2mp d2mn ck4 ib_div2s vdd25 vdd vss div2s
xcounter ck4 rst_b q2 q1 q0 qn2 qn1 qn0 fb vdd vss counter

* ------------------------------------------------------------------------------
* Sampler
* ------------------------------------------------------------------------------
xsampler ref tap1 tap0 p0 n0 p1 n1 p2 n2 d1p d1n d2p d2n d1mp d1mn d2mp d2mn
+ q2 q1 q0 qn2 qn1 qn0 fb sample_en
+ code_r12 code_r11 code_r10 code_r9 code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_f12 code_f11 code_f10 code_f9 code_f8 code_f7 code_f6 code_f5 code_f4 code_f3 code_f2 code_f1 code_f0
+ early late ib_sampler vdd25 vdd vss sampler

* ------------------------------------------------------------------------------
* Wire estimates between blocks
* ------------------------------------------------------------------------------
* reference, feedback and pump drive
xw_ref     ref        vss cparasitic c=15f $ wire estimate, 150 um to pfd and sampler
xw_fb      fb         vss cparasitic c=11f $ wire estimate, 110 um to pfd and sampler
xw_up      up         vss cparasitic c=3f  $ wire estimate, 30 um pfd to pump
xw_upb     upb        vss cparasitic c=3f  $ wire estimate, 30 um
xw_dn      dn         vss cparasitic c=3f  $ wire estimate, 30 um
xw_dnb     dnb        vss cparasitic c=3f  $ wire estimate, 30 um

* control and reference voltages
xw_vctrl   vctrl      vss cparasitic c=17f $ wire estimate, 170 um pump to filter and vtoi
xw_vmid    vmid       vss cparasitic c=20f $ wire estimate, 200 um bias to filter and vtoi
xw_ifine   ifine      vss cparasitic c=4f  $ wire estimate, 40 um vtoi to ring
xw_iband   iband      vss cparasitic c=4f  $ wire estimate, 40 um

* bias currents
xw_ib0     ib_ring    vss cparasitic c=20f $ wire estimate, 200 um
xw_ib1     ib_div2    vss cparasitic c=22f $ wire estimate, 220 um
xw_ib2     ib_div2s   vss cparasitic c=18f $ wire estimate, 180 um
xw_ib3     ib_sampler vss cparasitic c=12f $ wire estimate, 120 um
xw_ib4     ib_outbuf  vss cparasitic c=25f $ wire estimate, 250 um
xw_ib5     ib_pump    vss cparasitic c=10f $ wire estimate, 100 um

* ring phases, each pair routed to its loads and the sampler
xw_p0      p0         vss cparasitic c=8f  $ wire estimate, 80 um to div2 and sampler
xw_n0      n0         vss cparasitic c=8f  $ wire estimate, 80 um
xw_p1      p1         vss cparasitic c=8f  $ wire estimate, 80 um to outbuf and sampler
xw_n1      n1         vss cparasitic c=8f  $ wire estimate, 80 um
xw_p2      p2         vss cparasitic c=8f  $ wire estimate, 80 um to sampler, run as long as the others
xw_n2      n2         vss cparasitic c=8f  $ wire estimate, 80 um

* divider outputs
xw_d1p     d1p        vss cparasitic c=7f  $ wire estimate, 70 um to div2s and sampler
xw_d1n     d1n        vss cparasitic c=7f  $ wire estimate, 70 um
xw_d2p     d2p        vss cparasitic c=4f  $ wire estimate, 40 um to sampler
xw_d2n     d2n        vss cparasitic c=4f  $ wire estimate, 40 um
xw_d1mp    d1mp       vss cparasitic c=7f  $ wire estimate, 70 um to sampler
xw_d1mn    d1mn       vss cparasitic c=7f  $ wire estimate, 70 um
xw_d2mp    d2mp       vss cparasitic c=4f  $ wire estimate, 40 um to sampler
xw_d2mn    d2mn       vss cparasitic c=4f  $ wire estimate, 40 um
xw_ck4     ck4        vss cparasitic c=3f  $ wire estimate, 30 um to counter
xw_q2      q2         vss cparasitic c=5f  $ wire estimate, 50 um to sampler
xw_q1      q1         vss cparasitic c=5f  $ wire estimate, 50 um
xw_q0      q0         vss cparasitic c=5f  $ wire estimate, 50 um
xw_qn2     qn2        vss cparasitic c=5f  $ wire estimate, 50 um
xw_qn1     qn1        vss cparasitic c=5f  $ wire estimate, 50 um
xw_qn0     qn0        vss cparasitic c=5f  $ wire estimate, 50 um

* lock window to the logic
xw_early   early      vss cparasitic c=10f $ wire estimate, 100 um
xw_late    late       vss cparasitic c=10f $ wire estimate, 100 um
.ends pll
