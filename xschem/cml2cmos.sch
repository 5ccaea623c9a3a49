v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos.sch    CML to rail-to-rail CMOS clock converter} -400 -700 0 0 0.5 0.5 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -460 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -420 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=vbt}
C {iopin.sym} -600 -340 0 0 {name=p5 lab=vcc}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=vss}
T {vbt and vcc are not used, the input is AC coupled} -600 -180 0 0 0.3 0.3 {}
T {Each side is a self-biased inverter with a second inverter. Only the} -600 -140 0 0 0.2 0.2 {}
T {second stage of the inn side drives the output. The inp side loads the} -600 -115 0 0 0.2 0.2 {}
T {second div2 the same way, so that its outputs stay balanced.} -600 -90 0 0 0.2 0.2 {}
T {inp side} -20 -560 0 0 0.3 0.3 {}
C {lab_pin.sym} -100 -460 0 0 {name=l1 lab=inp}
N -100 -460 0 -460 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} 0 -430 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {96 fF, passes 95% into the gate load} 30 -460 0 0 0.15 0.15 {}
N 0 -400 0 -360 {lab=biasp}
N 0 -360 80 -360 {lab=biasp}
N 80 -420 80 -300 {lab=biasp}
N 80 -420 100 -420 {lab=biasp}
N 80 -300 100 -300 {lab=biasp}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -420 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -450 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 140 -420 0 1 {name=l3 lab=vdd}
T {2u and 1u, toggle at 1.5 GHz slow and cold} 160 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -270 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 140 -300 0 1 {name=l5 lab=vss}
T {half of the PMOS, trip near mid-rail} 160 -320 0 0 0.15 0.15 {}
N 140 -390 140 -330 {lab=firstp}
N 140 -360 280 -360 {lab=firstp}
C {sg13g2_pr/rhigh.sym} 60 -200 0 0 {name=R1 w=0.5u l=22u model=rhigh spiceprefix=X b=0 m=1 body=vss}
T {60 kohm, holds the input at the trip point} 90 -210 0 0 0.15 0.15 {}
N 60 -230 60 -250 {lab=biasp}
N 60 -250 40 -250 {lab=biasp}
N 40 -250 40 -360 {lab=biasp}
N 60 -170 60 -140 {lab=firstp}
N 60 -140 200 -140 {lab=firstp}
N 200 -140 200 -360 {lab=firstp}
C {sg13g2_pr/cap_cpara.sym} 240 -300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 -270 0 1 {name=l6 lab=vss}
N 240 -360 240 -330 {lab=firstp}
N 280 -420 280 -300 {lab=firstp}
N 280 -420 300 -420 {lab=firstp}
N 280 -300 300 -300 {lab=firstp}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -420 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -450 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 340 -420 0 1 {name=l8 lab=vdd}
T {as the first stage} 360 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 340 -300 0 1 {name=l10 lab=vss}
T {as the first stage} 360 -320 0 0 0.15 0.15 {}
N 340 -390 340 -330 {lab=secondp}
C {sg13g2_pr/cap_cpara.sym} 420 -300 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=vss}
N 340 -360 420 -360 {lab=secondp}
N 420 -360 420 -330 {lab=secondp}
C {lab_wire.sym} 80 -360 0 0 {name=l12 lab=biasp}
C {lab_wire.sym} 280 -360 0 0 {name=l13 lab=firstp}
C {lab_wire.sym} 420 -360 0 0 {name=l14 lab=secondp}
T {inn side and output} -20 -40 0 0 0.3 0.3 {}
C {lab_pin.sym} -100 40 0 0 {name=l15 lab=inn}
N -100 40 0 40 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} 0 70 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {as C1} 30 40 0 0 0.15 0.15 {}
N 0 100 0 140 {lab=biasn}
N 0 140 80 140 {lab=biasn}
N 80 80 80 200 {lab=biasn}
N 80 80 100 80 {lab=biasn}
N 80 200 100 200 {lab=biasn}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 80 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 50 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 140 80 0 1 {name=l17 lab=vdd}
T {as M1} 160 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 140 200 0 1 {name=l19 lab=vss}
T {half of the PMOS, trip near mid-rail} 160 180 0 0 0.15 0.15 {}
N 140 110 140 170 {lab=firstn}
N 140 140 280 140 {lab=firstn}
C {sg13g2_pr/rhigh.sym} 60 300 0 0 {name=R2 w=0.5u l=22u model=rhigh spiceprefix=X b=0 m=1 body=vss}
T {as R1} 90 290 0 0 0.15 0.15 {}
N 60 270 60 250 {lab=biasn}
N 60 250 40 250 {lab=biasn}
N 40 250 40 140 {lab=biasn}
N 60 330 60 360 {lab=firstn}
N 60 360 200 360 {lab=firstn}
N 200 360 200 140 {lab=firstn}
C {sg13g2_pr/cap_cpara.sym} 240 200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l20 lab=vss}
N 240 140 240 170 {lab=firstn}
N 280 80 280 200 {lab=firstn}
N 280 80 300 80 {lab=firstn}
N 280 200 300 200 {lab=firstn}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 80 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 50 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 340 80 0 1 {name=l22 lab=vdd}
T {as the first stage} 360 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l24 lab=vss}
T {as the first stage} 360 180 0 0 0.15 0.15 {}
N 340 110 340 170 {lab=secondn}
C {sg13g2_pr/cap_cpara.sym} 420 200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l25 lab=vss}
N 340 140 420 140 {lab=secondn}
N 420 140 420 170 {lab=secondn}
C {lab_wire.sym} 80 140 0 0 {name=l26 lab=biasn}
C {lab_wire.sym} 280 140 0 0 {name=l27 lab=firstn}
N 420 140 480 140 {lab=secondn}
N 480 80 480 200 {lab=secondn}
N 480 80 500 80 {lab=secondn}
N 480 200 500 200 {lab=secondn}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 80 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 50 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 540 80 0 1 {name=l29 lab=vdd}
T {4u and 2u, drives the first div23 and the tap} 560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l31 lab=vss}
T {half of M9} 560 180 0 0 0.15 0.15 {}
N 540 110 540 170 {lab=out}
N 540 140 660 140 {lab=out}
C {lab_pin.sym} 660 140 0 1 {name=l32 lab=out}
C {lab_wire.sym} 480 140 0 0 {name=l33 lab=secondn}
T {C3 to C6 are estimated wire loads.} -20 420 0 0 0.2 0.2 {}
