* Bandpass, one side

* Multiple-feedback network around the op-amp
* R2 is split into ten units so that its capacitance to substrate is simulated.
.subckt bandpass_rc in out inn vss
xr1 in x vss rppd w=0.5e-6 l=96e-6 m=1 b=0
xca inn x cap_cmim w=55.3e-6 l=55.3e-6 m=1
xcb x out cap_cmim w=45.1e-6 l=45.1e-6 m=1
xr2_1 out r2_1 vss rppd w=0.5e-6 l=169e-6 m=1 b=0
xr2_2 r2_1 r2_2 vss rppd w=0.5e-6 l=169e-6 m=1 b=0
xr2_3 r2_2 r2_3 vss rppd w=0.5e-6 l=169e-6 m=1 b=0
xr2_4 r2_3 r2_4 vss rppd w=0.5e-6 l=169e-6 m=1 b=0
xr2_5 r2_4 r2_5 vss rppd w=0.5e-6 l=169e-6 m=1 b=0
xr2_6 r2_5 r2_6 vss rppd w=0.5e-6 l=169e-6 m=1 b=0
xr2_7 r2_6 r2_7 vss rppd w=0.5e-6 l=169e-6 m=1 b=0
xr2_8 r2_7 r2_8 vss rppd w=0.5e-6 l=169e-6 m=1 b=0
xr2_9 r2_8 r2_9 vss rppd w=0.5e-6 l=169e-6 m=1 b=0
xr2_10 r2_9 inn vss rppd w=0.5e-6 l=169e-6 m=1 b=0
.ends bandpass_rc

* Op-amp and network
.subckt bandpass vdd vss in out vcm ib
xamp vdd vss vcm inn out ib opamp_bp
xnet in out inn vss bandpass_rc
.ends bandpass
