v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -160 3000 -160 {}
T {bias.sch    Bandgap reference, tail bias and preset on vdd} -280 -140 0 0 0.5 0.5 {}
L 4 -300 -80 3000 -80 {}
C {opin.sym} -300 0 0 0 {name=p1 lab=vbt}
C {iopin.sym} -300 40 0 0 {name=p2 lab=iref_cp}
C {opin.sym} -300 80 0 0 {name=p3 lab=vpreset}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vcc}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {core mirror, 20 uA} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 120 160 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {unit diode} 160 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 20 160 0 0 {name=RCA1 w=0.5e-6 l=31.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {Vbe share, upper} 60 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 20 290 0 0 {name=RCA2 w=0.5e-6 l=95.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {Vbe share, lower; tap at 3/4 for input range} 60 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {matched to M1} 340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 440 160 0 0 {name=RP w=0.5e-6 l=14.39e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {dVbe resistor, PTAT share} 480 200 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 290 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
T {8x diode} 460 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 160 0 0 {name=RCB1 w=0.5e-6 l=31.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {matched to RCA1} 360 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 290 0 0 {name=RCB2 w=0.5e-6 l=95.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {matched to RCA2} 360 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MA3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load at the core density, no systematic offset} 740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MA4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to MA3} 940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MA1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair near weak inversion} 740 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MA2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MA1} 940 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MA5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail about 40 uA, own reference} 840 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1120 160 0 0 {name=RT w=0.5e-6 l=190e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {tail reference, about 10 uA} 1160 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 320 0 0 {name=MT l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail diode, 1:4 with MA5} 1140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 460 0 0 {name=CC model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {pgate starts low, core starts during the ramp} 1040 500 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 20 0 0 {name=RK w=0.5e-6 l=400e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {pull-up about 3 uA, below the Q3 current} 1360 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 20 0 0 {name=CK model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {kick follows a fast ramp} 1480 60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1300 160 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {copies Q1, clears the kick once Q1 conducts} 1340 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=MS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick, weak so that the amplifier overrides it} 1540 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M4 l=1u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
T {5x core, 100 uA} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 160 0 0 {name=MB1 l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CML tail unit as diode} 1740 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1840 160 0 0 {name=CB model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
T {vbt decoupling, 1.2 pF} 1880 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 200 0 0 {name=MH l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {charges vbt until it nears MB1} 2000 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half a core copy, 10 uA} 2200 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 160 0 0 {name=MR2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level shift, same density as MH} 2200 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 320 0 0 {name=MR1 l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {below MB1 density, sets the dead zone} 2200 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M6 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {core copy, 20 uA} 2440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=MC1 l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long diode, pump mirror insensitive to the drain} 2440 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=MC2 l=2u w=5u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
T {pump reference sink, 5 x 20 uA} 2640 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M5 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {core copy, 20 uA} 2840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2820 160 0 0 {name=RPRE w=0.5e-6 l=46.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {0.45 V at 20 uA, ratio to RCA sets it} 2860 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2940 160 0 0 {name=CPRE model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {filters mirror noise, 0.2 pF keeps it fast} 2980 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 620 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 40 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 620 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 240 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 620 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 440 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 620 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 640 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 620 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 840 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 620 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1040 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 620 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
T {wire estimate} 1240 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 620 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1440 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 620 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1640 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 620 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
T {wire estimate} 1840 660 0 0 0.15 0.15 {}
N 20 30 20 130 {lab=va}
N 20 130 140 130 {lab=va}
N 20 190 20 260 {lab=ta}
N 320 30 320 130 {lab=vb}
N 320 130 440 130 {lab=vb}
N 320 190 320 260 {lab=tb}
N 440 190 440 260 {lab=vq}
N 720 30 720 130 {lab=amirror}
N 920 30 920 130 {lab=pgate}
N 720 190 820 190 {lab=atail}
N 820 190 920 190 {lab=atail}
N 820 190 820 290 {lab=atail}
N 1120 190 1120 290 {lab=tbias}
N 1320 50 1320 130 {lab=kick}
N 1320 50 1440 50 {lab=kick}
N 1720 30 1720 130 {lab=vbt}
N 1720 130 1840 130 {lab=vbt}
N 2180 30 2180 130 {lab=vrep}
N 2180 190 2180 290 {lab=vrep0}
N 2420 30 2420 130 {lab=ncp}
N 2820 30 2820 130 {lab=vpreset}
N 2820 130 2940 130 {lab=vpreset}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=va}
C {lab_pin.sym} 140 130 0 0 {name=l2 lab=va}
C {lab_pin.sym} 100 160 0 0 {name=l3 lab=va}
C {lab_pin.sym} 20 130 0 0 {name=l4 lab=va}
C {lab_pin.sym} 1280 160 0 0 {name=l5 lab=va}
C {lab_pin.sym} 0 590 0 0 {name=l6 lab=va}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=pgate}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=pgate}
C {lab_pin.sym} 920 30 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 920 130 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 1000 430 0 0 {name=l11 lab=pgate}
C {lab_pin.sym} 1520 130 0 0 {name=l12 lab=pgate}
C {lab_pin.sym} 1680 0 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 2140 0 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 2380 0 0 0 {name=l15 lab=pgate}
C {lab_pin.sym} 2780 0 0 0 {name=l16 lab=pgate}
C {lab_pin.sym} 1800 590 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 20 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 720 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 920 -30 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1320 -10 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1440 -10 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1720 -30 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1980 170 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2180 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 2420 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2820 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 140 190 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 140 160 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 320 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 440 290 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 320 320 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 720 160 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 160 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 820 350 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1120 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1120 320 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1000 490 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1320 190 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1320 160 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1520 190 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1520 160 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1720 190 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1720 160 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1840 190 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2180 160 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2180 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2180 320 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2420 190 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2420 160 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2620 190 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2620 160 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 2820 190 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2940 190 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 0 650 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 200 650 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 400 650 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 600 650 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 800 650 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1000 650 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1200 650 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1400 650 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1600 650 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1800 650 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 20 190 0 0 {name=l77 lab=ta}
C {lab_pin.sym} 20 260 0 0 {name=l78 lab=ta}
C {lab_pin.sym} 880 160 0 0 {name=l79 lab=ta}
C {lab_pin.sym} 320 30 0 0 {name=l80 lab=vb}
C {lab_pin.sym} 440 130 0 0 {name=l81 lab=vb}
C {lab_pin.sym} 320 130 0 0 {name=l82 lab=vb}
C {lab_pin.sym} 200 590 0 0 {name=l83 lab=vb}
C {lab_pin.sym} 440 190 0 0 {name=l84 lab=vq}
C {lab_pin.sym} 440 260 0 0 {name=l85 lab=vq}
C {lab_pin.sym} 400 290 0 0 {name=l86 lab=vq}
C {lab_pin.sym} 400 590 0 0 {name=l87 lab=vq}
C {lab_pin.sym} 320 190 0 0 {name=l88 lab=tb}
C {lab_pin.sym} 320 260 0 0 {name=l89 lab=tb}
C {lab_pin.sym} 680 160 0 0 {name=l90 lab=tb}
C {lab_pin.sym} 720 30 0 0 {name=l91 lab=amirror}
C {lab_pin.sym} 680 0 0 0 {name=l92 lab=amirror}
C {lab_pin.sym} 880 0 0 0 {name=l93 lab=amirror}
C {lab_pin.sym} 720 130 0 0 {name=l94 lab=amirror}
C {lab_pin.sym} 600 590 0 0 {name=l95 lab=amirror}
C {lab_pin.sym} 720 190 0 0 {name=l96 lab=atail}
C {lab_pin.sym} 920 190 0 0 {name=l97 lab=atail}
C {lab_pin.sym} 820 290 0 0 {name=l98 lab=atail}
C {lab_pin.sym} 800 590 0 0 {name=l99 lab=atail}
C {lab_pin.sym} 780 320 0 0 {name=l100 lab=tbias}
C {lab_pin.sym} 1120 190 0 0 {name=l101 lab=tbias}
C {lab_pin.sym} 1120 290 0 0 {name=l102 lab=tbias}
C {lab_pin.sym} 1080 320 0 0 {name=l103 lab=tbias}
C {lab_pin.sym} 1120 130 0 0 {name=l104 lab=vcc}
C {lab_pin.sym} 1320 50 0 0 {name=l105 lab=kick}
C {lab_pin.sym} 1440 50 0 0 {name=l106 lab=kick}
C {lab_pin.sym} 1320 130 0 0 {name=l107 lab=kick}
C {lab_pin.sym} 1480 160 0 0 {name=l108 lab=kick}
C {lab_pin.sym} 1000 590 0 0 {name=l109 lab=kick}
C {lab_pin.sym} 1720 30 0 0 {name=l110 lab=vbt}
C {lab_pin.sym} 1720 130 0 0 {name=l111 lab=vbt}
C {lab_pin.sym} 1680 160 0 0 {name=l112 lab=vbt}
C {lab_pin.sym} 1840 130 0 0 {name=l113 lab=vbt}
C {lab_pin.sym} 1980 230 0 0 {name=l114 lab=vbt}
C {lab_pin.sym} 1200 590 0 0 {name=l115 lab=vbt}
C {lab_pin.sym} 1940 200 0 0 {name=l116 lab=vrep}
C {lab_pin.sym} 2180 30 0 0 {name=l117 lab=vrep}
C {lab_pin.sym} 2180 130 0 0 {name=l118 lab=vrep}
C {lab_pin.sym} 2140 160 0 0 {name=l119 lab=vrep}
C {lab_pin.sym} 1600 590 0 0 {name=l120 lab=vrep}
C {lab_pin.sym} 2180 190 0 0 {name=l121 lab=vrep0}
C {lab_pin.sym} 2180 290 0 0 {name=l122 lab=vrep0}
C {lab_pin.sym} 2140 320 0 0 {name=l123 lab=vrep0}
C {lab_pin.sym} 2420 30 0 0 {name=l124 lab=ncp}
C {lab_pin.sym} 2420 130 0 0 {name=l125 lab=ncp}
C {lab_pin.sym} 2380 160 0 0 {name=l126 lab=ncp}
C {lab_pin.sym} 2580 160 0 0 {name=l127 lab=ncp}
C {lab_pin.sym} 1400 590 0 0 {name=l128 lab=ncp}
C {lab_pin.sym} 2620 130 0 0 {name=l129 lab=iref_cp}
C {lab_pin.sym} 2820 30 0 0 {name=l130 lab=vpreset}
C {lab_pin.sym} 2820 130 0 0 {name=l131 lab=vpreset}
C {lab_pin.sym} 2940 130 0 0 {name=l132 lab=vpreset}
T {No sg13_lv device faces vcc, which feeds only RT, so every device sees at most vdd.} -280 -60 0 0 0.25 0.25 {}
