v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Modulator and first stage, the drawn core} -200 -240 0 0 0.4 0.4 {}
T {inputs next to the pair's gates, short input nets} -80 130 0 0 0.2 0.2 {}
T {common-mode loop closed here, opened by the loops bench} 300 150 0 0 0.2 0.2 {}
N -200 -160 300 -160 {lab=vdd}
N 0 -160 0 -100 {lab=vdd}
N 300 -160 300 -100 {lab=vdd}
N -200 180 300 180 {lab=vss}
N 0 100 0 180 {lab=vss}
N 300 100 300 180 {lab=vss}
N -200 -40 -80 -40 {lab=det}
N -200 -20 -80 -20 {lab=trim}
N -200 0 -80 0 {lab=p1}
N -200 20 -80 20 {lab=p1b}
N -200 40 -80 40 {lab=p2}
N -200 60 -80 60 {lab=p2b}
N 80 -40 220 -40 {lab=inp}
N 80 -20 220 -20 {lab=inn}
N 380 -40 540 -40 {lab=outp}
N 380 -20 540 -20 {lab=outn}
N 380 40 420 40 {lab=cm}
N 420 40 420 60 {lab=cm}
N 380 60 420 60 {lab=cm}
N 160 40 220 40 {lab=ib}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 180 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=det}
C {ipin.sym} -200 -20 0 0 {name=p4 lab=trim}
C {ipin.sym} -200 0 0 0 {name=p5 lab=p1}
C {ipin.sym} -200 20 0 0 {name=p6 lab=p1b}
C {ipin.sym} -200 40 0 0 {name=p7 lab=p2}
C {ipin.sym} -200 60 0 0 {name=p8 lab=p2b}
C {ipin.sym} -200 100 0 0 {name=p9 lab=ib}
C {opin.sym} 540 -40 0 0 {name=p10 lab=outp}
C {opin.sym} 540 -20 0 0 {name=p11 lab=outn}
C {lab_pin.sym} -200 100 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 160 40 0 0 {name=l2 lab=ib}
C {modulator.sym} 0 0 0 0 {name=xmod}
C {first_stage.sym} 300 0 0 0 {name=xa1}
C {lab_wire.sym} 150 -40 0 0 {name=l3 lab=inp}
C {lab_wire.sym} 150 -20 0 0 {name=l4 lab=inn}
C {lab_wire.sym} 420 50 0 0 {name=l5 lab=cm}
