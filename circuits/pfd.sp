* ==============================================================================
* pfd.sp    Tristate phase-frequency detector from kit flip-flops
* ==============================================================================

* ------------------------------------------------------------------------------
* Switch driver: matched true and complement from one flip-flop output
* ------------------------------------------------------------------------------
* q splits into an inverter and an always-on transmission gate of the same
* delay, and each switch gate has its own final inverter.
.subckt pfd_driver q true comp vdd vss
xsplit_n  qb   q    vss  vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ unit inverter
xsplit_p  qb   q    vdd  vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ pairs with xsplit_n
xpass_n   q    vdd  qt   vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ always on, matches the inverter's delay into the same load
xpass_p   q    vss  qt   vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ pairs with xpass_n
xtrue_n   true qb   vss  vss sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives one switch gate in about 40 ps
xtrue_p   true qb   vdd  vdd sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ pairs with xtrue_n
xcomp_n   comp qt   vss  vss sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xtrue_n
xcomp_p   comp qt   vdd  vdd sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as xtrue_p
.ends pfd_driver

.subckt pfd ref fb hold up upb dn dnb vdd vss
* floorplan: two flip-flops in one 26 x 4 um row, tie cell and reset gate
* between them, clock buffers at the west end, switch drivers at the east end
* next to the pump

* ------------------------------------------------------------------------------
* Flip-flops and reset
* ------------------------------------------------------------------------------
* The reset gate and the flip-flop's own reset-to-output path already give
* about 0.45 ns of up and dn overlap in lock at tt, so no delay cell is added.
xtie   one     vdd   vss                           sg13g2_tiehi   $ D held high through a tie cell
xref   ref_clk ref   vdd     vss                   sg13g2_buf_1   $ equal clock edges for both flip-flops: fb arrives with slower edges than ref
xfb    fb_clk  fb    vdd     vss                   sg13g2_buf_1   $ as xref
xup    up_q    up_qn ref_clk one  reset_b vdd vss  sg13g2_dfrbp_1 $ Q_N is left open: it leads Q by one inverter
xdn    dn_q    dn_qn fb_clk  one  reset_b vdd vss  sg13g2_dfrbp_1 $ as xup
xreset reset_b up_q  dn_q    hold vdd     vss      sg13g2_a21oi_1 $ reset when up and dn are both high, or while hold is high

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* Both switch pairs are driven from Q alone, so the on switches of up and dn
* and the two halves of each pair change together.
xup_drv up_q up upb vdd vss pfd_driver
xdn_drv dn_q dn dnb vdd vss pfd_driver

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
xw_reset reset_b vss cparasitic c=2f $ wire estimate, 20 um to both flip-flops
xw_one   one     vss cparasitic c=2f $ wire estimate, 20 um
.ends pfd
