* Supplies, the detector return and the bias
vdd vdd 0 dc {vdd}
vdr vdr 0 dc 0.197
xbias vdd 0 vcm ibfs ibbpp ibbpn iblpp iblpn pb bias

* Detector at +v_step, then -v_step, and a passive trim source at the return
vdet det_source vdr pwl(0 {v_step} {t_flip} {v_step} {t_flip + 100n} {-v_step})
rdet det_source det 300k
cdet det 0 1p
rtrim vdr trim 300k
ctrim trim 0 1p
cw_trim trim 0 5f
.ic v(det)={0.197 + v_step} v(trim)=0.197

* Modulator clock through the source resistance of a clock driver
vckm ckm_source 0 pulse(0 {vdd} 1u 2n 2n {2.5u - 2n} 5u)
rckm ckm_source ckm 1k
xclock vdd 0 ckm m1 m1b m2 m2b clkgen

* Modulator and first stage, loaded by the bandpass pair
xcore vdd 0 det trim m1 m1b m2 m2b ibfs a1p a1n core
xbpp vdd 0 a1p bpp vcm ibbpp bandpass
xbpn vdd 0 a1n bpn vcm ibbpn bandpass
cw_a1p a1p 0 20f
cw_a1n a1n 0 20f
cw_bpp bpp 0 20f
cw_bpn bpn 0 20f

.option klu method=gear

.control
save v(a1p) v(a1n) v(m1) v(m2) v(ckm)
tran 20n $&t_stop 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata chopper.dat v(a1p)-v(a1n) v(m1) v(m2) v(ckm)
.endc
