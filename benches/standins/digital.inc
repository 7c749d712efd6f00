* ==============================================================================
* digital.inc    Bridge and gate models for the behavioural stand-ins
* ==============================================================================
.model standin_adc  adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model standin_dac  dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.model standin_cml  dac_bridge(out_low=2.15 out_high=2.5 out_undef=2.3 t_rise=30p t_fall=30p)
.model standin_dff  d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model standin_and  d_and(rise_delay=1p fall_delay=1p)
.model standin_or   d_or(rise_delay=1p fall_delay=1p)
.model standin_xor  d_xor(rise_delay=1p fall_delay=1p)
.model standin_inv  d_inverter(rise_delay=1p fall_delay=1p)
.model standin_one  d_pullup
.model standin_zero d_pulldown
