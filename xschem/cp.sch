v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -240 -140 2300 -140 {}
T {cp.sch    Current-steering charge pump with replica matching} -220 -120 0 0 0.5 0.5 {}
L 4 -240 -60 2300 -60 {}
C {ipin.sym} -560 0 0 0 {name=p1 lab=up}
C {ipin.sym} -560 40 0 0 {name=p2 lab=up_b}
C {ipin.sym} -560 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -560 120 0 0 {name=p4 lab=dn_b}
C {ipin.sym} -560 160 0 0 {name=p5 lab=preset}
C {iopin.sym} -560 200 0 0 {name=p6 lab=iref_cp}
C {ipin.sym} -560 240 0 0 {name=p7 lab=vpreset}
C {opin.sym} -560 280 0 0 {name=p8 lab=out}
C {iopin.sym} -560 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -560 360 0 0 {name=p10 lab=vss}
T {References} -200 20 0 0 0.4 0.4 {}
C {lab_pin.sym} 20 100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 130 0 0 {name=MR1 l=4u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 130 0 0 {name=l2 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {diode for the 100 uA of bias, l 4 um for flat output current} 70 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 160 0 0 {name=l4 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} 20 300 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 330 0 0 {name=MR2 l=4u w=704u ng=88 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 330 0 0 {name=l6 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} 20 330 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {2.2 units, 220 uA: the sink unit and the amplifier's mean pull} 70 320 0 0 0.2 0.2 {}
N 20 360 20 420 {lab=nb}
C {lab_pin.sym} 20 390 0 1 {name=l8 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MR3 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 450 0 1 {name=l10 sig_type=std_logic lab=vss}
T {sink unit, diode, 100 uA at mid pull} 70 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 480 0 0 {name=l11 sig_type=std_logic lab=vss}
T {Replica of one unit, held at out} 420 20 0 0 0.4 0.4 {}
C {lab_pin.sym} 620 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 130 0 0 {name=MRS l=4u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 0 {name=l13 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} 620 130 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {one source unit, as MR1} 670 120 0 0 0.2 0.2 {}
N 620 160 620 220 {lab=ru}
C {lab_pin.sym} 620 190 0 1 {name=l15 sig_type=std_logic lab=ru}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MUPR l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {always on, one sixth of MUP} 670 240 0 0 0.2 0.2 {}
N 620 280 620 340 {lab=r}
C {lab_pin.sym} 620 310 0 1 {name=l18 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 370 0 0 {name=MDNR l=0.13u w=5.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 370 0 1 {name=l20 sig_type=std_logic lab=vss}
T {always on, one sixth of MDN} 670 360 0 0 0.2 0.2 {}
N 620 400 620 460 {lab=rd}
C {lab_pin.sym} 620 430 0 1 {name=l21 sig_type=std_logic lab=rd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 490 0 0 {name=MSR l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 490 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 490 0 1 {name=l23 sig_type=std_logic lab=vss}
T {one sink unit, as MR3} 670 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 520 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 420 0 0 {name=CR model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l25 sig_type=std_logic lab=r}
C {lab_pin.sym} 420 450 0 0 {name=l26 sig_type=std_logic lab=vss}
T {9.6 pF, dominant pole of the matching loop} 490 410 0 0 0.2 0.2 {}
T {Matching amplifier} 1020 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 130 0 0 {name=MBT l=4u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l27 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} 1320 130 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {tail 60 uA, 0.6 of a source unit} 1370 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 100 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 1320 160 1320 190 {lab=bt}
N 1220 190 1420 190 {lab=bt}
N 1220 190 1220 220 {lab=bt}
N 1420 190 1420 220 {lab=bt}
C {lab_pin.sym} 1320 190 0 1 {name=l30 sig_type=std_logic lab=bt}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MB1 l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l31 sig_type=std_logic lab=r}
C {lab_pin.sym} 1220 250 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {pair in weak inversion, works at 0.15 V inputs} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=MB2 l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l33 sig_type=std_logic lab=os}
C {lab_pin.sym} 1420 250 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 280 0 0 {name=l35 sig_type=std_logic lab=vss}
T {matched to MB1} 1470 240 0 0 0.2 0.2 {}
N 1220 280 1220 350 {lab=nf}
C {lab_pin.sym} 1220 315 0 1 {name=l36 sig_type=std_logic lab=nf}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=MB3 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 380 0 0 {name=l37 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1220 380 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 410 0 0 {name=l39 sig_type=std_logic lab=vss}
T {diode of the pull mirror} 940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MB4 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 380 0 0 {name=l40 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1420 380 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 350 0 0 {name=l42 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 410 0 0 {name=l43 sig_type=std_logic lab=vss}
T {pulls 4 times MB3 from nb, for loop gain} 1470 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 160 0 0 {name=RF w=1e-6 l=77e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1720 130 0 0 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 190 0 0 {name=l45 sig_type=std_logic lab=os}
T {20 kohm, with CF keeps the pulse ripple of out from the pull} 1790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1720 280 0 0 {name=CF model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1720 250 0 0 {name=l46 sig_type=std_logic lab=os}
C {lab_pin.sym} 1720 310 0 0 {name=l47 sig_type=std_logic lab=vss}
T {5 pF} 1790 270 0 0 0.2 0.2 {}
T {Dummy buffer (unity gain)} 1420 460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 560 0 0 {name=MAT l=4u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 560 0 0 {name=l48 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} 1720 560 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {tail 50 uA, half a source unit} 1770 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 530 0 0 {name=l50 sig_type=std_logic lab=vdd}
N 1720 590 1720 620 {lab=ta}
N 1620 620 1820 620 {lab=ta}
N 1620 620 1620 650 {lab=ta}
N 1820 620 1820 650 {lab=ta}
C {lab_pin.sym} 1720 620 0 1 {name=l51 sig_type=std_logic lab=ta}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 680 0 0 {name=MA1 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 680 0 0 {name=l52 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 680 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {PMOS pair, follows out down to 0.15 V} 1280 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 680 0 0 {name=MA2 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 680 0 0 {name=l54 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1820 680 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {matched to MA1} 1870 670 0 0 0.2 0.2 {}
N 1620 710 1620 780 {lab=oa}
N 1820 710 1820 780 {lab=dummy}
C {lab_pin.sym} 1620 745 0 1 {name=l56 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1820 745 0 1 {name=l57 sig_type=std_logic lab=dummy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 810 0 0 {name=MA3 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 810 0 0 {name=l58 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1620 810 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 840 0 0 {name=l60 sig_type=std_logic lab=vss}
T {mirror in weak inversion} 1340 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 810 0 0 {name=MA4 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 810 0 0 {name=l61 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1820 810 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 840 0 0 {name=l63 sig_type=std_logic lab=vss}
T {saturated from 0.12 V of dummy} 1870 800 0 0 0.2 0.2 {}
T {Steered source and sink (Icp = 600 uA)} 420 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 760 0 0 {name=MSRC l=4u w=320u ng=32 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 760 0 0 {name=l64 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} 620 760 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {source, 6 units of MR1} 670 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 730 0 0 {name=l66 sig_type=std_logic lab=vdd}
N 620 790 620 820 {lab=xu}
N 520 820 820 820 {lab=xu}
N 520 820 520 850 {lab=xu}
N 820 820 820 850 {lab=xu}
C {lab_pin.sym} 620 820 0 1 {name=l67 sig_type=std_logic lab=xu}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 880 0 0 {name=MUP l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 880 0 0 {name=l68 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 520 880 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {UP switch} 570 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 880 0 0 {name=MUPD l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 880 0 0 {name=l70 sig_type=std_logic lab=up}
C {lab_pin.sym} 820 880 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {matched to MUP} 870 870 0 0 0.2 0.2 {}
N 520 910 520 1010 {lab=out}
N 400 960 520 960 {lab=out}
C {lab_pin.sym} 400 960 0 0 {name=l72 sig_type=std_logic lab=out}
N 820 910 820 1010 {lab=dummy}
N 820 960 1000 960 {lab=dummy}
N 1000 960 1000 1010 {lab=dummy}
C {lab_pin.sym} 1000 960 0 1 {name=l73 sig_type=std_logic lab=dummy}
C {sg13g2_pr/cap_cmim.sym} 1000 1040 0 0 {name=CD model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1010 0 0 {name=l74 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1000 1070 0 0 {name=l75 sig_type=std_logic lab=vss}
T {0.94 pF, absorbs steering steps} 1070 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1040 0 0 {name=MDN l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1040 0 0 {name=l76 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 1040 0 1 {name=l77 sig_type=std_logic lab=vss}
T {DN switch, wide for 0.15 V} 570 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=MDND l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1040 0 0 {name=l78 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 820 1040 0 1 {name=l79 sig_type=std_logic lab=vss}
T {matched to MDN} 870 1030 0 0 0.2 0.2 {}
N 520 1070 520 1110 {lab=xd}
N 820 1070 820 1110 {lab=xd}
N 520 1110 820 1110 {lab=xd}
N 620 1110 620 1140 {lab=xd}
C {lab_pin.sym} 620 1110 0 1 {name=l80 sig_type=std_logic lab=xd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1170 0 0 {name=MSNK l=2u w=40u ng=4 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 0 {name=l81 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 1170 0 1 {name=l82 sig_type=std_logic lab=vss}
T {sink, 6 units of MR3, no cascode for 0.15 V} 670 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1200 0 0 {name=l83 sig_type=std_logic lab=vss}
T {Preset} -200 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MPRE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=l84 sig_type=std_logic lab=preset}
C {lab_pin.sym} 20 760 0 1 {name=l85 sig_type=std_logic lab=vss}
T {ties out to vpreset, the only device that preset drives} 70 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 730 0 0 {name=l86 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 790 0 0 {name=l87 sig_type=std_logic lab=vpreset}
T {Wire estimates} -200 1300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -200 1400 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -200 1370 0 0 {name=l88 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} -200 1430 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -40 1400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -40 1370 0 0 {name=l90 sig_type=std_logic lab=nb}
C {lab_pin.sym} -40 1430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1400 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l92 sig_type=std_logic lab=xu}
C {lab_pin.sym} 120 1430 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 1400 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l94 sig_type=std_logic lab=xd}
C {lab_pin.sym} 280 1430 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 1400 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 440 1370 0 0 {name=l96 sig_type=std_logic lab=out}
C {lab_pin.sym} 440 1430 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l98 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 600 1430 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 1400 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 1370 0 0 {name=l100 sig_type=std_logic lab=r}
C {lab_pin.sym} 760 1430 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 1400 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l102 sig_type=std_logic lab=bt}
C {lab_pin.sym} 920 1430 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 1400 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 1370 0 0 {name=l104 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1080 1430 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 1400 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 1370 0 0 {name=l106 sig_type=std_logic lab=os}
C {lab_pin.sym} 1240 1430 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1400 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l108 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1400 1430 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1400 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 0 {name=l110 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1560 1430 0 0 {name=l111 sig_type=std_logic lab=vss}
