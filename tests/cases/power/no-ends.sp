.subckt pll ref out vdd25 vdd vss
xring p0 n0 ib vdd25 vss ring
