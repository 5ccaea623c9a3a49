v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fcount.sch    Gated 10-bit ripple counter of static toggle stages} -600 -900 0 0 0.5 0.5 {}
C {ipin.sym} -800 -700 0 0 {name=p1 lab=clk}
C {ipin.sym} -800 -660 0 0 {name=p2 lab=en}
C {ipin.sym} -800 -620 0 0 {name=p3 lab=clr}
C {opin.sym} -800 -580 0 0 {name=p4 lab=q0}
C {opin.sym} -800 -540 0 0 {name=p5 lab=q1}
C {opin.sym} -800 -500 0 0 {name=p6 lab=q2}
C {opin.sym} -800 -460 0 0 {name=p7 lab=q3}
C {opin.sym} -800 -420 0 0 {name=p8 lab=q4}
C {opin.sym} -800 -380 0 0 {name=p9 lab=q5}
C {opin.sym} -800 -340 0 0 {name=p10 lab=q6}
C {opin.sym} -800 -300 0 0 {name=p11 lab=q7}
C {opin.sym} -800 -260 0 0 {name=p12 lab=q8}
C {opin.sym} -800 -220 0 0 {name=p13 lab=q9}
C {iopin.sym} -800 -180 0 0 {name=p14 lab=vdd}
C {iopin.sym} -800 -140 0 0 {name=p15 lab=vss}
T {Clock gate} -500 -780 0 0 0.3 0.3 {}
T {en is latched while clk is low and gates the first slave pass while clk is high, so no write is ever cut short} -500 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -700 0 0 {name=MG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -730 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -480 -670 0 0 {name=l2 lab=clk_n}
C {lab_pin.sym} -520 -700 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -480 -700 0 0 {name=l4 lab=vdd}
T {latch clock only, light load} -450 -720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -600 0 0 {name=MG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -630 0 0 {name=l5 lab=clk_n}
C {lab_pin.sym} -480 -570 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -520 -600 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -480 -600 0 0 {name=l8 lab=vss}
T {latch clock only, light load} -450 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -450 0 0 {name=MG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -480 0 0 {name=l9 lab=en}
C {lab_pin.sym} -480 -420 0 0 {name=l10 lab=enable}
C {lab_pin.sym} -520 -450 0 0 {name=l11 lab=clk_n}
C {lab_pin.sym} -480 -450 0 0 {name=l12 lab=vss}
T {latch, open while clk is low} -450 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -350 0 0 {name=MG4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -380 0 0 {name=l13 lab=en}
C {lab_pin.sym} -480 -320 0 0 {name=l14 lab=enable}
C {lab_pin.sym} -520 -350 0 0 {name=l15 lab=clk}
C {lab_pin.sym} -480 -350 0 0 {name=l16 lab=vdd}
T {latch, passes a full high} -450 -370 0 0 0.15 0.15 {}
T {enable is refreshed every clk cycle, so it needs no keeper} -500 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -250 -600 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -250 -630 0 0 {name=l17 lab=clk_n}
C {lab_pin.sym} -250 -570 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -180 -600 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -180 -630 0 0 {name=l19 lab=enable}
C {lab_pin.sym} -180 -570 0 0 {name=l20 lab=vss}
T {Ripple stages, each toggles on the rise of its clock, the complement of the bit below} -100 -600 0 0 0.3 0.3 {}
T {Every bit sits in a slave held by its keeper and, while its clock is high, in a master held through the NMOS keeper} -100 -560 0 0 0.2 0.2 {}
T {Stage 0} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M001 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l21 lab=q0}
C {lab_pin.sym} 20 -370 0 0 {name=l22 lab=master0}
C {lab_pin.sym} -20 -400 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 20 -400 0 0 {name=l24 lab=vdd}
T {master pass, open while clk is low, 1.5 GHz} 50 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M011 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l25 lab=slave0_mid}
C {lab_pin.sym} 20 -130 0 0 {name=l26 lab=master0_n}
C {lab_pin.sym} -20 -160 0 0 {name=l27 lab=enable}
C {lab_pin.sym} 20 -160 0 0 {name=l28 lab=vss}
T {slave pass gated by the latched en} 50 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M002 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l29 lab=q0}
C {lab_pin.sym} 20 -250 0 0 {name=l30 lab=slave0_mid}
C {lab_pin.sym} -20 -280 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 20 -280 0 0 {name=l32 lab=vss}
T {slave pass, wins over the keeper at 1.5 GHz} 50 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M003 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 320 -370 0 0 {name=l34 lab=master0_n}
C {lab_pin.sym} 280 -400 0 0 {name=l35 lab=master0}
C {lab_pin.sym} 320 -400 0 0 {name=l36 lab=vdd}
T {master inverter, trip above the PMOS pass low} 350 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=M004 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 0 {name=l37 lab=master0_n}
C {lab_pin.sym} 320 -250 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 280 -280 0 0 {name=l39 lab=master0}
C {lab_pin.sym} 320 -280 0 0 {name=l40 lab=vss}
T {master inverter, weak so the trip stays high} 350 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M005 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 -370 0 0 {name=l42 lab=clock1}
C {lab_pin.sym} 580 -400 0 0 {name=l43 lab=q0}
C {lab_pin.sym} 620 -400 0 0 {name=l44 lab=vdd}
T {slave inverter, low trip} 650 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=M006 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l45 lab=clock1}
C {lab_pin.sym} 620 -250 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 580 -280 0 0 {name=l47 lab=q0}
C {lab_pin.sym} 620 -280 0 0 {name=l48 lab=vss}
T {slave inverter, drives the next stage clock} 650 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M007 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 920 -370 0 0 {name=l50 lab=q0}
C {lab_pin.sym} 880 -400 0 0 {name=l51 lab=clock1}
C {lab_pin.sym} 920 -400 0 0 {name=l52 lab=vdd}
T {slave keeper, long and weak} 950 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=M008 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 0 {name=l53 lab=q0}
C {lab_pin.sym} 920 -250 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 880 -280 0 0 {name=l55 lab=clock1}
C {lab_pin.sym} 920 -280 0 0 {name=l56 lab=vss}
T {slave keeper, long and weak} 950 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M009 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l57 lab=q0}
C {lab_pin.sym} 1220 -370 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1180 -400 0 0 {name=l59 lab=clr}
C {lab_pin.sym} 1220 -400 0 0 {name=l60 lab=vss}
T {clear, beats the slave keeper} 1250 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -340 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -370 0 0 {name=l61 lab=clock1}
C {lab_pin.sym} 1500 -310 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1570 -340 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1570 -370 0 0 {name=l63 lab=q0}
C {lab_pin.sym} 1570 -310 0 0 {name=l64 lab=vss}
T {Stage 1} 1800 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M101 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l65 lab=q1}
C {lab_pin.sym} 1820 -370 0 0 {name=l66 lab=master1}
C {lab_pin.sym} 1780 -400 0 0 {name=l67 lab=clock1}
C {lab_pin.sym} 1820 -400 0 0 {name=l68 lab=vdd}
T {master pass, open while clock is low} 1850 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -280 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -310 0 0 {name=l69 lab=q1}
C {lab_pin.sym} 1820 -250 0 0 {name=l70 lab=master1_n}
C {lab_pin.sym} 1780 -280 0 0 {name=l71 lab=clock1}
C {lab_pin.sym} 1820 -280 0 0 {name=l72 lab=vss}
T {slave pass, wins over the slave keeper} 1850 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=M103 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2120 -370 0 0 {name=l74 lab=master1_n}
C {lab_pin.sym} 2080 -400 0 0 {name=l75 lab=master1}
C {lab_pin.sym} 2120 -400 0 0 {name=l76 lab=vdd}
T {master inverter, trip above the PMOS pass low} 2150 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -280 0 0 {name=M104 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -310 0 0 {name=l77 lab=master1_n}
C {lab_pin.sym} 2120 -250 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 2080 -280 0 0 {name=l79 lab=master1}
C {lab_pin.sym} 2120 -280 0 0 {name=l80 lab=vss}
T {master inverter, weak so the trip stays high} 2150 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M105 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2420 -370 0 0 {name=l82 lab=clock2}
C {lab_pin.sym} 2380 -400 0 0 {name=l83 lab=q1}
C {lab_pin.sym} 2420 -400 0 0 {name=l84 lab=vdd}
T {slave inverter, low trip} 2450 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -280 0 0 {name=M106 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -310 0 0 {name=l85 lab=clock2}
C {lab_pin.sym} 2420 -250 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2380 -280 0 0 {name=l87 lab=q1}
C {lab_pin.sym} 2420 -280 0 0 {name=l88 lab=vss}
T {slave inverter, drives the next stage clock} 2450 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=M107 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2720 -370 0 0 {name=l90 lab=q1}
C {lab_pin.sym} 2680 -400 0 0 {name=l91 lab=clock2}
C {lab_pin.sym} 2720 -400 0 0 {name=l92 lab=vdd}
T {slave keeper, long and weak} 2750 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -280 0 0 {name=M108 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -310 0 0 {name=l93 lab=q1}
C {lab_pin.sym} 2720 -250 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2680 -280 0 0 {name=l95 lab=clock2}
C {lab_pin.sym} 2720 -280 0 0 {name=l96 lab=vss}
T {slave keeper, long and weak} 2750 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -400 0 0 {name=M109 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 0 {name=l97 lab=master1}
C {lab_pin.sym} 3020 -370 0 0 {name=l98 lab=clock2}
C {lab_pin.sym} 2980 -400 0 0 {name=l99 lab=clock1}
C {lab_pin.sym} 3020 -400 0 0 {name=l100 lab=vss}
T {master keeper while clock is high, weak} 3050 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -280 0 0 {name=M110 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -310 0 0 {name=l101 lab=master1_n}
C {lab_pin.sym} 3020 -250 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2980 -280 0 0 {name=l103 lab=clr}
C {lab_pin.sym} 3020 -280 0 0 {name=l104 lab=vss}
T {clear, beats the master inverter PMOS} 3050 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3300 -340 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3300 -370 0 0 {name=l105 lab=clock2}
C {lab_pin.sym} 3300 -310 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3370 -340 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3370 -370 0 0 {name=l107 lab=q1}
C {lab_pin.sym} 3370 -310 0 0 {name=l108 lab=vss}
T {Stage 2} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M201 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l109 lab=q2}
C {lab_pin.sym} 20 30 0 0 {name=l110 lab=master2}
C {lab_pin.sym} -20 0 0 0 {name=l111 lab=clock2}
C {lab_pin.sym} 20 0 0 0 {name=l112 lab=vdd}
T {master pass, open while clock is low} 50 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M202 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l113 lab=q2}
C {lab_pin.sym} 20 150 0 0 {name=l114 lab=master2_n}
C {lab_pin.sym} -20 120 0 0 {name=l115 lab=clock2}
C {lab_pin.sym} 20 120 0 0 {name=l116 lab=vss}
T {slave pass, wins over the slave keeper} 50 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M203 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l118 lab=master2_n}
C {lab_pin.sym} 280 0 0 0 {name=l119 lab=master2}
C {lab_pin.sym} 320 0 0 0 {name=l120 lab=vdd}
T {master inverter, trip above the PMOS pass low} 350 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M204 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l121 lab=master2_n}
C {lab_pin.sym} 320 150 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 280 120 0 0 {name=l123 lab=master2}
C {lab_pin.sym} 320 120 0 0 {name=l124 lab=vss}
T {master inverter, weak so the trip stays high} 350 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M205 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l126 lab=clock3}
C {lab_pin.sym} 580 0 0 0 {name=l127 lab=q2}
C {lab_pin.sym} 620 0 0 0 {name=l128 lab=vdd}
T {slave inverter, low trip} 650 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M206 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l129 lab=clock3}
C {lab_pin.sym} 620 150 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 580 120 0 0 {name=l131 lab=q2}
C {lab_pin.sym} 620 120 0 0 {name=l132 lab=vss}
T {slave inverter, drives the next stage clock} 650 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M207 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l134 lab=q2}
C {lab_pin.sym} 880 0 0 0 {name=l135 lab=clock3}
C {lab_pin.sym} 920 0 0 0 {name=l136 lab=vdd}
T {slave keeper, long and weak} 950 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=M208 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l137 lab=q2}
C {lab_pin.sym} 920 150 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 880 120 0 0 {name=l139 lab=clock3}
C {lab_pin.sym} 920 120 0 0 {name=l140 lab=vss}
T {slave keeper, long and weak} 950 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M209 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l141 lab=master2}
C {lab_pin.sym} 1220 30 0 0 {name=l142 lab=clock3}
C {lab_pin.sym} 1180 0 0 0 {name=l143 lab=clock2}
C {lab_pin.sym} 1220 0 0 0 {name=l144 lab=vss}
T {master keeper while clock is high, weak} 1250 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=M210 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l145 lab=master2_n}
C {lab_pin.sym} 1220 150 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1180 120 0 0 {name=l147 lab=clr}
C {lab_pin.sym} 1220 120 0 0 {name=l148 lab=vss}
T {clear, beats the master inverter PMOS} 1250 100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 60 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l149 lab=clock3}
C {lab_pin.sym} 1500 90 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1570 60 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1570 30 0 0 {name=l151 lab=q2}
C {lab_pin.sym} 1570 90 0 0 {name=l152 lab=vss}
T {Stage 3} 1800 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M301 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l153 lab=q3}
C {lab_pin.sym} 1820 30 0 0 {name=l154 lab=master3}
C {lab_pin.sym} 1780 0 0 0 {name=l155 lab=clock3}
C {lab_pin.sym} 1820 0 0 0 {name=l156 lab=vdd}
T {master pass, open while clock is low} 1850 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=M302 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l157 lab=q3}
C {lab_pin.sym} 1820 150 0 0 {name=l158 lab=master3_n}
C {lab_pin.sym} 1780 120 0 0 {name=l159 lab=clock3}
C {lab_pin.sym} 1820 120 0 0 {name=l160 lab=vss}
T {slave pass, wins over the slave keeper} 1850 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M303 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l162 lab=master3_n}
C {lab_pin.sym} 2080 0 0 0 {name=l163 lab=master3}
C {lab_pin.sym} 2120 0 0 0 {name=l164 lab=vdd}
T {master inverter, trip above the PMOS pass low} 2150 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=M304 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 0 {name=l165 lab=master3_n}
C {lab_pin.sym} 2120 150 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 2080 120 0 0 {name=l167 lab=master3}
C {lab_pin.sym} 2120 120 0 0 {name=l168 lab=vss}
T {master inverter, weak so the trip stays high} 2150 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M305 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l170 lab=clock4}
C {lab_pin.sym} 2380 0 0 0 {name=l171 lab=q3}
C {lab_pin.sym} 2420 0 0 0 {name=l172 lab=vdd}
T {slave inverter, low trip} 2450 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=M306 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 0 {name=l173 lab=clock4}
C {lab_pin.sym} 2420 150 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 2380 120 0 0 {name=l175 lab=q3}
C {lab_pin.sym} 2420 120 0 0 {name=l176 lab=vss}
T {slave inverter, drives the next stage clock} 2450 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=M307 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 2720 30 0 0 {name=l178 lab=q3}
C {lab_pin.sym} 2680 0 0 0 {name=l179 lab=clock4}
C {lab_pin.sym} 2720 0 0 0 {name=l180 lab=vdd}
T {slave keeper, long and weak} 2750 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 120 0 0 {name=M308 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 90 0 0 {name=l181 lab=q3}
C {lab_pin.sym} 2720 150 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 2680 120 0 0 {name=l183 lab=clock4}
C {lab_pin.sym} 2720 120 0 0 {name=l184 lab=vss}
T {slave keeper, long and weak} 2750 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M309 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l185 lab=master3}
C {lab_pin.sym} 3020 30 0 0 {name=l186 lab=clock4}
C {lab_pin.sym} 2980 0 0 0 {name=l187 lab=clock3}
C {lab_pin.sym} 3020 0 0 0 {name=l188 lab=vss}
T {master keeper while clock is high, weak} 3050 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 120 0 0 {name=M310 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 90 0 0 {name=l189 lab=master3_n}
C {lab_pin.sym} 3020 150 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2980 120 0 0 {name=l191 lab=clr}
C {lab_pin.sym} 3020 120 0 0 {name=l192 lab=vss}
T {clear, beats the master inverter PMOS} 3050 100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3300 60 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3300 30 0 0 {name=l193 lab=clock4}
C {lab_pin.sym} 3300 90 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3370 60 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3370 30 0 0 {name=l195 lab=q3}
C {lab_pin.sym} 3370 90 0 0 {name=l196 lab=vss}
T {Stage 4} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M401 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l197 lab=q4}
C {lab_pin.sym} 20 430 0 0 {name=l198 lab=master4}
C {lab_pin.sym} -20 400 0 0 {name=l199 lab=clock4}
C {lab_pin.sym} 20 400 0 0 {name=l200 lab=vdd}
T {master pass, open while clock is low} 50 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M402 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l201 lab=q4}
C {lab_pin.sym} 20 550 0 0 {name=l202 lab=master4_n}
C {lab_pin.sym} -20 520 0 0 {name=l203 lab=clock4}
C {lab_pin.sym} 20 520 0 0 {name=l204 lab=vss}
T {slave pass, wins over the slave keeper} 50 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M403 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 320 430 0 0 {name=l206 lab=master4_n}
C {lab_pin.sym} 280 400 0 0 {name=l207 lab=master4}
C {lab_pin.sym} 320 400 0 0 {name=l208 lab=vdd}
T {master inverter, trip above the PMOS pass low} 350 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M404 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l209 lab=master4_n}
C {lab_pin.sym} 320 550 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l211 lab=master4}
C {lab_pin.sym} 320 520 0 0 {name=l212 lab=vss}
T {master inverter, weak so the trip stays high} 350 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M405 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 620 430 0 0 {name=l214 lab=clock5}
C {lab_pin.sym} 580 400 0 0 {name=l215 lab=q4}
C {lab_pin.sym} 620 400 0 0 {name=l216 lab=vdd}
T {slave inverter, low trip} 650 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M406 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l217 lab=clock5}
C {lab_pin.sym} 620 550 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 580 520 0 0 {name=l219 lab=q4}
C {lab_pin.sym} 620 520 0 0 {name=l220 lab=vss}
T {slave inverter, drives the next stage clock} 650 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M407 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 920 430 0 0 {name=l222 lab=q4}
C {lab_pin.sym} 880 400 0 0 {name=l223 lab=clock5}
C {lab_pin.sym} 920 400 0 0 {name=l224 lab=vdd}
T {slave keeper, long and weak} 950 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M408 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l225 lab=q4}
C {lab_pin.sym} 920 550 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 880 520 0 0 {name=l227 lab=clock5}
C {lab_pin.sym} 920 520 0 0 {name=l228 lab=vss}
T {slave keeper, long and weak} 950 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M409 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l229 lab=master4}
C {lab_pin.sym} 1220 430 0 0 {name=l230 lab=clock5}
C {lab_pin.sym} 1180 400 0 0 {name=l231 lab=clock4}
C {lab_pin.sym} 1220 400 0 0 {name=l232 lab=vss}
T {master keeper while clock is high, weak} 1250 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M410 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l233 lab=master4_n}
C {lab_pin.sym} 1220 550 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 1180 520 0 0 {name=l235 lab=clr}
C {lab_pin.sym} 1220 520 0 0 {name=l236 lab=vss}
T {clear, beats the master inverter PMOS} 1250 500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 460 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 430 0 0 {name=l237 lab=clock5}
C {lab_pin.sym} 1500 490 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1570 460 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1570 430 0 0 {name=l239 lab=q4}
C {lab_pin.sym} 1570 490 0 0 {name=l240 lab=vss}
T {Stage 5} 1800 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M501 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l241 lab=q5}
C {lab_pin.sym} 1820 430 0 0 {name=l242 lab=master5}
C {lab_pin.sym} 1780 400 0 0 {name=l243 lab=clock5}
C {lab_pin.sym} 1820 400 0 0 {name=l244 lab=vdd}
T {master pass, open while clock is low} 1850 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=M502 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l245 lab=q5}
C {lab_pin.sym} 1820 550 0 0 {name=l246 lab=master5_n}
C {lab_pin.sym} 1780 520 0 0 {name=l247 lab=clock5}
C {lab_pin.sym} 1820 520 0 0 {name=l248 lab=vss}
T {slave pass, wins over the slave keeper} 1850 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=M503 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 2120 430 0 0 {name=l250 lab=master5_n}
C {lab_pin.sym} 2080 400 0 0 {name=l251 lab=master5}
C {lab_pin.sym} 2120 400 0 0 {name=l252 lab=vdd}
T {master inverter, trip above the PMOS pass low} 2150 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=M504 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l253 lab=master5_n}
C {lab_pin.sym} 2120 550 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 2080 520 0 0 {name=l255 lab=master5}
C {lab_pin.sym} 2120 520 0 0 {name=l256 lab=vss}
T {master inverter, weak so the trip stays high} 2150 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M505 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 2420 430 0 0 {name=l258 lab=clock6}
C {lab_pin.sym} 2380 400 0 0 {name=l259 lab=q5}
C {lab_pin.sym} 2420 400 0 0 {name=l260 lab=vdd}
T {slave inverter, low trip} 2450 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=M506 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 0 {name=l261 lab=clock6}
C {lab_pin.sym} 2420 550 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 2380 520 0 0 {name=l263 lab=q5}
C {lab_pin.sym} 2420 520 0 0 {name=l264 lab=vss}
T {slave inverter, drives the next stage clock} 2450 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=M507 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 2720 430 0 0 {name=l266 lab=q5}
C {lab_pin.sym} 2680 400 0 0 {name=l267 lab=clock6}
C {lab_pin.sym} 2720 400 0 0 {name=l268 lab=vdd}
T {slave keeper, long and weak} 2750 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 520 0 0 {name=M508 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 490 0 0 {name=l269 lab=q5}
C {lab_pin.sym} 2720 550 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 2680 520 0 0 {name=l271 lab=clock6}
C {lab_pin.sym} 2720 520 0 0 {name=l272 lab=vss}
T {slave keeper, long and weak} 2750 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=M509 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l273 lab=master5}
C {lab_pin.sym} 3020 430 0 0 {name=l274 lab=clock6}
C {lab_pin.sym} 2980 400 0 0 {name=l275 lab=clock5}
C {lab_pin.sym} 3020 400 0 0 {name=l276 lab=vss}
T {master keeper while clock is high, weak} 3050 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 520 0 0 {name=M510 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 490 0 0 {name=l277 lab=master5_n}
C {lab_pin.sym} 3020 550 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 2980 520 0 0 {name=l279 lab=clr}
C {lab_pin.sym} 3020 520 0 0 {name=l280 lab=vss}
T {clear, beats the master inverter PMOS} 3050 500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3300 460 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3300 430 0 0 {name=l281 lab=clock6}
C {lab_pin.sym} 3300 490 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3370 460 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3370 430 0 0 {name=l283 lab=q5}
C {lab_pin.sym} 3370 490 0 0 {name=l284 lab=vss}
T {Stage 6} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M601 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l285 lab=q6}
C {lab_pin.sym} 20 830 0 0 {name=l286 lab=master6}
C {lab_pin.sym} -20 800 0 0 {name=l287 lab=clock6}
C {lab_pin.sym} 20 800 0 0 {name=l288 lab=vdd}
T {master pass, open while clock is low} 50 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=M602 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l289 lab=q6}
C {lab_pin.sym} 20 950 0 0 {name=l290 lab=master6_n}
C {lab_pin.sym} -20 920 0 0 {name=l291 lab=clock6}
C {lab_pin.sym} 20 920 0 0 {name=l292 lab=vss}
T {slave pass, wins over the slave keeper} 50 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M603 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 320 830 0 0 {name=l294 lab=master6_n}
C {lab_pin.sym} 280 800 0 0 {name=l295 lab=master6}
C {lab_pin.sym} 320 800 0 0 {name=l296 lab=vdd}
T {master inverter, trip above the PMOS pass low} 350 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 920 0 0 {name=M604 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 890 0 0 {name=l297 lab=master6_n}
C {lab_pin.sym} 320 950 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 280 920 0 0 {name=l299 lab=master6}
C {lab_pin.sym} 320 920 0 0 {name=l300 lab=vss}
T {master inverter, weak so the trip stays high} 350 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M605 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 620 830 0 0 {name=l302 lab=clock7}
C {lab_pin.sym} 580 800 0 0 {name=l303 lab=q6}
C {lab_pin.sym} 620 800 0 0 {name=l304 lab=vdd}
T {slave inverter, low trip} 650 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=M606 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 0 {name=l305 lab=clock7}
C {lab_pin.sym} 620 950 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 580 920 0 0 {name=l307 lab=q6}
C {lab_pin.sym} 620 920 0 0 {name=l308 lab=vss}
T {slave inverter, drives the next stage clock} 650 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M607 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 920 830 0 0 {name=l310 lab=q6}
C {lab_pin.sym} 880 800 0 0 {name=l311 lab=clock7}
C {lab_pin.sym} 920 800 0 0 {name=l312 lab=vdd}
T {slave keeper, long and weak} 950 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 920 0 0 {name=M608 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 890 0 0 {name=l313 lab=q6}
C {lab_pin.sym} 920 950 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 880 920 0 0 {name=l315 lab=clock7}
C {lab_pin.sym} 920 920 0 0 {name=l316 lab=vss}
T {slave keeper, long and weak} 950 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M609 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l317 lab=master6}
C {lab_pin.sym} 1220 830 0 0 {name=l318 lab=clock7}
C {lab_pin.sym} 1180 800 0 0 {name=l319 lab=clock6}
C {lab_pin.sym} 1220 800 0 0 {name=l320 lab=vss}
T {master keeper while clock is high, weak} 1250 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=M610 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 0 {name=l321 lab=master6_n}
C {lab_pin.sym} 1220 950 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 1180 920 0 0 {name=l323 lab=clr}
C {lab_pin.sym} 1220 920 0 0 {name=l324 lab=vss}
T {clear, beats the master inverter PMOS} 1250 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 860 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 830 0 0 {name=l325 lab=clock7}
C {lab_pin.sym} 1500 890 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1570 860 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1570 830 0 0 {name=l327 lab=q6}
C {lab_pin.sym} 1570 890 0 0 {name=l328 lab=vss}
T {Stage 7} 1800 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=M701 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l329 lab=q7}
C {lab_pin.sym} 1820 830 0 0 {name=l330 lab=master7}
C {lab_pin.sym} 1780 800 0 0 {name=l331 lab=clock7}
C {lab_pin.sym} 1820 800 0 0 {name=l332 lab=vdd}
T {master pass, open while clock is low} 1850 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 920 0 0 {name=M702 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 890 0 0 {name=l333 lab=q7}
C {lab_pin.sym} 1820 950 0 0 {name=l334 lab=master7_n}
C {lab_pin.sym} 1780 920 0 0 {name=l335 lab=clock7}
C {lab_pin.sym} 1820 920 0 0 {name=l336 lab=vss}
T {slave pass, wins over the slave keeper} 1850 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=M703 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 2120 830 0 0 {name=l338 lab=master7_n}
C {lab_pin.sym} 2080 800 0 0 {name=l339 lab=master7}
C {lab_pin.sym} 2120 800 0 0 {name=l340 lab=vdd}
T {master inverter, trip above the PMOS pass low} 2150 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 920 0 0 {name=M704 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 890 0 0 {name=l341 lab=master7_n}
C {lab_pin.sym} 2120 950 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 2080 920 0 0 {name=l343 lab=master7}
C {lab_pin.sym} 2120 920 0 0 {name=l344 lab=vss}
T {master inverter, weak so the trip stays high} 2150 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=M705 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 2420 830 0 0 {name=l346 lab=clock8}
C {lab_pin.sym} 2380 800 0 0 {name=l347 lab=q7}
C {lab_pin.sym} 2420 800 0 0 {name=l348 lab=vdd}
T {slave inverter, low trip} 2450 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 920 0 0 {name=M706 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 890 0 0 {name=l349 lab=clock8}
C {lab_pin.sym} 2420 950 0 0 {name=l350 lab=vss}
C {lab_pin.sym} 2380 920 0 0 {name=l351 lab=q7}
C {lab_pin.sym} 2420 920 0 0 {name=l352 lab=vss}
T {slave inverter, drives the next stage clock} 2450 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=M707 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 2720 830 0 0 {name=l354 lab=q7}
C {lab_pin.sym} 2680 800 0 0 {name=l355 lab=clock8}
C {lab_pin.sym} 2720 800 0 0 {name=l356 lab=vdd}
T {slave keeper, long and weak} 2750 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 920 0 0 {name=M708 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 890 0 0 {name=l357 lab=q7}
C {lab_pin.sym} 2720 950 0 0 {name=l358 lab=vss}
C {lab_pin.sym} 2680 920 0 0 {name=l359 lab=clock8}
C {lab_pin.sym} 2720 920 0 0 {name=l360 lab=vss}
T {slave keeper, long and weak} 2750 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=M709 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l361 lab=master7}
C {lab_pin.sym} 3020 830 0 0 {name=l362 lab=clock8}
C {lab_pin.sym} 2980 800 0 0 {name=l363 lab=clock7}
C {lab_pin.sym} 3020 800 0 0 {name=l364 lab=vss}
T {master keeper while clock is high, weak} 3050 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 920 0 0 {name=M710 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 890 0 0 {name=l365 lab=master7_n}
C {lab_pin.sym} 3020 950 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 2980 920 0 0 {name=l367 lab=clr}
C {lab_pin.sym} 3020 920 0 0 {name=l368 lab=vss}
T {clear, beats the master inverter PMOS} 3050 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3300 860 0 0 {name=C17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3300 830 0 0 {name=l369 lab=clock8}
C {lab_pin.sym} 3300 890 0 0 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3370 860 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3370 830 0 0 {name=l371 lab=q7}
C {lab_pin.sym} 3370 890 0 0 {name=l372 lab=vss}
T {Stage 8} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M801 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l373 lab=q8}
C {lab_pin.sym} 20 1230 0 0 {name=l374 lab=master8}
C {lab_pin.sym} -20 1200 0 0 {name=l375 lab=clock8}
C {lab_pin.sym} 20 1200 0 0 {name=l376 lab=vdd}
T {master pass, open while clock is low} 50 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M802 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l377 lab=q8}
C {lab_pin.sym} 20 1350 0 0 {name=l378 lab=master8_n}
C {lab_pin.sym} -20 1320 0 0 {name=l379 lab=clock8}
C {lab_pin.sym} 20 1320 0 0 {name=l380 lab=vss}
T {slave pass, wins over the slave keeper} 50 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M803 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 320 1230 0 0 {name=l382 lab=master8_n}
C {lab_pin.sym} 280 1200 0 0 {name=l383 lab=master8}
C {lab_pin.sym} 320 1200 0 0 {name=l384 lab=vdd}
T {master inverter, trip above the PMOS pass low} 350 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=M804 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 0 {name=l385 lab=master8_n}
C {lab_pin.sym} 320 1350 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 280 1320 0 0 {name=l387 lab=master8}
C {lab_pin.sym} 320 1320 0 0 {name=l388 lab=vss}
T {master inverter, weak so the trip stays high} 350 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M805 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 620 1230 0 0 {name=l390 lab=clock9}
C {lab_pin.sym} 580 1200 0 0 {name=l391 lab=q8}
C {lab_pin.sym} 620 1200 0 0 {name=l392 lab=vdd}
T {slave inverter, low trip} 650 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=M806 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 0 {name=l393 lab=clock9}
C {lab_pin.sym} 620 1350 0 0 {name=l394 lab=vss}
C {lab_pin.sym} 580 1320 0 0 {name=l395 lab=q8}
C {lab_pin.sym} 620 1320 0 0 {name=l396 lab=vss}
T {slave inverter, drives the next stage clock} 650 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M807 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 920 1230 0 0 {name=l398 lab=q8}
C {lab_pin.sym} 880 1200 0 0 {name=l399 lab=clock9}
C {lab_pin.sym} 920 1200 0 0 {name=l400 lab=vdd}
T {slave keeper, long and weak} 950 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1320 0 0 {name=M808 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 0 {name=l401 lab=q8}
C {lab_pin.sym} 920 1350 0 0 {name=l402 lab=vss}
C {lab_pin.sym} 880 1320 0 0 {name=l403 lab=clock9}
C {lab_pin.sym} 920 1320 0 0 {name=l404 lab=vss}
T {slave keeper, long and weak} 950 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M809 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l405 lab=master8}
C {lab_pin.sym} 1220 1230 0 0 {name=l406 lab=clock9}
C {lab_pin.sym} 1180 1200 0 0 {name=l407 lab=clock8}
C {lab_pin.sym} 1220 1200 0 0 {name=l408 lab=vss}
T {master keeper while clock is high, weak} 1250 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=M810 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 0 {name=l409 lab=master8_n}
C {lab_pin.sym} 1220 1350 0 0 {name=l410 lab=vss}
C {lab_pin.sym} 1180 1320 0 0 {name=l411 lab=clr}
C {lab_pin.sym} 1220 1320 0 0 {name=l412 lab=vss}
T {clear, beats the master inverter PMOS} 1250 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1260 0 0 {name=C19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 1230 0 0 {name=l413 lab=clock9}
C {lab_pin.sym} 1500 1290 0 0 {name=l414 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1570 1260 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1570 1230 0 0 {name=l415 lab=q8}
C {lab_pin.sym} 1570 1290 0 0 {name=l416 lab=vss}
T {Stage 9} 1800 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M901 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l417 lab=q9}
C {lab_pin.sym} 1820 1230 0 0 {name=l418 lab=master9}
C {lab_pin.sym} 1780 1200 0 0 {name=l419 lab=clock9}
C {lab_pin.sym} 1820 1200 0 0 {name=l420 lab=vdd}
T {master pass, open while clock is low} 1850 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=M902 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l421 lab=q9}
C {lab_pin.sym} 1820 1350 0 0 {name=l422 lab=master9_n}
C {lab_pin.sym} 1780 1320 0 0 {name=l423 lab=clock9}
C {lab_pin.sym} 1820 1320 0 0 {name=l424 lab=vss}
T {slave pass, wins over the slave keeper} 1850 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=M903 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 2120 1230 0 0 {name=l426 lab=master9_n}
C {lab_pin.sym} 2080 1200 0 0 {name=l427 lab=master9}
C {lab_pin.sym} 2120 1200 0 0 {name=l428 lab=vdd}
T {master inverter, trip above the PMOS pass low} 2150 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1320 0 0 {name=M904 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 0 {name=l429 lab=master9_n}
C {lab_pin.sym} 2120 1350 0 0 {name=l430 lab=vss}
C {lab_pin.sym} 2080 1320 0 0 {name=l431 lab=master9}
C {lab_pin.sym} 2120 1320 0 0 {name=l432 lab=vss}
T {master inverter, weak so the trip stays high} 2150 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M905 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l433 lab=vdd}
C {lab_pin.sym} 2420 1230 0 0 {name=l434 lab=slave9_n}
C {lab_pin.sym} 2380 1200 0 0 {name=l435 lab=q9}
C {lab_pin.sym} 2420 1200 0 0 {name=l436 lab=vdd}
T {slave inverter, low trip} 2450 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1320 0 0 {name=M906 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 0 {name=l437 lab=slave9_n}
C {lab_pin.sym} 2420 1350 0 0 {name=l438 lab=vss}
C {lab_pin.sym} 2380 1320 0 0 {name=l439 lab=q9}
C {lab_pin.sym} 2420 1320 0 0 {name=l440 lab=vss}
T {slave inverter, drives the next stage clock} 2450 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=M907 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 2720 1230 0 0 {name=l442 lab=q9}
C {lab_pin.sym} 2680 1200 0 0 {name=l443 lab=slave9_n}
C {lab_pin.sym} 2720 1200 0 0 {name=l444 lab=vdd}
T {slave keeper, long and weak} 2750 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1320 0 0 {name=M908 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1290 0 0 {name=l445 lab=q9}
C {lab_pin.sym} 2720 1350 0 0 {name=l446 lab=vss}
C {lab_pin.sym} 2680 1320 0 0 {name=l447 lab=slave9_n}
C {lab_pin.sym} 2720 1320 0 0 {name=l448 lab=vss}
T {slave keeper, long and weak} 2750 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1200 0 0 {name=M909 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l449 lab=master9}
C {lab_pin.sym} 3020 1230 0 0 {name=l450 lab=slave9_n}
C {lab_pin.sym} 2980 1200 0 0 {name=l451 lab=clock9}
C {lab_pin.sym} 3020 1200 0 0 {name=l452 lab=vss}
T {master keeper while clock is high, weak} 3050 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1320 0 0 {name=M910 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1290 0 0 {name=l453 lab=master9_n}
C {lab_pin.sym} 3020 1350 0 0 {name=l454 lab=vss}
C {lab_pin.sym} 2980 1320 0 0 {name=l455 lab=clr}
C {lab_pin.sym} 3020 1320 0 0 {name=l456 lab=vss}
T {clear, beats the master inverter PMOS} 3050 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3300 1260 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3300 1230 0 0 {name=l457 lab=slave9_n}
C {lab_pin.sym} 3300 1290 0 0 {name=l458 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3370 1260 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3370 1230 0 0 {name=l459 lab=q9}
C {lab_pin.sym} 3370 1290 0 0 {name=l460 lab=vss}
