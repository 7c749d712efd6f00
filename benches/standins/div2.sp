* ==============================================================================
* div2.sp    Behavioural stand-in of the first divide-by-2
* ==============================================================================
.subckt div2 ckp ckn d1p d1n d1mp d1mn ibias vdd25 vss
rbias ibias vss 10k
bsense sense vss v = 0.6 + v(ckp) - v(ckn)
abridge [sense] [clock] standin_adc
atoggle anti clock NULL NULL state anti standin_dff
* levels follow vdd25 through the power-up ramp
aout [state anti] [fixed_d1p fixed_d1n] standin_cml
bd1p d1p vss v = v(fixed_d1p) * v(vdd25) / 2.5
bd1n d1n vss v = v(fixed_d1n) * v(vdd25) / 2.5
* the master copy is not modelled
rd1mp vdd25 d1mp 1k
rd1mn vdd25 d1mn 1k
.ends div2
