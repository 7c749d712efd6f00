* ==============================================================================
* div2.sp    Behavioural stand-in of the first divide-by-2
* ==============================================================================
.subckt div2 ckp ckn d1p d1n ibias vdd25 vss
rbias ibias vss 10k
bsense sense vss v = 0.6 + v(ckp) - v(ckn)
abridge [sense] [clock] standin_adc
atoggle anti clock NULL NULL state anti standin_dff
aout [state anti] [d1p d1n] standin_cml
.ends div2
