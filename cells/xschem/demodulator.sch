v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Demodulator, four transmission gates} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=ina}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=inb}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=p1}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=p1b}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=p2}
C {ipin.sym} -200 -40 0 0 {name=p8 lab=p2b}
C {opin.sym} -200 -20 0 0 {name=p9 lab=outp}
C {opin.sym} -200 0 0 0 {name=p10 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ina to outp in p1, L=0.3u for lower Vt} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ina}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 w=4u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Ron under 10 kOhm at 0.55 V, slow} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=ina}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=p1b}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inb to outn in p1, L=0.3u for lower Vt} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP2 w=4u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Ron under 10 kOhm at 0.55 V, slow} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 230 0 1 {name=l13 lab=inb}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=p1b}
C {lab_pin.sym} 420 170 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ina to outn in p2, L=0.3u for lower Vt} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=ina}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP3 w=4u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Ron under 10 kOhm at 0.55 V, slow} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 230 0 1 {name=l21 lab=ina}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=p2b}
C {lab_pin.sym} 820 170 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inb to outp in p2, L=0.3u for lower Vt} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=inb}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP4 w=4u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Ron under 10 kOhm at 0.55 V, slow} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=inb}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=p2b}
C {lab_pin.sym} 1220 170 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdd}
