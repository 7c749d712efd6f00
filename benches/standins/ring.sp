* ==============================================================================
* ring.sp    Behavioural stand-in of the ring oscillator
* ==============================================================================
* Tuning f = 1.552 GHz x (1 + band/48) x (1 + x/4), where ifine = x times 100 uA
.subckt ring p0 n0 p1 n1 p2 n2 band6 band5 band4 band3 band2 band1 band0 ifine iband ibias vdd25 vss
rbias ibias vss 10k
rband iband vss 10k
rfine ifine vss 1k
bcontrol control vss v = 1.552 * (1 + (64*u(v(band6)-0.6) + 32*u(v(band5)-0.6) + 16*u(v(band4)-0.6) + 8*u(v(band3)-0.6)
+ + 4*u(v(band2)-0.6) + 2*u(v(band1)-0.6) + u(v(band0)-0.6)) / 48) * (1 + v(ifine) / 0.1 / 4)
aphase0 control phase0 ring_osc0
aphase1 control phase1 ring_osc1
aphase2 control phase2 ring_osc2
.model ring_osc0 d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model ring_osc1 d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=60 rise_delay=1p fall_delay=1p)
.model ring_osc2 d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=120 rise_delay=1p fall_delay=1p)
ainv0 phase0 anti0 standin_inv
ainv1 phase1 anti1 standin_inv
ainv2 phase2 anti2 standin_inv
aout [phase0 anti0 phase1 anti1 phase2 anti2] [fixed_p0 fixed_n0 fixed_p1 fixed_n1 fixed_p2 fixed_n2] standin_cml

* supply tracking
* The bridge levels do not follow vdd25, so during the power-up ramp they
* would drive transistor inputs above their supply. Scale them with vdd25.
bp0 p0 vss v = v(fixed_p0) * v(vdd25) / 2.5
bn0 n0 vss v = v(fixed_n0) * v(vdd25) / 2.5
bp1 p1 vss v = v(fixed_p1) * v(vdd25) / 2.5
bn1 n1 vss v = v(fixed_n1) * v(vdd25) / 2.5
bp2 p2 vss v = v(fixed_p2) * v(vdd25) / 2.5
bn2 n2 vss v = v(fixed_n2) * v(vdd25) / 2.5
.ends ring
