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
T {Emitter followers} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=efp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=efn}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {base on the tank, Vbc forward at most 0.3 V} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.3u w=5u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=efp}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=vbt}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=M2 l=0.3u w=5u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 0 {name=l13 lab=efn}
C {lab_pin.sym} 570 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 530 0 0 0 {name=l15 lab=vbt}
C {lab_pin.sym} 570 0 0 0 {name=l16 lab=vss}
T {0.2 mA each, unit devices} 400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l17 lab=efp}
C {lab_pin.sym} 700 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=efn}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=vss}
T {CML stage} 0 200 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=efp}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=cbp}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l23 lab=efn}
C {lab_pin.sym} 100 330 0 0 {name=l24 lab=cbn}
T {coupling 150 fF, 5x the pair input} 0 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 300 0 0 {name=R1 w=0.5e-6 l=19.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 250 270 0 0 {name=l25 lab=cbp}
C {lab_pin.sym} 250 330 0 0 {name=l26 lab=vcm}
C {sg13g2_pr/rppd.sym} 350 300 0 0 {name=R2 w=0.5e-6 l=19.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 350 270 0 0 {name=l27 lab=cbn}
C {lab_pin.sym} 350 330 0 0 {name=l28 lab=vcm}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=R3 w=0.5e-6 l=27.1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 500 270 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 500 330 0 0 {name=l30 lab=vcm}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R4 w=0.5e-6 l=89.1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 270 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 600 330 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=C5 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l33 lab=vcm}
C {lab_pin.sym} 700 330 0 0 {name=l34 lab=vss}
T {pair bias at 0.77 vcc} 250 360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 270 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=cbp}
C {lab_pin.sym} 920 330 0 0 {name=l37 lab=cmle}
C {lab_pin.sym} 920 300 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 270 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1080 300 0 0 {name=l40 lab=cbn}
C {lab_pin.sym} 1120 330 0 0 {name=l41 lab=cmle}
C {lab_pin.sym} 1120 300 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M3 l=0.3u w=5u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l43 lab=cmle}
C {lab_pin.sym} 1320 330 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l45 lab=vbt}
C {lab_pin.sym} 1320 300 0 0 {name=l46 lab=vss}
T {tail 0.5 mA} 1300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R5 w=0.5e-6 l=1.55e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1500 270 0 0 {name=l47 lab=vcc}
C {lab_pin.sym} 1500 330 0 0 {name=l48 lab=outn}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R6 w=0.5e-6 l=1.55e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 270 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 1600 330 0 0 {name=l50 lab=outp}
T {load 800 Ohm, 0.4 V swing per side} 1500 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l51 lab=cbp}
C {lab_pin.sym} 1800 330 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 300 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1900 270 0 0 {name=l53 lab=cbn}
C {lab_pin.sym} 1900 330 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l55 lab=cmle}
C {lab_pin.sym} 2000 330 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 300 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 2100 330 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 300 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 2200 330 0 0 {name=l60 lab=vss}
