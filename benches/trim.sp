SNICA trim path: DAC steps and the cooled trim output

.param v_ref=0.5 code=64

* supplies and reference, the trim output on its own supply for its current
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vdt vdt 0 {vdd}
vref vref_source 0 dc {v_ref}
rref vref_source vref 1k
vphase_on phase_on 0 dc {vdd}
vphase_off phase_off 0 dc 0

* code bits of the swept code through kit buffers, as the logic drives them
vcode code 0 dc {code}
bbit0 l0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bbit1 l1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbit2 l2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbit3 l3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bbit4 l4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bbit5 l5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bbit6 l6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
vhalf lhalf 0 dc 0
xb0 c0 l0 vdl 0 sg13g2_buf_1
xb1 c1 l1 vdl 0 sg13g2_buf_1
xb2 c2 l2 vdl 0 sg13g2_buf_1
xb3 c3 l3 vdl 0 sg13g2_buf_1
xb4 c4 l4 vdl 0 sg13g2_buf_1
xb5 c5 l5 vdl 0 sg13g2_buf_1
xb6 c6 l6 vdl 0 sg13g2_buf_1
xbhalf half lhalf vdl 0 sg13g2_buf_1

* trim path as in the channel
xbias vdd 0 vcm ibfs ibbpp ibbpn iblpp iblpn pb bias
xdac vdd 0 vref c0 c1 c2 c3 c4 c5 c6 half dac dref vdr trimdac
xtrim vdt 0 vref pb vdr dac dref trim trim_out trim_out trim_output
cw_trim trim 0 5f
iprobe 0 trim dc 0 ac 0

* detector and the modulator as the load, chopper held
* The first stage's gates are 0.3 pF each, which keeps its slow-corner operating point
* out of the 128-point code sweep.
vdet det_source vdr dc 0
rdet det_source det 300k
cdet det 0 1p
xmod vdd 0 det trim phase_on phase_off phase_off phase_on a1_inp a1_inn modulator
xa1_cinp a1_inp 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xa1_cinn a1_inn 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

.control
* Tighten the tolerances, because the steps are 1e-4 of the node voltage
option reltol=1e-5 vntol=1e-9

* Measure the offset and the supply current at the zero code
op
let offset_uv = 1e6 * (v(trim) - v(vdr))
let trim_ua = -1e6 * i(vdt)
echo "offset_uv = $&offset_uv"
echo "trim_ua = $&trim_ua"

* Measure the half step
alter vhalf dc = $&vdd
op
let half_uv = 1e6 * (v(trim) - v(vdr)) - op1.offset_uv
echo "half_uv = $&half_uv"
alter vhalf dc = 0

* Measure the output resistance and the node capacitance
alter @iprobe[acmag] = 1
ac lin 1 1k 1k
let rout_kohm = 1e-3 * mag(v(trim))
echo "rout_kohm = $&rout_kohm"
ac lin 1 20k 20k
let cap_pf = 1e12 * imag(1 / v(trim)) / (2 * pi * 20e3)
echo "cap_pf = $&cap_pf"
alter @iprobe[acmag] = 0

* Sweep all 128 codes
dc vcode 0 127 1
let trim_uv = 1e6 * (v(trim) - v(vdr))
let steps = trim_uv[1,127] - trim_uv[0,126]
let step_uv = (trim_uv[127] - trim_uv[0]) / 127
let step_min_lsb = vecmin(steps) / step_uv
let step_max_lsb = vecmax(steps) / step_uv
echo "step_uv = $&step_uv"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
.endc

.end
