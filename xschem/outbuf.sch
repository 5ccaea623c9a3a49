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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=dp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=taild}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {6 mA switched, 1.5 mA a unit} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=taild}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {6 mA switched, 1.5 mA a unit} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tailb}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {6 mA switched, 1.5 mA a unit} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=tailb}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {6 mA switched, 1.5 mA a unit} 820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=dp}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {copies Q1 base-collector capacitance} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=dn}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {copies Q2 base-collector capacitance} 1340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=bp}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {copies Q3 base-collector capacitance} 1600 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1820 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=bn}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {copies Q4 base-collector capacitance} 1860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R1 w=10e-6 l=2.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 190 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 0 250 0 0 {name=l34 lab=outp}
T {69 ohm, 0.41 V at 6 mA, pole 10 GHz with 230 fF} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=R2 w=10e-6 l=2.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 190 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 260 250 0 0 {name=l36 lab=outn}
T {69 ohm, 0.41 V at 6 mA, pole 10 GHz with 230 fF} 300 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M1 l=0.3u w=5u ng=2 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l37 lab=taild}
C {lab_pin.sym} 500 220 0 0 {name=l38 lab=gated}
C {lab_pin.sym} 540 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l40 lab=vss}
T {6 mA tail, sixty units} 560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=M2 l=0.3u w=5u ng=2 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l41 lab=tailb}
C {lab_pin.sym} 760 220 0 0 {name=l42 lab=gateb}
C {lab_pin.sym} 800 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l44 lab=vss}
T {6 mA tail, sixty units} 820 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l46 lab=mode}
C {lab_pin.sym} 1060 250 0 0 {name=l47 lab=mode_b}
C {lab_pin.sym} 1060 220 0 0 {name=l48 lab=vdd}
T {mode inverter} 1080 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l49 lab=mode_b}
C {lab_pin.sym} 1280 220 0 0 {name=l50 lab=mode}
C {lab_pin.sym} 1320 250 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l52 lab=vss}
T {mode inverter} 1340 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l53 lab=vbt}
C {lab_pin.sym} 1540 220 0 0 {name=l54 lab=mode}
C {lab_pin.sym} 1580 250 0 0 {name=l55 lab=gated}
C {lab_pin.sym} 1580 220 0 0 {name=l56 lab=vss}
T {vbt to the doubled tail} 1600 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 220 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 0 {name=l57 lab=vbt}
C {lab_pin.sym} 1800 220 0 0 {name=l58 lab=mode_b}
C {lab_pin.sym} 1840 250 0 0 {name=l59 lab=gated}
C {lab_pin.sym} 1840 220 0 0 {name=l60 lab=vdd}
T {vbt to the doubled tail} 1860 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l61 lab=gated}
C {lab_pin.sym} -20 440 0 0 {name=l62 lab=mode_b}
C {lab_pin.sym} 20 470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l64 lab=vss}
T {doubled tail off in bypass} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l65 lab=vbt}
C {lab_pin.sym} 240 440 0 0 {name=l66 lab=mode_b}
C {lab_pin.sym} 280 470 0 0 {name=l67 lab=gateb}
C {lab_pin.sym} 280 440 0 0 {name=l68 lab=vss}
T {vbt to the bypass tail} 300 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l69 lab=vbt}
C {lab_pin.sym} 500 440 0 0 {name=l70 lab=mode}
C {lab_pin.sym} 540 470 0 0 {name=l71 lab=gateb}
C {lab_pin.sym} 540 440 0 0 {name=l72 lab=vdd}
T {vbt to the bypass tail} 560 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 440 0 0 {name=C9 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 410 0 0 {name=l73 lab=vbt}
C {lab_pin.sym} 780 470 0 0 {name=l74 lab=vss}
T {1 pF, shunts the tail ripple that the gates couple onto the shared vbt line} 820 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l75 lab=gateb}
C {lab_pin.sym} 1020 440 0 0 {name=l76 lab=mode}
C {lab_pin.sym} 1060 470 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1060 440 0 0 {name=l78 lab=vss}
T {bypass tail off in doubled mode} 1080 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 440 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 1300 470 0 0 {name=l80 lab=vss}
T {wire to the pad side} 1340 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 440 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 410 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 1560 470 0 0 {name=l82 lab=vss}
T {wire to the pad side} 1600 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 440 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l83 lab=taild}
C {lab_pin.sym} 1820 470 0 0 {name=l84 lab=vss}
T {wire} 1860 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l85 lab=tailb}
C {lab_pin.sym} 0 690 0 0 {name=l86 lab=vss}
T {wire} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 660 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 630 0 0 {name=l87 lab=dp}
C {lab_pin.sym} 260 690 0 0 {name=l88 lab=vss}
T {wire} 300 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 660 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 520 690 0 0 {name=l90 lab=vss}
T {wire} 560 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 660 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 630 0 0 {name=l91 lab=bp}
C {lab_pin.sym} 780 690 0 0 {name=l92 lab=vss}
T {wire} 820 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 660 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=l93 lab=bn}
C {lab_pin.sym} 1040 690 0 0 {name=l94 lab=vss}
T {wire} 1080 700 0 0 0.15 0.15 {}
