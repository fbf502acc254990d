* Low-pass, one side

* Sallen-Key network with gain 2
* Rg returns to vcm so that the output stays centred there.
.subckt lowpass_rc in out inp inn vcm vss
xra1 in ra1 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xra2 ra1 ra2 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xra3 ra2 ra3 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xra4 ra3 ra4 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xra5 ra4 ra5 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xra6 ra5 ra6 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xra7 ra6 ra7 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xra8 ra7 ra8 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xra9 ra8 ra9 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xra10 ra9 a vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xrb1 a rb1 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xrb2 rb1 rb2 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xrb3 rb2 rb3 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xrb4 rb3 rb4 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xrb5 rb4 rb5 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xrb6 rb5 rb6 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xrb7 rb6 rb7 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xrb8 rb7 rb8 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xrb9 rb8 rb9 vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xrb10 rb9 inp vss rppd w=0.5e-6 l=268e-6 m=1 b=0
xc1 a out cap_cmim w=57.7e-6 l=57.7e-6 m=1
xc2 inp vcm cap_cmim w=66e-6 l=66e-6 m=1
xrf out inn vss rppd w=0.5e-6 l=346e-6 m=1 b=0
xrg inn vcm vss rppd w=0.5e-6 l=346e-6 m=1 b=0
.ends lowpass_rc

* Op-amp and network
.subckt lowpass vdd vss in out vcm ib
xamp vdd vss inp inn out ib opamp_lp
xnet in out inp inn vcm vss lowpass_rc
.ends lowpass
