* outbuf bench: ring-like drive at 3.2 GHz into the 50 fF serializer clock input
* ==============================================================================
* outbuf.sp    Output buffer testbench: swing, Vce, delay, load on the ring
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdd25=2.5

.include ../circuits/bias.sp
.include ../circuits/outbuf.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The buffer has vbuf to itself, so i(vbuf) is its supply current. Its bias
* pin is fed by the bias block, whose other outputs end in diodes.
vsup   vdd25     0 {vdd25}
vbuf   vdd25_buf 0 {vdd25}
vdd    vdd       0 {vdd}
vpd    pd_source 0 0
rpd    pd_source pd 1k
xbias  pd ib_ring ib_div2 ib_div2s ib_sampler ibias ib_pump vmid vdd25 vdd 0 bias
xqring    ib_ring    ib_ring    0 0 npn13G2 Nx=1
xqdiv2    ib_div2    ib_div2    0 0 npn13G2 Nx=1
xqdiv2s   ib_div2s   ib_div2s   0 0 npn13G2 Nx=1
xqsampler ib_sampler ib_sampler 0 0 npn13G2 Nx=1
xmpump    ib_pump    ib_pump    0 0 sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Ring-like drive: 0.25 V per side below vdd25 (the ring's smallest swing), 50 ps
* edges, through 1 kOhm
* ------------------------------------------------------------------------------
vinp  inp_source 0 pulse({vdd25-0.25} {vdd25} 0 50p 50p 106.25p 312.5p)
vinn  inn_source 0 pulse({vdd25} {vdd25-0.25} 0 50p 50p 106.25p 312.5p)
rinp  inp_source inp 1k
rinn  inn_source inn 1k
xw_inp inp 0 cparasitic c=8f $ ring to buffer wire, as in the top level
xw_inn inn 0 cparasitic c=8f

* ------------------------------------------------------------------------------
* Buffer and the serializer clock input, 50 fF per side
* ------------------------------------------------------------------------------
* zero-volt sources at the pins carry the ac drive for the input capacitance
vacp  inp inp_pin dc 0 ac 0.5
vacn  inn inn_pin dc 0 ac 0.5 180
xbuf  inp_pin inn_pin outp outn ibias vdd25_buf 0 outbuf
xcp   outp 0 cap_cmim w=5.77u l=5.77u
xcn   outn 0 cap_cmim w=5.77u l=5.77u

.options method=trap
.control
set num_threads=1

* switching at 3.2 GHz, judged over the last 16 cycles
tran 2p 10n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran tin when vin=0 rise=20
meas tran tout when vout=0 rise=1 td=tin
let delay_ps = (tout - tin) * 1e12
meas tran vhigh max v(outp) from=5n to=10n
meas tran vlow min v(outp) from=5n to=10n
let swing_v = vhigh - vlow
meas tran vlow_n min v(outn) from=5n to=10n
meas tran vhigh_n max v(outn) from=5n to=10n
let swing_n_v = vhigh_n - vlow_n
meas tran isup avg i(vbuf) from=5n to=10n
let supply_ma = -isup * 1000
meas tran vin_high max v(inp) from=5n to=10n
meas tran vin_low min v(inp) from=5n to=10n
let swing_in_v = vin_high - vin_low

* collector-emitter voltage of each output transistor at its lowest
let vce3 = v(outn) - v(xbuf.e2)
let vce4 = v(outp) - v(xbuf.e2)
meas tran vce_q3_v min vce3 from=5n to=10n
meas tran vce_q4_v min vce4 from=5n to=10n
let vce_in1 = v(xbuf.o1n) - v(xbuf.e1)
let vce_in2 = v(xbuf.o1p) - v(xbuf.e1)
meas tran vce_q1_v min vce_in1 from=5n to=10n
meas tran vce_q2_v min vce_in2 from=5n to=10n
print delay_ps swing_v swing_n_v vhigh supply_ma swing_in_v vce_q3_v vce_q4_v vce_q1_v vce_q2_v

* input capacitance per side, differential drive at the ring's common mode
let vcm = v(vdd25)[0] - 0.15
alter vinp dc = $&vcm
alter vinn dc = $&vcm
ac lin 1 3.2g 3.2g
let cin_ff = imag(i(vacp) / v(inp_pin)) / (2 * pi * 3.2e9) * 1e15
print cin_ff
.endc
.end
