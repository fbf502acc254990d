* SNICA channel

.subckt snica vdd vss det vdr vref ckm ckd c0 c1 c2 c3 c4 c5 c6 half strobe cmp outp outn

* bias and clocks
xbias vdd vss vcm ibfs ibbpp ibbpn iblpp iblpn pb bias
xclock_mod vdd vss ckm m1 m1b m2 m2b clkgen
xclock_dem vdd vss ckd d1 d1b d2 d2b clkgen

* trim path
xdac vdd vss vref c0 c1 c2 c3 c4 c5 c6 half dac dref vdr trimdac
xtrim vdd vss vref pb vdr dac dref trim trim_out trim_out trim_output

* modulator and first stage
xcore vdd vss det trim m1 m1b m2 m2b ibfs a1p a1n core

* selective amplifier
xbandpass_p vdd vss a1p bpp vcm ibbpp bandpass
xbandpass_n vdd vss a1n bpn vcm ibbpn bandpass

* demodulator and low-pass
* The outputs cross because the bandpass inverts at its centre frequency.
xdemod vdd vss bpp bpn d1 d1b d2 d2b dmn dmp demodulator
xlowpass_p vdd vss dmp outp vcm iblpp lowpass
xlowpass_n vdd vss dmn outn vcm iblpn lowpass

* output sign
xcomparator vdd vss outp outn strobe cmp comparator

* estimated wire loads between blocks
cw_trim trim vss 5f
cw_a1p a1p vss 20f
cw_a1n a1n vss 20f
cw_bpp bpp vss 20f
cw_bpn bpn vss 20f
cw_dmp dmp vss 10f
cw_dmn dmn vss 10f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_vcm vcm vss 40f

.ends snica
