PEWTER static pump mismatch testbench
* ==============================================================================
* static.sp    Up against down current over the control window
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

.include ../../circuits/pump.sp

* ------------------------------------------------------------------------------
* Pump with vctrl from a source
* ------------------------------------------------------------------------------
* The switch gates come through 1 kOhm; the pump's reference is 50 uA, as the
* bias block gives it.
vdd       vdd       0 {vdd}
vup       up_src    0 0
vupb      upb_src   0 {vdd}
vdn       dn_src    0 0
vdnb      dnb_src   0 {vdd}
rup       up_src    up    1k
rupb      upb_src   upb   1k
rdn       dn_src    dn    1k
rdnb      dnb_src   dnb   1k
vicp3     icp3      0 0
vicp2     icp2      0 {vdd}
vicp1     icp1      0 0
vicp0     icp0      0 0
iref      0         iref  50u
vout      vctrl     0 0.6
xpump     up upb dn dnb icp3 icp2 icp1 icp0 iref vctrl vdd 0 pump

.csparam logic={vdd}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Up and down current at icp 4 and 15, vctrl 0.30, 0.60 and 0.90 V
* ------------------------------------------------------------------------------
* mismatch_pct is the largest magnitude; the window's ends, 0.25 and 0.95 V,
* are printed beside it.
set worst = -1
foreach code 4 15
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let b3 = floor($code/8) % 2
  alter vicp0 dc = logic*b0
  alter vicp1 dc = logic*b1
  alter vicp2 dc = logic*b2
  alter vicp3 dc = logic*b3
  foreach level 250 300 600 900 950
    let out = $level/1000
    alter vout dc = out
    alter vup dc = logic
    alter vupb dc = 0
    op
    let up_ua = i(vout)*1e6
    set up_value = "$&up_ua"
    alter vup dc = 0
    alter vupb dc = logic
    alter vdn dc = logic
    alter vdnb dc = 0
    op
    let down_ua = -i(vout)*1e6
    alter vdn dc = 0
    alter vdnb dc = logic
    let mismatch = 200 * ($up_value - down_ua) / ($up_value + down_ua)
    let size = abs(mismatch)
    echo "mismatch_pct_icp{$code}_v{$level} = $&mismatch"
    if $level > 250 & $level < 950
      if size > $worst
        set worst = "$&size"
      end
    end
  end
end
echo "mismatch_pct = $worst"
.endc
.end
