* Supplies and reference
vdd vdd 0 dc {vdd}
vdl vdl 0 dc {vdd}
vref vref_source 0 dc 0.5
rref vref_source vref 1k

* Trim path, code bits through kit buffers
xbias vdd 0 vcm ibfs ibbpp ibbpn iblpp iblpn pb bias
vcode code 0 dc 64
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
xdac vdd 0 vref c0 c1 c2 c3 c4 c5 c6 half dac dref vdr trimdac
xtrim vdd 0 vref pb vdr dac dref trim trim_out trim_out trim_output
cw_trim trim 0 5f
xtrim_gate trim 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

.control
* Tighten the tolerances, because the steps are 1e-4 of the node voltage
option reltol=1e-5 vntol=1e-9

* Measure the trim node at the zero code and with the half step
op
let trim_zero_uv = 1e6 * (v(trim) - v(vdr))
echo "trim_zero_uv = $&trim_zero_uv"
alter vhalf dc = $&vdd
op
let trim_half_uv = 1e6 * (v(trim) - v(vdr)) - op1.trim_zero_uv
echo "trim_half_uv = $&trim_half_uv"
alter vhalf dc = 0

* Measure the mean step over the whole code range
dc vcode 0 127 127
let trim_step_uv = 1e6 * ((v(trim)[1] - v(vdr)[1]) - (v(trim)[0] - v(vdr)[0])) / 127
echo "trim_step_uv = $&trim_step_uv"
.endc
