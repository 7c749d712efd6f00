* ==============================================================================
* bias.sp    Behavioural stand-in of the bias block
* ==============================================================================
.subckt bias pd iout0 iout1 iout2 iout3 iout4 iout5 vmid vdd25 vdd vss
i0 vdd25 iout0 50u
i1 vdd25 iout1 50u
i2 vdd25 iout2 50u
i3 vdd25 iout3 50u
i4 vdd25 iout4 50u
i5 vdd25 iout5 50u
bmid mid vss v = v(vdd) / 2
rmid mid vmid 100
.ends bias
