* ==============================================================================
* div2s.sp    Behavioural stand-in of the second divide-by-2, no swallow
* ==============================================================================
.subckt div2s d1p d1n swallow d2p d2n d2mp d2mn ck4 ibias vdd25 vdd vss
rbias ibias vss 10k
rswallow swallow vss 100k
bsense sense vss v = 0.6 + v(d1p) - v(d1n)
abridge [sense] [clock] standin_adc
atoggle anti clock NULL NULL state anti standin_dff
* levels follow vdd25 through the power-up ramp
aout [state anti] [fixed_d2p fixed_d2n] standin_cml
bd2p d2p vss v = v(fixed_d2p) * v(vdd25) / 2.5
bd2n d2n vss v = v(fixed_d2n) * v(vdd25) / 2.5
* the master copy is not modelled
rd2mp vdd25 d2mp 1k
rd2mn vdd25 d2mn 1k
acmos [state] [ck4] standin_dac
.ends div2s
