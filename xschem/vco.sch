v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco.sch    5 GHz cross-coupled HBT core, bank and varactor} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=lp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=ln}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vtune}
C {ipin.sym} -400 120 0 0 {name=p4 lab=b0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=b4}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbt}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vcc}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {Core} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=12}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=lp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=12}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ln}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=base2}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {Nx=12, wide to cut emitter resistance, gm 45 mS} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=lp}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=base2}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=ln}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=base1}
T {base coupling 400 fF, passes 0.9 of the swing} 400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=base1}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=vbb}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R2 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=base2}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=vbb}
T {base bias 5 kOhm} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M1 l=0.3u w=5u ng=2 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 920 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l19 lab=vbt}
C {lab_pin.sym} 920 0 0 0 {name=l20 lab=vss}
T {tail 3.0 mA, unit devices} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R3 w=0.5e-6 l=12.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1100 -30 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 1100 30 0 0 {name=l22 lab=vbb}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=vbb}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=vbb}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=vbbe}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R4 w=0.5e-6 l=14.3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1400 -30 0 0 {name=l27 lab=vbbe}
C {lab_pin.sym} 1400 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l29 lab=vbb}
C {lab_pin.sym} 1500 30 0 0 {name=l30 lab=vss}
T {vbb about 1.14 V, tail node near 0.3 V} 1100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C4 model=cap_cmim w=19.27e-6 l=19.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l31 lab=lp}
C {lab_pin.sym} 1600 30 0 0 {name=l32 lab=ln}
T {fixed 0.56 pF sets the band centre} 1600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 1800 30 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l35 lab=base1}
C {lab_pin.sym} 1900 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l37 lab=base2}
C {lab_pin.sym} 2000 30 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l39 lab=lp}
C {lab_pin.sym} 2100 30 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l41 lab=ln}
C {lab_pin.sym} 2200 30 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l43 lab=vbb}
C {lab_pin.sym} 2300 30 0 0 {name=l44 lab=vss}
T {Band bank (code 31 lowest frequency)} 0 200 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R5 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l46 lab=vmid}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=R6 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 100 270 0 0 {name=l47 lab=vmid}
C {lab_pin.sym} 100 330 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C11 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l49 lab=vmid}
C {lab_pin.sym} 200 330 0 0 {name=l50 lab=vss}
T {vmid 0.6 V, bias of off switches} 0 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C12 model=cap_cmim w=5.26e-6 l=5.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l51 lab=lp}
C {lab_pin.sym} 0 530 0 0 {name=l52 lab=swd0}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=C13 model=cap_cmim w=5.26e-6 l=5.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 470 0 0 {name=l53 lab=ln}
C {lab_pin.sym} 100 530 0 0 {name=l54 lab=sws0}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l55 lab=swd0}
C {lab_pin.sym} 320 530 0 0 {name=l56 lab=sws0}
C {lab_pin.sym} 280 500 0 0 {name=l57 lab=swg0}
C {lab_pin.sym} 320 500 0 0 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 500 500 0 0 {name=R7 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 500 470 0 0 {name=l59 lab=swd0}
C {lab_pin.sym} 500 530 0 0 {name=l60 lab=swb0}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R8 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 470 0 0 {name=l61 lab=sws0}
C {lab_pin.sym} 600 530 0 0 {name=l62 lab=swb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l63 lab=swi0}
C {lab_pin.sym} 820 530 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 780 500 0 0 {name=l65 lab=b0}
C {lab_pin.sym} 820 500 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 500 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 470 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 970 530 0 0 {name=l68 lab=swi0}
C {lab_pin.sym} 930 500 0 0 {name=l69 lab=b0}
C {lab_pin.sym} 970 500 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l71 lab=swg0}
C {lab_pin.sym} 1120 530 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1080 500 0 0 {name=l73 lab=swi0}
C {lab_pin.sym} 1120 500 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 500 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 470 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1270 530 0 0 {name=l76 lab=swg0}
C {lab_pin.sym} 1230 500 0 0 {name=l77 lab=swi0}
C {lab_pin.sym} 1270 500 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l79 lab=swb0}
C {lab_pin.sym} 1420 530 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1380 500 0 0 {name=l81 lab=swg0}
C {lab_pin.sym} 1420 500 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 500 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 470 0 0 {name=l83 lab=vmid}
C {lab_pin.sym} 1570 530 0 0 {name=l84 lab=swb0}
C {lab_pin.sym} 1530 500 0 0 {name=l85 lab=swg0}
C {lab_pin.sym} 1570 500 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1700 500 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l87 lab=swd0}
C {lab_pin.sym} 1700 530 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l89 lab=sws0}
C {lab_pin.sym} 1800 530 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 500 0 0 {name=C16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 470 0 0 {name=l91 lab=swg0}
C {lab_pin.sym} 1900 530 0 0 {name=l92 lab=vss}
T {unit 43 fF per side, binary by m} 0 560 0 0 0.2 0.2 {}
T {switch Q about 40 at 5 GHz} 300 560 0 0 0.2 0.2 {}
T {off at 0.6 V, on at 0 V} 500 560 0 0 0.2 0.2 {}
T {bit buffer} 800 560 0 0 0.2 0.2 {}
T {bias inverter on vmid} 1400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C17 model=cap_cmim w=5.26e-6 l=5.26e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l93 lab=lp}
C {lab_pin.sym} 0 730 0 0 {name=l94 lab=swd1}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=C18 model=cap_cmim w=5.26e-6 l=5.26e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l95 lab=ln}
C {lab_pin.sym} 100 730 0 0 {name=l96 lab=sws1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M9 l=0.13u w=16u ng=8 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l97 lab=swd1}
C {lab_pin.sym} 320 730 0 0 {name=l98 lab=sws1}
C {lab_pin.sym} 280 700 0 0 {name=l99 lab=swg1}
C {lab_pin.sym} 320 700 0 0 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=R9 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 500 670 0 0 {name=l101 lab=swd1}
C {lab_pin.sym} 500 730 0 0 {name=l102 lab=swb1}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=R10 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 670 0 0 {name=l103 lab=sws1}
C {lab_pin.sym} 600 730 0 0 {name=l104 lab=swb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l105 lab=swi1}
C {lab_pin.sym} 820 730 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 780 700 0 0 {name=l107 lab=b1}
C {lab_pin.sym} 820 700 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 700 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 670 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 970 730 0 0 {name=l110 lab=swi1}
C {lab_pin.sym} 930 700 0 0 {name=l111 lab=b1}
C {lab_pin.sym} 970 700 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l113 lab=swg1}
C {lab_pin.sym} 1120 730 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1080 700 0 0 {name=l115 lab=swi1}
C {lab_pin.sym} 1120 700 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 700 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 670 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1270 730 0 0 {name=l118 lab=swg1}
C {lab_pin.sym} 1230 700 0 0 {name=l119 lab=swi1}
C {lab_pin.sym} 1270 700 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l121 lab=swb1}
C {lab_pin.sym} 1420 730 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1380 700 0 0 {name=l123 lab=swg1}
C {lab_pin.sym} 1420 700 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 700 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 670 0 0 {name=l125 lab=vmid}
C {lab_pin.sym} 1570 730 0 0 {name=l126 lab=swb1}
C {lab_pin.sym} 1530 700 0 0 {name=l127 lab=swg1}
C {lab_pin.sym} 1570 700 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1700 700 0 0 {name=C19 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l129 lab=swd1}
C {lab_pin.sym} 1700 730 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 700 0 0 {name=C20 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l131 lab=sws1}
C {lab_pin.sym} 1800 730 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 700 0 0 {name=C21 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1900 670 0 0 {name=l133 lab=swg1}
C {lab_pin.sym} 1900 730 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C22 model=cap_cmim w=5.26e-6 l=5.26e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l135 lab=lp}
C {lab_pin.sym} 0 930 0 0 {name=l136 lab=swd2}
C {sg13g2_pr/cap_cmim.sym} 100 900 0 0 {name=C23 model=cap_cmim w=5.26e-6 l=5.26e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l137 lab=ln}
C {lab_pin.sym} 100 930 0 0 {name=l138 lab=sws2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M16 l=0.13u w=16u ng=8 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l139 lab=swd2}
C {lab_pin.sym} 320 930 0 0 {name=l140 lab=sws2}
C {lab_pin.sym} 280 900 0 0 {name=l141 lab=swg2}
C {lab_pin.sym} 320 900 0 0 {name=l142 lab=vss}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=R11 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 500 870 0 0 {name=l143 lab=swd2}
C {lab_pin.sym} 500 930 0 0 {name=l144 lab=swb2}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R12 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 870 0 0 {name=l145 lab=sws2}
C {lab_pin.sym} 600 930 0 0 {name=l146 lab=swb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l147 lab=swi2}
C {lab_pin.sym} 820 930 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l149 lab=b2}
C {lab_pin.sym} 820 900 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 900 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 870 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 970 930 0 0 {name=l152 lab=swi2}
C {lab_pin.sym} 930 900 0 0 {name=l153 lab=b2}
C {lab_pin.sym} 970 900 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l155 lab=swg2}
C {lab_pin.sym} 1120 930 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 1080 900 0 0 {name=l157 lab=swi2}
C {lab_pin.sym} 1120 900 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 900 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 870 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1270 930 0 0 {name=l160 lab=swg2}
C {lab_pin.sym} 1230 900 0 0 {name=l161 lab=swi2}
C {lab_pin.sym} 1270 900 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l163 lab=swb2}
C {lab_pin.sym} 1420 930 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1380 900 0 0 {name=l165 lab=swg2}
C {lab_pin.sym} 1420 900 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 900 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 870 0 0 {name=l167 lab=vmid}
C {lab_pin.sym} 1570 930 0 0 {name=l168 lab=swb2}
C {lab_pin.sym} 1530 900 0 0 {name=l169 lab=swg2}
C {lab_pin.sym} 1570 900 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1700 900 0 0 {name=C24 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l171 lab=swd2}
C {lab_pin.sym} 1700 930 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 900 0 0 {name=C25 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l173 lab=sws2}
C {lab_pin.sym} 1800 930 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 900 0 0 {name=C26 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1900 870 0 0 {name=l175 lab=swg2}
C {lab_pin.sym} 1900 930 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C27 model=cap_cmim w=5.26e-6 l=5.26e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l177 lab=lp}
C {lab_pin.sym} 0 1130 0 0 {name=l178 lab=swd3}
C {sg13g2_pr/cap_cmim.sym} 100 1100 0 0 {name=C28 model=cap_cmim w=5.26e-6 l=5.26e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 100 1070 0 0 {name=l179 lab=ln}
C {lab_pin.sym} 100 1130 0 0 {name=l180 lab=sws3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=M23 l=0.13u w=16u ng=8 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l181 lab=swd3}
C {lab_pin.sym} 320 1130 0 0 {name=l182 lab=sws3}
C {lab_pin.sym} 280 1100 0 0 {name=l183 lab=swg3}
C {lab_pin.sym} 320 1100 0 0 {name=l184 lab=vss}
C {sg13g2_pr/rppd.sym} 500 1100 0 0 {name=R13 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 500 1070 0 0 {name=l185 lab=swd3}
C {lab_pin.sym} 500 1130 0 0 {name=l186 lab=swb3}
C {sg13g2_pr/rppd.sym} 600 1100 0 0 {name=R14 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 1070 0 0 {name=l187 lab=sws3}
C {lab_pin.sym} 600 1130 0 0 {name=l188 lab=swb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l189 lab=swi3}
C {lab_pin.sym} 820 1130 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 780 1100 0 0 {name=l191 lab=b3}
C {lab_pin.sym} 820 1100 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1100 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1070 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 970 1130 0 0 {name=l194 lab=swi3}
C {lab_pin.sym} 930 1100 0 0 {name=l195 lab=b3}
C {lab_pin.sym} 970 1100 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 0 {name=l197 lab=swg3}
C {lab_pin.sym} 1120 1130 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 1080 1100 0 0 {name=l199 lab=swi3}
C {lab_pin.sym} 1120 1100 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1100 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1070 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1270 1130 0 0 {name=l202 lab=swg3}
C {lab_pin.sym} 1230 1100 0 0 {name=l203 lab=swi3}
C {lab_pin.sym} 1270 1100 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l205 lab=swb3}
C {lab_pin.sym} 1420 1130 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1380 1100 0 0 {name=l207 lab=swg3}
C {lab_pin.sym} 1420 1100 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1100 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 1070 0 0 {name=l209 lab=vmid}
C {lab_pin.sym} 1570 1130 0 0 {name=l210 lab=swb3}
C {lab_pin.sym} 1530 1100 0 0 {name=l211 lab=swg3}
C {lab_pin.sym} 1570 1100 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1700 1100 0 0 {name=C29 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l213 lab=swd3}
C {lab_pin.sym} 1700 1130 0 0 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1100 0 0 {name=C30 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l215 lab=sws3}
C {lab_pin.sym} 1800 1130 0 0 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 1100 0 0 {name=C31 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 0 {name=l217 lab=swg3}
C {lab_pin.sym} 1900 1130 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C32 model=cap_cmim w=5.26e-6 l=5.26e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l219 lab=lp}
C {lab_pin.sym} 0 1330 0 0 {name=l220 lab=swd4}
C {sg13g2_pr/cap_cmim.sym} 100 1300 0 0 {name=C33 model=cap_cmim w=5.26e-6 l=5.26e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 100 1270 0 0 {name=l221 lab=ln}
C {lab_pin.sym} 100 1330 0 0 {name=l222 lab=sws4}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=M30 l=0.13u w=16u ng=8 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l223 lab=swd4}
C {lab_pin.sym} 320 1330 0 0 {name=l224 lab=sws4}
C {lab_pin.sym} 280 1300 0 0 {name=l225 lab=swg4}
C {lab_pin.sym} 320 1300 0 0 {name=l226 lab=vss}
C {sg13g2_pr/rppd.sym} 500 1300 0 0 {name=R15 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 500 1270 0 0 {name=l227 lab=swd4}
C {lab_pin.sym} 500 1330 0 0 {name=l228 lab=swb4}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=R16 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 1270 0 0 {name=l229 lab=sws4}
C {lab_pin.sym} 600 1330 0 0 {name=l230 lab=swb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l231 lab=swi4}
C {lab_pin.sym} 820 1330 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 780 1300 0 0 {name=l233 lab=b4}
C {lab_pin.sym} 820 1300 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1300 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1270 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 970 1330 0 0 {name=l236 lab=swi4}
C {lab_pin.sym} 930 1300 0 0 {name=l237 lab=b4}
C {lab_pin.sym} 970 1300 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 0 {name=l239 lab=swg4}
C {lab_pin.sym} 1120 1330 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 1080 1300 0 0 {name=l241 lab=swi4}
C {lab_pin.sym} 1120 1300 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1300 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1270 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1270 1330 0 0 {name=l244 lab=swg4}
C {lab_pin.sym} 1230 1300 0 0 {name=l245 lab=swi4}
C {lab_pin.sym} 1270 1300 0 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l247 lab=swb4}
C {lab_pin.sym} 1420 1330 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 1380 1300 0 0 {name=l249 lab=swg4}
C {lab_pin.sym} 1420 1300 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1300 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 1270 0 0 {name=l251 lab=vmid}
C {lab_pin.sym} 1570 1330 0 0 {name=l252 lab=swb4}
C {lab_pin.sym} 1530 1300 0 0 {name=l253 lab=swg4}
C {lab_pin.sym} 1570 1300 0 0 {name=l254 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1700 1300 0 0 {name=C34 model=cparasitic C=48f spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l255 lab=swd4}
C {lab_pin.sym} 1700 1330 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1300 0 0 {name=C35 model=cparasitic C=48f spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 0 {name=l257 lab=sws4}
C {lab_pin.sym} 1800 1330 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 1300 0 0 {name=C36 model=cparasitic C=18f spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 0 {name=l259 lab=swg4}
C {lab_pin.sym} 1900 1330 0 0 {name=l260 lab=vss}
T {Varactor slices (inversion mode, S/D on vtune)} 0 1600 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=R17 w=0.5e-6 l=29.07e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 1670 0 0 {name=l261 lab=vb0}
C {lab_pin.sym} 0 1730 0 0 {name=l262 lab=vss}
C {sg13g2_pr/rppd.sym} 100 1700 0 0 {name=R18 w=0.5e-6 l=20.35e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 100 1670 0 0 {name=l263 lab=vb1}
C {lab_pin.sym} 100 1730 0 0 {name=l264 lab=vb0}
C {sg13g2_pr/rppd.sym} 200 1700 0 0 {name=R19 w=0.5e-6 l=20.35e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 1670 0 0 {name=l265 lab=vb2}
C {lab_pin.sym} 200 1730 0 0 {name=l266 lab=vb1}
C {sg13g2_pr/rppd.sym} 300 1700 0 0 {name=R20 w=0.5e-6 l=20.35e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 300 1670 0 0 {name=l267 lab=vb3}
C {lab_pin.sym} 300 1730 0 0 {name=l268 lab=vb2}
C {sg13g2_pr/rppd.sym} 400 1700 0 0 {name=R21 w=0.5e-6 l=21.32e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 400 1670 0 0 {name=l269 lab=vb4}
C {lab_pin.sym} 400 1730 0 0 {name=l270 lab=vb3}
C {sg13g2_pr/rppd.sym} 500 1700 0 0 {name=R22 w=0.5e-6 l=4.84e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 500 1670 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 500 1730 0 0 {name=l272 lab=vb4}
C {sg13g2_pr/cap_cmim.sym} 700 1700 0 0 {name=C37 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1670 0 0 {name=l273 lab=vb0}
C {lab_pin.sym} 700 1730 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 1700 0 0 {name=C38 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1670 0 0 {name=l275 lab=vb1}
C {lab_pin.sym} 800 1730 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1700 0 0 {name=C39 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1670 0 0 {name=l277 lab=vb2}
C {lab_pin.sym} 900 1730 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1700 0 0 {name=C40 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 0 {name=l279 lab=vb3}
C {lab_pin.sym} 1000 1730 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 1700 0 0 {name=C41 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1670 0 0 {name=l281 lab=vb4}
C {lab_pin.sym} 1100 1730 0 0 {name=l282 lab=vss}
T {ladder taps 0.30, 0.51, 0.72, 0.93, 1.15 V at vdd 1.2 V} 0 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=C42 model=cap_cmim w=3.15e-6 l=3.15e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l283 lab=lp}
C {lab_pin.sym} 0 1930 0 0 {name=l284 lab=vgp0}
C {sg13g2_pr/cap_cmim.sym} 100 1900 0 0 {name=C43 model=cap_cmim w=3.15e-6 l=3.15e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 100 1870 0 0 {name=l285 lab=ln}
C {lab_pin.sym} 100 1930 0 0 {name=l286 lab=vgn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1900 0 0 {name=M37 l=0.25u w=10u ng=10 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 320 1870 0 0 {name=l287 lab=vtune}
C {lab_pin.sym} 320 1930 0 0 {name=l288 lab=vtune}
C {lab_pin.sym} 280 1900 0 0 {name=l289 lab=vgp0}
C {lab_pin.sym} 320 1900 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1900 0 0 {name=M38 l=0.25u w=10u ng=10 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 470 1870 0 0 {name=l291 lab=vtune}
C {lab_pin.sym} 470 1930 0 0 {name=l292 lab=vtune}
C {lab_pin.sym} 430 1900 0 0 {name=l293 lab=vgn0}
C {lab_pin.sym} 470 1900 0 0 {name=l294 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1900 0 0 {name=R23 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 1870 0 0 {name=l295 lab=vgp0}
C {lab_pin.sym} 600 1930 0 0 {name=l296 lab=vb0}
C {sg13g2_pr/rppd.sym} 700 1900 0 0 {name=R24 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 700 1870 0 0 {name=l297 lab=vgn0}
C {lab_pin.sym} 700 1930 0 0 {name=l298 lab=vb0}
C {sg13g2_pr/cap_cpara.sym} 900 1900 0 0 {name=C44 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 1870 0 0 {name=l299 lab=vgp0}
C {lab_pin.sym} 900 1930 0 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1900 0 0 {name=C45 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 1870 0 0 {name=l301 lab=vgn0}
C {lab_pin.sym} 1000 1930 0 0 {name=l302 lab=vss}
T {slice 0: 10 units, coupling 15 fF each} 0 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C46 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l303 lab=lp}
C {lab_pin.sym} 0 2130 0 0 {name=l304 lab=vgp1}
C {sg13g2_pr/cap_cmim.sym} 100 2100 0 0 {name=C47 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 100 2070 0 0 {name=l305 lab=ln}
C {lab_pin.sym} 100 2130 0 0 {name=l306 lab=vgn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=M39 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 320 2070 0 0 {name=l307 lab=vtune}
C {lab_pin.sym} 320 2130 0 0 {name=l308 lab=vtune}
C {lab_pin.sym} 280 2100 0 0 {name=l309 lab=vgp1}
C {lab_pin.sym} 320 2100 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2100 0 0 {name=M40 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 470 2070 0 0 {name=l311 lab=vtune}
C {lab_pin.sym} 470 2130 0 0 {name=l312 lab=vtune}
C {lab_pin.sym} 430 2100 0 0 {name=l313 lab=vgn1}
C {lab_pin.sym} 470 2100 0 0 {name=l314 lab=vss}
C {sg13g2_pr/rppd.sym} 600 2100 0 0 {name=R25 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 2070 0 0 {name=l315 lab=vgp1}
C {lab_pin.sym} 600 2130 0 0 {name=l316 lab=vb1}
C {sg13g2_pr/rppd.sym} 700 2100 0 0 {name=R26 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 700 2070 0 0 {name=l317 lab=vgn1}
C {lab_pin.sym} 700 2130 0 0 {name=l318 lab=vb1}
C {sg13g2_pr/cap_cpara.sym} 900 2100 0 0 {name=C48 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 2070 0 0 {name=l319 lab=vgp1}
C {lab_pin.sym} 900 2130 0 0 {name=l320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2100 0 0 {name=C49 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 2070 0 0 {name=l321 lab=vgn1}
C {lab_pin.sym} 1000 2130 0 0 {name=l322 lab=vss}
T {slice 1: 8 units, coupling 15 fF each} 0 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2300 0 0 {name=C50 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 2270 0 0 {name=l323 lab=lp}
C {lab_pin.sym} 0 2330 0 0 {name=l324 lab=vgp2}
C {sg13g2_pr/cap_cmim.sym} 100 2300 0 0 {name=C51 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 100 2270 0 0 {name=l325 lab=ln}
C {lab_pin.sym} 100 2330 0 0 {name=l326 lab=vgn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2300 0 0 {name=M41 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 320 2270 0 0 {name=l327 lab=vtune}
C {lab_pin.sym} 320 2330 0 0 {name=l328 lab=vtune}
C {lab_pin.sym} 280 2300 0 0 {name=l329 lab=vgp2}
C {lab_pin.sym} 320 2300 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2300 0 0 {name=M42 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 470 2270 0 0 {name=l331 lab=vtune}
C {lab_pin.sym} 470 2330 0 0 {name=l332 lab=vtune}
C {lab_pin.sym} 430 2300 0 0 {name=l333 lab=vgn2}
C {lab_pin.sym} 470 2300 0 0 {name=l334 lab=vss}
C {sg13g2_pr/rppd.sym} 600 2300 0 0 {name=R27 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 2270 0 0 {name=l335 lab=vgp2}
C {lab_pin.sym} 600 2330 0 0 {name=l336 lab=vb2}
C {sg13g2_pr/rppd.sym} 700 2300 0 0 {name=R28 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 700 2270 0 0 {name=l337 lab=vgn2}
C {lab_pin.sym} 700 2330 0 0 {name=l338 lab=vb2}
C {sg13g2_pr/cap_cpara.sym} 900 2300 0 0 {name=C52 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 2270 0 0 {name=l339 lab=vgp2}
C {lab_pin.sym} 900 2330 0 0 {name=l340 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2300 0 0 {name=C53 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 2270 0 0 {name=l341 lab=vgn2}
C {lab_pin.sym} 1000 2330 0 0 {name=l342 lab=vss}
T {slice 2: 8 units, coupling 15 fF each} 0 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2500 0 0 {name=C54 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l343 lab=lp}
C {lab_pin.sym} 0 2530 0 0 {name=l344 lab=vgp3}
C {sg13g2_pr/cap_cmim.sym} 100 2500 0 0 {name=C55 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 100 2470 0 0 {name=l345 lab=ln}
C {lab_pin.sym} 100 2530 0 0 {name=l346 lab=vgn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2500 0 0 {name=M43 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 320 2470 0 0 {name=l347 lab=vtune}
C {lab_pin.sym} 320 2530 0 0 {name=l348 lab=vtune}
C {lab_pin.sym} 280 2500 0 0 {name=l349 lab=vgp3}
C {lab_pin.sym} 320 2500 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2500 0 0 {name=M44 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 470 2470 0 0 {name=l351 lab=vtune}
C {lab_pin.sym} 470 2530 0 0 {name=l352 lab=vtune}
C {lab_pin.sym} 430 2500 0 0 {name=l353 lab=vgn3}
C {lab_pin.sym} 470 2500 0 0 {name=l354 lab=vss}
C {sg13g2_pr/rppd.sym} 600 2500 0 0 {name=R29 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 2470 0 0 {name=l355 lab=vgp3}
C {lab_pin.sym} 600 2530 0 0 {name=l356 lab=vb3}
C {sg13g2_pr/rppd.sym} 700 2500 0 0 {name=R30 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 700 2470 0 0 {name=l357 lab=vgn3}
C {lab_pin.sym} 700 2530 0 0 {name=l358 lab=vb3}
C {sg13g2_pr/cap_cpara.sym} 900 2500 0 0 {name=C56 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 2470 0 0 {name=l359 lab=vgp3}
C {lab_pin.sym} 900 2530 0 0 {name=l360 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2500 0 0 {name=C57 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 0 {name=l361 lab=vgn3}
C {lab_pin.sym} 1000 2530 0 0 {name=l362 lab=vss}
T {slice 3: 8 units, coupling 15 fF each} 0 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=C58 model=cap_cmim w=1.8e-6 l=1.8e-6 m=38 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l363 lab=lp}
C {lab_pin.sym} 0 2730 0 0 {name=l364 lab=vgp4}
C {sg13g2_pr/cap_cmim.sym} 100 2700 0 0 {name=C59 model=cap_cmim w=1.8e-6 l=1.8e-6 m=38 spiceprefix=X}
C {lab_pin.sym} 100 2670 0 0 {name=l365 lab=ln}
C {lab_pin.sym} 100 2730 0 0 {name=l366 lab=vgn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2700 0 0 {name=M45 l=0.25u w=10u ng=10 m=38 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 320 2670 0 0 {name=l367 lab=vtune}
C {lab_pin.sym} 320 2730 0 0 {name=l368 lab=vtune}
C {lab_pin.sym} 280 2700 0 0 {name=l369 lab=vgp4}
C {lab_pin.sym} 320 2700 0 0 {name=l370 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2700 0 0 {name=M46 l=0.25u w=10u ng=10 m=38 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 470 2670 0 0 {name=l371 lab=vtune}
C {lab_pin.sym} 470 2730 0 0 {name=l372 lab=vtune}
C {lab_pin.sym} 430 2700 0 0 {name=l373 lab=vgn4}
C {lab_pin.sym} 470 2700 0 0 {name=l374 lab=vss}
C {sg13g2_pr/rppd.sym} 600 2700 0 0 {name=R31 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 2670 0 0 {name=l375 lab=vgp4}
C {lab_pin.sym} 600 2730 0 0 {name=l376 lab=vb4}
C {sg13g2_pr/rppd.sym} 700 2700 0 0 {name=R32 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 700 2670 0 0 {name=l377 lab=vgn4}
C {lab_pin.sym} 700 2730 0 0 {name=l378 lab=vb4}
C {sg13g2_pr/cap_cpara.sym} 900 2700 0 0 {name=C60 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 900 2670 0 0 {name=l379 lab=vgp4}
C {lab_pin.sym} 900 2730 0 0 {name=l380 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2700 0 0 {name=C61 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 1000 2670 0 0 {name=l381 lab=vgn4}
C {lab_pin.sym} 1000 2730 0 0 {name=l382 lab=vss}
T {slice 4: 38 units, coupling 5 fF each, small to hold the gate peak under 1.32 V} 0 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1900 0 0 {name=C62 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1100 1870 0 0 {name=l383 lab=vtune}
C {lab_pin.sym} 1100 1930 0 0 {name=l384 lab=vss}
