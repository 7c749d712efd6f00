PEWTER filter block testbench
* ==============================================================================
* filter.sp    Zero resistor per code, C1, C2 and hold settling
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vdd25=2.5

.include ../circuits/filter.sp
.include ../circuits/bias.sp

vdd       vdd       0 {vdd}
vdd25     vdd25     0 {vdd25}

* ------------------------------------------------------------------------------
* vmid from the bias block, its current outputs into diode loads
* ------------------------------------------------------------------------------
xbias     0 i0 i1 i2 i3 i4 i5 vmid vdd25 vdd 0 bias
xload0    i0 i0 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload1    i1 i1 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload2    i2 i2 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload3    i3 i3 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload4    i4 i4 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload5    i5 i5 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Filter driven at vctrl for the impedance, rz codes through 1 kOhm
* ------------------------------------------------------------------------------
vac       vctrl_a   0 dc 0.6 ac 1
vrz2      rz2_src   0 0
vrz1      rz1_src   0 0
vrz0      rz0_src   0 0
rrz2      rz2_src   rz2 1k
rrz1      rz1_src   rz1 1k
rrz0      rz0_src   rz0 1k
xac       vctrl_a vmid 0 rz2 rz1 rz0 vdd 0 filter

* A copy of the 2 kOhm base segment, so the switch share of the rz 0 path can be
* read from the difference.
vbase     base      0 0.6
xbase     base      base_end 0 rppd w=2u l=15.2u b=0
vbase_end base_end  0 0.5

* ------------------------------------------------------------------------------
* Filter released from 0.9 V, hold asserted at 200 ns, rz 3
* ------------------------------------------------------------------------------
vhold     hold_src  0 pwl(0 0 200n 0 200.05n {vdd})
rhold     hold_src  hold 1k
xhold     vctrl_h vmid hold rz_on rz_on 0 vdd 0 filter
vrz_on    rz_on     0 {vdd}
xw_vctrl  vctrl_h   0 cparasitic c=17f $ wire to pump and vtoi, as in the top level
.ic v(vctrl_h)=0.9 v(xhold.c1top)=0.9

.options method=trap
.csparam logic={vdd}

.control
set num_threads=1

* base segment alone
op
let base_ohm = 0.1/i(vbase_end)
set base_value = "$&base_ohm"

* impedance per code: R from the real part of 1/(Y - jwC2) at 1 MHz
foreach level 300 600 900
  let out = $level/1000
  alter vac dc = out
  foreach code 0 1 2 3 4 5 6 7
    let b0 = $code % 2
    let b1 = floor($code/2) % 2
    let b2 = floor($code/4) % 2
    alter vrz0 dc = logic*b0
    alter vrz1 dc = logic*b1
    alter vrz2 dc = logic*b2
    ac lin 1 1k 1k
    let ctot = imag(-i(vac))/(2*pi*1k)
    set ctot_value = "$&ctot"
    ac lin 1 1g 1g
    let c2 = imag(-i(vac))/(2*pi*1g)
    set c2_value = "$&c2"
    ac lin 1 1meg 1meg
    let r_kohm = real(1/(-i(vac) - j(2*pi*1meg*$c2_value)))/1000
    echo "r_kohm_rz{$code}_v{$level} = $&r_kohm"
    if $code = 0
      let switch_ohm = r_kohm*1000 - $base_value
      echo "switch_ohm_rz0_v{$level} = $&switch_ohm"
    end
  end
end
let c2_pf = $c2_value*1e12
let c1_pf = ($ctot_value - $c2_value)*1e12
let base_kohm = $base_value/1000
print c1_pf c2_pf base_kohm

* hold: c1top and vctrl from 0.9 V to within 1 mV of vmid
tran 5n 2.2u 0 5n
let c1_error = abs(v(xhold.c1top) - v(vmid))
let vctrl_error = abs(v(vctrl_h) - v(vmid))
meas tran c1_in when c1_error=1m fall=last
meas tran vctrl_in when vctrl_error=1m fall=last
meas tran vmid_end find v(vmid) at=2.2u
let hold_settle_ns = (max(c1_in, vctrl_in) - 200n)*1e9
let vmid_error_mv = (vmid_end - 0.5*v(vdd)[0])*1000
print hold_settle_ns vmid_error_mv
.endc
.end
