v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -240 -140 1900 -140 {}
T {cp.sch    Current-steering charge pump with preset} -220 -120 0 0 0.5 0.5 {}
L 4 -240 -60 1900 -60 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 130 0 0 {name=MR1 l=4u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {diode for the 100 uA of bias, l 4 um for flat output current} 70 120 0 0 0.2 0.2 {}
N 20 160 20 190 {lab=iref_cp}
N -20 130 -20 190 {lab=iref_cp}
N -20 190 20 190 {lab=iref_cp}
C {lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=iref_cp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 290 0 0 {name=MR2 l=4u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 290 0 0 {name=l4 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} 20 260 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {100 uA into the sink reference} 70 280 0 0 0.2 0.2 {}
N 20 320 20 345 {lab=na}
N 20 345 20 370 {lab=na}
C {lab_pin.sym} 20 345 0 1 {name=l7 sig_type=std_logic lab=na}
C {sg13g2_pr/rppd.sym} 20 400 0 0 {name=RC w=1e-6 l=7.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {2 kohm, 0.2 V for the cascode gate over nb} 90 390 0 0 0.2 0.2 {}
N 20 430 20 455 {lab=nb}
N 20 455 20 480 {lab=nb}
C {lab_pin.sym} 20 455 0 1 {name=l8 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=MC3 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 510 0 0 {name=l9 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 510 0 1 {name=l10 sig_type=std_logic lab=vss}
T {cascode, holds MR3 at the sink's drain voltage} 70 500 0 0 0.2 0.2 {}
N 20 540 20 555 {lab=nr}
N 20 555 20 570 {lab=nr}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MR3 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 630 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l13 sig_type=std_logic lab=vss}
T {sink unit, moderate inversion for 0.2 V of drain} 70 590 0 0 0.2 0.2 {}
T {Steered source and sink (Icp = 600 uA)} 420 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 130 0 0 {name=MSRC l=4u w=320u ng=32 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 0 {name=l14 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} 620 100 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {source, 6 units of MR1} 670 120 0 0 0.2 0.2 {}
N 620 160 620 190 {lab=xu}
N 520 190 620 190 {lab=xu}
N 620 190 820 190 {lab=xu}
N 520 190 520 220 {lab=xu}
N 820 190 820 220 {lab=xu}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=MUP l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l17 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 520 250 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {} 570 240 0 0 0.2 0.2 {}
T {UP switch, wide for 0.9 V} 380 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MUPD l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l19 sig_type=std_logic lab=up}
C {lab_pin.sym} 820 250 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matched to MUP} 870 240 0 0 0.2 0.2 {}
N 520 280 520 330 {lab=out}
N 520 330 520 380 {lab=out}
N 820 280 820 330 {lab=dummy}
N 820 330 820 380 {lab=dummy}
N 400 330 520 330 {lab=out}
C {lab_pin.sym} 400 330 0 0 {name=l21 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 410 0 0 {name=MDN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 410 0 0 {name=l22 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 410 0 1 {name=l23 sig_type=std_logic lab=vss}
T {} 570 400 0 0 0.2 0.2 {}
T {DN switch} 380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 410 0 0 {name=MDND l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 410 0 0 {name=l24 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 820 410 0 1 {name=l25 sig_type=std_logic lab=vss}
T {matched to MDN} 870 400 0 0 0.2 0.2 {}
N 520 440 520 480 {lab=xd}
N 820 440 820 480 {lab=xd}
N 520 480 620 480 {lab=xd}
N 620 480 820 480 {lab=xd}
N 620 480 620 510 {lab=xd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MC l=1u w=40u ng=4 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 540 0 0 {name=l26 sig_type=std_logic lab=na}
C {lab_pin.sym} 620 540 0 1 {name=l27 sig_type=std_logic lab=vss}
T {sink cascode, 6 units of MC3} 670 530 0 0 0.2 0.2 {}
N 620 570 620 585 {lab=xs}
N 620 585 620 600 {lab=xs}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 630 0 0 {name=MSNK l=2u w=40u ng=4 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 630 0 0 {name=l28 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 660 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 630 0 1 {name=l30 sig_type=std_logic lab=vss}
T {sink, 6 units of MR3} 670 620 0 0 0.2 0.2 {}
T {Dummy buffer (unity gain)} 1000 20 0 0 0.4 0.4 {}
N 820 330 1000 330 {lab=dummy}
N 1000 330 1000 370 {lab=dummy}
N 1000 330 1000 120 {lab=dummy}
N 1000 120 1480 120 {lab=dummy}
N 1480 120 1480 330 {lab=dummy}
N 1420 330 1480 330 {lab=dummy}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CD model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 430 0 0 {name=l31 sig_type=std_logic lab=vss}
T {0.94 pF, absorbs steering steps} 850 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MA3 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 220 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {} 1270 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 220 0 0 {name=MA4 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 220 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {} 1470 210 0 0 0.2 0.2 {}
T {mirror, low gate drive for 0.9 V inputs} 1230 170 0 0 0.2 0.2 {}
N 1220 250 1220 285 {lab=oa}
N 1220 285 1220 330 {lab=oa}
N 1220 285 1300 285 {lab=oa}
N 1300 285 1300 220 {lab=oa}
N 1300 220 1380 220 {lab=oa}
N 1180 220 1180 160 {lab=oa}
N 1180 160 1300 160 {lab=oa}
N 1300 160 1300 220 {lab=oa}
N 1420 250 1420 300 {lab=dummy}
N 1420 300 1420 330 {lab=dummy}
N 1420 330 1420 360 {lab=dummy}
N 1380 390 1380 300 {lab=dummy}
N 1380 300 1420 300 {lab=dummy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 390 0 0 {name=MA1 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 390 0 0 {name=l36 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 390 0 1 {name=l37 sig_type=std_logic lab=vss}
T {} 1270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 390 0 0 {name=MA2 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 390 0 1 {name=l38 sig_type=std_logic lab=vss}
T {} 1470 380 0 0 0.2 0.2 {}
T {pair, weak inversion for 0.3 V inputs} 1230 470 0 0 0.2 0.2 {}
N 1220 360 1220 330 {lab=oa}
N 1220 420 1220 450 {lab=tail}
N 1420 420 1420 450 {lab=tail}
N 1220 450 1320 450 {lab=tail}
N 1320 450 1420 450 {lab=tail}
N 1320 450 1320 500 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 530 0 0 {name=MA5 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 530 0 0 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1320 560 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 530 0 1 {name=l41 sig_type=std_logic lab=vss}
T {tail 50 uA, half a sink unit} 1370 520 0 0 0.2 0.2 {}
T {Preset} -200 720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MPRE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 820 0 0 {name=l43 sig_type=std_logic lab=preset}
C {lab_pin.sym} 20 850 0 0 {name=l44 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 20 820 0 1 {name=l45 sig_type=std_logic lab=vss}
T {ties out to vpreset, the only device that preset drives} 70 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 1 {name=l46 sig_type=std_logic lab=xu}
C {lab_pin.sym} 620 480 0 1 {name=l47 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1000 330 0 1 {name=l48 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1220 285 0 0 {name=l49 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1320 450 0 1 {name=l50 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 585 0 1 {name=l51 sig_type=std_logic lab=xs}
C {lab_pin.sym} 20 555 0 1 {name=l52 sig_type=std_logic lab=nr}
T {Wire estimates} 420 720 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 440 820 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 440 790 0 0 {name=l53 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} 440 850 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 820 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 790 0 0 {name=l55 sig_type=std_logic lab=na}
C {lab_pin.sym} 600 850 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 820 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 790 0 0 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 760 850 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 820 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920 790 0 0 {name=l59 sig_type=std_logic lab=xu}
C {lab_pin.sym} 920 850 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 820 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 790 0 0 {name=l61 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1080 850 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 820 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1240 790 0 0 {name=l63 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 850 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 820 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 790 0 0 {name=l65 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1400 850 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 820 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 790 0 0 {name=l67 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1560 850 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1720 820 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1720 790 0 0 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1720 850 0 0 {name=l70 sig_type=std_logic lab=vss}
