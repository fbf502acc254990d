v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cooled trim output: Rf = 16 x 300 k from an inverting amplifier of gain -15 about vdr} -900 -820 0 0 0.4 0.4 {}
C {iopin.sym} -900 -740 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -710 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -680 0 0 {name=p3 lab=vref}
C {ipin.sym} -900 -650 0 0 {name=p4 lab=pb}
C {ipin.sym} -900 -620 0 0 {name=p5 lab=vdr}
C {ipin.sym} -900 -590 0 0 {name=p6 lab=dac}
C {ipin.sym} -900 -560 0 0 {name=p7 lab=dref}
C {opin.sym} 1500 -740 0 1 {name=p8 lab=trim}
C {opin.sym} 1500 -710 0 1 {name=p9 lab=out}
C {iopin.sym} 1500 -680 0 0 {name=p10 lab=fb}
T {out and fb are joined outside, which leaves a loop probe point} 1250 -650 0 0 0.25 0.25 {}
T {tail bias, filtered, referred to vdd} -900 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -700 -380 0 0 {name=RPB w=0.5e-6 l=300e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -410 0 0 {name=l1 lab=pb}
C {lab_pin.sym} -700 -350 0 0 {name=l2 lab=pbf}
T {1 M, with CPB keeps bias noise off the tails} -675 -425 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -600 -380 0 0 {name=CPB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -410 0 0 {name=l3 lab=pbf}
C {lab_pin.sym} -600 -350 0 0 {name=l4 lab=vdd}
T {1.35 pF to vdd} -575 -425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -220 0 0 {name=MCB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -250 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -720 -220 0 0 {name=l6 lab=pbf}
C {lab_pin.sym} -680 -190 0 1 {name=l7 lab=pcn}
C {lab_pin.sym} -680 -220 0 1 {name=l8 lab=vdd}
T {1 uA unit} -650 -265 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -80 0 0 {name=MCD l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -110 0 1 {name=l9 lab=pcn}
C {lab_pin.sym} -720 -80 0 0 {name=l10 lab=pcn}
C {lab_pin.sym} -680 -50 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -680 -80 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -80 0 0 {name=MCS l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -110 0 1 {name=l13 lab=pcs}
C {lab_pin.sym} -580 -80 0 0 {name=l14 lab=pcn}
C {lab_pin.sym} -540 -50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -540 -80 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -220 0 0 {name=MCP l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -250 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -580 -220 0 0 {name=l18 lab=pcs}
C {lab_pin.sym} -540 -190 0 1 {name=l19 lab=pcs}
C {lab_pin.sym} -540 -220 0 1 {name=l20 lab=vdd}
T {0.8 V drop: cascode gate follows vdd} -510 -265 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -420 -220 0 0 {name=CPC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -420 -250 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -420 -190 0 0 {name=l22 lab=pcs}
T {holds pcs to vdd at 1 MHz} -395 -265 0 0 0.25 0.25 {}
T {20 uA tail, cascoded} -150 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=MT1 l=4u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 -640 0 0 {name=l24 lab=pbf}
C {lab_pin.sym} 20 -610 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 20 -640 0 1 {name=l26 lab=vdd}
T {twenty 1 uA units} 50 -685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=MC1 l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l27 lab=x1}
C {lab_pin.sym} -20 -540 0 0 {name=l28 lab=pcs}
C {lab_pin.sym} 20 -510 0 1 {name=l29 lab=s1}
C {lab_pin.sym} 20 -540 0 1 {name=l30 lab=vdd}
T {cascode} 50 -585 0 0 0.25 0.25 {}
N 20 -610 20 -570 {lab=x1}
N 20 -510 20 -470 {lab=s1}
N -80 -470 120 -470 {lab=s1}
N -80 -470 -80 -450 {lab=s1}
N 120 -470 120 -450 {lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -420 0 0 {name=M2 l=2.25u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -450 0 1 {name=l31 lab=s1}
C {lab_pin.sym} -120 -420 0 0 {name=l32 lab=vdr}
C {lab_pin.sym} -80 -390 0 1 {name=l33 lab=d2}
C {lab_pin.sym} -80 -420 0 1 {name=l34 lab=s1}
T {own well at s1; 340 um2 for 0.12 mV sigma} -50 -465 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -420 0 1 {name=M1 l=2.25u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -450 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 160 -420 0 1 {name=l36 lab=trim}
C {lab_pin.sym} 120 -390 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 120 -420 0 0 {name=l38 lab=s1}
T {only gate on the trim node} -160 -465 0 0 0.25 0.25 {}
N -80 -390 -80 -330 {lab=d2}
N -80 -270 -80 -200 {lab=dio}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=MK2 l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -300 0 0 {name=l74 lab=vss}
C {lab_pin.sym} -80 -300 0 1 {name=l75 lab=s1}
T {cascode in the pair's well} -50 -315 0 0 0.25 0.25 {}
N 120 -390 120 -330 {lab=d1}
N 120 -270 120 -200 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 1 {name=MK1 l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -300 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 120 -300 0 0 {name=l77 lab=s1}
T {gate at vss: keeps the gain of 15 off Cgd of M1} 190 -315 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -170 0 0 {name=MN1 l=20u w=80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -200 0 1 {name=l39 lab=dio}
C {lab_pin.sym} -120 -170 0 0 {name=l40 lab=dio}
C {lab_pin.sym} -80 -140 0 1 {name=l41 lab=vss}
C {lab_pin.sym} -80 -170 0 1 {name=l42 lab=vss}
T {1600 um2: mirror adds 0.07 mV sigma} -50 -215 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -170 0 1 {name=MN2 l=20u w=80.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -200 0 0 {name=l43 lab=out}
C {lab_pin.sym} 160 -170 0 1 {name=l44 lab=dio}
C {lab_pin.sym} 120 -140 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 120 -170 0 0 {name=l46 lab=vss}
T {0.6 % wider, cancels the Vds offset} -160 -215 0 0 0.25 0.25 {}
N -80 -140 -80 -100 {lab=vss}
N 120 -140 120 -100 {lab=vss}
N -80 -100 120 -100 {lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l47 lab=vss}
T {trim pair, 1/10 of the main pair} 300 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=MT2 l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 380 -640 0 0 {name=l49 lab=pbf}
C {lab_pin.sym} 420 -610 0 1 {name=l50 lab=x2}
C {lab_pin.sym} 420 -640 0 1 {name=l51 lab=vdd}
T {2 uA} 450 -685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -540 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l52 lab=x2}
C {lab_pin.sym} 380 -540 0 0 {name=l53 lab=pcs}
C {lab_pin.sym} 420 -510 0 1 {name=l54 lab=s2}
C {lab_pin.sym} 420 -540 0 1 {name=l55 lab=vdd}
N 420 -610 420 -570 {lab=x2}
N 420 -510 420 -470 {lab=s2}
N 320 -470 520 -470 {lab=s2}
N 320 -470 320 -450 {lab=s2}
N 520 -470 520 -450 {lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=M3 l=3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=l56 lab=s2}
C {lab_pin.sym} 280 -420 0 0 {name=l57 lab=dac}
C {lab_pin.sym} 320 -390 0 1 {name=l58 lab=dio}
C {lab_pin.sym} 320 -420 0 1 {name=l59 lab=s2}
T {DAC current into the gain node; 60 um2, gate leakage stays small} 350 -465 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -420 0 1 {name=M4 l=3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -450 0 0 {name=l60 lab=s2}
C {lab_pin.sym} 560 -420 0 1 {name=l61 lab=dref}
C {lab_pin.sym} 520 -390 0 0 {name=l62 lab=out}
C {lab_pin.sym} 520 -420 0 0 {name=l63 lab=s2}
T {load return at vdr level, not vdr itself} 700 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=RA w=0.5e-6 l=98.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -630 0 0 {name=l64 lab=vref}
C {lab_pin.sym} 800 -570 0 0 {name=l65 lab=vlr}
T {50 k} 825 -645 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 -480 0 0 {name=RB w=0.5e-6 l=65.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -510 0 0 {name=l66 lab=vlr}
C {lab_pin.sym} 800 -450 0 0 {name=l67 lab=vss}
T {33 k, same ratio as the DAC string} 825 -525 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 950 -300 0 0 {name=RL w=1e-6 l=62.55e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -330 0 0 {name=l68 lab=out}
C {lab_pin.sym} 950 -270 0 0 {name=l69 lab=vlr}
T {gain-setting load, gm x RL = 15} 975 -345 0 0 0.25 0.25 {}
T {Rf = 4.8 M rhigh in ten units (0.17 pF)} 1100 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 {name=RF[9:0] w=0.5e-6 l=148e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 0 0 {name=l70 lab=fb,f[9:1]}
C {lab_pin.sym} 1200 -370 0 0 {name=l71 lab=f[9:1],trim}
T {480 k each} 1225 -445 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1350 -250 0 0 {name=CT model=cap_cmim w=23.6e-6 l=23.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -280 0 0 {name=l72 lab=trim}
C {lab_pin.sym} 1350 -220 0 0 {name=l73 lab=vss}
T {0.84 pF, the gate makes up 1 pF} 1375 -295 0 0 0.25 0.25 {}
