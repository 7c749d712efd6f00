* ==============================================================================
* top.sp    Small top level for the ammeter split
* ==============================================================================
.subckt pll ref out
+ vdd25 vdd vss
xbias pd ib vmid vdd25 vdd vss bias
xring p0 n0 ib
+ vdd25 vss ring
xpump up dn ib vctrl vdd vss pump
xw_ref ref vss cparasitic c=15f $ wire estimate, vdd rail
.ends pll
