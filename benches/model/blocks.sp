* Supplies, reference and the detector return
vdd vdd 0 dc {vdd}
vdl vdl 0 dc {vdd}
vref vref_source 0 dc 0.5
rref vref_source vref 1k
vphase_on phase_on 0 dc {vdd}
vphase_off phase_off 0 dc 0
xbias vdd 0 vcm ibfs ibbpp ibbpn iblpp iblpn pb bias

* First stage held in one phase, driven differentially around the detector return
vx vx 0 dc 0 ac 1
vdr_a1 vdr_a1 0 dc 0.197
bdet det_a1 0 v = v(vdr_a1) + 0.5 * v(vx)
btrim trim_a1 0 v = v(vdr_a1) - 0.5 * v(vx)
xcore vdd 0 det_a1 trim_a1 phase_on phase_off phase_off phase_on ibfs a1p a1n core
xbp_a1p vdd 0 a1p bp_a1p vcm ibbpp bandpass
xbp_a1n vdd 0 a1n bp_a1n vcm ibbpn bandpass
cw_a1p a1p 0 20f
cw_a1n a1n 0 20f

* Bandpass pair in antiphase, from an ideal input
vbp vbp 0 dc 0 ac 1
vbp_dc bp_dc 0 dc 0.55
bbp_p bp_inp 0 v = v(bp_dc) + 0.5 * v(vbp)
bbp_n bp_inn 0 v = v(bp_dc) - 0.5 * v(vbp)
xbpp vdd 0 bp_inp bpp vcm ibbpp bandpass
xbpn vdd 0 bp_inn bpn vcm ibbpn bandpass
cw_bpp bpp 0 20f
cw_bpn bpn 0 20f

* Low-pass pair around the common mode, loaded by the comparator and 1 pF
vlp vlp 0 dc 0 ac 1
blp_p lp_inp 0 v = v(vcm) + 0.5 * v(vlp)
blp_n lp_inn 0 v = v(vcm) - 0.5 * v(vlp)
xlpp vdd 0 lp_inp outp vcm iblpp lowpass
xlpn vdd 0 lp_inn outn vcm iblpn lowpass
cload_p outp 0 1p
cload_n outn 0 1p
xcmp vdd 0 outp outn 0 cmp comparator

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Sweep the first stage and the low-pass for their compression
dc vx -1m 1m 100u
wrdata a1_dc.txt v(a1p)-v(a1n)
dc vlp -0.4 0.4 0.04
wrdata lp_dc.txt v(outp)-v(outn)

* Sweep the three blocks at once, the first stage loaded by the bandpass
ac dec 100 100 3meg
wrdata blocks_ac.txt v(a1p)-v(a1n) v(bpp)-v(bpn) v(outp)-v(outn)
.endc
