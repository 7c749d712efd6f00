* ring bench: free-running ring at band 12, vctrl at vmid, with its loads
* ==============================================================================
* ring.sp    Ring oscillator testbench at tt
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdd25=2.5
.temp 27

.include ../circuits/ring.sp
.include ../circuits/vtoi.sp
.include ../circuits/outbuf.sp

* ------------------------------------------------------------------------------
* Supplies, bias and control voltages
* ------------------------------------------------------------------------------
* the ring and vtoi have vsup to themselves, so i(vsup) is their supply current
vsup   vdd25 0 {vdd25}
vbuf   vdd25_buf 0 {vdd25}
vbias  vdd25_bias 0 {vdd25}
iring  vdd25_bias ibias_ring 50u
ibuf   vdd25_bias ibias_buf  50u
vmid   vmid_source  0 {vdd/2}
rmid   vmid_source  vmid  1k
vctrl  vctrl_source 0 {vdd/2}
rctrl  vctrl_source vctrl 1k

* band 12 from the logic, through 1 kOhm
vband6 band6_source 0 0
vband5 band5_source 0 0
vband4 band4_source 0 0
vband3 band3_source 0 {vdd}
vband2 band2_source 0 {vdd}
vband1 band1_source 0 0
vband0 band0_source 0 0
rband6 band6_source band6 1k
rband5 band5_source band5 1k
rband4 band4_source band4 1k
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k

* ------------------------------------------------------------------------------
* Ring and vtoi
* ------------------------------------------------------------------------------
xring  p0 n0 p1 n1 p2 n2 band6 band5 band4 band3 band2 band1 band0 ifine iband ibias_ring vdd25 0 ring
xvtoi  vctrl vmid iband ifine vdd25 0 vtoi

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* wires between blocks, as in the top level
xw_p0  p0 0 cparasitic c=8f
xw_n0  n0 0 cparasitic c=8f
xw_p1  p1 0 cparasitic c=8f
xw_n1  n1 0 cparasitic c=8f
xw_p2  p2 0 cparasitic c=8f
xw_n2  n2 0 cparasitic c=8f

* output buffer into the 50 fF serializer clock input
xbuf   p1 n1 outp outn ibias_buf vdd25_buf 0 outbuf
xcoutp outp 0 cap_cmim w=5.77u l=5.77u
xcoutn outn 0 cap_cmim w=5.77u l=5.77u

* div2 clock input, not yet written: a cap_cmim of the same estimate as the
* ring's own balance load (10 fF per side)
xdiv2p p0 0 cap_cmim w=2.6u l=2.6u
xdiv2n n0 0 cap_cmim w=2.6u l=2.6u

* sampler, not yet written: two latch inputs per phase, estimated at 6 fF
* each, as a cap_cmim of 12 fF per phase
xs0p   p0 0 cap_cmim w=2.83u l=2.83u
xs0n   n0 0 cap_cmim w=2.83u l=2.83u
xs1p   p1 0 cap_cmim w=2.83u l=2.83u
xs1n   n1 0 cap_cmim w=2.83u l=2.83u
xs2p   p2 0 cap_cmim w=2.83u l=2.83u
xs2n   n2 0 cap_cmim w=2.83u l=2.83u

.options method=trap
.control
set num_threads=1
save v(p0) v(n0) v(p1) v(n1) i(vsup) @q.xring.xstage0.xqt.qnpn13g2v[ic]
tran 2p 15n 0 2p
let vd = v(p0) - v(n0)

* start from the operating point: first time the swing passes 0.2 V
meas tran startup when vd=0.2 rise=1
let startup_ns = startup * 1e9

* frequency over 20 cycles after 10 ns
meas tran tstart when vd=0 rise=1 td=10n
meas tran tstop  when vd=0 rise=11 td=10n
let freq_ghz = 10 / (tstop - tstart) / 1e9

meas tran vhigh max v(p0) from=10n to=15n
meas tran vlow  min v(p0) from=10n to=15n
let swing_v = vhigh - vlow
meas tran itail avg @q.xring.xstage0.xqt.qnpn13g2v[ic] from=10n to=15n
let itail_ma = itail * 1000
meas tran isup avg i(vsup) from=10n to=15n
let supply_ma = -isup * 1000
print startup_ns freq_ghz swing_v vhigh itail_ma supply_ma
.endc
.end
