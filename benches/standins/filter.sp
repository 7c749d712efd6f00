* ==============================================================================
* filter.sp    Behavioural stand-in of the loop filter
* ==============================================================================
.subckt filter vctrl vmid hold rz2 rz1 rz0 vdd vss
bzero vctrl c1top i = (v(vctrl) - v(c1top)) / (2k * (1 + 4*u(v(rz2)-0.6) + 2*u(v(rz1)-0.6) + u(v(rz0)-0.6)))
c1 c1top vss 40p
c2 vctrl vss 1p
bhold vmid vctrl i = (v(vmid) - v(vctrl)) / 500 * u(v(hold)-0.6)
bholdc vmid c1top i = (v(vmid) - v(c1top)) / 500 * u(v(hold)-0.6)
.ends filter
