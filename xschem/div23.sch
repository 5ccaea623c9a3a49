v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23.sch    E-TSPC 2/3 cell of the modular divider} -400 -700 0 0 0.5 0.5 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -460 0 0 {name=p2 lab=mod_in}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=p}
C {opin.sym} -600 -380 0 0 {name=p4 lab=clk_out}
C {opin.sym} -600 -340 0 0 {name=p5 lab=mod_out}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=vss}
T {Prescaler, swallows one clock when mod_in and p are high} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -450 0 0 {name=l2 lab=count1_n}
C {lab_pin.sym} 20 -420 0 0 {name=l3 lab=ff1_u}
C {lab_pin.sym} 20 -450 0 0 {name=l4 lab=vdd}
T {first stage takes count1 or (count2 and swallow), 1u/0.5u} 40 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -350 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -380 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 80 -350 0 0 {name=l6 lab=count2_n}
C {lab_pin.sym} 120 -320 0 0 {name=l7 lab=ff1_v}
C {lab_pin.sym} 120 -350 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l9 lab=ff1_v}
C {lab_pin.sym} 80 -250 0 0 {name=l10 lab=swallow_n}
C {lab_pin.sym} 120 -220 0 0 {name=l11 lab=ff1_u}
C {lab_pin.sym} 120 -250 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l13 lab=ff1_u}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 -170 0 0 {name=l15 lab=ff1_x}
C {lab_pin.sym} 20 -200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l17 lab=ff1_x}
C {lab_pin.sym} -20 -80 0 0 {name=l18 lab=count1_n}
C {lab_pin.sym} 20 -50 0 0 {name=l19 lab=ff1_w}
C {lab_pin.sym} 20 -80 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 40 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 10 0 0 {name=l21 lab=ff1_w}
C {lab_pin.sym} -120 40 0 0 {name=l22 lab=count2_n}
C {lab_pin.sym} -80 70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -80 40 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 0 {name=l25 lab=ff1_w}
C {lab_pin.sym} 80 40 0 0 {name=l26 lab=swallow_n}
C {lab_pin.sym} 120 70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 40 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 420 -270 0 0 {name=l31 lab=ff1_y}
C {lab_pin.sym} 420 -300 0 0 {name=l32 lab=vdd}
T {1u/0.5u, divides a 3 GHz clock at tt} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l33 lab=ff1_y}
C {lab_pin.sym} 380 -150 0 0 {name=l34 lab=ff1_x}
C {lab_pin.sym} 420 -120 0 0 {name=l35 lab=ff1_s}
C {lab_pin.sym} 420 -150 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l37 lab=ff1_s}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l42 lab=ff1_y}
C {lab_pin.sym} 620 -270 0 0 {name=l43 lab=count1_n}
C {lab_pin.sym} 620 -300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l45 lab=count1_n}
C {lab_pin.sym} 580 -150 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 620 -120 0 0 {name=l47 lab=ff1_t}
C {lab_pin.sym} 620 -150 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l49 lab=ff1_t}
C {lab_pin.sym} 580 0 0 0 {name=l50 lab=ff1_y}
C {lab_pin.sym} 620 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 150 0 0 {name=C82 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 150 120 0 0 {name=l53 lab=ff1_x}
C {lab_pin.sym} 150 180 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 350 150 0 0 {name=C85 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 350 120 0 0 {name=l55 lab=ff1_y}
C {lab_pin.sym} 350 180 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 150 0 0 {name=C88 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 550 120 0 0 {name=l57 lab=count1_n}
C {lab_pin.sym} 550 180 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -450 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 980 -450 0 0 {name=l60 lab=clk_out}
C {lab_pin.sym} 1020 -420 0 0 {name=l61 lab=ff2_u}
C {lab_pin.sym} 1020 -450 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l63 lab=ff2_u}
C {lab_pin.sym} 980 -200 0 0 {name=l64 lab=clk}
C {lab_pin.sym} 1020 -170 0 0 {name=l65 lab=ff2_x}
C {lab_pin.sym} 1020 -200 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -80 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 0 {name=l67 lab=ff2_x}
C {lab_pin.sym} 980 -80 0 0 {name=l68 lab=clk_out}
C {lab_pin.sym} 1020 -50 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1020 -80 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l72 lab=clk}
C {lab_pin.sym} 1420 -270 0 0 {name=l73 lab=ff2_y}
C {lab_pin.sym} 1420 -300 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l75 lab=ff2_y}
C {lab_pin.sym} 1380 -150 0 0 {name=l76 lab=ff2_x}
C {lab_pin.sym} 1420 -120 0 0 {name=l77 lab=ff2_s}
C {lab_pin.sym} 1420 -150 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l79 lab=ff2_s}
C {lab_pin.sym} 1380 0 0 0 {name=l80 lab=clk}
C {lab_pin.sym} 1420 30 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l84 lab=ff2_y}
C {lab_pin.sym} 1620 -270 0 0 {name=l85 lab=count2_n}
C {lab_pin.sym} 1620 -300 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -150 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 0 {name=l87 lab=count2_n}
C {lab_pin.sym} 1580 -150 0 0 {name=l88 lab=clk}
C {lab_pin.sym} 1620 -120 0 0 {name=l89 lab=ff2_t}
C {lab_pin.sym} 1620 -150 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l91 lab=ff2_t}
C {lab_pin.sym} 1580 0 0 0 {name=l92 lab=ff2_y}
C {lab_pin.sym} 1620 30 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 150 0 0 {name=C136 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1150 120 0 0 {name=l95 lab=ff2_x}
C {lab_pin.sym} 1150 180 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 150 0 0 {name=C139 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 120 0 0 {name=l97 lab=ff2_y}
C {lab_pin.sym} 1350 180 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1550 150 0 0 {name=C142 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1550 120 0 0 {name=l99 lab=count2_n}
C {lab_pin.sym} 1550 180 0 0 {name=l100 lab=vss}
T {Modulus flip-flop} 2000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -450 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -480 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1980 -450 0 0 {name=l102 lab=mod_in}
C {lab_pin.sym} 2020 -420 0 0 {name=l103 lab=ffm_u}
C {lab_pin.sym} 2020 -450 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -350 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -380 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2080 -350 0 0 {name=l106 lab=count2}
C {lab_pin.sym} 2120 -320 0 0 {name=l107 lab=ffm_u}
C {lab_pin.sym} 2120 -350 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l109 lab=ffm_u}
C {lab_pin.sym} 1980 -200 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 2020 -170 0 0 {name=l111 lab=ffm_x}
C {lab_pin.sym} 2020 -200 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -80 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -110 0 0 {name=l113 lab=ffm_x}
C {lab_pin.sym} 1980 -80 0 0 {name=l114 lab=mod_in}
C {lab_pin.sym} 2020 -50 0 0 {name=l115 lab=ffm_w}
C {lab_pin.sym} 2020 -80 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 40 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 10 0 0 {name=l117 lab=ffm_w}
C {lab_pin.sym} 1980 40 0 0 {name=l118 lab=count2}
C {lab_pin.sym} 2020 70 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 40 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2380 -300 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 2420 -270 0 0 {name=l123 lab=ffm_y}
C {lab_pin.sym} 2420 -300 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 0 {name=l125 lab=ffm_y}
C {lab_pin.sym} 2380 -150 0 0 {name=l126 lab=ffm_x}
C {lab_pin.sym} 2420 -120 0 0 {name=l127 lab=ffm_s}
C {lab_pin.sym} 2420 -150 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l129 lab=ffm_s}
C {lab_pin.sym} 2380 0 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 2420 30 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2580 -300 0 0 {name=l134 lab=ffm_y}
C {lab_pin.sym} 2620 -270 0 0 {name=l135 lab=mod_n}
C {lab_pin.sym} 2620 -300 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -150 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -180 0 0 {name=l137 lab=mod_n}
C {lab_pin.sym} 2580 -150 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 2620 -120 0 0 {name=l139 lab=ffm_t}
C {lab_pin.sym} 2620 -150 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l141 lab=ffm_t}
C {lab_pin.sym} 2580 0 0 0 {name=l142 lab=ffm_y}
C {lab_pin.sym} 2620 30 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2150 150 0 0 {name=C201 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2150 120 0 0 {name=l145 lab=ffm_x}
C {lab_pin.sym} 2150 180 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2350 150 0 0 {name=C204 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2350 120 0 0 {name=l147 lab=ffm_y}
C {lab_pin.sym} 2350 180 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2550 150 0 0 {name=C207 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2550 120 0 0 {name=l149 lab=mod_n}
C {lab_pin.sym} 2550 180 0 0 {name=l150 lab=vss}
T {Static gates} 3000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -450 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -480 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2980 -450 0 0 {name=l152 lab=count1_n}
C {lab_pin.sym} 3020 -420 0 0 {name=l153 lab=clk_out}
C {lab_pin.sym} 3020 -450 0 0 {name=l154 lab=vdd}
T {drives the next cell clock} 3040 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -330 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -360 0 0 {name=l155 lab=clk_out}
C {lab_pin.sym} 2980 -330 0 0 {name=l156 lab=count1_n}
C {lab_pin.sym} 3020 -300 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 3020 -330 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -450 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -480 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 3180 -450 0 0 {name=l160 lab=count2_n}
C {lab_pin.sym} 3220 -420 0 0 {name=l161 lab=count2}
C {lab_pin.sym} 3220 -450 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -330 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -360 0 0 {name=l163 lab=count2}
C {lab_pin.sym} 3180 -330 0 0 {name=l164 lab=count2_n}
C {lab_pin.sym} 3220 -300 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 3220 -330 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -450 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -480 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 3380 -450 0 0 {name=l168 lab=mod_n}
C {lab_pin.sym} 3420 -420 0 0 {name=l169 lab=mod_out}
C {lab_pin.sym} 3420 -450 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -330 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -360 0 0 {name=l171 lab=mod_out}
C {lab_pin.sym} 3380 -330 0 0 {name=l172 lab=mod_n}
C {lab_pin.sym} 3420 -300 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 3420 -330 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -150 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2980 -150 0 0 {name=l176 lab=p}
C {lab_pin.sym} 3020 -120 0 0 {name=l177 lab=swallow_n}
C {lab_pin.sym} 3020 -150 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -150 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -180 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3180 -150 0 0 {name=l180 lab=mod_in}
C {lab_pin.sym} 3220 -120 0 0 {name=l181 lab=swallow_n}
C {lab_pin.sym} 3220 -150 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -150 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -180 0 0 {name=l183 lab=swallow_n}
C {lab_pin.sym} 3380 -150 0 0 {name=l184 lab=p}
C {lab_pin.sym} 3420 -120 0 0 {name=l185 lab=nand_s}
C {lab_pin.sym} 3420 -150 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l187 lab=nand_s}
C {lab_pin.sym} 3380 0 0 0 {name=l188 lab=mod_in}
C {lab_pin.sym} 3420 30 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 3420 0 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 150 0 0 {name=C262 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 120 0 0 {name=l191 lab=clk_out}
C {lab_pin.sym} 3000 180 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 150 0 0 {name=C265 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3200 120 0 0 {name=l193 lab=count2}
C {lab_pin.sym} 3200 180 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 150 0 0 {name=C268 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3400 120 0 0 {name=l195 lab=mod_out}
C {lab_pin.sym} 3400 180 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 150 0 0 {name=C271 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 120 0 0 {name=l197 lab=swallow_n}
C {lab_pin.sym} 3600 180 0 0 {name=l198 lab=vss}
