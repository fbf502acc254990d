SNICA input noise at the chopper frequency, estimate from .noise

.include $ROOT/cells/spice/bandpass.spice

.param v_ref=0.5

* supplies, reference and static chopper phase
vdd vdd 0 dc {vdd}
vdl vdl 0 dc {vdd}
vref vref_source 0 dc {v_ref}
rref vref_source vref 1k
vphase_on phase_on 0 dc {vdd}
vphase_off phase_off 0 dc 0
xlo code_low vdl 0 sg13g2_tielo
xhi code_high vdl 0 sg13g2_tiehi

* input: detector noiseless, cooled trim output from the DAC
xbias1 vdd 0 vcm1 ibfs1 ibbpp1 ibbpn1 iblpp1 iblpn1 pb1 bias
xdac1 vdd 0 vref code_low code_low code_low code_low code_low code_low code_high code_low dac1 dref1 vdr1 trimdac
xtrim1 vdd 0 vref pb1 vdr1 dac1 dref1 trim1 trim_out1 trim_out1 trim_output
vdet1 det_source1 vdr1 dc 0 ac 1
rdet1 det_source1 det1 300k noisy=0
cdet1 det1 0 1p
xcore1 vdd 0 det1 trim1 phase_on phase_off phase_off phase_on ibfs1 a1p1 a1n1 core
xbp1 vdd 0 a1p1 bpp1 vcm1 ibbpp1 bandpass
xbn1 vdd 0 a1n1 bpn1 vcm1 ibbpn1 bandpass

* amplifier: both sources noiseless
xbias2 vdd 0 vcm2 ibfs2 ibbpp2 ibbpn2 iblpp2 iblpn2 pb2 bias
xdac2 vdd 0 vref code_low code_low code_low code_low code_low code_low code_high code_low dac2 dref2 vdr2 trimdac
vdet2 det_source2 vdr2 dc 0 ac 1
rdet2 det_source2 det2 300k noisy=0
cdet2 det2 0 1p
rtrim2 vdr2 trim2 300k noisy=0
ctrim2 trim2 0 1p
xcore2 vdd 0 det2 trim2 phase_on phase_off phase_off phase_on ibfs2 a1p2 a1n2 core
xbp2 vdd 0 a1p2 bpp2 vcm2 ibbpp2 bandpass
xbn2 vdd 0 a1n2 bpn2 vcm2 ibbpn2 bandpass

* total: detector resistance included
xbias3 vdd 0 vcm3 ibfs3 ibbpp3 ibbpn3 iblpp3 iblpn3 pb3 bias
xdac3 vdd 0 vref code_low code_low code_low code_low code_low code_low code_high code_low dac3 dref3 vdr3 trimdac
xtrim3 vdd 0 vref pb3 vdr3 dac3 dref3 trim3 trim_out3 trim_out3 trim_output
vdet3 det_source3 vdr3 dc 0 ac 1
rdet3 det_source3 det3 300k
cdet3 det3 0 1p
xcore3 vdd 0 det3 trim3 phase_on phase_off phase_off phase_on ibfs3 a1p3 a1n3 core
xbp3 vdd 0 a1p3 bpp3 vcm3 ibbpp3 bandpass
xbn3 vdd 0 a1n3 bpn3 vcm3 ibbpn3 bandpass

.control
noise v(bpp1,bpn1) vdet1 lin 1 200k 200k
let input_nv = 1e9 * inoise_spectrum
echo "input_nv = $&input_nv"

noise v(bpp2,bpn2) vdet2 lin 1 200k 200k
let amplifier_nv = 1e9 * inoise_spectrum
echo "amplifier_nv = $&amplifier_nv"

noise v(bpp3,bpn3) vdet3 lin 1 200k 200k
let total_nv = 1e9 * inoise_spectrum
echo "total_nv = $&total_nv"

* Measure the trim node's baseband noise, flicker included
noise v(trim1,vdr1) vdet1 dec 1 1k 1k
let trim_nv_1k = 1e9 * onoise_spectrum
echo "trim_nv_1k = $&trim_nv_1k"

* Write the trim node's spectrum for the datasheet
* A swept noise run leaves its integrated plot current, so step back to the spectrum.
noise v(trim1,vdr1) vdet1 dec 10 10 20k
setplot previous
set wr_singlescale
set wr_vecnames
wrdata trim_noise.dat onoise_spectrum
.endc

.end
