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
T {Clock level shift} -400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -400 -400 0 0 {name=R1 w=0.5u l=5.9u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -400 -430 0 0 {name=l1 lab=clkp}
C {lab_pin.sym} -400 -370 0 0 {name=l2 lab=gatep}
T {16k, sets gate bias with the lower arm} -360 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 -250 0 0 {name=R2 w=0.5u l=14.7u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -400 -280 0 0 {name=l3 lab=gatep}
C {lab_pin.sym} -400 -220 0 0 {name=l4 lab=vss}
T {40k, gate bias 0.7 of clock CM} -360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -280 -400 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l5 lab=clkp}
C {lab_pin.sym} -280 -370 0 0 {name=l6 lab=gatep}
T {150 fF, passes the clock edges} -240 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -280 -250 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -280 -280 0 0 {name=l7 lab=gatep}
C {lab_pin.sym} -280 -220 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rhigh.sym} -100 -400 0 0 {name=R3 w=0.5u l=5.9u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -100 -430 0 0 {name=l9 lab=clkn}
C {lab_pin.sym} -100 -370 0 0 {name=l10 lab=gaten}
C {sg13g2_pr/rhigh.sym} -100 -250 0 0 {name=R4 w=0.5u l=14.7u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -100 -280 0 0 {name=l11 lab=gaten}
C {lab_pin.sym} -100 -220 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 -400 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l13 lab=clkn}
C {lab_pin.sym} 20 -370 0 0 {name=l14 lab=gaten}
C {sg13g2_pr/cap_cpara.sym} 20 -250 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l15 lab=gaten}
C {lab_pin.sym} 20 -220 0 0 {name=l16 lab=vss}
T {Master latch} 400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -420 0 0 {name=R5 w=1u l=3.5u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 400 -450 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 400 -390 0 0 {name=l18 lab=mastp}
T {910 ohm, 0.45 V full swing at 0.5 mA} 440 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 -320 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 -350 0 0 {name=l19 lab=mastp}
C {lab_pin.sym} 460 -290 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 550 -420 0 0 {name=R6 w=1u l=3.5u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 550 -450 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 550 -390 0 0 {name=l22 lab=mastn}
C {sg13g2_pr/cap_cpara.sym} 610 -320 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 610 -350 0 0 {name=l23 lab=mastn}
C {lab_pin.sym} 610 -290 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 0 {name=l25 lab=mastp}
C {lab_pin.sym} 380 -200 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 420 -170 0 0 {name=l27 lab=master_sense}
C {lab_pin.sym} 420 -200 0 0 {name=l28 lab=vss}
T {unit HBT, 0.5 mA} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 570 -230 0 0 {name=l29 lab=mastn}
C {lab_pin.sym} 530 -200 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 570 -170 0 0 {name=l31 lab=master_sense}
C {lab_pin.sym} 570 -200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 770 -230 0 0 {name=l33 lab=mastp}
C {lab_pin.sym} 730 -200 0 0 {name=l34 lab=mastn}
C {lab_pin.sym} 770 -170 0 0 {name=l35 lab=master_hold}
C {lab_pin.sym} 770 -200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -230 0 0 {name=l37 lab=mastn}
C {lab_pin.sym} 880 -200 0 0 {name=l38 lab=mastp}
C {lab_pin.sym} 920 -170 0 0 {name=l39 lab=master_hold}
C {lab_pin.sym} 920 -200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=M1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 0 {name=l41 lab=master_sense}
C {lab_pin.sym} 530 0 0 0 {name=l42 lab=gatep}
C {lab_pin.sym} 570 30 0 0 {name=l43 lab=master_tail}
C {lab_pin.sym} 570 0 0 0 {name=l44 lab=vss}
T {tail switch, 60 mV on at 0.5 mA} 590 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=master_hold}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=gaten}
C {lab_pin.sym} 920 30 0 0 {name=l47 lab=master_tail}
C {lab_pin.sym} 920 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 150 0 0 {name=M3 l=0.3u w=5u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 750 120 0 0 {name=l49 lab=master_tail}
C {lab_pin.sym} 710 150 0 0 {name=l50 lab=vbt}
C {lab_pin.sym} 750 180 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 750 150 0 0 {name=l52 lab=vss}
T {tail 5 x 100 uA unit} 770 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -100 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l53 lab=master_sense}
C {lab_pin.sym} 1100 -70 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 50 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 20 0 0 {name=l55 lab=master_hold}
C {lab_pin.sym} 1100 80 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l57 lab=master_tail}
C {lab_pin.sym} 1100 230 0 0 {name=l58 lab=vss}
T {Slave latch} 1300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 -420 0 0 {name=R7 w=1u l=3.5u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 -450 0 0 {name=l59 lab=vcc}
C {lab_pin.sym} 1300 -390 0 0 {name=l60 lab=outp}
T {910 ohm, 0.45 V full swing at 0.5 mA} 1340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 -320 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 -350 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1360 -290 0 0 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 1450 -420 0 0 {name=R8 w=1u l=3.5u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1450 -450 0 0 {name=l63 lab=vcc}
C {lab_pin.sym} 1450 -390 0 0 {name=l64 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 1510 -320 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1510 -350 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 1510 -290 0 0 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -230 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 1280 -200 0 0 {name=l68 lab=mastp}
C {lab_pin.sym} 1320 -170 0 0 {name=l69 lab=slave_sense}
C {lab_pin.sym} 1320 -200 0 0 {name=l70 lab=vss}
T {unit HBT, 0.5 mA} 1340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 -200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1470 -230 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 1430 -200 0 0 {name=l72 lab=mastn}
C {lab_pin.sym} 1470 -170 0 0 {name=l73 lab=slave_sense}
C {lab_pin.sym} 1470 -200 0 0 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1650 -200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1670 -230 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 1630 -200 0 0 {name=l76 lab=outp}
C {lab_pin.sym} 1670 -170 0 0 {name=l77 lab=slave_hold}
C {lab_pin.sym} 1670 -200 0 0 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 -200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -230 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 1780 -200 0 0 {name=l80 lab=outn}
C {lab_pin.sym} 1820 -170 0 0 {name=l81 lab=slave_hold}
C {lab_pin.sym} 1820 -200 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 0 0 0 {name=M4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -30 0 0 {name=l83 lab=slave_sense}
C {lab_pin.sym} 1430 0 0 0 {name=l84 lab=gaten}
C {lab_pin.sym} 1470 30 0 0 {name=l85 lab=slave_tail}
C {lab_pin.sym} 1470 0 0 0 {name=l86 lab=vss}
T {tail switch, 60 mV on at 0.5 mA} 1490 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M5 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l87 lab=slave_hold}
C {lab_pin.sym} 1780 0 0 0 {name=l88 lab=gatep}
C {lab_pin.sym} 1820 30 0 0 {name=l89 lab=slave_tail}
C {lab_pin.sym} 1820 0 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 150 0 0 {name=M6 l=0.3u w=5u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1650 120 0 0 {name=l91 lab=slave_tail}
C {lab_pin.sym} 1610 150 0 0 {name=l92 lab=vbt}
C {lab_pin.sym} 1650 180 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1650 150 0 0 {name=l94 lab=vss}
T {tail 5 x 100 uA unit} 1670 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -100 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 0 {name=l95 lab=slave_sense}
C {lab_pin.sym} 2000 -70 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 50 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 20 0 0 {name=l97 lab=slave_hold}
C {lab_pin.sym} 2000 80 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l99 lab=slave_tail}
C {lab_pin.sym} 2000 230 0 0 {name=l100 lab=vss}
