v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco.sch    5 GHz cross-coupled HBT core, bank and varactor} -400 -500 0 0 0.5 0.5 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=lp}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=ln}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=vtune}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=b0}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=b1}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=b2}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=b3}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=b4}
C {ipin.sym} -700 -80 0 0 {name=p9 lab=b0n}
C {ipin.sym} -700 -40 0 0 {name=p10 lab=b1n}
C {ipin.sym} -700 0 0 0 {name=p11 lab=b2n}
C {ipin.sym} -700 40 0 0 {name=p12 lab=b3n}
C {ipin.sym} -700 80 0 0 {name=p13 lab=b4n}
C {ipin.sym} -700 120 0 0 {name=p14 lab=vbt}
C {iopin.sym} -700 160 0 0 {name=p15 lab=vcc}
C {iopin.sym} -700 200 0 0 {name=p16 lab=vdd}
C {iopin.sym} -700 240 0 0 {name=p17 lab=vss}
T {Core} -100 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=12}
C {sg13g2_pr/npn13G2.sym} 400 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=12}
T {Nx=12 cuts emitter resistance, gm 45 mS} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 -60 0 0 {name=C1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -60 -60 0 0 {name=C2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
T {400 fF passes 0.9 of the swing} 480 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -120 0 0 {name=l1 sig_type=std_logic lab=lp}
C {lab_pin.sym} 380 -150 0 1 {name=l2 sig_type=std_logic lab=ln}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=base1}
C {lab_pin.sym} 460 0 0 1 {name=l4 sig_type=std_logic lab=base2}
C {sg13g2_pr/rppd.sym} -60 60 0 0 {name=R1 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 460 60 0 0 {name=R2 w=0.5e-6 l=9.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -60 90 0 0 {name=l5 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 460 90 0 1 {name=l6 sig_type=std_logic lab=vbb}
T {5 kOhm base feed} 480 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 150 0 0 {name=M1 l=0.3u w=5u ng=2 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 60 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 110 150 0 0 {name=l10 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 150 180 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail 3.0 mA from vbt, 30 units} 170 150 0 0 0.2 0.2 {}
T {Base bias} 700 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 700 -150 0 0 {name=R3 w=0.5e-6 l=12.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/npn13G2.sym} 780 -60 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 800 30 0 0 {name=R4 w=0.5e-6 l=14.3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -60 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l13 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 800 -90 0 0 {name=l14 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 800 60 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vbbe}
C {lab_pin.sym} 800 -60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {vbb about 1.14 V, tail near 0.3 V} 940 -60 0 0 0.2 0.2 {}
T {Fixed tank cap and wire loads} 1200 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -150 0 0 {name=C4 model=cap_cmim w=19.27e-6 l=19.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 0 {name=l19 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1200 -120 0 0 {name=l20 sig_type=std_logic lab=ln}
T {0.56 pF sets the band centre} 1220 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l23 sig_type=std_logic lab=base1}
C {lab_pin.sym} 1300 30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l25 sig_type=std_logic lab=base2}
C {lab_pin.sym} 1400 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l27 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1500 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l29 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1600 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l31 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1700 30 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Band bank, code 31 lowest frequency} -100 300 0 0 0.4 0.4 {}
T {Each bit is driven by the logic as b and its complement bn. The switch gate takes b, and the bias of drain and source is bn halved by rppd, 0.6 V off and 0 V on, so no driver inverter is needed.} -100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C11 model=cap_cmim w=5.26e-6 l=5.26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 590 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 680 2 0 {name=C12 model=cap_cmim w=5.26e-6 l=5.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l33 sig_type=std_logic lab=lp}
C {lab_pin.sym} 0 710 0 0 {name=l34 sig_type=std_logic lab=ln}
C {sg13g2_pr/rppd.sym} 100 575 0 0 {name=R5 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 160 665 0 0 {name=R6 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 280 575 0 0 {name=R7 w=0.5e-6 l=77.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 280 665 0 0 {name=R8 w=0.5e-6 l=77.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 280 545 0 0 {name=l35 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 280 695 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 545 0 0 {name=l37 sig_type=std_logic lab=swd0}
C {lab_pin.sym} 0 635 0 0 {name=l38 sig_type=std_logic lab=sws0}
C {lab_pin.sym} 220 695 0 1 {name=l39 sig_type=std_logic lab=swb0}
C {lab_pin.sym} -80 590 0 0 {name=l40 sig_type=std_logic lab=b0}
C {lab_pin.sym} 0 590 0 1 {name=l41 sig_type=std_logic lab=vss}
T {43 fF a side} 20 500 0 0 0.2 0.2 {}
T {Q about 40} 20 590 0 0 0.2 0.2 {}
T {20 kOhm, light load on the bank} 120 560 0 0 0.2 0.2 {}
T {40 kOhm pair halves bn, 15 uA off} 300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 820 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 790 0 0 {name=l42 sig_type=std_logic lab=swd0}
C {lab_pin.sym} 0 850 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 820 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 790 0 0 {name=l44 sig_type=std_logic lab=sws0}
C {lab_pin.sym} 100 850 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 820 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 790 0 0 {name=l46 sig_type=std_logic lab=b0}
C {lab_pin.sym} 200 850 0 0 {name=l47 sig_type=std_logic lab=vss}
T {bit 0 of 1 unit, wire loads 3 fF a unit} 0 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C16 model=cap_cmim w=5.26e-6 l=5.26e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 590 0 0 {name=M3 l=0.13u w=16u ng=8 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 680 2 0 {name=C17 model=cap_cmim w=5.26e-6 l=5.26e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l48 sig_type=std_logic lab=lp}
C {lab_pin.sym} 600 710 0 0 {name=l49 sig_type=std_logic lab=ln}
C {sg13g2_pr/rppd.sym} 700 575 0 0 {name=R9 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 760 665 0 0 {name=R10 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 880 575 0 0 {name=R11 w=0.5e-6 l=77.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 880 665 0 0 {name=R12 w=0.5e-6 l=77.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 880 545 0 0 {name=l50 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 880 695 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 545 0 0 {name=l52 sig_type=std_logic lab=swd1}
C {lab_pin.sym} 600 635 0 0 {name=l53 sig_type=std_logic lab=sws1}
C {lab_pin.sym} 820 695 0 1 {name=l54 sig_type=std_logic lab=swb1}
C {lab_pin.sym} 520 590 0 0 {name=l55 sig_type=std_logic lab=b1}
C {lab_pin.sym} 600 590 0 1 {name=l56 sig_type=std_logic lab=vss}
T {86 fF a side} 620 500 0 0 0.2 0.2 {}
T {Q about 40} 620 590 0 0 0.2 0.2 {}
T {20 kOhm, light load on the bank} 720 560 0 0 0.2 0.2 {}
T {40 kOhm pair halves bn, 15 uA off} 900 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 820 0 0 {name=C18 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 790 0 0 {name=l57 sig_type=std_logic lab=swd1}
C {lab_pin.sym} 600 850 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 820 0 0 {name=C19 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 700 790 0 0 {name=l59 sig_type=std_logic lab=sws1}
C {lab_pin.sym} 700 850 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 820 0 0 {name=C20 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 790 0 0 {name=l61 sig_type=std_logic lab=b1}
C {lab_pin.sym} 800 850 0 0 {name=l62 sig_type=std_logic lab=vss}
T {bit 1 of 2 units, wire loads 3 fF a unit} 600 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C21 model=cap_cmim w=5.26e-6 l=5.26e-6 m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 590 0 0 {name=M4 l=0.13u w=16u ng=8 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 680 2 0 {name=C22 model=cap_cmim w=5.26e-6 l=5.26e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l63 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1200 710 0 0 {name=l64 sig_type=std_logic lab=ln}
C {sg13g2_pr/rppd.sym} 1300 575 0 0 {name=R13 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 1360 665 0 0 {name=R14 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 1480 575 0 0 {name=R15 w=0.5e-6 l=77.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 1480 665 0 0 {name=R16 w=0.5e-6 l=77.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1480 545 0 0 {name=l65 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1480 695 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 545 0 0 {name=l67 sig_type=std_logic lab=swd2}
C {lab_pin.sym} 1200 635 0 0 {name=l68 sig_type=std_logic lab=sws2}
C {lab_pin.sym} 1420 695 0 1 {name=l69 sig_type=std_logic lab=swb2}
C {lab_pin.sym} 1120 590 0 0 {name=l70 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1200 590 0 1 {name=l71 sig_type=std_logic lab=vss}
T {172 fF a side} 1220 500 0 0 0.2 0.2 {}
T {Q about 40} 1220 590 0 0 0.2 0.2 {}
T {20 kOhm, light load on the bank} 1320 560 0 0 0.2 0.2 {}
T {40 kOhm pair halves bn, 15 uA off} 1500 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 820 0 0 {name=C23 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1200 790 0 0 {name=l72 sig_type=std_logic lab=swd2}
C {lab_pin.sym} 1200 850 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 820 0 0 {name=C24 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1300 790 0 0 {name=l74 sig_type=std_logic lab=sws2}
C {lab_pin.sym} 1300 850 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 820 0 0 {name=C25 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1400 790 0 0 {name=l76 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1400 850 0 0 {name=l77 sig_type=std_logic lab=vss}
T {bit 2 of 4 units, wire loads 3 fF a unit} 1200 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=C26 model=cap_cmim w=5.26e-6 l=5.26e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 590 0 0 {name=M5 l=0.13u w=16u ng=8 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 680 2 0 {name=C27 model=cap_cmim w=5.26e-6 l=5.26e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l78 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1800 710 0 0 {name=l79 sig_type=std_logic lab=ln}
C {sg13g2_pr/rppd.sym} 1900 575 0 0 {name=R17 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 1960 665 0 0 {name=R18 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 2080 575 0 0 {name=R19 w=0.5e-6 l=77.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 2080 665 0 0 {name=R20 w=0.5e-6 l=77.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2080 545 0 0 {name=l80 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 2080 695 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 545 0 0 {name=l82 sig_type=std_logic lab=swd3}
C {lab_pin.sym} 1800 635 0 0 {name=l83 sig_type=std_logic lab=sws3}
C {lab_pin.sym} 2020 695 0 1 {name=l84 sig_type=std_logic lab=swb3}
C {lab_pin.sym} 1720 590 0 0 {name=l85 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1800 590 0 1 {name=l86 sig_type=std_logic lab=vss}
T {344 fF a side} 1820 500 0 0 0.2 0.2 {}
T {Q about 40} 1820 590 0 0 0.2 0.2 {}
T {20 kOhm, light load on the bank} 1920 560 0 0 0.2 0.2 {}
T {40 kOhm pair halves bn, 15 uA off} 2100 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 820 0 0 {name=C28 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 1800 790 0 0 {name=l87 sig_type=std_logic lab=swd3}
C {lab_pin.sym} 1800 850 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 820 0 0 {name=C29 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 1900 790 0 0 {name=l89 sig_type=std_logic lab=sws3}
C {lab_pin.sym} 1900 850 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 820 0 0 {name=C30 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 790 0 0 {name=l91 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2000 850 0 0 {name=l92 sig_type=std_logic lab=vss}
T {bit 3 of 8 units, wire loads 3 fF a unit} 1800 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 500 0 0 {name=C31 model=cap_cmim w=5.26e-6 l=5.26e-6 m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 590 0 0 {name=M6 l=0.13u w=16u ng=8 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2400 680 2 0 {name=C32 model=cap_cmim w=5.26e-6 l=5.26e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l93 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2400 710 0 0 {name=l94 sig_type=std_logic lab=ln}
C {sg13g2_pr/rppd.sym} 2500 575 0 0 {name=R21 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 2560 665 0 0 {name=R22 w=0.5e-6 l=38.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 2680 575 0 0 {name=R23 w=0.5e-6 l=77.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 2680 665 0 0 {name=R24 w=0.5e-6 l=77.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2680 545 0 0 {name=l95 sig_type=std_logic lab=b4n}
C {lab_pin.sym} 2680 695 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 545 0 0 {name=l97 sig_type=std_logic lab=swd4}
C {lab_pin.sym} 2400 635 0 0 {name=l98 sig_type=std_logic lab=sws4}
C {lab_pin.sym} 2620 695 0 1 {name=l99 sig_type=std_logic lab=swb4}
C {lab_pin.sym} 2320 590 0 0 {name=l100 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2400 590 0 1 {name=l101 sig_type=std_logic lab=vss}
T {688 fF a side} 2420 500 0 0 0.2 0.2 {}
T {Q about 40} 2420 590 0 0 0.2 0.2 {}
T {20 kOhm, light load on the bank} 2520 560 0 0 0.2 0.2 {}
T {40 kOhm pair halves bn, 15 uA off} 2700 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 820 0 0 {name=C33 model=cparasitic C=48f spiceprefix=X}
C {lab_pin.sym} 2400 790 0 0 {name=l102 sig_type=std_logic lab=swd4}
C {lab_pin.sym} 2400 850 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 820 0 0 {name=C34 model=cparasitic C=48f spiceprefix=X}
C {lab_pin.sym} 2500 790 0 0 {name=l104 sig_type=std_logic lab=sws4}
C {lab_pin.sym} 2500 850 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 820 0 0 {name=C35 model=cparasitic C=18f spiceprefix=X}
C {lab_pin.sym} 2600 790 0 0 {name=l106 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2600 850 0 0 {name=l107 sig_type=std_logic lab=vss}
T {bit 4 of 16 units, wire loads 3 fF a unit} 2400 880 0 0 0.2 0.2 {}
T {Varactor bias ladder} -100 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R25 w=0.5e-6 l=34.83e-6 model=rppd spiceprefix=X b=0 m=15 body=vss}
C {lab_pin.sym} 0 1070 0 0 {name=l108 sig_type=std_logic lab=vb0}
C {lab_pin.sym} 0 1130 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 100 1100 0 0 {name=R26 w=0.5e-6 l=20.35e-6 model=rppd spiceprefix=X b=0 m=15 body=vss}
C {lab_pin.sym} 100 1070 0 0 {name=l110 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 100 1130 0 0 {name=l111 sig_type=std_logic lab=vb0}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=R27 w=0.5e-6 l=20.35e-6 model=rppd spiceprefix=X b=0 m=15 body=vss}
C {lab_pin.sym} 200 1070 0 0 {name=l112 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 200 1130 0 0 {name=l113 sig_type=std_logic lab=vb1}
C {sg13g2_pr/rppd.sym} 300 1100 0 0 {name=R28 w=0.5e-6 l=20.35e-6 model=rppd spiceprefix=X b=0 m=15 body=vss}
C {lab_pin.sym} 300 1070 0 0 {name=l114 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 300 1130 0 0 {name=l115 sig_type=std_logic lab=vb2}
C {sg13g2_pr/rppd.sym} 400 1100 0 0 {name=R29 w=0.5e-6 l=15.56e-6 model=rppd spiceprefix=X b=0 m=15 body=vss}
C {lab_pin.sym} 400 1070 0 0 {name=l116 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 400 1130 0 0 {name=l117 sig_type=std_logic lab=vb3}
C {sg13g2_pr/rppd.sym} 500 1100 0 0 {name=R30 w=0.5e-6 l=4.84e-6 model=rppd spiceprefix=X b=0 m=15 body=vss}
C {lab_pin.sym} 500 1070 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1130 0 0 {name=l119 sig_type=std_logic lab=vb4}
C {sg13g2_pr/cap_cmim.sym} 700 1100 0 0 {name=C36 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1070 0 0 {name=l120 sig_type=std_logic lab=vb0}
C {lab_pin.sym} 700 1130 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 1100 0 0 {name=C37 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l122 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 800 1130 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1100 0 0 {name=C38 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l124 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 900 1130 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1100 0 0 {name=C39 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l126 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1000 1130 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 1100 0 0 {name=C40 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l128 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 1100 1130 0 0 {name=l129 sig_type=std_logic lab=vss}
T {taps 0.36, 0.57, 0.78, 0.99, 1.15 V at vdd 1.2 V, 0.29 pF each} 0 1160 0 0 0.2 0.2 {}
T {The lower four taps sit 60 mV above an even spread, so that the range above vpreset still covers the drift at slow models and -40 C. The top tap stays at 1.15 V to keep the slice 4 gate under 1.32 V at fast.} 0 1220 0 0 0.2 0.2 {}
T {Fifteen strips a step draw 300 uA from vdd, so that the taps stay put when the gates pull on them with vtune at the loop's 2 MHz.} 0 1190 0 0 0.2 0.2 {}
T {Varactor slices, inversion mode, drain and source on vtune} -100 1300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1450 0 0 {name=C41 model=cap_cmim w=3.15e-6 l=3.15e-6 m=10 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1510 0 0 {name=M7 l=0.25u w=10u ng=10 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1630 0 0 {name=M8 l=0.25u w=10u ng=10 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/cap_cmim.sym} 0 1690 2 0 {name=C42 model=cap_cmim w=3.15e-6 l=3.15e-6 m=10 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -100 1540 0 0 {name=R31 w=0.5e-6 l=5.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} -100 1660 0 0 {name=R32 w=0.5e-6 l=5.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 1420 0 0 {name=l130 sig_type=std_logic lab=lp}
C {lab_pin.sym} 0 1720 0 0 {name=l131 sig_type=std_logic lab=ln}
C {lab_pin.sym} -100 1570 0 0 {name=l132 sig_type=std_logic lab=vb0}
C {lab_pin.sym} -100 1690 0 0 {name=l133 sig_type=std_logic lab=vb0}
C {lab_pin.sym} 0 1510 0 1 {name=l134 sig_type=std_logic lab=vgp0}
C {lab_pin.sym} 0 1630 0 1 {name=l135 sig_type=std_logic lab=vgn0}
C {lab_pin.sym} 120 1480 0 1 {name=l136 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 120 1540 0 1 {name=l137 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 120 1510 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1600 0 1 {name=l139 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 120 1660 0 1 {name=l140 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 120 1630 0 1 {name=l141 sig_type=std_logic lab=vss}
T {10 x 0.25 um fingers, rfmode} 140 1510 0 0 0.2 0.2 {}
T {3 kOhm gate feed, fast against the loop} 320 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 1570 0 0 {name=C43 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 450 1540 0 0 {name=l142 sig_type=std_logic lab=vgp0}
C {lab_pin.sym} 450 1600 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 1570 0 0 {name=C44 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 550 1540 0 0 {name=l144 sig_type=std_logic lab=vgn0}
C {lab_pin.sym} 550 1600 0 0 {name=l145 sig_type=std_logic lab=vss}
T {slice 0 of 10 units, coupling 15 fF each} 0 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1450 0 0 {name=C45 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1510 0 0 {name=M9 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1630 0 0 {name=M10 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/cap_cmim.sym} 700 1690 2 0 {name=C46 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 1540 0 0 {name=R33 w=0.5e-6 l=5.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 600 1660 0 0 {name=R34 w=0.5e-6 l=5.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 700 1420 0 0 {name=l146 sig_type=std_logic lab=lp}
C {lab_pin.sym} 700 1720 0 0 {name=l147 sig_type=std_logic lab=ln}
C {lab_pin.sym} 600 1570 0 0 {name=l148 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 600 1690 0 0 {name=l149 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 700 1510 0 1 {name=l150 sig_type=std_logic lab=vgp1}
C {lab_pin.sym} 700 1630 0 1 {name=l151 sig_type=std_logic lab=vgn1}
C {lab_pin.sym} 820 1480 0 1 {name=l152 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 820 1540 0 1 {name=l153 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 820 1510 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l155 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 820 1660 0 1 {name=l156 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 820 1630 0 1 {name=l157 sig_type=std_logic lab=vss}
T {10 x 0.25 um fingers, rfmode} 840 1510 0 0 0.2 0.2 {}
T {3 kOhm gate feed, fast against the loop} 1020 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 1570 0 0 {name=C47 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1150 1540 0 0 {name=l158 sig_type=std_logic lab=vgp1}
C {lab_pin.sym} 1150 1600 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 1570 0 0 {name=C48 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1250 1540 0 0 {name=l160 sig_type=std_logic lab=vgn1}
C {lab_pin.sym} 1250 1600 0 0 {name=l161 sig_type=std_logic lab=vss}
T {slice 1 of 8 units, coupling 15 fF each} 700 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1450 0 0 {name=C49 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1510 0 0 {name=M11 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1630 0 0 {name=M12 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/cap_cmim.sym} 1400 1690 2 0 {name=C50 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 1540 0 0 {name=R35 w=0.5e-6 l=5.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 1300 1660 0 0 {name=R36 w=0.5e-6 l=5.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1400 1420 0 0 {name=l162 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1400 1720 0 0 {name=l163 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1300 1570 0 0 {name=l164 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1300 1690 0 0 {name=l165 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1400 1510 0 1 {name=l166 sig_type=std_logic lab=vgp2}
C {lab_pin.sym} 1400 1630 0 1 {name=l167 sig_type=std_logic lab=vgn2}
C {lab_pin.sym} 1520 1480 0 1 {name=l168 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1520 1540 0 1 {name=l169 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1520 1510 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1600 0 1 {name=l171 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1520 1660 0 1 {name=l172 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1520 1630 0 1 {name=l173 sig_type=std_logic lab=vss}
T {10 x 0.25 um fingers, rfmode} 1540 1510 0 0 0.2 0.2 {}
T {3 kOhm gate feed, fast against the loop} 1720 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1850 1570 0 0 {name=C51 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1850 1540 0 0 {name=l174 sig_type=std_logic lab=vgp2}
C {lab_pin.sym} 1850 1600 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 1570 0 0 {name=C52 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1950 1540 0 0 {name=l176 sig_type=std_logic lab=vgn2}
C {lab_pin.sym} 1950 1600 0 0 {name=l177 sig_type=std_logic lab=vss}
T {slice 2 of 8 units, coupling 15 fF each} 1400 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1450 0 0 {name=C53 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1510 0 0 {name=M13 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1630 0 0 {name=M14 l=0.25u w=10u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/cap_cmim.sym} 2100 1690 2 0 {name=C54 model=cap_cmim w=3.15e-6 l=3.15e-6 m=8 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2000 1540 0 0 {name=R37 w=0.5e-6 l=5.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 2000 1660 0 0 {name=R38 w=0.5e-6 l=5.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2100 1420 0 0 {name=l178 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2100 1720 0 0 {name=l179 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2000 1570 0 0 {name=l180 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 2000 1690 0 0 {name=l181 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 2100 1510 0 1 {name=l182 sig_type=std_logic lab=vgp3}
C {lab_pin.sym} 2100 1630 0 1 {name=l183 sig_type=std_logic lab=vgn3}
C {lab_pin.sym} 2220 1480 0 1 {name=l184 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2220 1540 0 1 {name=l185 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2220 1510 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1600 0 1 {name=l187 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2220 1660 0 1 {name=l188 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2220 1630 0 1 {name=l189 sig_type=std_logic lab=vss}
T {10 x 0.25 um fingers, rfmode} 2240 1510 0 0 0.2 0.2 {}
T {3 kOhm gate feed, fast against the loop} 2420 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2550 1570 0 0 {name=C55 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2550 1540 0 0 {name=l190 sig_type=std_logic lab=vgp3}
C {lab_pin.sym} 2550 1600 0 0 {name=l191 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2650 1570 0 0 {name=C56 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2650 1540 0 0 {name=l192 sig_type=std_logic lab=vgn3}
C {lab_pin.sym} 2650 1600 0 0 {name=l193 sig_type=std_logic lab=vss}
T {slice 3 of 8 units, coupling 15 fF each} 2100 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1450 0 0 {name=C57 model=cap_cmim w=1.8e-6 l=1.8e-6 m=38 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1510 0 0 {name=M15 l=0.25u w=10u ng=10 m=38 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1630 0 0 {name=M16 l=0.25u w=10u ng=10 m=38 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/cap_cmim.sym} 2800 1690 2 0 {name=C58 model=cap_cmim w=1.8e-6 l=1.8e-6 m=38 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 1540 0 0 {name=R39 w=1e-6 l=2.47e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 2700 1660 0 0 {name=R40 w=1e-6 l=2.47e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2800 1420 0 0 {name=l194 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2800 1720 0 0 {name=l195 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2700 1570 0 0 {name=l196 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 2700 1690 0 0 {name=l197 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 2800 1510 0 1 {name=l198 sig_type=std_logic lab=vgp4}
C {lab_pin.sym} 2800 1630 0 1 {name=l199 sig_type=std_logic lab=vgn4}
C {lab_pin.sym} 2920 1480 0 1 {name=l200 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2920 1540 0 1 {name=l201 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2920 1510 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 1600 0 1 {name=l203 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2920 1660 0 1 {name=l204 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2920 1630 0 1 {name=l205 sig_type=std_logic lab=vss}
T {10 x 0.25 um fingers, rfmode} 2940 1510 0 0 0.2 0.2 {}
T {700 Ohm, slice 4 has four times the varactor} 3120 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3250 1570 0 0 {name=C59 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 3250 1540 0 0 {name=l206 sig_type=std_logic lab=vgp4}
C {lab_pin.sym} 3250 1600 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3350 1570 0 0 {name=C60 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 3350 1540 0 0 {name=l208 sig_type=std_logic lab=vgn4}
C {lab_pin.sym} 3350 1600 0 0 {name=l209 sig_type=std_logic lab=vss}
T {slice 4 of 38 units, coupling 5 fF each, small to hold the gate peak under 1.32 V} 2800 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 1450 0 0 {name=C61 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3600 1420 0 0 {name=l210 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3600 1480 0 0 {name=l211 sig_type=std_logic lab=vss}
T {tuning node wiring} 3600 1520 0 0 0.2 0.2 {}
N 20 -30 20 -120 {}
N 20 -120 460 -120 {}
N 460 -120 460 -90 {}
N 380 -30 380 -150 {}
N 380 -150 -60 -150 {}
N -60 -150 -60 -90 {}
N 460 -30 460 0 {}
N 460 0 420 0 {}
N -60 -30 -60 0 {}
N -60 0 -20 0 {}
N -60 0 -60 30 {}
N 460 0 460 30 {}
N 20 30 20 60 {}
N 20 60 150 60 {}
N 380 30 380 60 {}
N 380 60 150 60 {}
N 150 60 150 120 {}
N 700 -120 700 -90 {}
N 700 -90 800 -90 {}
N 760 -60 700 -60 {}
N 700 -60 700 -90 {}
N 800 -90 900 -90 {}
N 800 -30 800 0 {}
N 0 530 0 545 {}
N 0 545 0 560 {}
N 0 620 0 635 {}
N 0 635 0 650 {}
N 0 545 100 545 {}
N 0 635 160 635 {}
N 100 605 220 605 {}
N 160 695 220 695 {}
N 220 695 220 605 {}
N 220 605 280 605 {}
N 280 635 280 605 {}
N -40 590 -80 590 {}
N 600 530 600 545 {}
N 600 545 600 560 {}
N 600 620 600 635 {}
N 600 635 600 650 {}
N 600 545 700 545 {}
N 600 635 760 635 {}
N 700 605 820 605 {}
N 760 695 820 695 {}
N 820 695 820 605 {}
N 820 605 880 605 {}
N 880 635 880 605 {}
N 560 590 520 590 {}
N 1200 530 1200 545 {}
N 1200 545 1200 560 {}
N 1200 620 1200 635 {}
N 1200 635 1200 650 {}
N 1200 545 1300 545 {}
N 1200 635 1360 635 {}
N 1300 605 1420 605 {}
N 1360 695 1420 695 {}
N 1420 695 1420 605 {}
N 1420 605 1480 605 {}
N 1480 635 1480 605 {}
N 1160 590 1120 590 {}
N 1800 530 1800 545 {}
N 1800 545 1800 560 {}
N 1800 620 1800 635 {}
N 1800 635 1800 650 {}
N 1800 545 1900 545 {}
N 1800 635 1960 635 {}
N 1900 605 2020 605 {}
N 1960 695 2020 695 {}
N 2020 695 2020 605 {}
N 2020 605 2080 605 {}
N 2080 635 2080 605 {}
N 1760 590 1720 590 {}
N 2400 530 2400 545 {}
N 2400 545 2400 560 {}
N 2400 620 2400 635 {}
N 2400 635 2400 650 {}
N 2400 545 2500 545 {}
N 2400 635 2560 635 {}
N 2500 605 2620 605 {}
N 2560 695 2620 695 {}
N 2620 695 2620 605 {}
N 2620 605 2680 605 {}
N 2680 635 2680 605 {}
N 2360 590 2320 590 {}
N 0 1480 0 1510 {}
N 0 1510 80 1510 {}
N 0 1660 0 1630 {}
N 0 1630 80 1630 {}
N 0 1510 -100 1510 {}
N 0 1630 -100 1630 {}
N 700 1480 700 1510 {}
N 700 1510 780 1510 {}
N 700 1660 700 1630 {}
N 700 1630 780 1630 {}
N 700 1510 600 1510 {}
N 700 1630 600 1630 {}
N 1400 1480 1400 1510 {}
N 1400 1510 1480 1510 {}
N 1400 1660 1400 1630 {}
N 1400 1630 1480 1630 {}
N 1400 1510 1300 1510 {}
N 1400 1630 1300 1630 {}
N 2100 1480 2100 1510 {}
N 2100 1510 2180 1510 {}
N 2100 1660 2100 1630 {}
N 2100 1630 2180 1630 {}
N 2100 1510 2000 1510 {}
N 2100 1630 2000 1630 {}
N 2800 1480 2800 1510 {}
N 2800 1510 2880 1510 {}
N 2800 1660 2800 1630 {}
N 2800 1630 2880 1630 {}
N 2800 1510 2700 1510 {}
N 2800 1630 2700 1630 {}
