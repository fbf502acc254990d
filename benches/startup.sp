SNICA start-up of bias and first stage after a supply ramp

.param tramp=10u

* supplies, bias apart so its current can be read
vddb vddb 0 pwl(0 0 {tramp} {vdd})
vddc vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* bias and the NMOS diodes of the other blocks
xbias vddb vss vcm ibfs ibbpp ibbpn iblpp iblpn pb bias
xdbpp ibbpp ibbpp vss vss sg13_lv_nmos w=20u l=4u ng=1 m=1
xdbpn ibbpn ibbpn vss vss sg13_lv_nmos w=20u l=4u ng=1 m=1
xdlpp iblpp iblpp vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
xdlpn iblpn iblpn vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1

* clock generator with ck held high, phase 1 on
vck cks 0 pwl(0 0 {tramp} {vdd})
rck cks ck 1k
xclk vdd vss ck p1 p1b p2 p2b clkgen

* detector and trim tap behind 300 kOhm and 1 pF
vdet detsrc 0 0.2
rdet detsrc det 300k
cdet det vss 1p
vtrim trimsrc 0 0.2
rtrim trimsrc trim 300k
ctrim trim vss 1p

xcore vdd vss det trim p1 p1b p2 p2b ibfs outp outn core

* bandpass input on each output
xr1p outp xp vss rppd w=0.5e-6 l=102e-6 m=1 b=0
xc1p xp vcm cap_cmim w=54.8e-6 l=54.8e-6 m=1
xc2p xp vcm cap_cmim w=44.7e-6 l=44.7e-6 m=1
xr1n outn xn vss rppd w=0.5e-6 l=102e-6 m=1 b=0
xc1n xn vcm cap_cmim w=54.8e-6 l=54.8e-6 m=1
xc2n xn vcm cap_cmim w=44.7e-6 l=44.7e-6 m=1

.control
set wr_singlescale
set wr_vecnames
save i(vddb) v(outp) v(outn) v(xcore.xa1_mid) v(xcore.xa1_vref)
tran 50n 310u
wrdata startup_ramp10u.txt i(vddb) v(outp) v(outn) v(xcore.xa1_mid) v(xcore.xa1_vref)
reset
alterparam tramp=1m
reset
save i(vddb) v(outp) v(outn) v(xcore.xa1_mid) v(xcore.xa1_vref)
tran 200n 1.3m
wrdata startup_ramp1m.txt i(vddb) v(outp) v(outn) v(xcore.xa1_mid) v(xcore.xa1_vref)
echo ramps done
.endc
.end
