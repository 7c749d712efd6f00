* ==============================================================================
* pfd.sp    Behavioural stand-in of the tristate PFD
* ==============================================================================
.subckt pfd ref fb hold up upb dn dnb vdd vss
abridge [ref fb hold] [dref dfb dhold] standin_adc
aone one standin_one
aup one dref NULL clear qup nqup standin_dff
adn one dfb  NULL clear qdn nqdn standin_dff
aboth [qup qdn] both standin_and_delay
aclear [both dhold] clear standin_or
.model standin_and_delay d_and(rise_delay=100p fall_delay=20p)
aout [qup nqup qdn nqdn] [up upb dn dnb] standin_dac
.ends pfd
