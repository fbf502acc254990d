v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp, low-pass} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -100 0 0 {name=p5 lab=out}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, 1 uA} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=o1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d2}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, same as M3} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=d2}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M6 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage, 4 uA} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=o1}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RZ w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kOhm, cancels the RHP zero} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=o1}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=z}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair at 1 uA} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=o1}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M1} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l19 lab=d2}
C {lab_pin.sym} 380 200 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CC w=26e-6 l=26e-6 model=cap_cmim spiceprefix=X m=1}
T {1 pF Miller, GBW about 4 MHz} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 1 {name=l23 lab=z}
C {lab_pin.sym} 1200 230 0 1 {name=l24 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 uA diode, long L for the mirrors} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=ib}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MT w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 2 uA, one diode unit} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 420 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M7 w=2u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink 4 uA, two diode units} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l33 lab=out}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 820 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l36 lab=vss}
