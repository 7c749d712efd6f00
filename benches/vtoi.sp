* vtoi bench: vctrl to the ring's stage tail current, every band
* ==============================================================================
* vtoi.sp    V-to-I testbench: transfer, linearity and tuning bandwidth
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vdd25=2.5

.include ../circuits/bias.sp
.include ../circuits/vtoi.sp
.include ../circuits/ring.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd25  vdd25 0 {vdd25}
vdd    vdd   0 {vdd}
vpd    pd_source 0 0
rpd    pd_source pd 1k
xbias  pd ib_ring ib_div2 ib_div2s ib_sampler ib_outbuf ib_pump vmid vdd25 vdd 0 bias
xqdiv2    ib_div2    ib_div2    0 0 npn13G2 Nx=1
xqdiv2s   ib_div2s   ib_div2s   0 0 npn13G2 Nx=1
xqsampler ib_sampler ib_sampler 0 0 npn13G2 Nx=1
xqoutbuf  ib_outbuf  ib_outbuf  0 0 npn13G2 Nx=1
xmpump    ib_pump    ib_pump    0 0 sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Control voltage and band code
* ------------------------------------------------------------------------------
* The transfer is taken from the vctrl node itself, so the 1 kOhm source
* resistance drops out.
vctrl  vctrl_source 0 0.6 ac 1
rctrl  vctrl_source vctrl 1k
* The band code is a voltage decoded into the seven band pins, as in the VCO
* bench, so that one deck steps through every band.
.func bit(c, k) {floor(c / 2^k) - 2 * floor(c / 2^(k + 1))}
vcode  code 0 0
bband6 band6_source 0 v = {vdd} * bit(v(code), 6)
bband5 band5_source 0 v = {vdd} * bit(v(code), 5)
bband4 band4_source 0 v = {vdd} * bit(v(code), 4)
bband3 band3_source 0 v = {vdd} * bit(v(code), 3)
bband2 band2_source 0 v = {vdd} * bit(v(code), 2)
bband1 band1_source 0 v = {vdd} * bit(v(code), 1)
bband0 band0_source 0 v = {vdd} * bit(v(code), 0)
rband6 band6_source band6 1k
rband5 band5_source band5 1k
rband4 band4_source band4 1k
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k

* ------------------------------------------------------------------------------
* vtoi into the ring; zero-volt sources carry ifine and iband
* ------------------------------------------------------------------------------
xvtoi  vctrl vmid iband_pin ifine_pin vdd25 0 vtoi
vfine  ifine_pin ifine 0
vband  iband_pin iband 0
xring  p0 n0 p1 n1 p2 n2 band6 band5 band4 band3 band2 band1 band0 ifine iband ib_ring vdd25 0 ring

* wires between the blocks, as in the top level
xw_vctrl vctrl 0 cparasitic c=17f
xw_vmid  vmid  0 cparasitic c=20f
xw_ifine ifine 0 cparasitic c=4f
xw_iband iband 0 cparasitic c=4f
xw_p0    p0    0 cparasitic c=8f
xw_n0    n0    0 cparasitic c=8f
xw_p1    p1    0 cparasitic c=8f
xw_n1    n1    0 cparasitic c=8f
xw_p2    p2    0 cparasitic c=8f
xw_n2    n2    0 cparasitic c=8f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Transfer at band 16: x = ifine / iband over 0.2 to 1.0 V
* ------------------------------------------------------------------------------
* The ring is not started in DC or ac: the tail current does not depend on it.
alter vcode dc = 16
dc vctrl 0.2 1.0 0.01
let x = i(vfine) / i(vband)
meas dc x_0p3 find x when v(vctrl)=0.3
meas dc x_0p9 find x when v(vctrl)=0.9
let line = x_0p3 + (x_0p9 - x_0p3) * (v(vctrl) - 0.3) / 0.6
let error = abs(x - line) / x_0p9
meas dc nonlinearity max error from=0.3 to=0.9
let nonlinearity_pct = nonlinearity * 100
print x_0p3 x_0p9 nonlinearity_pct
destroy all

* ------------------------------------------------------------------------------
* Tuning bandwidth: vctrl to the stage tail current, every band at vmid
* ------------------------------------------------------------------------------
* The tail current is read across stage 0's emitter resistor. A measure that
* finds no -3 dB point leaves bw undefined, and the next line stops the run.
op
let vmid_v = v(vmid)
alter vctrl dc = $&vmid_v
destroy all
set lowest = 1e6
set lowest_band = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127
  alter vcode dc = $code
  ac dec 20 1e6 1e10
  let response = mag(v(xring.xstage0.et) / v(vctrl))
  let corner = response[0] / sqrt(2)
  meas ac bw when response=corner fall=1
  let band_mhz = bw / 1e6
  unlet bw
  if $code = 0
    set band0 = $&band_mhz
  end
  if $code = 127
    set band127 = $&band_mhz
  end
  if band_mhz < $lowest
    set lowest = $&band_mhz
    set lowest_band = $code
  end
  destroy
end
let bandwidth_b0_mhz = $band0
let bandwidth_b127_mhz = $band127
let bandwidth_mhz = $lowest
let bandwidth_band = $lowest_band
print bandwidth_b0_mhz bandwidth_b127_mhz bandwidth_mhz bandwidth_band
.endc
.end
