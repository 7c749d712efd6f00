* ==============================================================================
* div2s.sp    Behavioural stand-in of the second divide-by-2, no swallow
* ==============================================================================
.subckt div2s d1p d1n swallow d2p d2n ck4 ibias vdd25 vdd vss
rbias ibias vss 10k
rswallow swallow vss 100k
bsense sense vss v = 0.6 + v(d1p) - v(d1n)
abridge [sense] [clock] standin_adc
atoggle anti clock NULL NULL state anti standin_dff
aout [state anti] [d2p d2n] standin_cml
acmos [state] [ck4] standin_dac
.ends div2s
