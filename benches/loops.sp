SNICA loops bench

.include $ROOT/cells/spice/bandpass.spice
.include $ROOT/cells/spice/lowpass.spice

* Supply and reference
vsupply vdd 0 {vdd}
xbias vdd 0 vcm ibfs ibbpp ibbpn iblpp iblpn pb bias

* First stage with a probe in its common-mode loop
vdet det_source 0 dc 0.2
rdet det_source fs_inp 300k
cdet fs_inp 0 1p
vtrim trim_source 0 dc 0.2
rtrim trim_source fs_inn 300k
ctrim fs_inn 0 1p
xfs vdd 0 fs_inp fs_inn fs_outp fs_outn ibfs cmfb_amp cmfb_net first_stage
vprobe_cmfb cmfb_net cmfb_amp dc 0 ac 0
iprobe_cmfb 0 cmfb_net dc 0 ac 0

* Cooled trim output with a probe between its amplifier and Rf
xbias_trim vdd 0 vcm_trim ibfs_trim ibbpp_trim ibbpn_trim iblpp_trim iblpn_trim pb_trim bias
xdac vdd 0 vref_trim tie_low tie_low tie_low tie_low tie_low tie_low tie_high tie_low dac dref vdr_trim trimdac
xtrim vdd 0 vref_trim pb_trim vdr_trim dac dref trim_node trim_amp trim_net trim_output
vprobe_trim trim_net trim_amp dc 0 ac 0
iprobe_trim 0 trim_net dc 0 ac 0
vref_trim vref_source 0 dc 0.5
rref vref_source vref_trim 1k
xtie_low tie_low vdd 0 sg13g2_tielo
xtie_high tie_high vdd 0 sg13g2_tiehi
xtrim_load vdd 0 det_trim trim_node vdd 0 0 vdd ibfs_trim a1p_trim a1n_trim core
vdet_trim det_trim_source vdr_trim dc 0
rdet_trim det_trim_source det_trim 300k
cdet_trim det_trim 0 1p

* Bandpass inputs as the first stage's load
xfs_r1p fs_outp fs_xp 0 rppd w=0.5e-6 l=96e-6 m=1 b=0
xfs_cap fs_xp vcm cap_cmim w=55.3e-6 l=55.3e-6 m=1
xfs_cbp fs_xp vcm cap_cmim w=45.1e-6 l=45.1e-6 m=1
xfs_r1n fs_outn fs_xn 0 rppd w=0.5e-6 l=96e-6 m=1 b=0
xfs_can fs_xn vcm cap_cmim w=55.3e-6 l=55.3e-6 m=1
xfs_cbn fs_xn vcm cap_cmim w=45.1e-6 l=45.1e-6 m=1

* Follower outputs of the first stage, 3 kOhm each
vsig sig 0 dc 0.55 ac 0
xrsig sig bp_in 0 rppd w=0.5e-6 l=5.5e-6 m=1 b=0
vsigb sigb 0 dc 0.55 ac 0 180
xrsigb sigb bpb_in 0 rppd w=0.5e-6 l=5.5e-6 m=1 b=0

* Bandpass pair with loop probes
* Both sides are driven in antiphase because vcm is a high-impedance divider that
* a one-sided signal would move, unlike the differential signal of the channel.
xbp_op vdd 0 vcm bp_inn bp_amp ibbpp opamp_bp
vprobe_bp bp_net bp_amp dc 0 ac 0
iprobe_bp 0 bp_net dc 0 ac 0
xbp_rc bp_in bp_net bp_inn 0 bandpass_rc
xbpb_op vdd 0 vcm bpb_inn bpb_amp ibbpn opamp_bp
vprobe_bpb bpb_out bpb_amp dc 0 ac 0 180
iprobe_bpb 0 bpb_out dc 0 ac 0 180
xbpb_rc bpb_in bpb_out bpb_inn 0 bandpass_rc

* Demodulator held in phase 1
xdem vdd 0 bp_net bpb_out vdd 0 0 vdd lpf_in lpb_in demodulator

* Low-pass pair with loop probes
xlpf_op vdd 0 lpf_inp lpf_inn lpf_amp iblpp opamp_lp
vprobe_lpf lpf_net lpf_amp dc 0 ac 0
iprobe_lpf 0 lpf_net dc 0 ac 0
xlpf_rc lpf_in lpf_net lpf_inp lpf_inn vcm 0 lowpass_rc
xlpb_op vdd 0 lpb_inp lpb_inn lpb_amp iblpn opamp_lp
vprobe_lpb lpb_out lpb_amp dc 0 ac 0 180
iprobe_lpb 0 lpb_out dc 0 ac 0 180
xlpb_rc lpb_in lpb_out lpb_inp lpb_inn vcm 0 lowpass_rc

* Output load, 1 pF and the comparator in reset
xcload lpf_net 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcloadb lpb_out 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcmp vdd 0 lpf_net lpb_out 0 cmp_out comparator

.control
set wr_singlescale
set wr_vecnames

* Measure the bandpass loop, differential mode
alter @vprobe_bp[acmag] = 1
alter @vprobe_bpb[acmag] = 1
ac dec 40 1k 1g
wrdata bp_v.txt v(bp_amp) v(bp_net) i(vprobe_bp)
alter @vprobe_bp[acmag] = 0
alter @vprobe_bpb[acmag] = 0
alter @iprobe_bp[acmag] = 1
alter @iprobe_bpb[acmag] = 1
ac dec 40 1k 1g
wrdata bp_i.txt v(bp_amp) v(bp_net) i(vprobe_bp)
alter @iprobe_bp[acmag] = 0
alter @iprobe_bpb[acmag] = 0

* Measure the low-pass loop, differential mode
alter @vprobe_lpf[acmag] = 1
alter @vprobe_lpb[acmag] = 1
ac dec 40 100 1g
wrdata lpf_v.txt v(lpf_amp) v(lpf_net) i(vprobe_lpf)
alter @vprobe_lpf[acmag] = 0
alter @vprobe_lpb[acmag] = 0
alter @iprobe_lpf[acmag] = 1
alter @iprobe_lpb[acmag] = 1
ac dec 40 100 1g
wrdata lpf_i.txt v(lpf_amp) v(lpf_net) i(vprobe_lpf)
alter @iprobe_lpf[acmag] = 0
alter @iprobe_lpb[acmag] = 0

* Measure the first stage's common-mode loop
alter @vprobe_cmfb[acmag] = 1
ac dec 40 100 1g
wrdata cmfb_v.txt v(cmfb_amp) v(cmfb_net) i(vprobe_cmfb)
alter @vprobe_cmfb[acmag] = 0
alter @iprobe_cmfb[acmag] = 1
ac dec 40 100 1g
wrdata cmfb_i.txt v(cmfb_amp) v(cmfb_net) i(vprobe_cmfb)
alter @iprobe_cmfb[acmag] = 0

* Measure the cooled trim output's loop
alter @vprobe_trim[acmag] = 1
ac dec 40 1k 1g
wrdata trim_v.txt v(trim_amp) v(trim_net) i(vprobe_trim)
alter @vprobe_trim[acmag] = 0
alter @iprobe_trim[acmag] = 1
ac dec 40 1k 1g
wrdata trim_i.txt v(trim_amp) v(trim_net) i(vprobe_trim)
alter @iprobe_trim[acmag] = 0

* Measure the bandpass response, differential
alter @vsig[acmag] = 1
alter @vsigb[acmag] = 1
ac dec 200 10k 10meg
wrdata bp_ac.txt v(bp_net) v(sig)
alter @vsig[acmag] = 0
alter @vsigb[acmag] = 0
.endc

.end
