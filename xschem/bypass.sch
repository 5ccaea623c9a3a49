v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bypass.sch    5 GHz CML stage into the output mux
------------------------------------------------------------} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=mode}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbt}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {CML pair on the vcobuf, no shunt} 0 -120 0 0 0.3 0.3 {}
T {The bases hang on the vcobuf output directly, so the off stage loads it with junctions only.} 0 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=2.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcc}
T {400 ohm, 0.4 V swing at 1 mA} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=2e-6 l=2.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 300 -30 0 0 {name=l2 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 0 150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 150 0 0 {name=l3 lab=vss}
T {one unit} 30 190 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 150 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 150 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 150 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 150 0 0 {name=l5 lab=vss}
T {B-C junction cancels the Cbc of Q1} 530 190 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 150 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 150 0 0 {name=l6 lab=vss}
T {B-C junction cancels the Cbc of Q2} 830 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 320 0 0 {name=M1 l=0.3u w=5u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 320 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 170 350 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 170 320 0 0 {name=l9 lab=vss}
T {1 mA tail, ten units} 180 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 450 0 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 450 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 0 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 550 30 0 0 {name=l11 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 350 320 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 350 350 0 0 {name=l12 lab=vss}
T {Tail gate, vbt in bypass mode only} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=vbt}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=mode_b}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
T {pass, no DC current} 30 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 180 600 0 0 {name=l18 lab=mode}
C {lab_pin.sym} 220 630 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l20 lab=vss}
T {holds the tail off} 230 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=mode}
C {lab_pin.sym} 420 630 0 0 {name=l23 lab=mode_b}
C {lab_pin.sym} 420 600 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l25 lab=mode_b}
C {lab_pin.sym} 380 750 0 0 {name=l26 lab=mode}
C {lab_pin.sym} 420 780 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 750 0 0 {name=l28 lab=vss}
T {minimum size for a static level} 430 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 600 630 0 0 {name=l30 lab=vss}
N 280 150 267 150 {lab=inn}
N 780 150 767 150 {lab=inn}
N 820 180 847 180 {lab=inn}
N 267 150 267 163 {lab=inn}
N 767 150 767 163 {lab=inn}
N 847 180 847 163 {lab=inn}
N 267 163 847 163 {lab=inn}
C {lab_pin.sym} 267 163 0 0 {name=l31 lab=inn}
N -20 150 -33 150 {lab=inp}
N 480 150 467 150 {lab=inp}
N 520 180 547 180 {lab=inp}
N -33 150 -33 164 {lab=inp}
N 467 150 467 164 {lab=inp}
N 547 180 547 164 {lab=inp}
N -33 164 547 164 {lab=inp}
C {lab_pin.sym} -33 164 0 0 {name=l32 lab=inp}
N 20 120 33 120 {lab=outn}
N 300 30 300 40 {lab=outn}
N 300 40 287 40 {lab=outn}
N 550 -30 550 -40 {lab=outn}
N 550 -40 563 -40 {lab=outn}
N 820 120 833 120 {lab=outn}
N 33 120 33 45 {lab=outn}
N 287 40 287 45 {lab=outn}
N 563 -40 563 45 {lab=outn}
N 833 120 833 45 {lab=outn}
N 33 45 833 45 {lab=outn}
C {lab_pin.sym} 33 45 0 0 {name=l33 lab=outn}
N 0 30 0 40 {lab=outp}
N 0 40 -13 40 {lab=outp}
N 320 120 333 120 {lab=outp}
N 450 -30 450 -40 {lab=outp}
N 450 -40 463 -40 {lab=outp}
N 520 120 533 120 {lab=outp}
N -13 40 -13 46 {lab=outp}
N 333 120 333 46 {lab=outp}
N 463 -40 463 46 {lab=outp}
N 533 120 533 46 {lab=outp}
N -13 46 533 46 {lab=outp}
C {lab_pin.sym} -13 46 0 0 {name=l34 lab=outp}
N 20 180 47 180 {lab=tail}
N 170 290 183 290 {lab=tail}
N 320 180 347 180 {lab=tail}
N 350 290 350 280 {lab=tail}
N 350 280 363 280 {lab=tail}
N 47 180 47 237 {lab=tail}
N 183 290 183 237 {lab=tail}
N 347 180 347 237 {lab=tail}
N 363 280 363 237 {lab=tail}
N 47 237 363 237 {lab=tail}
C {lab_pin.sym} 47 237 0 0 {name=l35 lab=tail}
