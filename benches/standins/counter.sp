* ==============================================================================
* counter.sp    Behavioural stand-in of the three-bit counter
* ==============================================================================
.subckt counter ck4 rst_b q2 q1 q0 qn2 qn1 qn0 fb vdd vss
abridge [ck4 rst_b] [clock run] standin_adc
ainvclock clock clock_b standin_inv
ainvrun run clear standin_inv
abit0 n0 clock NULL clear s0 n0 standin_dff
ax1 [s1 s0] t1 standin_xor
abit1 t1 clock NULL clear s1 n1 standin_dff
aa2 [s1 s0] c2 standin_and
ax2 [s2 c2] t2 standin_xor
abit2 t2 clock NULL clear s2 n2 standin_dff
acopy0 s0 clock_b NULL clear c0 NULL standin_dff
acopy1 s1 clock_b NULL clear cc1 NULL standin_dff
acopy2 s2 clock_b NULL clear cc2 NULL standin_dff
aout [s2 s1 s0 cc2 cc1 c0 s2] [q2 q1 q0 qn2 qn1 qn0 fb] standin_dac
.ends counter
