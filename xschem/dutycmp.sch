v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dutycmp.sch    Averaged duty comparator for the doubler calibrations
------------------------------------------------------------} 0 -420 0 0 0.4 0.4 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=xp}
C {ipin.sym} 90 -260 0 0 {name=p2 lab=xn}
C {ipin.sym} 180 -260 0 0 {name=p3 lab=ip}
C {ipin.sym} 270 -260 0 0 {name=p4 lab=in}
C {ipin.sym} 360 -260 0 0 {name=p5 lab=qp}
C {ipin.sym} 450 -260 0 0 {name=p6 lab=qn}
C {ipin.sym} 540 -260 0 0 {name=p7 lab=sel_i}
C {ipin.sym} 630 -260 0 0 {name=p8 lab=sel_q}
C {ipin.sym} 720 -260 0 0 {name=p9 lab=swap}
C {ipin.sym} 810 -260 0 0 {name=p10 lab=clk}
C {opin.sym} 900 -260 0 0 {name=p11 lab=dec}
C {iopin.sym} 990 -260 0 0 {name=p12 lab=vcc}
C {iopin.sym} 1080 -260 0 0 {name=p13 lab=vdd}
C {iopin.sym} 1170 -260 0 0 {name=p14 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=xp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=xp_f}
T {49k, first pole 6 ns with C1} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=xn}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=xn_f}
T {49k, first pole 6 ns with C1} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R3 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=ip}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=ip_f}
T {49k, first pole 6 ns with C1} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R4 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=in}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=in_f}
T {49k, first pole 6 ns with C1} 820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R5 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=qp}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=qp_f}
T {49k, first pole 6 ns with C1} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R6 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 lab=qn}
C {lab_pin.sym} 1300 30 0 0 {name=l12 lab=qn_f}
T {49k, first pole 6 ns with C1} 1340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=xp_f}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=gate_x}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=muxp}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vcc}
T {thick oxide, about 8 kohm on, small against the 49k} 1600 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l17 lab=xn_f}
C {lab_pin.sym} 1800 0 0 0 {name=l18 lab=gate_x}
C {lab_pin.sym} 1840 30 0 0 {name=l19 lab=muxn}
C {lab_pin.sym} 1840 0 0 0 {name=l20 lab=vcc}
T {thick oxide, about 8 kohm on, small against the 49k} 1860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=ip_f}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=gate_i}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=muxp}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=vcc}
T {thick oxide, about 8 kohm on, small against the 49k} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l25 lab=in_f}
C {lab_pin.sym} 240 220 0 0 {name=l26 lab=gate_i}
C {lab_pin.sym} 280 250 0 0 {name=l27 lab=muxn}
C {lab_pin.sym} 280 220 0 0 {name=l28 lab=vcc}
T {thick oxide, about 8 kohm on, small against the 49k} 300 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l29 lab=qp_f}
C {lab_pin.sym} 500 220 0 0 {name=l30 lab=gate_q}
C {lab_pin.sym} 540 250 0 0 {name=l31 lab=muxp}
C {lab_pin.sym} 540 220 0 0 {name=l32 lab=vcc}
T {thick oxide, about 8 kohm on, small against the 49k} 560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l33 lab=qn_f}
C {lab_pin.sym} 760 220 0 0 {name=l34 lab=gate_q}
C {lab_pin.sym} 800 250 0 0 {name=l35 lab=muxn}
C {lab_pin.sym} 800 220 0 0 {name=l36 lab=vcc}
T {thick oxide, about 8 kohm on, small against the 49k} 820 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=R11 w=0.5e-6 l=38e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 190 0 0 {name=l37 lab=swap}
C {lab_pin.sym} 1040 250 0 0 {name=l38 lab=swap_slow}
T {20k with the gates, 200 ps edges limit the kick into the mux nodes} 1080 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=R12 w=0.5e-6 l=38e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 190 0 0 {name=l39 lab=sel_i}
C {lab_pin.sym} 1300 250 0 0 {name=l40 lab=sel_i_slow}
T {20k with the gates, 200 ps edges limit the kick into the mux nodes} 1340 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 220 0 0 {name=R13 w=0.5e-6 l=38e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1560 190 0 0 {name=l41 lab=sel_q}
C {lab_pin.sym} 1560 250 0 0 {name=l42 lab=sel_q_slow}
T {20k with the gates, 200 ps edges limit the kick into the mux nodes} 1600 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 220 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 0 {name=l43 lab=muxp}
C {lab_pin.sym} 1800 220 0 0 {name=l44 lab=swap_slow}
C {lab_pin.sym} 1840 250 0 0 {name=l45 lab=avgp}
C {lab_pin.sym} 1840 220 0 0 {name=l46 lab=vcc}
T {straight} 1860 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l47 lab=muxn}
C {lab_pin.sym} -20 440 0 0 {name=l48 lab=swap_slow}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=avgn}
C {lab_pin.sym} 20 440 0 0 {name=l50 lab=vcc}
T {straight} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l51 lab=muxp}
C {lab_pin.sym} 240 440 0 0 {name=l52 lab=swap_b}
C {lab_pin.sym} 280 470 0 0 {name=l53 lab=avgn}
C {lab_pin.sym} 280 440 0 0 {name=l54 lab=vcc}
T {crossed} 300 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l55 lab=muxn}
C {lab_pin.sym} 500 440 0 0 {name=l56 lab=swap_b}
C {lab_pin.sym} 540 470 0 0 {name=l57 lab=avgp}
C {lab_pin.sym} 540 440 0 0 {name=l58 lab=vcc}
T {crossed} 560 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 440 0 0 {name=C1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 410 0 0 {name=l59 lab=avgp}
C {lab_pin.sym} 780 470 0 0 {name=l60 lab=vss}
T {100 fF} 820 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 440 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l61 lab=avgn}
C {lab_pin.sym} 1040 470 0 0 {name=l62 lab=vss}
T {100 fF} 1080 480 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1300 440 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 410 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 440 0 0 {name=l64 lab=avgp}
C {lab_pin.sym} 1320 470 0 0 {name=l65 lab=shiftp}
C {lab_pin.sym} 1320 440 0 0 {name=l66 lab=vss}
T {follower at about 13 uA, drops the average to about 0.6 V} 1340 480 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1560 440 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1540 440 0 0 {name=l68 lab=avgn}
C {lab_pin.sym} 1580 470 0 0 {name=l69 lab=shiftn}
C {lab_pin.sym} 1580 440 0 0 {name=l70 lab=vss}
T {follower at about 13 uA, drops the average to about 0.6 V} 1600 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 440 0 0 {name=R7 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1820 410 0 0 {name=l71 lab=shiftp}
C {lab_pin.sym} 1820 470 0 0 {name=l72 lab=vss}
T {49k follower load} 1860 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R8 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 630 0 0 {name=l73 lab=shiftn}
C {lab_pin.sym} 0 690 0 0 {name=l74 lab=vss}
T {49k follower load} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 660 0 0 {name=R9 w=0.5e-6 l=9.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 630 0 0 {name=l75 lab=shiftp}
C {lab_pin.sym} 260 690 0 0 {name=l76 lab=cmpp}
T {5k, second pole 8 ns with C3} 300 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 660 0 0 {name=R10 w=0.5e-6 l=9.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 630 0 0 {name=l77 lab=shiftn}
C {lab_pin.sym} 520 690 0 0 {name=l78 lab=cmpn}
T {5k, second pole 8 ns with C4} 560 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 660 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 630 0 0 {name=l79 lab=cmpp}
C {lab_pin.sym} 780 690 0 0 {name=l80 lab=vss}
T {1 pF, also takes the kickback} 820 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 660 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=l81 lab=cmpn}
C {lab_pin.sym} 1040 690 0 0 {name=l82 lab=vss}
T {1 pF, also takes the kickback} 1080 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1280 660 0 0 {name=l84 lab=clk_b}
C {lab_pin.sym} 1320 690 0 0 {name=l85 lab=head}
C {lab_pin.sym} 1320 660 0 0 {name=l86 lab=vdd}
T {tail} 1340 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=M12 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l87 lab=head}
C {lab_pin.sym} 1540 660 0 0 {name=l88 lab=cmpp}
C {lab_pin.sym} 1580 690 0 0 {name=l89 lab=nodep}
C {lab_pin.sym} 1580 660 0 0 {name=l90 lab=vdd}
T {input pair, long for matching} 1600 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 660 0 0 {name=M13 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l91 lab=head}
C {lab_pin.sym} 1800 660 0 0 {name=l92 lab=cmpn}
C {lab_pin.sym} 1840 690 0 0 {name=l93 lab=noden}
C {lab_pin.sym} 1840 660 0 0 {name=l94 lab=vdd}
T {input pair, long for matching} 1860 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l95 lab=nodep}
C {lab_pin.sym} -20 880 0 0 {name=l96 lab=latchn}
C {lab_pin.sym} 20 910 0 0 {name=l97 lab=latchp}
C {lab_pin.sym} 20 880 0 0 {name=l98 lab=vdd}
T {latch, small to limit the kick into the other side} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l99 lab=noden}
C {lab_pin.sym} 240 880 0 0 {name=l100 lab=latchp}
C {lab_pin.sym} 280 910 0 0 {name=l101 lab=latchn}
C {lab_pin.sym} 280 880 0 0 {name=l102 lab=vdd}
T {latch, small to limit the kick into the other side} 300 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l103 lab=latchp}
C {lab_pin.sym} 500 880 0 0 {name=l104 lab=latchn}
C {lab_pin.sym} 540 910 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 540 880 0 0 {name=l106 lab=vss}
T {latch} 560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 0 {name=l107 lab=latchn}
C {lab_pin.sym} 760 880 0 0 {name=l108 lab=latchp}
C {lab_pin.sym} 800 910 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 800 880 0 0 {name=l110 lab=vss}
T {latch} 820 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l111 lab=latchp}
C {lab_pin.sym} 1020 880 0 0 {name=l112 lab=clk_b}
C {lab_pin.sym} 1060 910 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1060 880 0 0 {name=l114 lab=vss}
T {reset, also clears nodep through M14} 1080 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 0 {name=l115 lab=latchn}
C {lab_pin.sym} 1280 880 0 0 {name=l116 lab=clk_b}
C {lab_pin.sym} 1320 910 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1320 880 0 0 {name=l118 lab=vss}
T {reset, also clears noden through M15} 1340 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 880 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l119 lab=held_b}
C {lab_pin.sym} 1540 880 0 0 {name=l120 lab=latchn}
C {lab_pin.sym} 1580 910 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1580 880 0 0 {name=l122 lab=vss}
T {set, overrides the weak keeper pull-up} 1600 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 880 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 850 0 0 {name=l123 lab=held}
C {lab_pin.sym} 1800 880 0 0 {name=l124 lab=latchp}
C {lab_pin.sym} 1840 910 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1840 880 0 0 {name=l126 lab=vss}
T {reset, overrides the weak keeper pull-up} 1860 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l128 lab=held}
C {lab_pin.sym} 20 1130 0 0 {name=l129 lab=held_b}
C {lab_pin.sym} 20 1100 0 0 {name=l130 lab=vdd}
T {keeper, weak up and strong down} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l131 lab=held_b}
C {lab_pin.sym} 240 1100 0 0 {name=l132 lab=held}
C {lab_pin.sym} 280 1130 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 280 1100 0 0 {name=l134 lab=vss}
T {keeper, weak up and strong down} 300 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=M26 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 500 1100 0 0 {name=l136 lab=held_b}
C {lab_pin.sym} 540 1130 0 0 {name=l137 lab=held}
C {lab_pin.sym} 540 1100 0 0 {name=l138 lab=vdd}
T {keeper, weak up and strong down} 560 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l139 lab=held}
C {lab_pin.sym} 760 1100 0 0 {name=l140 lab=held_b}
C {lab_pin.sym} 800 1130 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 800 1100 0 0 {name=l142 lab=vss}
T {keeper, weak up and strong down} 820 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1020 1100 0 0 {name=l144 lab=held_b}
C {lab_pin.sym} 1060 1130 0 0 {name=l145 lab=dec}
C {lab_pin.sym} 1060 1100 0 0 {name=l146 lab=vdd}
T {output driver} 1080 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l147 lab=dec}
C {lab_pin.sym} 1280 1100 0 0 {name=l148 lab=held_b}
C {lab_pin.sym} 1320 1130 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1320 1100 0 0 {name=l150 lab=vss}
T {output driver} 1340 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1100 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1540 1100 0 0 {name=l152 lab=clk}
C {lab_pin.sym} 1580 1130 0 0 {name=l153 lab=clk_b}
C {lab_pin.sym} 1580 1100 0 0 {name=l154 lab=vdd}
T {weak clock driver, slow edges keep the overshoot small} 1600 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1100 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 0 {name=l155 lab=clk_b}
C {lab_pin.sym} 1800 1100 0 0 {name=l156 lab=clk}
C {lab_pin.sym} 1840 1130 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1840 1100 0 0 {name=l158 lab=vss}
T {weak clock driver, slow edges keep the overshoot small} 1860 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l160 lab=sel_i_slow}
C {lab_pin.sym} 20 1350 0 0 {name=l161 lab=gate_i}
C {lab_pin.sym} 20 1320 0 0 {name=l162 lab=vdd}
T {select decode, small to limit overshoot} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l163 lab=gate_i}
C {lab_pin.sym} 240 1320 0 0 {name=l164 lab=sel_i_slow}
C {lab_pin.sym} 280 1350 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 280 1320 0 0 {name=l166 lab=vss}
T {select decode, small to limit overshoot} 300 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1320 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 500 1320 0 0 {name=l168 lab=gate_i}
C {lab_pin.sym} 540 1350 0 0 {name=l169 lab=gate_q}
C {lab_pin.sym} 540 1320 0 0 {name=l170 lab=vdd}
T {select decode} 560 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1320 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 760 1320 0 0 {name=l172 lab=sel_q_slow}
C {lab_pin.sym} 800 1350 0 0 {name=l173 lab=gate_q}
C {lab_pin.sym} 800 1320 0 0 {name=l174 lab=vdd}
T {select decode} 820 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l175 lab=gate_q}
C {lab_pin.sym} 1020 1320 0 0 {name=l176 lab=gate_i}
C {lab_pin.sym} 1060 1350 0 0 {name=l177 lab=gate_q_mid}
C {lab_pin.sym} 1060 1320 0 0 {name=l178 lab=vss}
T {select decode} 1080 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1320 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 0 {name=l179 lab=gate_q_mid}
C {lab_pin.sym} 1280 1320 0 0 {name=l180 lab=sel_q_slow}
C {lab_pin.sym} 1320 1350 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1320 1320 0 0 {name=l182 lab=vss}
T {select decode} 1340 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1320 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1540 1320 0 0 {name=l184 lab=sel_i_slow}
C {lab_pin.sym} 1580 1350 0 0 {name=l185 lab=gate_x_b_mid}
C {lab_pin.sym} 1580 1320 0 0 {name=l186 lab=vdd}
T {select decode} 1600 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1320 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1290 0 0 {name=l187 lab=gate_x_b_mid}
C {lab_pin.sym} 1800 1320 0 0 {name=l188 lab=sel_q_slow}
C {lab_pin.sym} 1840 1350 0 0 {name=l189 lab=gate_x_b}
C {lab_pin.sym} 1840 1320 0 0 {name=l190 lab=vdd}
T {select decode} 1860 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l191 lab=gate_x_b}
C {lab_pin.sym} -20 1540 0 0 {name=l192 lab=sel_i_slow}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 20 1540 0 0 {name=l194 lab=vss}
T {select decode} 40 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1540 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1510 0 0 {name=l195 lab=gate_x_b}
C {lab_pin.sym} 240 1540 0 0 {name=l196 lab=sel_q_slow}
C {lab_pin.sym} 280 1570 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 280 1540 0 0 {name=l198 lab=vss}
T {select decode} 300 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1540 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 500 1540 0 0 {name=l200 lab=gate_x_b}
C {lab_pin.sym} 540 1570 0 0 {name=l201 lab=gate_x}
C {lab_pin.sym} 540 1540 0 0 {name=l202 lab=vdd}
T {select decode} 560 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1540 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1510 0 0 {name=l203 lab=gate_x}
C {lab_pin.sym} 760 1540 0 0 {name=l204 lab=gate_x_b}
C {lab_pin.sym} 800 1570 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 800 1540 0 0 {name=l206 lab=vss}
T {select decode} 820 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1540 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1020 1540 0 0 {name=l208 lab=swap_slow}
C {lab_pin.sym} 1060 1570 0 0 {name=l209 lab=swap_b}
C {lab_pin.sym} 1060 1540 0 0 {name=l210 lab=vdd}
T {swap decode, small to limit overshoot} 1080 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1540 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1510 0 0 {name=l211 lab=swap_b}
C {lab_pin.sym} 1280 1540 0 0 {name=l212 lab=swap_slow}
C {lab_pin.sym} 1320 1570 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1320 1540 0 0 {name=l214 lab=vss}
T {swap decode, small to limit overshoot} 1340 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1540 0 0 {name=C20 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1510 0 0 {name=l215 lab=latchp}
C {lab_pin.sym} 1560 1570 0 0 {name=l216 lab=vss}
T {10 fF, slows the kicks that would pass 1.32 V} 1600 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1540 0 0 {name=C21 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 0 {name=l217 lab=latchn}
C {lab_pin.sym} 1820 1570 0 0 {name=l218 lab=vss}
T {10 fF, slows the kicks that would pass 1.32 V} 1860 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=C22 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l219 lab=held}
C {lab_pin.sym} 0 1790 0 0 {name=l220 lab=vss}
T {10 fF, slows the kicks that would pass 1.32 V} 40 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 1760 0 0 {name=C23 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1730 0 0 {name=l221 lab=held_b}
C {lab_pin.sym} 260 1790 0 0 {name=l222 lab=vss}
T {10 fF, slows the kicks that would pass 1.32 V} 300 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 1760 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 1730 0 0 {name=l223 lab=muxp}
C {lab_pin.sym} 520 1790 0 0 {name=l224 lab=vss}
T {wire} 560 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 1760 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 1730 0 0 {name=l225 lab=muxn}
C {lab_pin.sym} 780 1790 0 0 {name=l226 lab=vss}
T {wire} 820 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1760 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 0 {name=l227 lab=avgp}
C {lab_pin.sym} 1040 1790 0 0 {name=l228 lab=vss}
T {wire} 1080 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1760 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 0 {name=l229 lab=avgn}
C {lab_pin.sym} 1300 1790 0 0 {name=l230 lab=vss}
T {wire} 1340 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1760 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 1730 0 0 {name=l231 lab=shiftp}
C {lab_pin.sym} 1560 1790 0 0 {name=l232 lab=vss}
T {wire} 1600 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1760 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 0 {name=l233 lab=shiftn}
C {lab_pin.sym} 1820 1790 0 0 {name=l234 lab=vss}
T {wire} 1860 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1980 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1950 0 0 {name=l235 lab=nodep}
C {lab_pin.sym} 0 2010 0 0 {name=l236 lab=vss}
T {wire} 40 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 1980 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1950 0 0 {name=l237 lab=noden}
C {lab_pin.sym} 260 2010 0 0 {name=l238 lab=vss}
T {wire} 300 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 1980 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 1950 0 0 {name=l239 lab=latchp}
C {lab_pin.sym} 520 2010 0 0 {name=l240 lab=vss}
T {wire} 560 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 1980 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 1950 0 0 {name=l241 lab=latchn}
C {lab_pin.sym} 780 2010 0 0 {name=l242 lab=vss}
T {wire} 820 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1980 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 1950 0 0 {name=l243 lab=head}
C {lab_pin.sym} 1040 2010 0 0 {name=l244 lab=vss}
T {wire} 1080 2020 0 0 0.15 0.15 {}
