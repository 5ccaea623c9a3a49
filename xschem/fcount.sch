v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fcount.sch    Gated five-bit ripple prescaler} -600 -600 0 0 0.5 0.5 {}
C {ipin.sym} -1200 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -1200 -360 0 0 {name=p2 lab=en}
C {ipin.sym} -1200 -320 0 0 {name=p3 lab=clr}
C {opin.sym} -1200 -280 0 0 {name=p4 lab=q0}
C {opin.sym} -1200 -240 0 0 {name=p5 lab=q1}
C {opin.sym} -1200 -200 0 0 {name=p6 lab=q2}
C {opin.sym} -1200 -160 0 0 {name=p7 lab=q3}
C {opin.sym} -1200 -120 0 0 {name=p8 lab=q4}
C {iopin.sym} -1200 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1200 -40 0 0 {name=p10 lab=vss}
T {Clock gate} -760 -300 0 0 0.3 0.3 {}
T {enable_n falls only while clk is high, when MH3 holds gated low.} -760 -270 0 0 0.2 0.2 {}
T {If en falls while gated is high, gated floats high until clk rises, so every pulse is whole.} -760 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -100 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -720 -100 0 0 {name=l2 lab=en}
C {lab_pin.sym} -680 -100 0 1 {name=l3 lab=vdd}
T {beats MS2, stops at once} -900 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 20 0 0 {name=MS2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 20 0 0 {name=l4 lab=clk}
C {lab_pin.sym} -680 50 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -680 20 0 1 {name=l6 lab=vss}
T {weak, samples en while clk high} -920 0 0 0 0.15 0.15 {}
N -680 -70 -680 -10 {lab=enable_n}
N -680 -40 -500 -40 {lab=enable_n}
N -500 -40 -500 -70 {lab=enable_n}
N -500 -70 -470 -70 {lab=enable_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -160 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -190 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -470 -160 0 0 {name=l8 lab=clk}
C {lab_pin.sym} -430 -160 0 1 {name=l9 lab=vdd}
T {gated high while clk is low} -410 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -70 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -70 0 1 {name=l10 lab=vdd}
T {next to gated, cuts it off cleanly} -410 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 50 0 0 {name=MH3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -470 50 0 0 {name=l11 lab=clk}
C {lab_pin.sym} -430 80 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -430 50 0 1 {name=l13 lab=vss}
T {gated low while clk is high} -410 30 0 0 0.15 0.15 {}
N -430 -130 -430 -100 {lab=gate_top}
N -430 -40 -430 20 {lab=gated}
C {sg13g2_pr/cap_cpara.sym} -350 50 0 0 {name=CG model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -350 80 0 1 {name=l14 lab=vss}
N -350 -10 -350 20 {lab=gated}
C {lab_wire.sym} -430 -130 0 0 {name=l15 lab=gate_top}
C {lab_wire.sym} -500 -40 0 0 {name=l16 lab=enable_n}
T {Toggle bits, each counts the falling edges of its clock} -60 -330 0 0 0.3 0.3 {}
T {toggle = NOT q while the clock is high, eval rises at the falling edge if toggle is low, and q = NOT eval while the clock is low.} -60 -300 0 0 0.2 0.2 {}
T {MA, MD and MF win over the clocked MB, MC and ME. clr pulls every toggle low, which sets eval and clears q in the clock-low phase,} -60 -275 0 0 0.2 0.2 {}
T {where every bit rests once the bits below it are zero and gated is low.} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MA0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l18 lab=vdd}
T {beats MB, loses to MG} 40 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MB0 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l20 lab=vss}
T {weak clocked pull-down} -150 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 20 0 0 {name=l21 lab=clr}
C {lab_pin.sym} 120 50 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 120 20 0 1 {name=l23 lab=vss}
T {clear, beats MA} 140 0 0 0 0.15 0.15 {}
N 20 -70 20 -10 {lab=toggle0}
N 20 -40 140 -40 {lab=toggle0}
N 140 -40 140 -100 {lab=toggle0}
N 140 -100 180 -100 {lab=toggle0}
N 120 -40 120 -10 {lab=toggle0}
C {sg13g2_pr/cap_cpara.sym} 60 20 0 0 {name=CT0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 60 50 0 1 {name=l24 lab=vss}
N 60 -40 60 -10 {lab=toggle0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MC0 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l26 lab=vdd}
T {loses to MD, raises eval in 0.1 ns} 240 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 20 0 1 {name=l28 lab=vss}
T {holds eval low while the clock is high} 280 0 0 0 0.15 0.15 {}
N 220 -70 220 -10 {lab=eval0}
N 220 -40 300 -40 {lab=eval0}
N 300 -40 300 20 {lab=eval0}
N 300 20 380 20 {lab=eval0}
C {sg13g2_pr/cap_cpara.sym} 260 20 0 0 {name=CE0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 260 50 0 1 {name=l29 lab=vss}
N 260 -40 260 -10 {lab=eval0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=ME0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l31 lab=vdd}
T {sets q0 within 0.3 ns at slow} 440 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MF0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 420 20 0 1 {name=l33 lab=vss}
T {beats ME} 440 0 0 0 0.15 0.15 {}
N 420 -70 420 -10 {lab=q0}
N 420 -40 640 -40 {lab=q0}
C {sg13g2_pr/cap_cpara.sym} 500 20 0 0 {name=CQ0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 50 0 1 {name=l34 lab=vss}
N 500 -40 500 -10 {lab=q0}
N 460 -40 460 -170 {lab=q0}
N 460 -170 -40 -170 {lab=q0}
N -40 -170 -40 -100 {lab=q0}
N -40 -100 -20 -100 {lab=q0}
C {lab_pin.sym} 460 -170 0 1 {name=l35 lab=q0}
N -60 -10 -60 100 {lab=gated}
N -60 100 360 100 {lab=gated}
N -40 100 -40 20 {lab=gated}
N -40 20 -20 20 {lab=gated}
N 160 100 160 20 {lab=gated}
N 160 20 180 20 {lab=gated}
N 360 100 360 -100 {lab=gated}
N 360 -100 380 -100 {lab=gated}
C {lab_wire.sym} 140 -40 0 0 {name=l36 lab=toggle0}
C {lab_wire.sym} 300 -40 0 0 {name=l37 lab=eval0}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MA1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 720 -100 0 1 {name=l39 lab=vdd}
T {as MA0} 740 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 0 {name=MB1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 720 20 0 1 {name=l41 lab=vss}
T {weaker, slower clock} 550 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 20 0 0 {name=l42 lab=clr}
C {lab_pin.sym} 820 50 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 20 0 1 {name=l44 lab=vss}
T {as MG0} 840 0 0 0 0.15 0.15 {}
N 720 -70 720 -10 {lab=toggle1}
N 720 -40 840 -40 {lab=toggle1}
N 840 -40 840 -100 {lab=toggle1}
N 840 -100 880 -100 {lab=toggle1}
N 820 -40 820 -10 {lab=toggle1}
C {sg13g2_pr/cap_cpara.sym} 760 20 0 0 {name=CT1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 760 50 0 1 {name=l45 lab=vss}
N 760 -40 760 -10 {lab=toggle1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MC1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 920 -100 0 1 {name=l47 lab=vdd}
T {as MC0} 940 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 20 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 50 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 920 20 0 1 {name=l49 lab=vss}
T {as MD0} 980 0 0 0 0.15 0.15 {}
N 920 -70 920 -10 {lab=eval1}
N 920 -40 1000 -40 {lab=eval1}
N 1000 -40 1000 20 {lab=eval1}
N 1000 20 1080 20 {lab=eval1}
C {sg13g2_pr/cap_cpara.sym} 960 20 0 0 {name=CE1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 50 0 1 {name=l50 lab=vss}
N 960 -40 960 -10 {lab=eval1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=ME1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1120 -100 0 1 {name=l52 lab=vdd}
T {as ME0, q0 is low for one clk period} 1140 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 20 0 0 {name=MF1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1120 20 0 1 {name=l54 lab=vss}
T {as MF0} 1140 0 0 0 0.15 0.15 {}
N 1120 -70 1120 -10 {lab=q1}
N 1120 -40 1340 -40 {lab=q1}
C {sg13g2_pr/cap_cpara.sym} 1200 20 0 0 {name=CQ1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 50 0 1 {name=l55 lab=vss}
N 1200 -40 1200 -10 {lab=q1}
N 1160 -40 1160 -170 {lab=q1}
N 1160 -170 660 -170 {lab=q1}
N 660 -170 660 -100 {lab=q1}
N 660 -100 680 -100 {lab=q1}
C {lab_pin.sym} 1160 -170 0 1 {name=l56 lab=q1}
N 640 -40 640 100 {lab=q0}
N 640 100 1060 100 {lab=q0}
N 660 100 660 20 {lab=q0}
N 660 20 680 20 {lab=q0}
N 860 100 860 20 {lab=q0}
N 860 20 880 20 {lab=q0}
N 1060 100 1060 -100 {lab=q0}
N 1060 -100 1080 -100 {lab=q0}
C {lab_wire.sym} 840 -40 0 0 {name=l57 lab=toggle1}
C {lab_wire.sym} 1000 -40 0 0 {name=l58 lab=eval1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MA2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 -100 0 1 {name=l60 lab=vdd}
T {as MA0} 1440 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 20 0 0 {name=MB2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1420 20 0 1 {name=l62 lab=vss}
T {weaker, slower clock} 1250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 20 0 0 {name=MG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 20 0 0 {name=l63 lab=clr}
C {lab_pin.sym} 1520 50 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1520 20 0 1 {name=l65 lab=vss}
T {as MG0} 1540 0 0 0 0.15 0.15 {}
N 1420 -70 1420 -10 {lab=toggle2}
N 1420 -40 1540 -40 {lab=toggle2}
N 1540 -40 1540 -100 {lab=toggle2}
N 1540 -100 1580 -100 {lab=toggle2}
N 1520 -40 1520 -10 {lab=toggle2}
C {sg13g2_pr/cap_cpara.sym} 1460 20 0 0 {name=CT2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1460 50 0 1 {name=l66 lab=vss}
N 1460 -40 1460 -10 {lab=toggle2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MC2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 -100 0 1 {name=l68 lab=vdd}
T {as MC0} 1640 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 20 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 50 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1620 20 0 1 {name=l70 lab=vss}
T {as MD0} 1680 0 0 0 0.15 0.15 {}
N 1620 -70 1620 -10 {lab=eval2}
N 1620 -40 1700 -40 {lab=eval2}
N 1700 -40 1700 20 {lab=eval2}
N 1700 20 1780 20 {lab=eval2}
C {sg13g2_pr/cap_cpara.sym} 1660 20 0 0 {name=CE2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1660 50 0 1 {name=l71 lab=vss}
N 1660 -40 1660 -10 {lab=eval2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=ME2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1820 -100 0 1 {name=l73 lab=vdd}
T {as ME0, q1 is low for two clk periods} 1840 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 20 0 0 {name=MF2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 50 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1820 20 0 1 {name=l75 lab=vss}
T {as MF0} 1840 0 0 0 0.15 0.15 {}
N 1820 -70 1820 -10 {lab=q2}
N 1820 -40 2040 -40 {lab=q2}
C {sg13g2_pr/cap_cpara.sym} 1900 20 0 0 {name=CQ2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 50 0 1 {name=l76 lab=vss}
N 1900 -40 1900 -10 {lab=q2}
N 1860 -40 1860 -170 {lab=q2}
N 1860 -170 1360 -170 {lab=q2}
N 1360 -170 1360 -100 {lab=q2}
N 1360 -100 1380 -100 {lab=q2}
C {lab_pin.sym} 1860 -170 0 1 {name=l77 lab=q2}
N 1340 -40 1340 100 {lab=q1}
N 1340 100 1760 100 {lab=q1}
N 1360 100 1360 20 {lab=q1}
N 1360 20 1380 20 {lab=q1}
N 1560 100 1560 20 {lab=q1}
N 1560 20 1580 20 {lab=q1}
N 1760 100 1760 -100 {lab=q1}
N 1760 -100 1780 -100 {lab=q1}
C {lab_wire.sym} 1540 -40 0 0 {name=l78 lab=toggle2}
C {lab_wire.sym} 1700 -40 0 0 {name=l79 lab=eval2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MA3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 2120 -100 0 1 {name=l81 lab=vdd}
T {as MA0} 2140 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 20 0 0 {name=MB3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 50 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2120 20 0 1 {name=l83 lab=vss}
T {weaker, slower clock} 1950 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 20 0 0 {name=MG3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 20 0 0 {name=l84 lab=clr}
C {lab_pin.sym} 2220 50 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2220 20 0 1 {name=l86 lab=vss}
T {as MG0} 2240 0 0 0 0.15 0.15 {}
N 2120 -70 2120 -10 {lab=toggle3}
N 2120 -40 2240 -40 {lab=toggle3}
N 2240 -40 2240 -100 {lab=toggle3}
N 2240 -100 2280 -100 {lab=toggle3}
N 2220 -40 2220 -10 {lab=toggle3}
C {sg13g2_pr/cap_cpara.sym} 2160 20 0 0 {name=CT3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2160 50 0 1 {name=l87 lab=vss}
N 2160 -40 2160 -10 {lab=toggle3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=MC3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2320 -100 0 1 {name=l89 lab=vdd}
T {as MC0} 2340 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 20 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 50 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2320 20 0 1 {name=l91 lab=vss}
T {as MD0} 2380 0 0 0 0.15 0.15 {}
N 2320 -70 2320 -10 {lab=eval3}
N 2320 -40 2400 -40 {lab=eval3}
N 2400 -40 2400 20 {lab=eval3}
N 2400 20 2480 20 {lab=eval3}
C {sg13g2_pr/cap_cpara.sym} 2360 20 0 0 {name=CE3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2360 50 0 1 {name=l92 lab=vss}
N 2360 -40 2360 -10 {lab=eval3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=ME3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2520 -100 0 1 {name=l94 lab=vdd}
T {weak and long, less static current} 2540 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 20 0 0 {name=MF3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 50 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2520 20 0 1 {name=l96 lab=vss}
T {beats ME} 2540 0 0 0 0.15 0.15 {}
N 2520 -70 2520 -10 {lab=q3}
N 2520 -40 2740 -40 {lab=q3}
C {sg13g2_pr/cap_cpara.sym} 2600 20 0 0 {name=CQ3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 50 0 1 {name=l97 lab=vss}
N 2600 -40 2600 -10 {lab=q3}
N 2560 -40 2560 -170 {lab=q3}
N 2560 -170 2060 -170 {lab=q3}
N 2060 -170 2060 -100 {lab=q3}
N 2060 -100 2080 -100 {lab=q3}
C {lab_pin.sym} 2560 -170 0 1 {name=l98 lab=q3}
N 2040 -40 2040 100 {lab=q2}
N 2040 100 2460 100 {lab=q2}
N 2060 100 2060 20 {lab=q2}
N 2060 20 2080 20 {lab=q2}
N 2260 100 2260 20 {lab=q2}
N 2260 20 2280 20 {lab=q2}
N 2460 100 2460 -100 {lab=q2}
N 2460 -100 2480 -100 {lab=q2}
C {lab_wire.sym} 2240 -40 0 0 {name=l99 lab=toggle3}
C {lab_wire.sym} 2400 -40 0 0 {name=l100 lab=eval3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=MA4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2820 -100 0 1 {name=l102 lab=vdd}
T {as MA0} 2840 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 20 0 0 {name=MB4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 50 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2820 20 0 1 {name=l104 lab=vss}
T {weaker, slower clock} 2650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 20 0 0 {name=MG4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 20 0 0 {name=l105 lab=clr}
C {lab_pin.sym} 2920 50 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2920 20 0 1 {name=l107 lab=vss}
T {as MG0} 2940 0 0 0 0.15 0.15 {}
N 2820 -70 2820 -10 {lab=toggle4}
N 2820 -40 2940 -40 {lab=toggle4}
N 2940 -40 2940 -100 {lab=toggle4}
N 2940 -100 2980 -100 {lab=toggle4}
N 2920 -40 2920 -10 {lab=toggle4}
C {sg13g2_pr/cap_cpara.sym} 2860 20 0 0 {name=CT4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2860 50 0 1 {name=l108 lab=vss}
N 2860 -40 2860 -10 {lab=toggle4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MC4 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3020 -100 0 1 {name=l110 lab=vdd}
T {as MC0} 3040 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 20 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 50 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3020 20 0 1 {name=l112 lab=vss}
T {as MD0} 3080 0 0 0 0.15 0.15 {}
N 3020 -70 3020 -10 {lab=eval4}
N 3020 -40 3100 -40 {lab=eval4}
N 3100 -40 3100 20 {lab=eval4}
N 3100 20 3180 20 {lab=eval4}
C {sg13g2_pr/cap_cpara.sym} 3060 20 0 0 {name=CE4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3060 50 0 1 {name=l113 lab=vss}
N 3060 -40 3060 -10 {lab=eval4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=ME4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 3220 -100 0 1 {name=l115 lab=vdd}
T {weak and long, less static current} 3240 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 20 0 0 {name=MF4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 50 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 3220 20 0 1 {name=l117 lab=vss}
T {beats ME} 3240 0 0 0 0.15 0.15 {}
N 3220 -70 3220 -10 {lab=q4}
N 3220 -40 3360 -40 {lab=q4}
C {sg13g2_pr/cap_cpara.sym} 3300 20 0 0 {name=CQ4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 50 0 1 {name=l118 lab=vss}
N 3300 -40 3300 -10 {lab=q4}
N 3260 -40 3260 -170 {lab=q4}
N 3260 -170 2760 -170 {lab=q4}
N 2760 -170 2760 -100 {lab=q4}
N 2760 -100 2780 -100 {lab=q4}
C {lab_pin.sym} 3360 -40 0 1 {name=l119 lab=q4}
N 2740 -40 2740 100 {lab=q3}
N 2740 100 3160 100 {lab=q3}
N 2760 100 2760 20 {lab=q3}
N 2760 20 2780 20 {lab=q3}
N 2960 100 2960 20 {lab=q3}
N 2960 20 2980 20 {lab=q3}
N 3160 100 3160 -100 {lab=q3}
N 3160 -100 3180 -100 {lab=q3}
C {lab_wire.sym} 2940 -40 0 0 {name=l120 lab=toggle4}
C {lab_wire.sym} 3100 -40 0 0 {name=l121 lab=eval4}
N -430 -10 -60 -10 {lab=gated}
C {lab_wire.sym} -60 -10 0 0 {name=l122 lab=gated}
T {CT, CE, CQ and CG are estimated wire loads.} -60 200 0 0 0.2 0.2 {}
