* Supplies and reference, no ramp
vdd vdd 0 dc {vdd}
vdl vdl 0 dc {vdd}
vref vref_source 0 dc {v_ref}
rref vref_source vref 1k
cref vref 0 10p

* Detector, dark until t_step
vdet det_source vdr pwl(0 0 {t_step} 0 {t_step + 100n} {v_step})
rdet det_source det 300k
cdet det 0 1p

* Hold the detector and trim nodes at the detector return while the operating point is found,
* as in the psrr bench, where gmin stepping otherwise pulled the inputs apart.
.ic v(det)=0.197 v(xdut.trim)=0.197

* Clocks through the source resistance of a clock driver
vckm ckm_source 0 pulse(0 {vdd} 1u 2n 2n {2.5u - 2n} 5u)
rckm ckm_source ckm 1k
vckd ckd_source 0 pulse(0 {vdd} {1u + t_demod} 2n 2n {2.5u - 2n} 5u)
rckd ckd_source ckd 1k

* Fixed trim code through kit buffers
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

* Half-step and strobe held low
xlo tie_low vdl 0 sg13g2_tielo

* Channel
xdut vdd 0 det vdr vref ckm ckd c0 c1 c2 c3 c4 c5 c6 tie_low tie_low cmp outp outn snica
cload_p outp 0 1p
cload_n outn 0 1p
xcmp_load cmp_buffered cmp vdl 0 sg13g2_buf_1

.csparam t_step={t_step}
.csparam t_stop={t_stop}
.csparam t_read={t_read}
.csparam v_step={v_step}

.option klu method=trap

.control
save v(outp) v(outn) v(det_source) v(vdr)
set wr_singlescale
set wr_vecnames
option numdgt=8

* Read the dark output, then step the detector towards zero output
let dark_start = t_step - t_read
let step_end = t_step + 100n
stop when time = $&t_step
tran 100n $&t_stop 0 250n
let output = v(outp) - v(outn)
meas tran dark avg output from=$&dark_start to=$&t_step
let step = v_step
if dark > 0
  let step = -v_step
end
alter @vdet[pwl] = [ 0 0 $&t_step 0 $&step_end $&step ]
echo "step_v = $&step"
resume
let output = v(outp) - v(outn)
let detector = v(det_source) - v(vdr)
wrdata channel.dat output detector
.endc
