* outbuf bench: ring-like drive at 3.2 GHz into the 50 fF serializer clock input
* ==============================================================================
* outbuf.sp    Output buffer testbench at tt
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdd25=2.5
.temp 27

.include ../circuits/outbuf.sp

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vsup  vdd25 0 {vdd25}
ibias vdd25 ibias 50u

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
xbuf  inp_pin inn_pin outp outn ibias vdd25 0 outbuf
xcp   outp 0 cap_cmim w=5.77u l=5.77u
xcn   outn 0 cap_cmim w=5.77u l=5.77u

.options method=trap
.control
set num_threads=1

* switching at 3.2 GHz
tran 2p 10n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran tin when vin=0 rise=20
meas tran tout when vout=0 rise=1 td=tin
let delay_ps = (tout - tin) * 1e12
meas tran vhigh max v(outp) from=5n to=10n
meas tran vlow min v(outp) from=5n to=10n
let swing_v = vhigh - vlow
meas tran isup avg i(vsup) from=5n to=10n
let supply_ma = -isup * 1000
meas tran vin_high max v(inp) from=5n to=10n
meas tran vin_low min v(inp) from=5n to=10n
let swing_in_v = vin_high - vin_low
print delay_ps swing_v vhigh supply_ma swing_in_v

* input capacitance per side, differential drive at the ring's common mode
let vcm = v(vdd25)[0] - 0.15
alter vinp dc = $&vcm
alter vinn dc = $&vcm
ac lin 1 3.2g 3.2g
let cin_ff = imag(i(vacp) / v(inp_pin)) / (2 * pi * 3.2e9) * 1e15
print cin_ff
.endc
.end
