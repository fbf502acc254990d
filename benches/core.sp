SNICA core, first-stage gain with the modulator held in one phase

.include $ROOT/cells/spice/bandpass.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/opamp_bp.spice

.param v_return=0.2

* supplies and static chopper phase
vdd vdd 0 dc {vdd}
vphase_on phase_on 0 dc {vdd}
vphase_off phase_off 0 dc 0

* detector and trim returns behind 300 kOhm and 1 pF
vreturn return 0 dc {v_return}
vdet det_source return dc 0 ac 1
rdet det_source det 300k
cdet det 0 1p
rtrim return trim 300k
ctrim trim 0 1p

* core loaded by the bandpass pair
xbias vdd 0 vcm ibfs ibbpp ibbpn iblpp iblpn pb bias
xdut vdd 0 det trim phase_on phase_off phase_off phase_on ibfs a1p a1n core
cw_a1p a1p 0 20f
cw_a1n a1n 0 20f
xbandpass_p vdd 0 a1p bpp vcm ibbpp bandpass
xbandpass_n vdd 0 a1n bpn vcm ibbpn bandpass

.control
ac lin 1 200k 200k
let gain = vm(a1p, a1n)
let a1_gain_db = db(gain)
echo "a1_gain_db = $&a1_gain_db"
.endc

.end
