* ==============================================================================
* power.ctl    Power run control: reference start, cycle averages
* ==============================================================================

* ------------------------------------------------------------------------------
* Reference start
* ------------------------------------------------------------------------------
* The run stops on the first fb edge after the counter's release, and the
* reference's first rising edge is placed @LAG@ s after it (at its midpoint),
* near the loop's lock point, so the loop starts in lock.
echo "cpu_mark start"
rusage time
stop when v(fb) > @HALF@
run
let reached = time[length(time) - 1]
if reached > @FB_LIMIT@
  echo "no fb edge before $&reached s"
  quit 1
end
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
* Reference cycles
* ------------------------------------------------------------------------------
let run_end = ref_mid + @CYCLES@ * 10e-9 + 0.2e-9
stop when time > $&run_end
resume
delete all
let reached = time[length(time) - 1]
if reached < run_end
  echo "the run stopped at $&reached s"
  quit 1
end
echo "cpu_mark end"
rusage time

* Supply currents averaged over each reference cycle, from one reference
* midpoint to the next, with the fb edge error at its start and the VCO
* frequency over the cycle
let supply_vdd25 = v(vdd25)[length(time) - 1]
let supply_vdd = v(vdd)[length(time) - 1]
echo "supplies $&supply_vdd25 $&supply_vdd"
echo "columns cycle from edge_error vco_hz vdd25 vdd @COLUMNS@"
let cycle = 0
while cycle < @CYCLES@
  let from = ref_mid + cycle * 10e-9
  let to = from + 10e-9
  let td_ref = from - 2e-9
  let td_fb = from - 5e-9
  let ref_cross = -1
  let fb_cross = -1
  let t_first = -1
  let t_second = -1
  let t_last = -1
  meas tran ref_cross when v(ref)=@HALF@ rise=1 td=$&td_ref
  meas tran fb_cross when v(fb)=@HALF@ rise=1 td=$&td_fb
  meas tran t_first when v(xpll.p0)=v(xpll.n0) rise=1 td=$&from
  meas tran t_second when v(xpll.p0)=v(xpll.n0) rise=2 td=$&from
  meas tran t_last when v(xpll.p0)=v(xpll.n0) rise=32 td=$&from
  if ref_cross < 0 | fb_cross < 0 | t_first < 0 | t_second < 0 | t_last <= t_second
    echo "no reference, fb or VCO edge in the cycle from $&from s"
    quit 1
  end
  let edge_error = fb_cross - ref_cross
  let vco_hz = 31 / (t_last - t_first)
@METERS@
  let cycle = cycle + 1
end
