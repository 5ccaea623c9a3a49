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
T {Self-biased input stage} -400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 -400 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -430 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -400 -370 0 0 {name=l2 lab=biasp}
T {96 fF, corner near 0.3 GHz} -360 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -270 -400 0 0 {name=R1 w=0.5u l=22u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -270 -430 0 0 {name=l3 lab=biasp}
C {lab_pin.sym} -270 -370 0 0 {name=l4 lab=firstp}
T {60k feedback, holds the trip point} -230 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -250 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -280 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -170 -250 0 0 {name=l6 lab=biasp}
C {lab_pin.sym} -130 -220 0 0 {name=l7 lab=firstp}
C {lab_pin.sym} -130 -250 0 0 {name=l8 lab=vdd}
T {1u/2u, toggles at 1.5 GHz slow and cold} -110 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -130 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -160 0 0 {name=l9 lab=firstp}
C {lab_pin.sym} -170 -130 0 0 {name=l10 lab=biasp}
C {lab_pin.sym} -130 -100 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -130 -130 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -270 -250 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -270 -280 0 0 {name=l13 lab=firstp}
C {lab_pin.sym} -270 -220 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -400 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -430 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 100 -370 0 0 {name=l16 lab=biasn}
C {sg13g2_pr/rhigh.sym} 230 -400 0 0 {name=R2 w=0.5u l=22u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 230 -430 0 0 {name=l17 lab=biasn}
C {lab_pin.sym} 230 -370 0 0 {name=l18 lab=firstn}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -250 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -280 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 330 -250 0 0 {name=l20 lab=biasn}
C {lab_pin.sym} 370 -220 0 0 {name=l21 lab=firstn}
C {lab_pin.sym} 370 -250 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -130 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -160 0 0 {name=l23 lab=firstn}
C {lab_pin.sym} 330 -130 0 0 {name=l24 lab=biasn}
C {lab_pin.sym} 370 -100 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 370 -130 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 230 -250 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 230 -280 0 0 {name=l27 lab=firstn}
C {lab_pin.sym} 230 -220 0 0 {name=l28 lab=vss}
T {Gain stage and keeper} 600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l30 lab=firstp}
C {lab_pin.sym} 620 -370 0 0 {name=l31 lab=secondp}
C {lab_pin.sym} 620 -400 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l33 lab=secondp}
C {lab_pin.sym} 580 -280 0 0 {name=l34 lab=firstp}
C {lab_pin.sym} 620 -250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 -280 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l38 lab=firstn}
C {lab_pin.sym} 820 -370 0 0 {name=l39 lab=secondn}
C {lab_pin.sym} 820 -400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -280 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 0 {name=l41 lab=secondn}
C {lab_pin.sym} 780 -280 0 0 {name=l42 lab=firstn}
C {lab_pin.sym} 820 -250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 -280 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l46 lab=secondn}
C {lab_pin.sym} 1020 -370 0 0 {name=l47 lab=secondp}
C {lab_pin.sym} 1020 -400 0 0 {name=l48 lab=vdd}
T {weak keeper pair} 1040 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -280 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 0 {name=l49 lab=secondp}
C {lab_pin.sym} 980 -280 0 0 {name=l50 lab=secondn}
C {lab_pin.sym} 1020 -250 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 -280 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l54 lab=secondp}
C {lab_pin.sym} 1220 -370 0 0 {name=l55 lab=secondn}
C {lab_pin.sym} 1220 -400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 0 {name=l57 lab=secondn}
C {lab_pin.sym} 1180 -280 0 0 {name=l58 lab=secondp}
C {lab_pin.sym} 1220 -250 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 -280 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -150 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -180 0 0 {name=l61 lab=secondp}
C {lab_pin.sym} 1000 -120 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 -150 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1150 -180 0 0 {name=l63 lab=secondn}
C {lab_pin.sym} 1150 -120 0 0 {name=l64 lab=vss}
T {Output driver} 1500 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l66 lab=secondn}
C {lab_pin.sym} 1520 -370 0 0 {name=l67 lab=out}
C {lab_pin.sym} 1520 -400 0 0 {name=l68 lab=vdd}
T {drives the MMD clock and tap buffer} 1540 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -280 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -310 0 0 {name=l69 lab=out}
C {lab_pin.sym} 1480 -280 0 0 {name=l70 lab=secondn}
C {lab_pin.sym} 1520 -250 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 -280 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1680 -400 0 0 {name=l74 lab=secondp}
C {lab_pin.sym} 1720 -370 0 0 {name=l75 lab=dummy}
C {lab_pin.sym} 1720 -400 0 0 {name=l76 lab=vdd}
T {dummy load for balance} 1740 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -280 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -310 0 0 {name=l77 lab=dummy}
C {lab_pin.sym} 1680 -280 0 0 {name=l78 lab=secondp}
C {lab_pin.sym} 1720 -250 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1720 -280 0 0 {name=l80 lab=vss}
