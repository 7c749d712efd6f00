* ==============================================================================
* npn.sp    npn13G2 gm and fT against collector current at tt
* ==============================================================================
.lib cornerHBT.lib hbt_typ
.temp 27

* Bias and AC drive
vbase bdc 0 0.8
.param lbig=1

* Nx 1
l1 bdc b1 {lbig}
i1 0 b1 dc 0 ac 1
v1 c1 0 1.0
xq1 c1 b1 0 0 npn13G2 Nx=1

* Nx 2
l2 bdc b2 {lbig}
i2 0 b2 dc 0 ac 1
v2 c2 0 1.0
xq2 c2 b2 0 0 npn13G2 Nx=2

* Nx 4
l4 bdc b4 {lbig}
i4 0 b4 dc 0 ac 1
v4 c4 0 1.0
xq4 c4 b4 0 0 npn13G2 Nx=4

* Nx 8
l8 bdc b8 {lbig}
i8 0 b8 dc 0 ac 1
v8 c8 0 1.0
xq8 c8 b8 0 0 npn13G2 Nx=8

.control
set num_threads=1
let f = 5e9
let vbe = 0.70
echo "# v_ce = 1.0 V; fT = |h21| x 5 GHz" > npn.dat
while vbe < 1.0001
  alter vbase dc = vbe
  op
  let ic1 = -i(v1)
  let ic2 = -i(v2)
  let ic4 = -i(v4)
  let ic8 = -i(v8)
  let gm1 = @q.xq1.qnpn13g2[gm]
  let gm2 = @q.xq2.qnpn13g2[gm]
  let gm4 = @q.xq4.qnpn13g2[gm]
  let gm8 = @q.xq8.qnpn13g2[gm]
  let b1 = @q.xq1.qnpn13g2[beta]
  let b2 = @q.xq2.qnpn13g2[beta]
  let b4 = @q.xq4.qnpn13g2[beta]
  let b8 = @q.xq8.qnpn13g2[beta]

  * Op values outlive the ac plot only as strings
  set op1 = "$&ic1 $&gm1 $&b1"
  set op2 = "$&ic2 $&gm2 $&b2"
  set op4 = "$&ic4 $&gm4 $&b4"
  set op8 = "$&ic8 $&gm8 $&b8"
  ac lin 1 5e9 5e9
  let h1 = mag(i(v1)) * 5
  let h2 = mag(i(v2)) * 5
  let h4 = mag(i(v4)) * 5
  let h8 = mag(i(v8)) * 5
  echo "1 $&vbe $op1 $&h1" >> npn.dat
  echo "2 $&vbe $op2 $&h2" >> npn.dat
  echo "4 $&vbe $op4 $&h4" >> npn.dat
  echo "8 $&vbe $op8 $&h8" >> npn.dat
  destroy all
  let vbe = vbe + 0.01
end
.endc
.end
