v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bypass.sch    5 GHz CML stage into the output mux
------------------------------------------------------------} 0 -420 0 0 0.4 0.4 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=inp}
C {ipin.sym} 90 -260 0 0 {name=p2 lab=inn}
C {opin.sym} 180 -260 0 0 {name=p3 lab=outp}
C {opin.sym} 270 -260 0 0 {name=p4 lab=outn}
C {ipin.sym} 360 -260 0 0 {name=p5 lab=mode}
C {ipin.sym} 450 -260 0 0 {name=p6 lab=vbt}
C {iopin.sym} 540 -260 0 0 {name=p7 lab=vcc}
C {iopin.sym} 630 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} 720 -260 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=1.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=basep}
T {500 ohm, isolates the shunt from the vcobuf} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R2 w=1e-6 l=1.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=basen}
T {500 ohm, isolates the shunt from the vcobuf} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=basep}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=shunt}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=basen}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vcc}
T {shunt about 150 ohm with the gate at vdd/3} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=basep}
C {lab_pin.sym} 800 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l12 lab=vss}
T {1 mA switched, one unit} 820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=basen}
C {lab_pin.sym} 1060 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=vss}
T {1 mA switched, one unit} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R3 w=2e-6 l=2.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=outp}
T {400 ohm, 0.4 V swing at 1 mA} 1340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R4 w=2e-6 l=2.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1560 -30 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 1560 30 0 0 {name=l20 lab=outn}
T {400 ohm, 0.4 V swing at 1 mA} 1600 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M2 l=0.3u w=5u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1800 0 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 1840 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l24 lab=vss}
T {1 mA tail, ten units} 1860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=vbt}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=mode_b}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {pass vbt in bypass mode} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=vbt}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=mode}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vdd}
T {pass vbt in bypass mode} 300 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=gate}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=mode}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
T {tail off in doubled mode} 560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 760 220 0 0 {name=l38 lab=mode}
C {lab_pin.sym} 800 250 0 0 {name=l39 lab=mode_b}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
T {mode inverter} 820 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=mode_b}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=mode}
C {lab_pin.sym} 1060 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vss}
T {mode inverter} 1080 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=mode}
C {lab_pin.sym} 1320 250 0 0 {name=l47 lab=shunt}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
T {shunt off at vdd} 1340 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l49 lab=shunt}
C {lab_pin.sym} 1540 220 0 0 {name=l50 lab=mode}
C {lab_pin.sym} 1580 250 0 0 {name=l51 lab=vlow}
C {lab_pin.sym} 1580 220 0 0 {name=l52 lab=vss}
T {shunt on at vlow, keeps the gate oxide under 1.32 V} 1600 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 220 0 0 {name=R5 w=0.5e-6 l=192e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1820 190 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1820 250 0 0 {name=l54 lab=vlow}
T {100k of the vdd/3 divider, 8 uA} 1860 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R6 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 410 0 0 {name=l55 lab=vlow}
C {lab_pin.sym} 0 470 0 0 {name=l56 lab=vss}
T {50k of the vdd/3 divider} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 440 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 410 0 0 {name=l57 lab=basep}
C {lab_pin.sym} 260 470 0 0 {name=l58 lab=vss}
T {wire} 300 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 440 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l59 lab=basen}
C {lab_pin.sym} 520 470 0 0 {name=l60 lab=vss}
T {wire} 560 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 440 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 780 410 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 780 470 0 0 {name=l62 lab=vss}
T {wire to the mux} 820 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 440 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 1040 470 0 0 {name=l64 lab=vss}
T {wire to the mux} 1080 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 440 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 1300 470 0 0 {name=l66 lab=vss}
T {wire} 1340 480 0 0 0.15 0.15 {}
