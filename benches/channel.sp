SNICA channel, calibration then a 300 uV step

.include $ROOT/cells/spice/bandpass.spice
.include $ROOT/cells/spice/lowpass.spice
.include $ROOT/cells/spice/snica.spice

.param t_ramp=10u t_reset=20u t_enable=30u t_step=620u
* The offset after trim is read over the last period before the step, 35 us after done,
* when the half-step has settled to about 1 uV at the input at the slow corner.
.param t_read=5u t_final=10u
* The demodulator delay is the same at every corner. It centres the phase error between
* the slow corner, where the chain lags by about 60 degrees, and the fast one, which leads.
.param v_step=300u v_ref=0.5 t_demod=250n

* supplies and reference
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vdl vdl 0 pwl(0 0 {t_ramp} {vdd})
vref vref_source 0 pwl(0 0 {t_ramp} {v_ref})
rref vref_source vref 1k
* The reference pin is decoupled on the chip. Without it the Newton iteration lost vref
* at the end of the slow corner's ramp (doc/notes/channel_solver_stops.md).
cref vref 0 10p

* detector, dark until the step
vdet det_source vdr pwl(0 0 {t_step} 0 {t_step + 100n} {v_step})
rdet det_source det 300k
cdet det 0 1p

* clocks through the source resistance of a clock driver
vckm ckm_source 0 pulse(0 {vdd} {t_ramp} 2n 2n {2.5u - 2n} 5u)
rckm ckm_source ckm 1k
vckd ckd_source 0 pulse(0 {vdd} {t_ramp + t_demod} 2n 2n {2.5u - 2n} 5u)
rckd ckd_source ckd 1k

* channel
xdut vdd 0 det vdr vref ckm ckd c0 c1 c2 c3 c4 c5 c6 half strobe cmp outp outn snica
cload_p outp 0 1p
cload_n outn 0 1p

* calibration logic in Icarus
vrst rst_source 0 pwl(0 0 {t_reset} 0 {t_reset + 2n} {vdd})
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 2n} {vdd})
xcmp_load cmp_buffered cmp vdl 0 sg13g2_buf_1
* One threshold for the logic inputs: a band between two thresholds feeds Icarus unknown
* states on every clock edge, and the calibration then never starts.
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/snica_cal.vvp"]
abridge_in [ckm rst_source en_source cmp_buffered] [d_clk d_rst d_en d_cmp] to_logic
acal [d_clk d_rst d_en d_cmp] [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_strobe d_done] cal_logic
abridge_out [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_strobe d_done] [l6 l5 l4 l3 l2 l1 l0 lhalf lstrobe done] from_logic

* logic outputs through kit buffers
xb6 c6 l6 vdl 0 sg13g2_buf_1
xb5 c5 l5 vdl 0 sg13g2_buf_1
xb4 c4 l4 vdl 0 sg13g2_buf_1
xb3 c3 l3 vdl 0 sg13g2_buf_1
xb2 c2 l2 vdl 0 sg13g2_buf_1
xb1 c1 l1 vdl 0 sg13g2_buf_1
xb0 c0 l0 vdl 0 sg13g2_buf_1
xbhalf half lhalf vdl 0 sg13g2_buf_1
xbstrobe strobe lstrobe vdl 0 sg13g2_buf_1

* Hold every node to ground through 1 TOhm. Without it the supply ramp stopped with
* timestep too small at vref (slow, gear) and at det_source (mismatch, trap), where the
* trim path's off switches leave nodes held only by leakage.
* abstol=1e-11 (10 pA) ended four of the stops whose cause ngspice left unrecorded; one slow
* mismatch run still stops (doc/notes/channel_solver_stops.md). Node voltages still
* converge to reltol and vntol.
.option klu method=gear rshunt=1e12 abstol=1e-11
.tran 100n 700u

.control
* Restore the analog trtol of 7. ngspice tightens it to 1 for the whole circuit once
* XSPICE instances are present, which costs 1.8 times the CPU and did not end the
* solver stops at clock edges (doc/notes/channel_solver_stops.md).
set xtrtol=7
save v(outp) v(outn) v(half) v(done) v(strobe) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) i(vdd) i(vref) v(vdd)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata channel.dat v(outp)-v(outn) v(half) v(done) v(strobe) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) i(vdd) i(vref) v(vdd)
.endc

.end
