* ==============================================================================
* release.ctl    Loop run control: power-up until release
* ==============================================================================

* ------------------------------------------------------------------------------
* Power-up
* ------------------------------------------------------------------------------
* The ring's frequency over each 2 ns window is compared with the window
* before. The counter is released at the end of the first window that moved
* by under 0.1 %.
echo "cpu_mark start"
rusage time
let window = 2e-9
let windows = 1
let f_before = 0
let f_now = 0
let drift = 1
while drift >= 1e-3
  if windows > @WINDOWS@
    echo "the ring still drifted $&drift a window at the end of power-up"
    quit 1
  end
  let w_end = windows * window
  let w_begin = w_end - window
  stop when time > $&w_end
  if windows = 1
    run
  else
    resume
  end
  delete all
  let t_first = -1
  let t_second = -1
  let t_last = -1
  meas tran t_first when v(xpll.p0)=v(xpll.n0) rise=1 td=$&w_begin
  meas tran t_second when v(xpll.p0)=v(xpll.n0) rise=2 td=$&w_begin
  meas tran t_last when v(xpll.p0)=v(xpll.n0) rise=last
  if t_first < 0 | t_second < 0 | t_last <= t_second
    echo "the ring does not oscillate between $&w_begin and $&w_end s"
    quit 1
  end
  let cycles = floor((t_last - t_first) / (t_second - t_first) + 0.5)
  let f_now = cycles / (t_last - t_first)
  if windows > 1
    let drift = abs(f_now / f_before - 1)
  end
  echo "window_ghz = $&w_end $&f_now $&drift"
  let f_before = f_now
  let windows = windows + 1
end
