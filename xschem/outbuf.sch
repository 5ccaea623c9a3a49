v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
outbuf.sch    Neutralised 2:1 CML mux driving the ADC clock
------------------------------------------------------------} 0 -420 0 0 0.4 0.4 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=dp}
C {ipin.sym} 90 -260 0 0 {name=p2 lab=dn}
C {ipin.sym} 180 -260 0 0 {name=p3 lab=bp}
C {ipin.sym} 270 -260 0 0 {name=p4 lab=bn}
C {ipin.sym} 360 -260 0 0 {name=p5 lab=mode}
C {opin.sym} 450 -260 0 0 {name=p6 lab=outp}
C {opin.sym} 540 -260 0 0 {name=p7 lab=outn}
C {ipin.sym} 630 -260 0 0 {name=p8 lab=vbt}
C {iopin.sym} 720 -260 0 0 {name=p9 lab=vcc}
C {iopin.sym} 810 -260 0 0 {name=p10 lab=vdd}
C {iopin.sym} 900 -260 0 0 {name=p11 lab=vss}
T {Output mux} -60 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 150 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 150 0 1 {name=l1 lab=vss}
C {sg13g2_pr/npn13G2.sym} 340 150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 360 150 0 1 {name=l2 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 150 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 150 0 0 {name=l3 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 150 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 760 150 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 140 240 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 140 270 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 80 150 0 0 {name=l6 lab=dp}
N 80 150 140 150 {lab=dp}
N 140 150 180 150 {lab=dp}
N 140 150 140 210 {lab=dp}
N 140 210 220 210 {lab=dp}
N 220 210 300 210 {lab=dp}
N 300 210 300 150 {lab=dp}
N 300 150 320 150 {lab=dp}
N 220 180 220 210 {lab=dp}
C {sg13g2_pr/cap_cpara.sym} 840 240 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 900 150 0 1 {name=l8 lab=dn}
N 900 150 840 150 {lab=dn}
N 840 150 800 150 {lab=dn}
N 840 150 840 210 {lab=dn}
N 840 210 760 210 {lab=dn}
N 760 210 680 210 {lab=dn}
N 680 210 680 150 {lab=dn}
N 680 150 660 150 {lab=dn}
N 760 180 760 210 {lab=dn}
N 220 120 220 50 {lab=outp}
N 360 120 360 10 {lab=outn}
N 620 120 620 50 {lab=outp}
N 760 120 760 10 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 290 0 0 {name=M1 l=0.3u w=5u ng=2 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 450 290 0 0 {name=l9 lab=gated}
C {lab_pin.sym} 490 320 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 490 290 0 1 {name=l11 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 570 260 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 570 290 0 1 {name=l12 lab=vss}
N 360 180 490 180 {lab=taild}
N 490 180 620 180 {lab=taild}
N 490 180 490 230 {lab=taild}
N 490 230 490 260 {lab=taild}
N 490 230 570 230 {lab=taild}
C {lab_wire.sym} 490 230 0 0 {name=l13 lab=taild}
T {6 mA switched, 1.5 mA a unit} 380 130 0 0 0.15 0.15 {}
T {Nx=4 like Q1, copies its base-collector capacitance} 230 225 0 0 0.15 0.15 {}
T {Nx=4 like Q2, copies its base-collector capacitance} 600 225 0 0 0.15 0.15 {}
T {6 mA tail, sixty 0.1 mA units} 300 310 0 0 0.15 0.15 {}
T {5 fF wire estimate} 590 250 0 0 0.15 0.15 {}
T {3 fF wire estimate} 160 250 0 0 0.15 0.15 {}
T {as Q1} 560 130 0 0 0.15 0.15 {}
T {as C5} 860 250 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 150 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1120 150 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 150 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1260 150 0 1 {name=l15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1540 150 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1520 150 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 150 0 1 {name=Q8 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1660 150 0 0 {name=l17 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 240 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 270 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 980 150 0 0 {name=l19 lab=bp}
N 980 150 1040 150 {lab=bp}
N 1040 150 1080 150 {lab=bp}
N 1040 150 1040 210 {lab=bp}
N 1040 210 1120 210 {lab=bp}
N 1120 210 1200 210 {lab=bp}
N 1200 210 1200 150 {lab=bp}
N 1200 150 1220 150 {lab=bp}
N 1120 180 1120 210 {lab=bp}
C {sg13g2_pr/cap_cpara.sym} 1740 240 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1740 270 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1800 150 0 1 {name=l21 lab=bn}
N 1800 150 1740 150 {lab=bn}
N 1740 150 1700 150 {lab=bn}
N 1740 150 1740 210 {lab=bn}
N 1740 210 1660 210 {lab=bn}
N 1660 210 1580 210 {lab=bn}
N 1580 210 1580 150 {lab=bn}
N 1580 150 1560 150 {lab=bn}
N 1660 180 1660 210 {lab=bn}
N 1120 120 1120 50 {lab=outp}
N 1260 120 1260 10 {lab=outn}
N 1520 120 1520 50 {lab=outp}
N 1660 120 1660 10 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1370 290 0 0 {name=M2 l=0.3u w=5u ng=2 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1350 290 0 0 {name=l22 lab=gateb}
C {lab_pin.sym} 1390 320 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1390 290 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1470 260 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1470 290 0 1 {name=l25 lab=vss}
N 1260 180 1390 180 {lab=tailb}
N 1390 180 1520 180 {lab=tailb}
N 1390 180 1390 230 {lab=tailb}
N 1390 230 1390 260 {lab=tailb}
N 1390 230 1470 230 {lab=tailb}
C {lab_wire.sym} 1390 230 0 0 {name=l26 lab=tailb}
T {as Q1} 1280 130 0 0 0.15 0.15 {}
T {Nx=4 like Q3, copies its base-collector capacitance} 1130 225 0 0 0.15 0.15 {}
T {Nx=4 like Q4, copies its base-collector capacitance} 1500 225 0 0 0.15 0.15 {}
T {as M1} 1200 310 0 0 0.15 0.15 {}
T {as C3} 1490 250 0 0 0.15 0.15 {}
T {as C5} 1060 250 0 0 0.15 0.15 {}
T {as Q1} 1460 130 0 0 0.15 0.15 {}
T {as C5} 1760 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 80 -50 0 0 {name=R2 w=10e-6 l=2.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 80 -80 0 1 {name=l27 lab=vcc}
T {as R1} 100 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 40 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l28 lab=vss}
T {as C1} 20 30 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 10 0 0 {name=l29 lab=outn}
N -60 10 0 10 {lab=outn}
N 0 10 80 10 {lab=outn}
N 80 10 360 10 {lab=outn}
N 360 10 760 10 {lab=outn}
N 760 10 1260 10 {lab=outn}
N 1260 10 1660 10 {lab=outn}
N 80 -20 80 10 {lab=outn}
C {sg13g2_pr/rppd.sym} 1860 -50 0 0 {name=R1 w=10e-6 l=2.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1860 -80 0 1 {name=l30 lab=vcc}
T {69 ohm, 0.41 V at 6 mA, pole 10 GHz with 230 fF} 1880 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1940 80 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1940 110 0 1 {name=l31 lab=vss}
T {10 fF wire to the pad side} 1960 70 0 0 0.15 0.15 {}
N 220 50 620 50 {lab=outp}
N 620 50 1120 50 {lab=outp}
N 1120 50 1520 50 {lab=outp}
N 1520 50 1860 50 {lab=outp}
N 1860 50 1940 50 {lab=outp}
N 1940 50 2020 50 {lab=outp}
N 1860 -20 1860 50 {lab=outp}
C {lab_pin.sym} 2020 50 0 1 {name=l32 lab=outp}
T {Mode select and tail gates} -60 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 510 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 480 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 510 0 1 {name=l34 lab=vdd}
T {static inverter, P twice the N} 240 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 630 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 660 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 630 0 1 {name=l36 lab=vss}
T {half of M3} 240 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 80 570 0 0 {name=l37 lab=mode}
N 80 570 140 570 {lab=mode}
N 140 570 140 510 {lab=mode}
N 140 510 180 510 {lab=mode}
N 140 570 140 630 {lab=mode}
N 140 630 180 630 {lab=mode}
N 220 540 220 570 {lab=mode_b}
N 220 570 220 600 {lab=mode_b}
N 220 570 340 570 {lab=mode_b}
C {lab_pin.sym} 340 570 0 1 {name=l38 lab=mode_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 570 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 0 {name=l39 lab=mode}
C {lab_pin.sym} 620 570 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 570 0 1 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l41 lab=mode_b}
C {lab_pin.sym} 880 570 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 690 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 690 0 0 {name=l43 lab=mode_b}
C {lab_pin.sym} 1000 720 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1000 690 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 560 510 0 0 {name=l46 lab=vbt}
N 560 510 620 510 {lab=vbt}
N 620 510 880 510 {lab=vbt}
N 880 510 880 540 {lab=vbt}
N 620 540 620 510 {lab=vbt}
N 620 600 620 630 {lab=gated}
N 620 630 880 630 {lab=gated}
N 880 630 1000 630 {lab=gated}
N 1000 630 1080 630 {lab=gated}
N 880 600 880 630 {lab=gated}
N 1000 630 1000 660 {lab=gated}
C {lab_pin.sym} 1080 630 0 1 {name=l47 lab=gated}
T {vbt to the doubled tail, no DC current} 640 550 0 0 0.15 0.15 {}
T {P half of the gate, as wide as M5} 940 540 0 0 0.15 0.15 {}
T {doubled tail off in bypass, no DC current} 1020 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 570 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l48 lab=mode_b}
C {lab_pin.sym} 1320 570 0 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 570 0 1 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l50 lab=mode}
C {lab_pin.sym} 1580 570 0 0 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 690 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 690 0 0 {name=l52 lab=mode}
C {lab_pin.sym} 1700 720 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1700 690 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1260 510 0 0 {name=l55 lab=vbt}
N 1260 510 1320 510 {lab=vbt}
N 1320 510 1580 510 {lab=vbt}
N 1580 510 1580 540 {lab=vbt}
N 1320 540 1320 510 {lab=vbt}
N 1320 600 1320 630 {lab=gateb}
N 1320 630 1580 630 {lab=gateb}
N 1580 630 1700 630 {lab=gateb}
N 1700 630 1780 630 {lab=gateb}
N 1580 600 1580 630 {lab=gateb}
N 1700 630 1700 660 {lab=gateb}
C {lab_pin.sym} 1780 630 0 1 {name=l56 lab=gateb}
T {as M5, vbt to the bypass tail} 1340 550 0 0 0.15 0.15 {}
T {as M6} 1640 540 0 0 0.15 0.15 {}
T {bypass tail off in doubled mode} 1720 670 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1980 570 0 0 {name=C9 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1980 540 0 0 {name=l57 lab=vbt}
C {lab_pin.sym} 1980 600 0 1 {name=l58 lab=vss}
T {1 pF, shunts the tail ripple the gates couple onto vbt} 2000 560 0 0 0.15 0.15 {}
