* ==============================================================================
* sampler.sp    Behavioural stand-in of the sampler, window detector only
* ==============================================================================
.subckt sampler ref tap1 tap0 p0 n0 p1 n1 p2 n2 d1p d1n d2p d2n d1mp d1mn d2mp d2mn
+ q2 q1 q0 qn2 qn1 qn0 fb sample_en
+ code_r12 code_r11 code_r10 code_r9 code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_f12 code_f11 code_f10 code_f9 code_f8 code_f7 code_f6 code_f5 code_f4 code_f3 code_f2 code_f1 code_f0
+ early late ibias vdd25 vdd vss
rbias ibias vss 10k
abridge [ref fb] [dref dfb] standin_adc
aopen dref ref_open sampler_delay150
aclose dref ref_close sampler_delay450
afb dfb fb_late sampler_delay300
.model sampler_delay150 d_buffer(rise_delay=150p fall_delay=150p)
.model sampler_delay450 d_buffer(rise_delay=450p fall_delay=450p)
.model sampler_delay300 d_buffer(rise_delay=300p fall_delay=300p)
aearly fb_late ref_open NULL NULL seen_early NULL standin_dff
alate fb_late ref_close NULL NULL NULL not_seen standin_dff
azero zero standin_zero
aout [seen_early not_seen zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero]
+ [early late code_r12 code_r11 code_r10 code_r9 code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_f12 code_f11 code_f10 code_f9 code_f8 code_f7 code_f6 code_f5 code_f4 code_f3 code_f2 code_f1 code_f0] standin_dac
.ends sampler
