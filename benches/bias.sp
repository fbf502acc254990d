SNICA bias reference against the supply

* supply with a unit AC part
vdd vdd 0 dc {vdd} ac 1

* reference and the NMOS diodes that its outputs feed
xbias vdd 0 vcm ibfs ibbpp ibbpn iblpp iblpn pb bias
xdfs ibfs ibfs 0 0 sg13_lv_nmos w=20u l=4u ng=1 m=1
xdbpp ibbpp ibbpp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xdbpn ibbpn ibbpn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xdlpp iblpp iblpp 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xdlpn iblpn iblpn 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

.control
* Read the operating point at the corner's supply
op
let supply_ua = -1e6 * i(vdd)
echo "supply_ua = $&supply_ua"
echo "pb_v = $&v(pb)"

* Sweep the supply over its range, steepest step of vdd - pb and of nb
dc vdd 1.08 1.32 0.01
let pb_slope = 1e3 * abs(1 - (v(pb)[1,24] - v(pb)[0,23]) / 0.01)
let pb_dc_mv = vecmax(pb_slope)
echo "pb_dc_mv = $&pb_dc_mv"
set pb_dc = $&pb_dc_mv
let nb_slope = 1e3 * abs((v(xbias.nb)[1,24] - v(xbias.nb)[0,23]) / 0.01)
let nb_dc_mv = vecmax(nb_slope)
echo "nb_dc_mv = $&nb_dc_mv"
set nb_dc = $&nb_dc_mv

* Drive the supply at 10 kHz
ac lin 1 10k 10k
let pb_ac_mv = 1e3 * mag(1 - v(pb))
echo "pb_ac_mv = $&pb_ac_mv"
let nb_ac_mv = 1e3 * mag(v(xbias.nb))
echo "nb_ac_mv = $&nb_ac_mv"

* Keep the worst of the four
let gate_mv = pb_ac_mv
if $pb_dc > gate_mv
  let gate_mv = $pb_dc
end
if $nb_dc > gate_mv
  let gate_mv = $nb_dc
end
if nb_ac_mv > gate_mv
  let gate_mv = nb_ac_mv
end
echo "gate_mv = $&gate_mv"
.endc

.end
