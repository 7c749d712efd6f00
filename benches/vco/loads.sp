* ==============================================================================
* loads.sp    Hand-run loads for cells not yet in circuits/
* ==============================================================================
* Each subcircuit has the ports of the cell it replaces and presents the input
* capacitance estimated for it. The bias stand-in uses bench sources.

* ------------------------------------------------------------------------------
* bias: 50 uA outputs and vmid from sources
* ------------------------------------------------------------------------------
.subckt bias pd iout0 iout1 iout2 iout3 iout4 iout5 vmid vdd25 vdd vss
i0   vdd25 iout0 50u
i1   vdd25 iout1 50u
i2   vdd25 iout2 50u
i3   vdd25 iout3 50u
i4   vdd25 iout4 50u
i5   vdd25 iout5 50u
emid mid vss vdd vss 0.5
rmid mid vmid 100
rpd  pd  vss 1meg
.ends bias

* ------------------------------------------------------------------------------
* div2: 10 fF clock input per side, outputs held at CML levels
* ------------------------------------------------------------------------------
.subckt div2 ckp ckn d1p d1n d1mp d1mn ibias vdd25 vss
xcp  ckp vss cap_cmim w=2.6u l=2.6u
xcn  ckn vss cap_cmim w=2.6u l=2.6u
xrp  vdd25 d1p vss rppd w=1u l=4u b=0
xrn  vdd25 d1n vss rppd w=1u l=4u b=0
xrmp vdd25 d1mp vss rppd w=1u l=4u b=0
xrmn vdd25 d1mn vss rppd w=1u l=4u b=0
xqd  ibias ibias vss vss npn13G2 Nx=1
.ends div2

* ------------------------------------------------------------------------------
* sampler: one always-on phase buffer per ring phase pair, 8 fF per side
* ------------------------------------------------------------------------------
.subckt sampler ref tap1 tap0 p0 n0 p1 n1 p2 n2 d1p d1n d2p d2n d1mp d1mn d2mp d2mn
+ q2 q1 q0 qn2 qn1 qn0 fb sample_en
+ code_r12 code_r11 code_r10 code_r9 code_r8 code_r7 code_r6 code_r5 code_r4 code_r3 code_r2 code_r1 code_r0
+ code_f12 code_f11 code_f10 code_f9 code_f8 code_f7 code_f6 code_f5 code_f4 code_f3 code_f2 code_f1 code_f0
+ early late ibias vdd25 vdd vss
xc0p p0  vss cap_cmim w=2.31u l=2.31u
xc0n n0  vss cap_cmim w=2.31u l=2.31u
xc1p p1  vss cap_cmim w=2.31u l=2.31u
xc1n n1  vss cap_cmim w=2.31u l=2.31u
xc2p p2  vss cap_cmim w=2.31u l=2.31u
xc2n n2  vss cap_cmim w=2.31u l=2.31u
xcdp d1p vss cap_cmim w=2.83u l=2.83u
xcdn d1n vss cap_cmim w=2.83u l=2.83u
xqd  ibias ibias vss vss npn13G2 Nx=1
r12  code_r12 vss 100k
r11  code_r11 vss 100k
r10  code_r10 vss 100k
r9   code_r9  vss 100k
r8   code_r8  vss 100k
r7   code_r7  vss 100k
r6   code_r6  vss 100k
r5   code_r5  vss 100k
r4   code_r4  vss 100k
r3   code_r3  vss 100k
r2   code_r2  vss 100k
r1   code_r1  vss 100k
r0   code_r0  vss 100k
rf12 code_f12 vss 100k
rf11 code_f11 vss 100k
rf10 code_f10 vss 100k
rf9 code_f9  vss 100k
rf8 code_f8  vss 100k
rf7 code_f7  vss 100k
rf6 code_f6  vss 100k
rf5 code_f5  vss 100k
rf4 code_f4  vss 100k
rf3 code_f3  vss 100k
rf2 code_f2  vss 100k
rf1 code_f1  vss 100k
rf0 code_f0  vss 100k
rea  early vss 100k
rla  late  vss 100k
.ends sampler
