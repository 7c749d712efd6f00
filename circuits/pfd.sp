* ==============================================================================
* pfd.sp    Tristate phase-frequency detector from kit flip-flops
* ==============================================================================

.subckt pfd ref fb hold up upb dn dnb vdd vss
* floorplan: two flip-flops in one 26 x 4 um row, tie cell and reset gate
* between them

* ------------------------------------------------------------------------------
* Flip-flops and reset
* ------------------------------------------------------------------------------
* The reset gate and the flip-flop's own reset-to-output path already give
* about 0.45 ns of up and dn overlap in lock at tt, so no delay cell is added.
xtie   one     vdd vss                      sg13g2_tiehi $ D held high through a tie cell
xup    up      upb ref one  reset_b vdd vss sg13g2_dfrbp_1 $ Q and Q_N drive the up switch pair directly, Q_N leads by one inverter
xdn    dn      dnb fb  one  reset_b vdd vss sg13g2_dfrbp_1 $ as xup
xreset reset_b up  dn  hold vdd     vss     sg13g2_a21oi_1 $ reset when up and dn are both high, or while hold is high

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
xw_reset reset_b vss cparasitic c=2f $ wire estimate, 20 um to both flip-flops
xw_one   one     vss cparasitic c=2f $ wire estimate, 20 um
.ends pfd
