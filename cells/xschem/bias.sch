v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference: cascoded beta multiplier, outputs and vcm divider} -2000 -2100 0 0 0.3 0.3 {}
C {iopin.sym} -2000 -1980 0 0 {name=p1 lab=vdd}
C {iopin.sym} -2000 -1960 0 0 {name=p2 lab=vss}
C {opin.sym} -2000 -1940 0 0 {name=p3 lab=vcm}
C {opin.sym} -2000 -1920 0 0 {name=p4 lab=ibfs}
C {opin.sym} -2000 -1900 0 0 {name=p5 lab=ibbpp}
C {opin.sym} -2000 -1880 0 0 {name=p6 lab=ibbpn}
C {opin.sym} -2000 -1860 0 0 {name=p7 lab=iblpp}
C {opin.sym} -2000 -1840 0 0 {name=p8 lab=iblpn}
C {opin.sym} -2000 -1820 0 0 {name=p9 lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=8u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {weak inversion for PTAT/R} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN2 l=4u w=8u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=n2}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=rk}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=vss}
T {K = 4, twelve units} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=RK w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 0 250 0 0 {name=l9 lab=rk}
C {lab_pin.sym} 0 310 0 0 {name=l10 lab=vss}
T {three in parallel, sets gm, tracks op-amp RC} 20 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MNC2 l=8u w=16u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l11 lab=pb}
C {lab_pin.sym} -20 420 0 0 {name=l12 lab=nc}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 20 420 0 1 {name=l14 lab=vss}
T {cascode of MN2} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MP1 l=4u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 20 590 0 1 {name=l17 lab=p1}
C {lab_pin.sym} 20 560 0 1 {name=l18 lab=vdd}
T {three 1 uA units} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPC1 l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=p1}
C {lab_pin.sym} -20 700 0 0 {name=l20 lab=pc}
C {lab_pin.sym} 20 730 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 20 700 0 1 {name=l22 lab=vdd}
T {cascode of MP1} 40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MP2 l=4u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 20 840 0 1 {name=l26 lab=vdd}
T {diode, three 1 uA units} 40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 360 30 0 1 {name=l29 lab=b1}
C {lab_pin.sym} 360 0 0 1 {name=l30 lab=vdd}
T {feeds the nc diode} 380 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 140 0 0 {name=MPBC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 110 0 1 {name=l31 lab=b1}
C {lab_pin.sym} 320 140 0 0 {name=l32 lab=pc}
C {lab_pin.sym} 360 170 0 1 {name=l33 lab=nc}
C {lab_pin.sym} 360 140 0 1 {name=l34 lab=vdd}
T {cascode of MPB} 380 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 280 0 0 {name=MNB l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 250 0 1 {name=l35 lab=nc}
C {lab_pin.sym} 320 280 0 0 {name=l36 lab=nc}
C {lab_pin.sym} 360 310 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 360 280 0 1 {name=l38 lab=vss}
T {nc diode} 380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 420 0 0 {name=MNS l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 390 0 1 {name=l39 lab=b2}
C {lab_pin.sym} 320 420 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 360 450 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 360 420 0 1 {name=l42 lab=vss}
T {feeds the pc diode} 380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 560 0 0 {name=MNSC l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 530 0 1 {name=l43 lab=pc}
C {lab_pin.sym} 320 560 0 0 {name=l44 lab=nc}
C {lab_pin.sym} 360 590 0 1 {name=l45 lab=b2}
C {lab_pin.sym} 360 560 0 1 {name=l46 lab=vss}
T {cascode of MNS} 380 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 700 0 0 {name=MPD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 670 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 320 700 0 0 {name=l48 lab=pc}
C {lab_pin.sym} 360 730 0 1 {name=l49 lab=pc}
C {lab_pin.sym} 360 700 0 1 {name=l50 lab=vdd}
T {pc diode} 380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MS1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 700 30 0 1 {name=l53 lab=su}
C {lab_pin.sym} 700 0 0 1 {name=l54 lab=vdd}
T {weak pull-up, under 1 uA} 720 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 140 0 0 {name=MS2 l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 110 0 1 {name=l55 lab=su}
C {lab_pin.sym} 660 140 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 700 170 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 700 140 0 1 {name=l58 lab=vss}
T {pulls su low once running} 720 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 280 0 0 {name=MS3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 250 0 1 {name=l59 lab=pb}
C {lab_pin.sym} 660 280 0 0 {name=l60 lab=su}
C {lab_pin.sym} 700 310 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 700 280 0 1 {name=l62 lab=vss}
T {kicks the mirror on. Long, because its leakage at 85 C pulls on pb and follows the supply} 720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MO1 l=4u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l64 lab=pb}
C {lab_pin.sym} 1040 30 0 1 {name=l65 lab=ibfs}
C {lab_pin.sym} 1040 0 0 1 {name=l66 lab=vdd}
T {5 uA, 5 units} 1060 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 140 0 0 {name=MO2 l=4u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 110 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1000 140 0 0 {name=l68 lab=pb}
C {lab_pin.sym} 1040 170 0 1 {name=l69 lab=ibbpp}
C {lab_pin.sym} 1040 140 0 1 {name=l70 lab=vdd}
T {5 uA, 5 units} 1060 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 280 0 0 {name=MO3 l=4u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 250 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1000 280 0 0 {name=l72 lab=pb}
C {lab_pin.sym} 1040 310 0 1 {name=l73 lab=ibbpn}
C {lab_pin.sym} 1040 280 0 1 {name=l74 lab=vdd}
T {5 uA, 5 units} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 420 0 0 {name=MO4 l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 390 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1000 420 0 0 {name=l76 lab=pb}
C {lab_pin.sym} 1040 450 0 1 {name=l77 lab=iblpp}
C {lab_pin.sym} 1040 420 0 1 {name=l78 lab=vdd}
T {2 uA, 2 units} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 560 0 0 {name=MO5 l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 530 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1000 560 0 0 {name=l80 lab=pb}
C {lab_pin.sym} 1040 590 0 1 {name=l81 lab=iblpn}
C {lab_pin.sym} 1040 560 0 1 {name=l82 lab=vdd}
T {2 uA, 2 units} 1060 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=RV0 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1360 30 0 0 {name=l84 lab=v1}
T {20k unit, 13 over 11} 1380 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 140 0 0 {name=RV1 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 110 0 0 {name=l85 lab=v1}
C {lab_pin.sym} 1360 170 0 0 {name=l86 lab=v2}
T {series unit} 1380 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 280 0 0 {name=RV2 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 250 0 0 {name=l87 lab=v2}
C {lab_pin.sym} 1360 310 0 0 {name=l88 lab=v3}
T {series unit} 1380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 420 0 0 {name=RV3 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 390 0 0 {name=l89 lab=v3}
C {lab_pin.sym} 1360 450 0 0 {name=l90 lab=v4}
T {series unit} 1380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 560 0 0 {name=RV4 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 530 0 0 {name=l91 lab=v4}
C {lab_pin.sym} 1360 590 0 0 {name=l92 lab=v5}
T {series unit} 1380 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 700 0 0 {name=RV5 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 670 0 0 {name=l93 lab=v5}
C {lab_pin.sym} 1360 730 0 0 {name=l94 lab=v6}
T {series unit} 1380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 840 0 0 {name=RV6 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 810 0 0 {name=l95 lab=v6}
C {lab_pin.sym} 1360 870 0 0 {name=l96 lab=v7}
T {series unit} 1380 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 980 0 0 {name=RV7 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 950 0 0 {name=l97 lab=v7}
C {lab_pin.sym} 1360 1010 0 0 {name=l98 lab=v8}
T {series unit} 1380 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1120 0 0 {name=RV8 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1090 0 0 {name=l99 lab=v8}
C {lab_pin.sym} 1360 1150 0 0 {name=l100 lab=v9}
T {series unit} 1380 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1260 0 0 {name=RV9 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1230 0 0 {name=l101 lab=v9}
C {lab_pin.sym} 1360 1290 0 0 {name=l102 lab=v10}
T {series unit} 1380 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RV10 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l103 lab=v10}
C {lab_pin.sym} 1700 30 0 0 {name=l104 lab=v11}
T {series unit} 1720 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 140 0 0 {name=RV11 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 110 0 0 {name=l105 lab=v11}
C {lab_pin.sym} 1700 170 0 0 {name=l106 lab=v12}
T {series unit} 1720 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 280 0 0 {name=RV12 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 250 0 0 {name=l107 lab=v12}
C {lab_pin.sym} 1700 310 0 0 {name=l108 lab=vcm}
T {series unit} 1720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 420 0 0 {name=RV13 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 390 0 0 {name=l109 lab=vcm}
C {lab_pin.sym} 1700 450 0 0 {name=l110 lab=v14}
T {series unit} 1720 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 560 0 0 {name=RV14 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 530 0 0 {name=l111 lab=v14}
C {lab_pin.sym} 1700 590 0 0 {name=l112 lab=v15}
T {series unit} 1720 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 700 0 0 {name=RV15 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 670 0 0 {name=l113 lab=v15}
C {lab_pin.sym} 1700 730 0 0 {name=l114 lab=v16}
T {series unit} 1720 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 840 0 0 {name=RV16 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 810 0 0 {name=l115 lab=v16}
C {lab_pin.sym} 1700 870 0 0 {name=l116 lab=v17}
T {series unit} 1720 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 980 0 0 {name=RV17 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 950 0 0 {name=l117 lab=v17}
C {lab_pin.sym} 1700 1010 0 0 {name=l118 lab=v18}
T {series unit} 1720 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1120 0 0 {name=RV18 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1090 0 0 {name=l119 lab=v18}
C {lab_pin.sym} 1700 1150 0 0 {name=l120 lab=v19}
T {series unit} 1720 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1260 0 0 {name=RV19 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1230 0 0 {name=l121 lab=v19}
C {lab_pin.sym} 1700 1290 0 0 {name=l122 lab=v20}
T {series unit} 1720 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2040 0 0 0 {name=RV20 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -30 0 0 {name=l123 lab=v20}
C {lab_pin.sym} 2040 30 0 0 {name=l124 lab=v21}
T {series unit} 2060 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2040 140 0 0 {name=RV21 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 110 0 0 {name=l125 lab=v21}
C {lab_pin.sym} 2040 170 0 0 {name=l126 lab=v22}
T {series unit} 2060 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2040 280 0 0 {name=RV22 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 250 0 0 {name=l127 lab=v22}
C {lab_pin.sym} 2040 310 0 0 {name=l128 lab=v23}
T {series unit} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2040 420 0 0 {name=RV23 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 390 0 0 {name=l129 lab=v23}
C {lab_pin.sym} 2040 450 0 0 {name=l130 lab=vss}
T {series unit} 2060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2040 560 0 0 {name=CV1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 530 0 0 {name=l131 lab=vcm}
C {lab_pin.sym} 2040 590 0 0 {name=l132 lab=vss}
T {1.35 pF, quiets vcm} 2060 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2040 700 0 0 {name=CV2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 670 0 0 {name=l133 lab=vcm}
C {lab_pin.sym} 2040 730 0 0 {name=l134 lab=vss}
T {1.35 pF, quiets vcm} 2060 660 0 0 0.2 0.2 {}
