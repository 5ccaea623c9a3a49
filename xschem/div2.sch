v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2.sch    CML toggle divider, clock-switched NMOS tails} -400 -700 0 0 0.5 0.5 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=clkp}
C {ipin.sym} -600 -460 0 0 {name=p2 lab=clkn}
C {opin.sym} -600 -420 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -380 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -340 0 0 {name=p5 lab=vbt}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vcc}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=vss}
T {Clock level shift} -440 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -360 -370 0 0 {name=R1 w=0.5u l=5.9u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} -160 -370 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -360 -280 0 0 {name=R2 w=0.5u l=14.7u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -360 -250 0 1 {name=l1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -160 -280 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -160 -250 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -440 -400 0 0 {name=l3 lab=clkp}
N -440 -400 -360 -400 {lab=clkp}
N -360 -400 -160 -400 {lab=clkp}
N -360 -340 -360 -325 {lab=gatep}
N -360 -325 -360 -310 {lab=gatep}
N -160 -340 -160 -325 {lab=gatep}
N -160 -325 -160 -310 {lab=gatep}
N -360 -325 -160 -325 {lab=gatep}
N -160 -325 -60 -325 {lab=gatep}
C {lab_pin.sym} -60 -325 0 1 {name=l4 lab=gatep}
T {19.4 kohm upper arm} -340 -380 0 0 0.15 0.15 {}
T {47.9 kohm, gate at 0.71 of the clock CM} -340 -290 0 0 0.15 0.15 {}
T {150 fF, passes the clock edges} -140 -380 0 0 0.15 0.15 {}
T {3 fF wire estimate} -140 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -360 -110 0 0 {name=R3 w=0.5u l=5.9u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} -160 -110 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -360 -20 0 0 {name=R4 w=0.5u l=14.7u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -360 10 0 1 {name=l5 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -160 -20 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -160 10 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -440 -140 0 0 {name=l7 lab=clkn}
N -440 -140 -360 -140 {lab=clkn}
N -360 -140 -160 -140 {lab=clkn}
N -360 -80 -360 -65 {lab=gaten}
N -360 -65 -360 -50 {lab=gaten}
N -160 -80 -160 -65 {lab=gaten}
N -160 -65 -160 -50 {lab=gaten}
N -360 -65 -160 -65 {lab=gaten}
N -160 -65 -60 -65 {lab=gaten}
C {lab_pin.sym} -60 -65 0 1 {name=l8 lab=gaten}
T {as R1} -340 -120 0 0 0.15 0.15 {}
T {as R2} -340 -30 0 0 0.15 0.15 {}
T {as C1} -140 -120 0 0 0.15 0.15 {}
T {as C3} -140 -30 0 0 0.15 0.15 {}
T {Master latch} 60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R5 w=1u l=3.5u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 -330 0 1 {name=l9 lab=vcc}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R6 w=1u l=3.5u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 400 -330 0 1 {name=l10 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 60 -200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 60 -170 0 1 {name=l11 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 490 -170 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 490 -140 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 -120 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 -120 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 160 -120 0 0 {name=l14 lab=outp}
C {sg13g2_pr/npn13G2.sym} 420 -120 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 -120 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 440 -120 0 1 {name=l16 lab=outn}
C {sg13g2_pr/npn13G2.sym} 620 -120 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 -120 0 1 {name=l17 lab=vss}
C {sg13g2_pr/npn13G2.sym} 820 -120 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -120 0 0 {name=l18 lab=vss}
N 200 -270 200 -230 {lab=mastp}
N 200 -230 200 -150 {lab=mastp}
N 60 -230 200 -230 {lab=mastp}
N 200 -230 640 -230 {lab=mastp}
N 640 -230 840 -230 {lab=mastp}
N 840 -230 840 -120 {lab=mastp}
N 640 -230 640 -150 {lab=mastp}
N 400 -270 400 -200 {lab=mastn}
N 400 -200 400 -150 {lab=mastn}
N 400 -200 490 -200 {lab=mastn}
N 490 -200 600 -200 {lab=mastn}
N 600 -200 800 -200 {lab=mastn}
N 800 -200 800 -150 {lab=mastn}
N 600 -200 600 -120 {lab=mastn}
C {lab_wire.sym} 640 -230 0 0 {name=l19 lab=mastp}
C {lab_wire.sym} 800 -200 0 0 {name=l20 lab=mastn}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -10 0 0 {name=M1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -10 0 0 {name=l21 lab=gatep}
C {lab_pin.sym} 300 -10 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -10 0 0 {name=M2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -10 0 0 {name=l23 lab=gaten}
C {lab_pin.sym} 720 -10 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 -35 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 380 -5 0 1 {name=l25 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 -35 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 -5 0 1 {name=l26 lab=vss}
N 200 -90 300 -90 {lab=master_sense}
N 300 -90 400 -90 {lab=master_sense}
N 300 -90 300 -65 {lab=master_sense}
N 300 -65 300 -40 {lab=master_sense}
N 300 -65 380 -65 {lab=master_sense}
C {lab_wire.sym} 300 -65 0 0 {name=l27 lab=master_sense}
N 640 -90 720 -90 {lab=master_hold}
N 720 -90 800 -90 {lab=master_hold}
N 720 -90 720 -65 {lab=master_hold}
N 720 -65 720 -40 {lab=master_hold}
N 720 -65 880 -65 {lab=master_hold}
C {lab_wire.sym} 720 -65 0 0 {name=l28 lab=master_hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 110 0 0 {name=M3 l=0.3u w=5u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 110 0 0 {name=l29 lab=vbt}
C {lab_pin.sym} 510 140 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 510 110 0 1 {name=l31 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 110 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 140 0 1 {name=l32 lab=vss}
N 300 20 300 50 {lab=master_tail}
N 300 50 510 50 {lab=master_tail}
N 510 50 600 50 {lab=master_tail}
N 600 50 720 50 {lab=master_tail}
N 720 50 720 20 {lab=master_tail}
N 510 50 510 80 {lab=master_tail}
N 600 50 600 80 {lab=master_tail}
C {lab_wire.sym} 510 50 0 0 {name=l33 lab=master_tail}
T {970 ohm, 0.48 V swing at 0.5 mA} 220 -310 0 0 0.15 0.15 {}
T {5 fF wire estimate} 80 -210 0 0 0.15 0.15 {}
T {unit HBT, 0.5 mA} 220 -140 0 0 0.15 0.15 {}
T {tail switch, 60 mV on at 0.5 mA} 320 25 0 0 0.15 0.15 {}
T {tail 0.5 mA, five 0.1 mA units} 530 150 0 0 0.15 0.15 {}
T {2 fF wire estimate} 400 -45 0 0 0.15 0.15 {}
T {as R5} 420 -310 0 0 0.15 0.15 {}
T {as C5} 505 -180 0 0 0.15 0.15 {}
T {as Q1} 330 -140 0 0 0.15 0.15 {}
T {as Q1} 660 -140 0 0 0.15 0.15 {}
T {as Q1} 745 -140 0 0 0.15 0.15 {}
T {as M1} 740 25 0 0 0.15 0.15 {}
T {as C7} 900 -45 0 0 0.15 0.15 {}
T {as C7} 620 100 0 0 0.15 0.15 {}
T {Slave latch} 1060 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=R8 w=1u l=3.5u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1200 -330 0 1 {name=l34 lab=vcc}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=R7 w=1u l=3.5u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1400 -330 0 1 {name=l35 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 1060 -200 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1060 -170 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1490 -170 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1490 -140 0 1 {name=l37 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1180 -120 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 -120 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1160 -120 0 0 {name=l39 lab=mastp}
C {sg13g2_pr/npn13G2.sym} 1420 -120 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1400 -120 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1440 -120 0 1 {name=l41 lab=mastn}
C {sg13g2_pr/npn13G2.sym} 1620 -120 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1640 -120 0 1 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 -120 0 1 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1800 -120 0 0 {name=l43 lab=vss}
N 1200 -270 1200 -230 {lab=outn}
N 1200 -230 1200 -150 {lab=outn}
N 1060 -230 1200 -230 {lab=outn}
N 1200 -230 1640 -230 {lab=outn}
N 1640 -230 1840 -230 {lab=outn}
N 1840 -230 1840 -120 {lab=outn}
N 1640 -230 1640 -150 {lab=outn}
N 1400 -270 1400 -200 {lab=outp}
N 1400 -200 1400 -150 {lab=outp}
N 1400 -200 1490 -200 {lab=outp}
N 1490 -200 1600 -200 {lab=outp}
N 1600 -200 1800 -200 {lab=outp}
N 1800 -200 1800 -150 {lab=outp}
N 1600 -200 1600 -120 {lab=outp}
C {lab_wire.sym} 1640 -230 0 0 {name=l44 lab=outn}
C {lab_wire.sym} 1800 -200 0 0 {name=l45 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -10 0 0 {name=M4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -10 0 0 {name=l46 lab=gaten}
C {lab_pin.sym} 1300 -10 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -10 0 0 {name=M5 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -10 0 0 {name=l48 lab=gatep}
C {lab_pin.sym} 1720 -10 0 1 {name=l49 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 -35 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1380 -5 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 -35 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1880 -5 0 1 {name=l51 lab=vss}
N 1200 -90 1300 -90 {lab=slave_sense}
N 1300 -90 1400 -90 {lab=slave_sense}
N 1300 -90 1300 -65 {lab=slave_sense}
N 1300 -65 1300 -40 {lab=slave_sense}
N 1300 -65 1380 -65 {lab=slave_sense}
C {lab_wire.sym} 1300 -65 0 0 {name=l52 lab=slave_sense}
N 1640 -90 1720 -90 {lab=slave_hold}
N 1720 -90 1800 -90 {lab=slave_hold}
N 1720 -90 1720 -65 {lab=slave_hold}
N 1720 -65 1720 -40 {lab=slave_hold}
N 1720 -65 1880 -65 {lab=slave_hold}
C {lab_wire.sym} 1720 -65 0 0 {name=l53 lab=slave_hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 1490 110 0 0 {name=M6 l=0.3u w=5u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 110 0 0 {name=l54 lab=vbt}
C {lab_pin.sym} 1510 140 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1510 110 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 110 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 140 0 1 {name=l57 lab=vss}
N 1300 20 1300 50 {lab=slave_tail}
N 1300 50 1510 50 {lab=slave_tail}
N 1510 50 1600 50 {lab=slave_tail}
N 1600 50 1720 50 {lab=slave_tail}
N 1720 50 1720 20 {lab=slave_tail}
N 1510 50 1510 80 {lab=slave_tail}
N 1600 50 1600 80 {lab=slave_tail}
C {lab_wire.sym} 1510 50 0 0 {name=l58 lab=slave_tail}
T {as R5} 1220 -310 0 0 0.15 0.15 {}
T {as C5} 1080 -210 0 0 0.15 0.15 {}
T {as Q1} 1220 -140 0 0 0.15 0.15 {}
T {as M1} 1320 25 0 0 0.15 0.15 {}
T {as M3} 1530 150 0 0 0.15 0.15 {}
T {as C7} 1400 -45 0 0 0.15 0.15 {}
T {as R5} 1420 -310 0 0 0.15 0.15 {}
T {as C5} 1505 -180 0 0 0.15 0.15 {}
T {as Q1} 1330 -140 0 0 0.15 0.15 {}
T {as Q1} 1660 -140 0 0 0.15 0.15 {}
T {as Q1} 1745 -140 0 0 0.15 0.15 {}
T {as M1} 1740 25 0 0 0.15 0.15 {}
T {as C7} 1900 -45 0 0 0.15 0.15 {}
T {as C7} 1620 100 0 0 0.15 0.15 {}
