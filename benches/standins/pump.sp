* ==============================================================================
* pump.sp    Behavioural stand-in of the charge pump
* ==============================================================================
.subckt pump up upb dn dnb icp3 icp2 icp1 icp0 iref vctrl vdd vss
rref iref vss 10k
bpump vdd vctrl i = 25u * (1 + 8*u(v(icp3)-0.6) + 4*u(v(icp2)-0.6) + 2*u(v(icp1)-0.6) + u(v(icp0)-0.6))
+ * (min(max(v(up)/1.2, 0), 1) - min(max(v(dn)/1.2, 0), 1))
.ends pump
