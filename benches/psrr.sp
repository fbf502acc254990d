SNICA supply rejection, 10 mV supply sine

.include $ROOT/cells/spice/bandpass.spice
.include $ROOT/cells/spice/lowpass.spice
.include $ROOT/cells/spice/snica.spice

* The demodulator delay is the channel bench's, the same at every corner.
.param fripple=10k v_ripple=10m v_step=300u v_ref=0.5 t_demod=250n

* Trim runs: dark until t_step, then the step, each read over the last t_read.
* The ripple run reads its lines over the last t_window, whole 10 kHz cycles. Its
* first 90 us let the start-up of the channel settle, because the start-up tail
* otherwise reads as a 10 kHz line (doc/notes/psrr_startup_tail.md).
.param t_step=40u t_trim=110u t_read=5u t_stop=190u t_window=100u
.param lsb=20u v_linear=0.45
.param code=64 ripple_on=1 step_on=0
.param t_cap={min(250n, 1/(20*fripple))}

* rippled supply, clean logic supply and reference
vdd vdd 0 dc {vdd} sin({vdd} {v_ripple*ripple_on} {fripple})
vdl vdl 0 dc {vdd}
vref vref_source 0 dc {v_ref}
rref vref_source vref 1k

* Decouple vref as the channel bench does. Without it, slow sample 1 at 190 kHz stopped
* with "timestep too small" at node vref on a demodulator clock edge of its ripple run.
cref vref 0 10p

* detector, dark unless a trim run steps it
vdet det_source vdr pwl(0 0 {t_step} 0 {t_step + 100n} {v_step*step_on})
rdet det_source det 300k
cdet det 0 1p

* Hold the detector and trim nodes at the detector return, 0.197 V at every corner, while
* the operating point is found. Without it gmin stepping pulled the two inputs of the first
* stage tens of millivolts apart, and some runs fell back to a transient operating point.
.ic v(det)=0.197 v(xdut.trim)=0.197

* clocks through the source resistance of a clock driver
vckm ckm_source 0 pulse(0 {vdd} 1u 2n 2n {2.5u - 2n} 5u)
rckm ckm_source ckm 1k
vckd ckd_source 0 pulse(0 {vdd} {1u + t_demod} 2n 2n {2.5u - 2n} 5u)
rckd ckd_source ckd 1k

* trim code from the control block through kit buffers
vb6 l6 0 dc {vdd*(floor(code/64) - 2*floor(code/128))}
vb5 l5 0 dc {vdd*(floor(code/32) - 2*floor(code/64))}
vb4 l4 0 dc {vdd*(floor(code/16) - 2*floor(code/32))}
vb3 l3 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 l2 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 l1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 l0 0 dc {vdd*(code - 2*floor(code/2))}
xb6 c6 l6 vdl 0 sg13g2_buf_1
xb5 c5 l5 vdl 0 sg13g2_buf_1
xb4 c4 l4 vdl 0 sg13g2_buf_1
xb3 c3 l3 vdl 0 sg13g2_buf_1
xb2 c2 l2 vdl 0 sg13g2_buf_1
xb1 c1 l1 vdl 0 sg13g2_buf_1
xb0 c0 l0 vdl 0 sg13g2_buf_1

* half-step and strobe held low
xlo tie_low vdl 0 sg13g2_tielo

* channel
xdut vdd 0 det vdr vref ckm ckd c0 c1 c2 c3 c4 c5 c6 tie_low tie_low cmp outp outn snica
cload_p outp 0 1p
cload_n outn 0 1p
xcmp_load cmp_buffered cmp vdl 0 sg13g2_buf_1

.csparam t_step={t_step}
.csparam t_trim={t_trim}
.csparam t_read={t_read}
.csparam t_stop={t_stop}
.csparam v_step={v_step}
.csparam lsb={lsb}
.csparam v_linear={v_linear}
.csparam t_cap={t_cap}

.option klu method=trap

.control
save v(outp) v(outn) v(det_source) v(vdr)
set wr_singlescale
set wr_vecnames
option numdgt=8
let dark_start = t_step - t_read
let lit_start = t_trim - t_read

* Find the trim code without ripple. The run stops at the step to read the dark
* output, and the step is given the sign that drives the output towards zero.
let code = 64
let found = 0
let tries = 0
let step_end = t_step + 100n
while tries < 3
  let tries = tries + 1
  alterparam code = $&code
  alterparam ripple_on = 0
  alterparam step_on = 1
  reset
  stop when time = $&t_step
  tran 100n $&t_trim 0 250n
  let output = v(outp) - v(outn)
  meas tran dark avg output from=$&dark_start to=$&t_step
  delete all
  if abs(dark) >= v_linear
    let code = code + 24 * dark / abs(dark)
    if code > 127
      let code = 127
    end
    if code < 0
      let code = 0
    end
    continue
  end
  let step = v_step
  if dark > 0
    let step = -v_step
  end
  alter @vdet[pwl] = [ 0 0 $&t_step 0 $&step_end $&step ]
  resume
  let output = v(outp) - v(outn)
  meas tran lit avg output from=$&lit_start to=$&t_trim
  if abs(lit) < v_linear
    let gain = (lit - dark) / step
    let code = floor(code + dark / (gain * lsb) + 0.5)
    let found = 1
    let detector = v(det_source) - v(vdr)
    wrdata psrr_trim.dat output detector
    break
  end
  let code = code + 24 * dark / abs(dark)
end

* Apply the ripple at the code found
if found > 0
  if code > 127
    let code = 127
  end
  if code < 0
    let code = 0
  end
  echo "code = $&code"
  alterparam code = $&code
  alterparam ripple_on = 1
  alterparam step_on = 0
  reset
* Cap the step at 20 points of a ripple period, and at 250 ns. With 100 ns steps and
* no cap, sample 70001 at the slow corner with 1.1 MHz ripple stopped with
* "timestep too small" at a demodulator edge, and a 50 ns cap let it finish.
  tran 100n $&t_stop 0 $&t_cap
  wrdata psrr.dat v(outp)-v(outn)
else
  echo "psrr: no trim code with the output in its linear range after $&tries runs"
end
.endc

.end
