v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcobuf.sch    Tank buffer to CML levels} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbt}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {Emitter followers and coupling} -100 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -160 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 20 -160 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -100 -160 0 0 {name=l3 lab=inp}
N -100 -160 -20 -160 {lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M1 l=0.3u w=5u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l4 lab=vbt}
C {lab_pin.sym} 20 -10 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l6 lab=vss}
N 20 -130 20 -100 {lab=efp}
N 20 -100 20 -70 {lab=efp}
C {sg13g2_pr/cap_cpara.sym} 240 -70 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 -40 0 1 {name=l7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 380 -100 3 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 20 -100 240 -100 {lab=efp}
N 240 -100 350 -100 {lab=efp}
C {lab_wire.sym} 20 -100 0 0 {name=l8 lab=efp}
C {sg13g2_pr/rppd.sym} 520 -70 0 0 {name=R1 w=0.5e-6 l=19.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 -40 0 1 {name=l9 lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 760 -70 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 -40 0 1 {name=l10 lab=vss}
T {unit follower on the tank, Vbc forward at most 0.3 V} 40 -180 0 0 0.15 0.15 {}
T {0.2 mA sink, two 0.1 mA tail units} 40 -60 0 0 0.15 0.15 {}
T {5 fF wire estimate} 260 -80 0 0 0.15 0.15 {}
T {150 fF coupling, 5x the pair input} 330 -130 0 0 0.15 0.15 {}
T {10 kohm base feed, 0.1 GHz corner with C3} 540 -80 0 0 0.15 0.15 {}
T {5 fF wire estimate} 780 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -100 100 0 0 {name=l13 lab=inn}
N -100 100 -20 100 {lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M2 l=0.3u w=5u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=vbt}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=vss}
N 20 130 20 160 {lab=efn}
N 20 160 20 190 {lab=efn}
C {sg13g2_pr/cap_cpara.sym} 240 190 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 220 0 1 {name=l17 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 380 160 3 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 20 160 240 160 {lab=efn}
N 240 160 350 160 {lab=efn}
C {lab_wire.sym} 20 160 0 0 {name=l18 lab=efn}
C {sg13g2_pr/rppd.sym} 520 190 0 0 {name=R2 w=0.5e-6 l=19.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 220 0 1 {name=l19 lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 760 190 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 220 0 1 {name=l20 lab=vss}
T {as Q1} 40 80 0 0 0.15 0.15 {}
T {as M1} 40 200 0 0 0.15 0.15 {}
T {as C1} 260 180 0 0 0.15 0.15 {}
T {as C3} 330 130 0 0 0.15 0.15 {}
T {as R1} 540 180 0 0 0.15 0.15 {}
T {as C6} 780 180 0 0 0.15 0.15 {}
T {CML stage} 840 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1000 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -100 0 1 {name=l21 lab=vss}
T {unit HBT, switches the 0.5 mA tail} 1040 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1400 -100 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1380 -100 0 0 {name=l22 lab=vss}
T {as Q3} 1310 -120 0 0 0.15 0.15 {}
N 410 -100 460 -100 {lab=cbp}
N 460 -100 520 -100 {lab=cbp}
N 520 -100 760 -100 {lab=cbp}
N 760 -100 980 -100 {lab=cbp}
N 410 160 460 160 {lab=cbn}
N 460 160 520 160 {lab=cbn}
N 520 160 760 160 {lab=cbn}
N 760 160 1600 160 {lab=cbn}
N 1600 160 1600 -100 {lab=cbn}
N 1600 -100 1420 -100 {lab=cbn}
C {lab_wire.sym} 460 -100 0 0 {name=l23 lab=cbp}
C {lab_wire.sym} 460 160 0 0 {name=l24 lab=cbn}
C {sg13g2_pr/rppd.sym} 1020 -240 0 0 {name=R5 w=0.5e-6 l=1.55e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1020 -270 0 1 {name=l25 lab=vcc}
T {930 ohm with end resistance, 0.46 V swing per side at 0.5 mA} 1040 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1380 -240 0 0 {name=R6 w=0.5e-6 l=1.55e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1380 -270 0 1 {name=l26 lab=vcc}
T {as R5} 1310 -250 0 0 0.15 0.15 {}
N 1020 -210 1020 -190 {lab=outn}
N 1020 -190 1020 -130 {lab=outn}
N 1380 -210 1380 -190 {lab=outp}
N 1380 -190 1380 -130 {lab=outp}
C {sg13g2_pr/cap_cpara.sym} 900 -160 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l27 lab=vss}
T {10 fF output wire estimate} 760 -170 0 0 0.15 0.15 {}
N 1020 -190 900 -190 {lab=outn}
N 900 -190 840 -190 {lab=outn}
C {lab_pin.sym} 840 -190 0 0 {name=l28 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 1480 -160 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=l29 lab=vss}
T {as C10} 1500 -170 0 0 0.15 0.15 {}
N 1380 -190 1480 -190 {lab=outp}
N 1480 -190 1540 -190 {lab=outp}
C {lab_pin.sym} 1540 -190 0 1 {name=l30 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=M3 l=0.3u w=5u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 0 0 0 {name=l31 lab=vbt}
C {lab_pin.sym} 1200 30 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1200 0 0 1 {name=l33 lab=vss}
T {tail 0.5 mA, five 0.1 mA units} 1240 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1080 -40 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 -10 0 1 {name=l34 lab=vss}
T {5 fF wire estimate} 1100 -50 0 0 0.15 0.15 {}
N 1020 -70 1080 -70 {lab=cmle}
N 1080 -70 1200 -70 {lab=cmle}
N 1200 -70 1380 -70 {lab=cmle}
N 1200 -70 1200 -30 {lab=cmle}
C {lab_wire.sym} 1200 -70 0 0 {name=l35 lab=cmle}
T {Pair bias} 900 200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 260 0 0 {name=R3 w=0.5e-6 l=27.1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1000 230 0 1 {name=l36 lab=vcc}
T {13.9 kohm upper leg, vcm at 0.77 vcc} 1020 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 350 0 0 {name=R4 w=0.5e-6 l=89.1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1000 380 0 1 {name=l37 lab=vss}
T {45.4 kohm lower leg, 25 uA from vcc} 1020 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 335 0 0 {name=C5 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 365 0 1 {name=l38 lab=vss}
T {300 fF, vcm pole at 50 MHz} 1280 325 0 0 0.15 0.15 {}
N 1000 290 1000 305 {lab=vcm}
N 1000 305 1000 320 {lab=vcm}
N 920 305 1000 305 {lab=vcm}
N 1000 305 1260 305 {lab=vcm}
C {lab_pin.sym} 920 305 0 0 {name=l39 lab=vcm}
