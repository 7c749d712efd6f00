* Sampler testbench: bit capture on both edges, taps, lock window, supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vdd25=2.5
.temp 27
.include ../circuits/sampler.sp

* ==============================================================================
* Stimulus timing
* ==============================================================================
* The ring runs at 3.36 GHz and advances 100.875 codes every 5 ns, so samples visit
* successive ring states, divider phases and counts. The 0.125-code shortfall
* per edge pair cancels the 13 ps tap step added every cycle, which keeps each
* sample in the middle of its ring state. The falling ref edge is delayed to
* put the falling-edge samples mid-state too. The ring phases lead the
* divider bits by the phase buffers' delay, so that the buffered phases are
* sampled mid-state as well.
.param period = {5n/(16 + 4.875/6)}
.param code   = {period/6}
.param start  = 31p
.param fall   = 55p
.param lead   = 35p
.param high   = {vdd25}
.param low    = {vdd25 - 0.35}
.csparam code = {code}
.csparam start = {start}

* ==============================================================================
* Supplies and bias
* ==============================================================================
Vvdd25 vdd25 0 {vdd25}
Vvdd   vdd   0 {vdd}
* bias block output, with a finite output resistance
Ibias  0 ibias 50u
Rbias  ibias 0 1meg

* ==============================================================================
* Ring-like phases and divider-like bits, 250 Ohm source impedance
* ==============================================================================
Vp0  sp0  0 pulse({low} {high} {start-lead}        40p 40p {period/2-40p} {period})
Vn0  sn0  0 pulse({high} {low} {start-lead}        40p 40p {period/2-40p} {period})
Vp1  sp1  0 pulse({low} {high} {start+code-lead}   40p 40p {period/2-40p} {period})
Vn1  sn1  0 pulse({high} {low} {start+code-lead}   40p 40p {period/2-40p} {period})
Vp2  sp2  0 pulse({low} {high} {start+2*code-lead} 40p 40p {period/2-40p} {period})
Vn2  sn2  0 pulse({high} {low} {start+2*code-lead} 40p 40p {period/2-40p} {period})
Vd1p sd1p 0 pulse({low} {high} {start+code}     40p 40p {period-40p}   {2*period})
Vd1n sd1n 0 pulse({high} {low} {start+code}     40p 40p {period-40p}   {2*period})
Vd2p sd2p 0 pulse({low} {high} {start+2*code}   40p 40p {2*period-40p} {4*period})
Vd2n sd2n 0 pulse({high} {low} {start+2*code}   40p 40p {2*period-40p} {4*period})
* master copies lead d1 by half a ring period and d2 by half a d1 period
Vd1mp sd1mp 0 pulse({low} {high} {start+10*code} 40p 40p {period-40p}   {2*period})
Vd1mn sd1mn 0 pulse({high} {low} {start+10*code} 40p 40p {period-40p}   {2*period})
Vd2mp sd2mp 0 pulse({low} {high} {start+20*code} 40p 40p {2*period-40p} {4*period})
Vd2mn sd2mn 0 pulse({high} {low} {start+20*code} 40p 40p {2*period-40p} {4*period})
Rp0  sp0  p0  250
Rn0  sn0  n0  250
Rp1  sp1  p1  250
Rn1  sn1  n1  250
Rp2  sp2  p2  250
Rn2  sn2  n2  250
Rd1p sd1p d1p 250
Rd1n sd1n d1n 250
Rd2p sd2p d2p 250
Rd2n sd2n d2n 250
Rd1mp sd1mp d1mp 250
Rd1mn sd1mn d1mn 250
Rd2mp sd2mp d2mp 250
Rd2mn sd2mn d2mn 250

* ==============================================================================
* Count bits, 500 Ohm source impedance, changing 2.5 ns from every ref edge
* ==============================================================================
Vq0  sq0  0 pulse(0 {vdd} 7.5n  40p 40p 9.96n  20n)
Vq1  sq1  0 pulse(0 {vdd} 7.5n  40p 40p 19.96n 40n)
Vq2  sq2  0 pulse(0 {vdd} 12.5n 40p 40p 9.96n  20n)
Vqn0 sqn0 0 pulse(0 {vdd} 2.5n  40p 40p 9.96n  20n)
Vqn1 sqn1 0 pulse(0 {vdd} 12.5n 40p 40p 19.96n 40n)
Vqn2 sqn2 0 pulse(0 {vdd} 17.5n 40p 40p 9.96n  20n)
Rq0  sq0  q0  500
Rq1  sq1  q1  500
Rq2  sq2  q2  500
Rqn0 sqn0 qn0 500
Rqn1 sqn1 qn1 500
Rqn2 sqn2 qn2 500
Vhalf half 0 {vdd/2}

* ==============================================================================
* Reference, feedback and controls
* ==============================================================================
* fb rises at the ref edge, 400 ps early, 400 ps late, 80 ps late, 100 ps
* early, then with the sampler idle 400 ps early and 400 ps late.
Vref sref 0 pulse(0 {vdd} 5n 40p 40p {5n-40p+fall} 10n)
Rref sref ref 200
Vfb  sfb  0 pwl(0 0
+ 5.00n 0 5.04n {vdd} 10.00n {vdd} 10.04n 0
+ 14.60n 0 14.64n {vdd} 19.60n {vdd} 19.64n 0
+ 25.40n 0 25.44n {vdd} 30.40n {vdd} 30.44n 0
+ 35.08n 0 35.12n {vdd} 40.08n {vdd} 40.12n 0
+ 44.90n 0 44.94n {vdd} 49.90n {vdd} 49.94n 0
+ 54.60n 0 54.64n {vdd} 59.60n {vdd} 59.64n 0
+ 65.40n 0 65.44n {vdd} 70.40n {vdd} 70.44n 0)
Rfb  sfb fb 500
* tap 0, 1, 2, 3 in the first four cycles, changed between edges
Vtap0 stap0 0 pwl(0 0 12.5n 0 12.54n {vdd} 22.5n {vdd} 22.54n 0 32.5n 0 32.54n {vdd} 42.5n {vdd} 42.54n 0)
Vtap1 stap1 0 pwl(0 0 22.5n 0 22.54n {vdd} 42.5n {vdd} 42.54n 0)
Rtap0 stap0 tap0 1k
Rtap1 stap1 tap1 1k
Ven   sen 0 pwl(0 {vdd} 47n {vdd} 47.04n 0)
Ren   sen sample_en 1k

* ==============================================================================
* Sampler and loads
* ==============================================================================
X1 ref tap1 tap0 p0 n0 p1 n1 p2 n2 d1p d1n d2p d2n d1mp d1mn d2mp d2mn
+ q2 q1 q0 qn2 qn1 qn0 fb sample_en
+ r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ early late ibias vdd25 vdd 0 sampler
* each output drives one flip-flop data input of the logic, 3 fF
XCr0  r0  0 cap_cmim w=1.4u l=1.4u
XCr1  r1  0 cap_cmim w=1.4u l=1.4u
XCr2  r2  0 cap_cmim w=1.4u l=1.4u
XCr3  r3  0 cap_cmim w=1.4u l=1.4u
XCr4  r4  0 cap_cmim w=1.4u l=1.4u
XCr5  r5  0 cap_cmim w=1.4u l=1.4u
XCr6  r6  0 cap_cmim w=1.4u l=1.4u
XCr7  r7  0 cap_cmim w=1.4u l=1.4u
XCr8  r8  0 cap_cmim w=1.4u l=1.4u
XCr9  r9  0 cap_cmim w=1.4u l=1.4u
XCr10 r10 0 cap_cmim w=1.4u l=1.4u
XCr11 r11 0 cap_cmim w=1.4u l=1.4u
XCr12 r12 0 cap_cmim w=1.4u l=1.4u
XCf0  f0  0 cap_cmim w=1.4u l=1.4u
XCf1  f1  0 cap_cmim w=1.4u l=1.4u
XCf2  f2  0 cap_cmim w=1.4u l=1.4u
XCf3  f3  0 cap_cmim w=1.4u l=1.4u
XCf4  f4  0 cap_cmim w=1.4u l=1.4u
XCf5  f5  0 cap_cmim w=1.4u l=1.4u
XCf6  f6  0 cap_cmim w=1.4u l=1.4u
XCf7  f7  0 cap_cmim w=1.4u l=1.4u
XCf8  f8  0 cap_cmim w=1.4u l=1.4u
XCf9  f9  0 cap_cmim w=1.4u l=1.4u
XCf10 f10 0 cap_cmim w=1.4u l=1.4u
XCf11 f11 0 cap_cmim w=1.4u l=1.4u
XCf12 f12 0 cap_cmim w=1.4u l=1.4u
XCe   early 0 cap_cmim w=1.4u l=1.4u
XCl   late  0 cap_cmim w=1.4u l=1.4u

.control
set num_threads=1
option method=trap
tran 1p 71n 0 6.25p

* ------------------------------------------------------------------------------
* Bit capture
* ------------------------------------------------------------------------------
* Each bit is compared with its source at the sampling instant, 25 ps before
* the track clock falls, and read 2.5 ns and 4.5 ns after its edge and 0.5 ns
* after the opposite edge. A ring bit is compared one phase buffer delay
* earlier. A source still in its edge is not judged.
set pos = ( sp0 sp1 sp2 sd1p sd2p sq0 sq1 sq2 sqn0 sqn1 sqn2 sd1mp sd2mp )
set neg = ( sn0 sn1 sn2 sd1n sd2n half half half half half half sd1mn sd2mn )
set rout = ( r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 )
set fout = ( f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 )
let margin = vector(13)
let margin[0] = 0.3
let margin[1] = 0.3
let margin[2] = 0.3
let margin[3] = 0.3
let margin[4] = 0.3
let margin[5] = 0.5
let margin[6] = 0.5
let margin[7] = 0.5
let margin[8] = 0.5
let margin[9] = 0.5
let margin[10] = 0.5
let margin[11] = 0.3
let margin[12] = 0.3
let ring0 = v(p0) - v(n0)
let buffered0 = v(x1.b0p) - v(x1.b0n)
meas tran tin when ring0=0 rise=4
meas tran tout when buffered0=0 rise=1 td=$&tin
let lag = tout - tin
let lag_ps = lag * 1e12
echo "buffer_delay_ps = $&lag_ps"
let checked = 0
let skipped = 0
let wrong = 0
let sample = vector(8)
let offset = vector(8)
let k = 0
while k lt 8
  let edge = 5n + 5n*k
  if k % 2 eq 0
    meas tran ttrk when v(x1.trk_r)=0.6 fall=1 td=$&edge
  else
    meas tran ttrk when v(x1.trk_f)=0.6 fall=1 td=$&edge
  end
  let inst = ttrk - 25p
  let phase = (inst - start - 20p)/code
  let offset[k] = phase - floor(phase)
  let word = 0
  let b = 0
  while b lt 13
    let bi = b + 1
    set ix = "$&bi"
    let at = inst
    if b lt 3
      let at = inst - lag
    end
    meas tran vp find v($pos[$ix]) at=$&at
    meas tran vn find v($neg[$ix]) at=$&at
    let dv = vp - vn
    if abs(dv) lt margin[b]
      let skipped = skipped + 1
      echo "skipped: edge $&k bit $&b source $&dv" 
    else
      let expect = dv gt 0
      let t1 = edge + 2.5n
      let t2 = edge + 4.5n
      let t3 = edge + 5.5n
      if k % 2 eq 0
        meas tran y1 find v($rout[$ix]) at=$&t1
        meas tran y2 find v($rout[$ix]) at=$&t2
        meas tran y3 find v($rout[$ix]) at=$&t3
      else
        meas tran y1 find v($fout[$ix]) at=$&t1
        meas tran y2 find v($fout[$ix]) at=$&t2
        meas tran y3 find v($fout[$ix]) at=$&t3
      end
      let checked = checked + 1
      let bad = ((y1 gt 0.6) ne expect) + ((y2 gt 0.6) ne expect) + ((y3 gt 0.6) ne expect)
      if bad gt 0
        let wrong = wrong + 1
        echo "wrong: edge $&k bit $&b expect $&expect read $&y1 $&y2 $&y3 source $&dv"
      end
      let word = word + expect*(2^b)
    end
    let b = b + 1
  end
  let sample[k] = word
  let k = k + 1
end
let k = 0
while k lt 8
  let w = sample[k]
  let o = offset[k]
  echo "edge $&k: code $&w, instant at $&o of its ring state"
  let k = k + 1
end
echo "bits_checked = $&checked"
echo "bits_skipped = $&skipped"
echo "bits_wrong = $&wrong"

* ------------------------------------------------------------------------------
* Tap delays, ref to the track clock edge
* ------------------------------------------------------------------------------
let tapr = vector(4)
let tapf = vector(4)
let k = 0
while k lt 4
  let edge = 4.9n + 10n*k
  let edgef = 9.9n + 10n*k
  meas tran tref when v(ref)=0.6 rise=1 td=$&edge
  meas tran trk when v(x1.trk_r)=0.6 fall=1 td=$&edge
  meas tran treff when v(ref)=0.6 fall=1 td=$&edgef
  meas tran trkf when v(x1.trk_f)=0.6 fall=1 td=$&edgef
  let tapr[k] = (trk - tref)*1e12
  let tapf[k] = (trkf - treff)*1e12
  let k = k + 1
end
let steprise = (tapr[3] - tapr[0])/3
let stepfall = (tapf[3] - tapf[0])/3
let d0 = tapr[0]
let d1 = tapr[1]
let d2 = tapr[2]
let d3 = tapr[3]
echo "tap_delay0_ps = $&d0"
echo "tap_delay1_ps = $&d1"
echo "tap_delay2_ps = $&d2"
echo "tap_delay3_ps = $&d3"
echo "tap_step_ps = $&steprise"
echo "tap_step_fall_ps = $&stepfall"

* ------------------------------------------------------------------------------
* Lock window
* ------------------------------------------------------------------------------
let offs = vector(7)
let offs[0] = 0
let offs[1] = -400
let offs[2] = 400
let offs[3] = 80
let offs[4] = -100
let offs[5] = -400
let offs[6] = 400
let misses = 0
let k = 0
while k lt 7
  let tread = 9.5n + 10n*k
  meas tran ve find v(early) at=$&tread
  meas tran vl find v(late) at=$&tread
  let want_e = offs[k] lt -150
  let want_l = offs[k] gt 150
  let misses = misses + ((ve gt 0.6) ne want_e) + ((vl gt 0.6) ne want_l)
  let o = offs[k]
  echo "window: fb at $&o ps, early $&ve late $&vl" 
  let k = k + 1
end
echo "window_misses = $&misses"

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------
meas tran i25on  avg i(vvdd25) from=15n to=35n
meas tran i12on  avg i(vvdd)   from=15n to=35n
meas tran i25off avg i(vvdd25) from=55n to=70n
meas tran i12off avg i(vvdd)   from=55n to=70n
let a25on  = -i25on*1e3
let a12on  = -i12on*1e3
let a25off = -i25off*1e6
let a12off = -i12off*1e6
echo "supply25_active_ma = $&a25on"
echo "supply12_active_ma = $&a12on"
echo "supply25_idle_ua = $&a25off"
echo "supply12_idle_ua = $&a12off"
.endc
.end
