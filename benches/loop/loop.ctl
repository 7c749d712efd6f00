* ==============================================================================
* loop.ctl    Loop run control: release, reference, stop
* ==============================================================================

* ------------------------------------------------------------------------------
* Release and reference start
* ------------------------------------------------------------------------------
* The run stops on the first fb edge after the counter's release, and the
* reference's first rising edge is placed @LAG@ s after it (at its midpoint),
* so the loop starts with fb early by that much.
let release = time[length(time) - 1]
let release_end = release + 60e-12
alter @vrst[pwl] = [ 0 0 $&release 0 $&release_end @VDD@ ]
echo "release_s = $&release"
echo "release_hz = $&f_now"
echo "release_drift = $&drift"
echo "cpu_mark release"
rusage time

stop when v(fb) > @HALF@
resume
delete all
let points = length(time)
let fb_wave = v(fb)
let fb_first = time[points - 2] + (@HALF@ - fb_wave[points - 2]) * (time[points - 1] - time[points - 2]) / (fb_wave[points - 1] - fb_wave[points - 2])
let ref_mid = fb_first + @LAG@
let ref_start = ref_mid - 30e-12
alter @vref[pulse] = [ 0 @VDD@ $&ref_start 60p 60p 4.94n 10n ]
echo "fb_first_s = $&fb_first"
echo "ref_start_s = $&ref_mid"
echo "cpu_mark reference"
rusage time

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
* Each reference edge is compared with the nearest fb edge once half a period
* has passed. The run stops once @CYCLES@ edges in a row are within the
* settling limit, or at the circuit-time limit.
let edge = ref_mid
let inside = 0
while inside < @CYCLES@
  let check = edge + 5.2e-9
  if check > @STOP@
    echo "the loop did not settle within the run"
    break
  end
  stop when time > $&check
  resume
  delete all
  let td_ref = edge - 2e-9
  let td_fb = edge - 5e-9
  let ref_cross = -1
  let fb_cross = -1
  meas tran ref_cross when v(ref)=@HALF@ rise=1 td=$&td_ref
  meas tran fb_cross when v(fb)=@HALF@ rise=1 td=$&td_fb
  if ref_cross < 0 | fb_cross < 0
    echo "no fb edge near the reference edge at $&edge s"
    quit 1
  end
  let phase_err = fb_cross - ref_cross
  echo "edge_error = $&ref_cross $&phase_err"
  if abs(phase_err) < @LIMIT@
    let inside = inside + 1
  else
    let inside = 0
  end
  let edge = edge + 10e-9
end
echo "cpu_mark end"
rusage time

let ref = v(ref)
let fb = v(fb)
let vco = v(xpll.p0) - v(xpll.n0)
let early = v(early)
let late = v(late)
let vctrl = v(xpll.vctrl)
set wr_singlescale
set wr_vecnames
wrdata @TRACE@ ref fb vco early late vctrl

* ------------------------------------------------------------------------------
* Node voltages at four points of one VCO cycle, for the largest-Vce figure
* ------------------------------------------------------------------------------
let snap_time = time[length(time) - 1]
wrnodev snap1.ic
let snap_time = snap_time + 78e-12
delete all
stop when time > $&snap_time
resume
wrnodev snap2.ic
let snap_time = snap_time + 78e-12
delete all
stop when time > $&snap_time
resume
wrnodev snap3.ic
let snap_time = snap_time + 78e-12
delete all
stop when time > $&snap_time
resume
wrnodev snap4.ic
