* ==============================================================================
* vtoi.sp    Behavioural stand-in of the V-to-I stage
* ==============================================================================
.subckt vtoi vctrl vmid iband ifine vdd25 vss
rband vdd25 iband 10k
bfine vdd25 ifine i = 100u * min(max(0.5 + (v(vctrl) - v(vmid)) / 0.6, 0), 1)
.ends vtoi
