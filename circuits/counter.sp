* ==============================================================================
* counter.sp    Three-bit synchronous counter on ck4 with falling-edge copies
* ==============================================================================

.subckt counter ck4 rst_b q2 q1 q0 qn2 qn1 qn0 fb vdd vss
* floorplan: one 40 x 8 um row of kit cells, clock and reset run along it;
* the copies sit next to their bits, fb buffer at the east end.

* ------------------------------------------------------------------------------
* Falling-edge copies
* ------------------------------------------------------------------------------
* A latch transparent while ck4 is low changes only at the falling edge,
* because q changes 0.25 to 0.35 ns after the rising edge and is steady
* through the low half. It equals a flip-flop on the inverted clock, at 20
* transistors instead of 32 plus a shared clock inverter, and it takes rst_b.
XUc0  qn0 q0 ck4 rst_b vdd vss sg13g2_dllrq_1    $ 20 transistors
XUc1  qn1 q1 ck4 rst_b vdd vss sg13g2_dllrq_1    $ 20 transistors
XUc2  qn2 q2 ck4 rst_b vdd vss sg13g2_dllrq_1    $ 20 transistors

* ------------------------------------------------------------------------------
* Bit 0
* ------------------------------------------------------------------------------
* The copy latch is also the master of bit 0: a latch transparent while ck4
* is high takes not qn0, so the pair is a toggle flip-flop for 22 transistors.
XUi0  d0 qn0 vdd vss sg13g2_inv_1                $ 2 transistors
XUb0  q0 d0 ck4 rst_b vdd vss sg13g2_dlhrq_1     $ 20 transistors

* ------------------------------------------------------------------------------
* Bits 1 and 2
* ------------------------------------------------------------------------------
XUx1  d1 q1 q0 vdd vss sg13g2_xor2_1             $ d1 = q1 xor q0, 10 transistors
XUb1  q1 ck4 d1 rst_b vdd vss sg13g2_dfrbpq_1    $ 32 transistors
XUn2  carry_b q1 q0 vdd vss sg13g2_nand2_1       $ 4 transistors
XUx2  d2 q2 carry_b vdd vss sg13g2_xnor2_1       $ d2 = q2 xor (q1 and q0), 10 transistors
XUb2  q2 ck4 d2 rst_b vdd vss sg13g2_dfrbpq_1    $ 32 transistors

* ------------------------------------------------------------------------------
* Feedback clock
* ------------------------------------------------------------------------------
XUfb  fb q2 vdd vss sg13g2_buf_2                 $ 20 fF in 50 ps, 4 transistors

Xw1   d0      vss cparasitic c=0.3f $ wire estimate, 3 um
Xw2   d1      vss cparasitic c=0.5f $ wire estimate, 5 um
Xw3   d2      vss cparasitic c=0.5f $ wire estimate, 5 um
Xw4   carry_b vss cparasitic c=0.5f $ wire estimate, 5 um
Xw5   q0      vss cparasitic c=1.5f $ wire estimate, 15 um to the logic and the copy
Xw6   q1      vss cparasitic c=1.5f $ wire estimate, 15 um
Xw7   q2      vss cparasitic c=1.5f $ wire estimate, 15 um
Xw8   qn0     vss cparasitic c=0.5f $ wire estimate, 5 um
Xw9   ck4     vss cparasitic c=4f   $ wire estimate, 40 um along the row
Xw10  rst_b   vss cparasitic c=4f   $ wire estimate, 40 um along the row
.ends counter
