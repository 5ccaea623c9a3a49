v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 140 -140 2740 -140 {}
T {bias.sch    Bandgap current reference, tail bias and preset} 160 -120 0 0 0.5 0.5 {}
L 4 140 -60 2740 -60 {}
C {opin.sym} -200 0 0 0 {name=p1 lab=vbt}
C {iopin.sym} -200 40 0 0 {name=p2 lab=iref_cp}
C {opin.sym} -200 80 0 0 {name=p3 lab=vpreset}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vcc}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {Reference core (current-mode bandgap on vcc)} 140 80 0 0 0.4 0.4 {}
L 4 140 125 2640 125 {}
T {core mirror 20 uA, L 2u for matching} 180 255 0 0 0.2 0.2 {}
T {matched to M1, drains held equal} 700 255 0 0 0.2 0.2 {}
T {unit diode, 8 uA} 1220 255 0 0 0.2 0.2 {}
T {8x diode, dVbe = VT ln 8} 1740 255 0 0 0.2 0.2 {}
T {dVbe resistor, PTAT share} 2260 255 0 0 0.2 0.2 {}
T {Vbe resistor, CTAT share} 180 515 0 0 0.2 0.2 {}
T {matched to RCA} 700 515 0 0 0.2 0.2 {}
T {compensation to vss, holds pgate low at power-up} 1220 515 0 0 0.2 0.2 {}
T {wire estimate} 1740 515 0 0 0.2 0.2 {}
T {wire estimate} 2260 515 0 0 0.2 0.2 {}
T {wire estimate} 180 775 0 0 0.2 0.2 {}
T {Error amplifier} 140 860 0 0 0.4 0.4 {}
L 4 140 905 2640 905 {}
T {input pair near weak inversion} 180 1035 0 0 0.2 0.2 {}
T {matched to MA1} 700 1035 0 0 0.2 0.2 {}
T {short load, keeps the mirror pole fast} 1220 1035 0 0 0.2 0.2 {}
T {matched to MA3} 1740 1035 0 0 0.2 0.2 {}
T {tail about 35 uA, independent of the core} 2260 1035 0 0 0.2 0.2 {}
T {wire estimate} 180 1295 0 0 0.2 0.2 {}
T {wire estimate} 700 1295 0 0 0.2 0.2 {}
T {Start-up (Q1 current sensed by Q3, kick while it is absent)} 140 1380 0 0 0.4 0.4 {}
L 4 140 1425 2640 1425 {}
T {copies Q1, about 8 uA when running} 180 1555 0 0 0.2 0.2 {}
T {keeps Q3 out of saturation} 700 1555 0 0 0.2 0.2 {}
T {copies Q3 twice, 16 uA when running} 1220 1555 0 0 0.2 0.2 {}
T {pull-down about 5 uA, small gate against vcc coupling} 1740 1555 0 0 0.2 0.2 {}
T {weak pull-up} 2260 1555 0 0 0.2 0.2 {}
T {clears kick once Q3 conducts} 180 1815 0 0 0.2 0.2 {}
T {pulls the mirror on, weak to limit overshoot} 700 1815 0 0 0.2 0.2 {}
T {wire estimate} 1220 1815 0 0 0.2 0.2 {}
T {wire estimate} 1740 1815 0 0 0.2 0.2 {}
T {wire estimate} 2260 1815 0 0 0.2 0.2 {}
T {Tail bias} 140 1900 0 0 0.4 0.4 {}
L 4 140 1945 2640 1945 {}
T {5x core, 100 uA into the unit diode} 180 2075 0 0 0.2 0.2 {}
T {CML tail unit as diode, 100 uA} 700 2075 0 0 0.2 0.2 {}
T {core copy, 20 uA} 1220 2075 0 0 0.2 0.2 {}
T {long diode, pump mirror insensitive to the drain} 1740 2075 0 0 0.2 0.2 {}
T {pump reference sink, 5 x 20 uA} 2260 2075 0 0 0.2 0.2 {}
T {wire estimate} 180 2335 0 0 0.2 0.2 {}
T {vbt decoupling, 1.2 pF, load gates do the rest} 700 2335 0 0 0.2 0.2 {}
T {long vbt route} 1220 2335 0 0 0.2 0.2 {}
T {Tail bias charger} 140 3020 0 0 0.4 0.4 {}
L 4 140 3065 2640 3065 {}
T {half a core copy, 10 uA} 180 3195 0 0 0.2 0.2 {}
T {level shift, same density as MH} 700 3195 0 0 0.2 0.2 {}
T {below MB1 density, sets the dead zone} 1220 3195 0 0 0.2 0.2 {}
T {follower, charges vbt until it nears MB1} 1740 3195 0 0 0.2 0.2 {}
T {wire estimate} 2260 3195 0 0 0.2 0.2 {}
T {wire estimate} 180 3455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3140 0 0 {name=M7 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=l149 lab=vrep}
C {lab_pin.sym} 180 3140 0 0 {name=l150 lab=pgate}
C {lab_pin.sym} 220 3110 0 0 {name=l151 lab=vcc}
C {lab_pin.sym} 220 3140 0 0 {name=l152 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3140 0 0 {name=MR2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3110 0 0 {name=l153 lab=vrep}
C {lab_pin.sym} 700 3140 0 0 {name=l154 lab=vrep}
C {lab_pin.sym} 740 3170 0 0 {name=l155 lab=vrep0}
C {lab_pin.sym} 740 3140 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3140 0 0 {name=MR1 l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 3110 0 0 {name=l157 lab=vrep0}
C {lab_pin.sym} 1220 3140 0 0 {name=l158 lab=vrep0}
C {lab_pin.sym} 1260 3170 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1260 3140 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3140 0 0 {name=MH l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3110 0 0 {name=l161 lab=vcc}
C {lab_pin.sym} 1740 3140 0 0 {name=l162 lab=vrep}
C {lab_pin.sym} 1780 3170 0 0 {name=l163 lab=vbt}
C {lab_pin.sym} 1780 3140 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 3400 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2280 3370 0 0 {name=l165 lab=vrep}
C {lab_pin.sym} 2280 3430 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 3400 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 3370 0 0 {name=l167 lab=vrep0}
C {lab_pin.sym} 200 3430 0 0 {name=l168 lab=vss}
T {Pump reference} 140 2420 0 0 0.4 0.4 {}
L 4 140 2465 2640 2465 {}
T {Preset voltage (from vdd so that it never exceeds the CMOS rail)} 140 2420 0 0 0.4 0.4 {}
L 4 140 2465 2640 2465 {}
T {core copy, 20 uA} 180 2595 0 0 0.2 0.2 {}
T {diode for the preset mirror} 700 2595 0 0 0.2 0.2 {}
T {1:1 with MN1, 20 uA} 1220 2595 0 0 0.2 0.2 {}
T {wire estimate} 1740 2595 0 0 0.2 0.2 {}
T {diode on vdd} 2260 2595 0 0 0.2 0.2 {}
T {1:1 into RPRE} 180 2855 0 0 0.2 0.2 {}
T {0.45 V at 20 uA, ratio to RCA sets it} 700 2855 0 0 0.2 0.2 {}
T {filters mirror noise on vpreset} 1220 2855 0 0 0.2 0.2 {}
T {wire estimate} 1740 2855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=2u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=va}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M2 l=2u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 700 200 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 740 170 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 740 200 0 0 {name=l8 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1240 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 170 0 0 {name=l9 lab=va}
C {lab_pin.sym} 1220 200 0 0 {name=l10 lab=va}
C {lab_pin.sym} 1260 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1260 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1780 170 0 0 {name=l13 lab=vq}
C {lab_pin.sym} 1740 200 0 0 {name=l14 lab=vq}
C {lab_pin.sym} 1780 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 2280 200 0 0 {name=RP w=0.5e-6 l=14.04e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2280 170 0 0 {name=l17 lab=vb}
C {lab_pin.sym} 2280 230 0 0 {name=l18 lab=vq}
C {sg13g2_pr/rppd.sym} 200 460 0 0 {name=RCA w=0.5e-6 l=124.1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 430 0 0 {name=l19 lab=va}
C {lab_pin.sym} 200 490 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 720 460 0 0 {name=RCB w=0.5e-6 l=124.1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 720 430 0 0 {name=l21 lab=vb}
C {lab_pin.sym} 720 490 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 460 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 430 0 0 {name=l23 lab=pgate}
C {lab_pin.sym} 1240 490 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 460 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 430 0 0 {name=l25 lab=va}
C {lab_pin.sym} 1760 490 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 460 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 430 0 0 {name=l27 lab=vb}
C {lab_pin.sym} 2280 490 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 720 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l29 lab=vq}
C {lab_pin.sym} 200 750 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=MA1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l31 lab=amirror}
C {lab_pin.sym} 180 980 0 0 {name=l32 lab=vb}
C {lab_pin.sym} 220 1010 0 0 {name=l33 lab=atail}
C {lab_pin.sym} 220 980 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 980 0 0 {name=MA2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 950 0 0 {name=l35 lab=pgate}
C {lab_pin.sym} 700 980 0 0 {name=l36 lab=va}
C {lab_pin.sym} 740 1010 0 0 {name=l37 lab=atail}
C {lab_pin.sym} 740 980 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 980 0 0 {name=MA3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l39 lab=amirror}
C {lab_pin.sym} 1220 980 0 0 {name=l40 lab=amirror}
C {lab_pin.sym} 1260 950 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1260 980 0 0 {name=l42 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 980 0 0 {name=MA4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1010 0 0 {name=l43 lab=pgate}
C {lab_pin.sym} 1740 980 0 0 {name=l44 lab=amirror}
C {lab_pin.sym} 1780 950 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 1780 980 0 0 {name=l46 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 980 0 0 {name=MA5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 950 0 0 {name=l47 lab=atail}
C {lab_pin.sym} 2260 980 0 0 {name=l48 lab=tbias}
C {lab_pin.sym} 2300 1010 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2300 980 0 0 {name=l50 lab=vss}
T {tail reference, about 9 uA from vcc} 1220 1295 0 0 0.2 0.2 {}
T {tail diode, 1:4 with MA5} 1740 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 1240 0 0 {name=RT w=0.5e-6 l=190e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1240 1210 0 0 {name=l143 lab=vcc}
C {lab_pin.sym} 1240 1270 0 0 {name=l144 lab=tbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1240 0 0 {name=MT l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1210 0 0 {name=l145 lab=tbias}
C {lab_pin.sym} 1740 1240 0 0 {name=l146 lab=tbias}
C {lab_pin.sym} 1780 1270 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1780 1240 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1240 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 1210 0 0 {name=l51 lab=amirror}
C {lab_pin.sym} 200 1270 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1240 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 1210 0 0 {name=l53 lab=atail}
C {lab_pin.sym} 720 1270 0 0 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1500 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1470 0 0 {name=l55 lab=sense}
C {lab_pin.sym} 180 1500 0 0 {name=l56 lab=va}
C {lab_pin.sym} 220 1530 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l59 lab=sense}
C {lab_pin.sym} 700 1500 0 0 {name=l60 lab=sense}
C {lab_pin.sym} 740 1470 0 0 {name=l61 lab=vcc}
C {lab_pin.sym} 740 1500 0 0 {name=l62 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1500 0 0 {name=MS5 l=1u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 0 {name=l63 lab=run}
C {lab_pin.sym} 1220 1500 0 0 {name=l64 lab=sense}
C {lab_pin.sym} 1260 1470 0 0 {name=l65 lab=vcc}
C {lab_pin.sym} 1260 1500 0 0 {name=l66 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1500 0 0 {name=MS6 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1470 0 0 {name=l67 lab=run}
C {lab_pin.sym} 1740 1500 0 0 {name=l68 lab=vcc}
C {lab_pin.sym} 1780 1530 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1780 1500 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1500 0 0 {name=MS1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1530 0 0 {name=l71 lab=kick}
C {lab_pin.sym} 2260 1500 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2300 1470 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 2300 1500 0 0 {name=l74 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1760 0 0 {name=MS2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1730 0 0 {name=l75 lab=kick}
C {lab_pin.sym} 180 1760 0 0 {name=l76 lab=run}
C {lab_pin.sym} 220 1790 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 220 1760 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1760 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 0 {name=l79 lab=pgate}
C {lab_pin.sym} 700 1760 0 0 {name=l80 lab=kick}
C {lab_pin.sym} 740 1790 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 740 1760 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 1760 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 1730 0 0 {name=l83 lab=kick}
C {lab_pin.sym} 1240 1790 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 1760 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1760 1730 0 0 {name=l85 lab=run}
C {lab_pin.sym} 1760 1790 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 1760 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2280 1730 0 0 {name=l87 lab=sense}
C {lab_pin.sym} 2280 1790 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2020 0 0 {name=M4 l=2u w=3u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l89 lab=vbt}
C {lab_pin.sym} 180 2020 0 0 {name=l90 lab=pgate}
C {lab_pin.sym} 220 1990 0 0 {name=l91 lab=vcc}
C {lab_pin.sym} 220 2020 0 0 {name=l92 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2020 0 0 {name=MB1 l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1990 0 0 {name=l93 lab=vbt}
C {lab_pin.sym} 700 2020 0 0 {name=l94 lab=vbt}
C {lab_pin.sym} 740 2050 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 740 2020 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2020 0 0 {name=M6 l=2u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 0 {name=l97 lab=ncp}
C {lab_pin.sym} 1220 2020 0 0 {name=l98 lab=pgate}
C {lab_pin.sym} 1260 1990 0 0 {name=l99 lab=vcc}
C {lab_pin.sym} 1260 2020 0 0 {name=l100 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2020 0 0 {name=MC1 l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1990 0 0 {name=l101 lab=ncp}
C {lab_pin.sym} 1740 2020 0 0 {name=l102 lab=ncp}
C {lab_pin.sym} 1780 2050 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1780 2020 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2020 0 0 {name=MC2 l=2u w=5u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1990 0 0 {name=l105 lab=iref_cp}
C {lab_pin.sym} 2260 2020 0 0 {name=l106 lab=ncp}
C {lab_pin.sym} 2300 2050 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2300 2020 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2280 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 2250 0 0 {name=l109 lab=ncp}
C {lab_pin.sym} 200 2310 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2280 0 0 {name=CB model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2250 0 0 {name=l111 lab=vbt}
C {lab_pin.sym} 720 2310 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 2280 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1240 2250 0 0 {name=l113 lab=vbt}
C {lab_pin.sym} 1240 2310 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2540 0 0 {name=M5 l=2u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l115 lab=nref}
C {lab_pin.sym} 180 2540 0 0 {name=l116 lab=pgate}
C {lab_pin.sym} 220 2510 0 0 {name=l117 lab=vcc}
C {lab_pin.sym} 220 2540 0 0 {name=l118 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2540 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2510 0 0 {name=l119 lab=nref}
C {lab_pin.sym} 700 2540 0 0 {name=l120 lab=nref}
C {lab_pin.sym} 740 2570 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 740 2540 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2540 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2510 0 0 {name=l123 lab=ppre}
C {lab_pin.sym} 1220 2540 0 0 {name=l124 lab=nref}
C {lab_pin.sym} 1260 2570 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1260 2540 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 2540 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1760 2510 0 0 {name=l127 lab=nref}
C {lab_pin.sym} 1760 2570 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2540 0 0 {name=MP2 l=2u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 2570 0 0 {name=l129 lab=ppre}
C {lab_pin.sym} 2260 2540 0 0 {name=l130 lab=ppre}
C {lab_pin.sym} 2300 2510 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2300 2540 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MP3 l=2u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 0 {name=l133 lab=vpreset}
C {lab_pin.sym} 180 2800 0 0 {name=l134 lab=ppre}
C {lab_pin.sym} 220 2770 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 220 2800 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/rppd.sym} 720 2800 0 0 {name=RPRE w=0.5e-6 l=46.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 720 2770 0 0 {name=l137 lab=vpreset}
C {lab_pin.sym} 720 2830 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 2800 0 0 {name=CPRE model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 2770 0 0 {name=l139 lab=vpreset}
C {lab_pin.sym} 1240 2830 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 2800 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1760 2770 0 0 {name=l141 lab=ppre}
C {lab_pin.sym} 1760 2830 0 0 {name=l142 lab=vss}
