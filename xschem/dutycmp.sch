v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -320 3200 -320 {}
T {dutycmp.sch    Averaged duty comparator for the doubler calibrations} -280 -300 0 0 0.5 0.5 {}
L 4 -300 -240 3200 -240 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=xp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=xn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=swap}
C {ipin.sym} -300 120 0 0 {name=p4 lab=clk}
C {opin.sym} -300 160 0 0 {name=p5 lab=dec}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {49k, first pole 6 ns with C1} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
T {100 fF} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 140 30 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {follower at about 12 uA, average down to about 0.6 V} 180 70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 160 160 0 0 {name=R7 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {49k follower load} 200 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {49k, first pole 6 ns with C2} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
T {100 fF} 640 140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 740 30 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {follower at about 12 uA, average down to about 0.6 V} 780 70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 160 0 0 {name=R8 w=0.5e-6 l=96e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {49k follower load} 800 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 -160 0 0 {name=RSW w=0.5e-6 l=38e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {20k with the gates, 200 ps edges} 1040 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {straight, own well on the source, no body effect} 1040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {straight, own well on the source, no body effect} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MXP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {crossed, matched to MSP} 1040 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=MXN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {crossed, matched to MSN} 1240 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -170 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {swap_b for the crossed gates} 1340 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -80 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, one gate pair load} 1340 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R9 w=0.5e-6 l=9.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {5k, second pole 8 ns with C3} 1440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1 pF, also takes the kickback} 1440 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1520 0 0 0 {name=R10 w=0.5e-6 l=9.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {5k, second pole 8 ns with C4} 1560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1520 100 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1 pF, also takes the kickback} 1560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 -160 0 0 {name=RCK w=0.5e-6 l=19e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {10k with the gates, slows the clock edges} 1640 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, on while clk is low} 1840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 40 0 0 {name=M12 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, long for matching} 1740 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 40 0 0 {name=M13 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, long for matching} 1940 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 180 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, small to limit the kick} 1740 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 180 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, small to limit the kick} 1940 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 320 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch} 1740 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 320 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch} 1940 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, also clears nodep} 2140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 320 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, also clears noden} 2300 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper, weak up} 2540 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 160 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set, overrides the keeper} 2540 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=M26 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper, weak up} 2740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 160 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, overrides the keeper} 2740 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 160 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper, strong down} 2940 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 160 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper, strong down} 3140 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 480 0 0 {name=C20 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
T {10 fF, slows kicks past the rails} 1740 520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 480 0 0 {name=C21 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
T {10 fF, slows kicks past the rails} 1940 520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2500 480 0 0 {name=C22 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
T {10 fF, slows kicks past the rails} 2540 520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2700 480 0 0 {name=C23 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
T {10 fF, slows kicks past the rails} 2740 520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
T {wire} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 660 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
T {wire} 240 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 660 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
T {wire} 440 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 660 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
T {wire} 640 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 660 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
T {wire} 840 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 660 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
T {wire} 1040 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 660 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
T {wire} 1240 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 660 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
T {wire} 1440 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 660 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
T {wire} 1640 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 660 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
T {wire} 1840 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 660 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
T {wire} 2040 700 0 0 0.15 0.15 {}
N 0 30 0 70 {lab=avgp}
N 0 30 120 30 {lab=avgp}
N 160 60 160 130 {lab=shiftp}
N 600 30 600 70 {lab=avgn}
N 600 30 720 30 {lab=avgn}
N 760 60 760 130 {lab=shiftn}
N 1400 30 1400 70 {lab=cmpp}
N 1520 30 1520 70 {lab=cmpn}
N 1820 -70 1820 -20 {lab=head}
N 1720 -20 1820 -20 {lab=None}
N 1820 -20 1920 -20 {lab=None}
N 1720 -20 1720 10 {lab=head}
N 1920 -20 1920 10 {lab=head}
N 1720 70 1720 150 {lab=nodep}
N 1920 70 1920 150 {lab=noden}
N 1720 210 1720 290 {lab=latchp}
N 1920 210 1920 290 {lab=latchn}
N 2520 30 2520 130 {lab=held_b}
N 2720 30 2720 130 {lab=dec}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=xp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=avgp}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=avgp}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=avgp}
C {lab_pin.sym} 0 630 0 0 {name=l5 lab=avgp}
C {lab_pin.sym} 0 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 160 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 160 190 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 600 130 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 760 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 760 190 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l12 lab=shiftp}
C {lab_pin.sym} 1220 160 0 0 {name=l13 lab=shiftn}
C {lab_pin.sym} 1400 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1520 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1720 350 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1720 320 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1920 350 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1920 320 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2120 350 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 2120 320 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2280 350 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2280 320 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2520 190 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 2520 160 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2720 190 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2720 160 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2920 190 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 2920 160 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 3120 190 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 3120 160 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1700 510 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1900 510 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 2500 510 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2700 510 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 0 690 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 200 690 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 400 690 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 600 690 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 690 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1000 690 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1200 690 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1400 690 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1600 690 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1800 690 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2000 690 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 160 0 0 0 {name=l47 lab=vcc}
C {lab_pin.sym} 760 0 0 0 {name=l48 lab=vcc}
C {lab_pin.sym} 160 60 0 0 {name=l49 lab=shiftp}
C {lab_pin.sym} 160 130 0 0 {name=l50 lab=shiftp}
C {lab_pin.sym} 1020 -30 0 0 {name=l51 lab=shiftp}
C {lab_pin.sym} 1020 0 0 0 {name=l52 lab=shiftp}
C {lab_pin.sym} 1020 130 0 0 {name=l53 lab=shiftp}
C {lab_pin.sym} 400 630 0 0 {name=l54 lab=shiftp}
C {lab_pin.sym} 600 -30 0 0 {name=l55 lab=xn}
C {lab_pin.sym} 600 30 0 0 {name=l56 lab=avgn}
C {lab_pin.sym} 600 70 0 0 {name=l57 lab=avgn}
C {lab_pin.sym} 720 30 0 0 {name=l58 lab=avgn}
C {lab_pin.sym} 200 630 0 0 {name=l59 lab=avgn}
C {lab_pin.sym} 760 60 0 0 {name=l60 lab=shiftn}
C {lab_pin.sym} 760 130 0 0 {name=l61 lab=shiftn}
C {lab_pin.sym} 1220 -30 0 0 {name=l62 lab=shiftn}
C {lab_pin.sym} 1220 0 0 0 {name=l63 lab=shiftn}
C {lab_pin.sym} 1220 130 0 0 {name=l64 lab=shiftn}
C {lab_pin.sym} 600 630 0 0 {name=l65 lab=shiftn}
C {lab_pin.sym} 1000 -190 0 0 {name=l66 lab=swap}
C {lab_pin.sym} 1000 -130 0 0 {name=l67 lab=swap_slow}
C {lab_pin.sym} 1320 -200 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1320 -170 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1280 -170 0 0 {name=l141 lab=swap_slow}
C {lab_pin.sym} 1320 -140 0 0 {name=l142 lab=swap_b}
C {lab_pin.sym} 1320 -110 0 0 {name=l143 lab=swap_b}
C {lab_pin.sym} 1280 -80 0 0 {name=l144 lab=swap_slow}
C {lab_pin.sym} 1320 -80 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1320 -50 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l68 lab=swap_slow}
C {lab_pin.sym} 1180 0 0 0 {name=l69 lab=swap_slow}
C {lab_pin.sym} 980 160 0 0 {name=l70 lab=swap_b}
C {lab_pin.sym} 1180 160 0 0 {name=l71 lab=swap_b}
C {lab_pin.sym} 1020 30 0 0 {name=l72 lab=mp}
C {lab_pin.sym} 1220 190 0 0 {name=l73 lab=mp}
C {lab_pin.sym} 1400 -30 0 0 {name=l74 lab=mp}
C {lab_pin.sym} 800 630 0 0 {name=l75 lab=mp}
C {lab_pin.sym} 1220 30 0 0 {name=l76 lab=mn}
C {lab_pin.sym} 1020 190 0 0 {name=l77 lab=mn}
C {lab_pin.sym} 1520 -30 0 0 {name=l78 lab=mn}
C {lab_pin.sym} 1000 630 0 0 {name=l79 lab=mn}
C {lab_pin.sym} 1400 30 0 0 {name=l80 lab=cmpp}
C {lab_pin.sym} 1400 70 0 0 {name=l81 lab=cmpp}
C {lab_pin.sym} 1680 40 0 0 {name=l82 lab=cmpp}
C {lab_pin.sym} 1520 30 0 0 {name=l83 lab=cmpn}
C {lab_pin.sym} 1520 70 0 0 {name=l84 lab=cmpn}
C {lab_pin.sym} 1880 40 0 0 {name=l85 lab=cmpn}
C {lab_pin.sym} 1600 -190 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 1600 -130 0 0 {name=l87 lab=clk_slow}
C {lab_pin.sym} 1780 -100 0 0 {name=l88 lab=clk_slow}
C {lab_pin.sym} 2080 320 0 0 {name=l89 lab=clk_slow}
C {lab_pin.sym} 2240 320 0 0 {name=l90 lab=clk_slow}
C {lab_pin.sym} 1820 -70 0 0 {name=l91 lab=head}
C {lab_pin.sym} 1720 10 0 0 {name=l92 lab=head}
C {lab_pin.sym} 1920 10 0 0 {name=l93 lab=head}
C {lab_pin.sym} 2000 630 0 0 {name=l94 lab=head}
C {lab_pin.sym} 1820 -130 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1820 -100 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1720 40 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1920 40 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1720 180 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1920 180 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 2520 -30 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 2720 -30 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2720 0 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1720 70 0 0 {name=l105 lab=nodep}
C {lab_pin.sym} 1720 150 0 0 {name=l106 lab=nodep}
C {lab_pin.sym} 1200 630 0 0 {name=l107 lab=nodep}
C {lab_pin.sym} 1920 70 0 0 {name=l108 lab=noden}
C {lab_pin.sym} 1920 150 0 0 {name=l109 lab=noden}
C {lab_pin.sym} 1400 630 0 0 {name=l110 lab=noden}
C {lab_pin.sym} 1720 210 0 0 {name=l111 lab=latchp}
C {lab_pin.sym} 1880 180 0 0 {name=l112 lab=latchp}
C {lab_pin.sym} 1720 290 0 0 {name=l113 lab=latchp}
C {lab_pin.sym} 1880 320 0 0 {name=l114 lab=latchp}
C {lab_pin.sym} 2120 290 0 0 {name=l115 lab=latchp}
C {lab_pin.sym} 2680 160 0 0 {name=l116 lab=latchp}
C {lab_pin.sym} 1700 450 0 0 {name=l117 lab=latchp}
C {lab_pin.sym} 1600 630 0 0 {name=l118 lab=latchp}
C {lab_pin.sym} 1680 180 0 0 {name=l119 lab=latchn}
C {lab_pin.sym} 1920 210 0 0 {name=l120 lab=latchn}
C {lab_pin.sym} 1680 320 0 0 {name=l121 lab=latchn}
C {lab_pin.sym} 1920 290 0 0 {name=l122 lab=latchn}
C {lab_pin.sym} 2280 290 0 0 {name=l123 lab=latchn}
C {lab_pin.sym} 2480 160 0 0 {name=l124 lab=latchn}
C {lab_pin.sym} 1900 450 0 0 {name=l125 lab=latchn}
C {lab_pin.sym} 1800 630 0 0 {name=l126 lab=latchn}
C {lab_pin.sym} 2520 30 0 0 {name=l127 lab=held_b}
C {lab_pin.sym} 2520 130 0 0 {name=l128 lab=held_b}
C {lab_pin.sym} 2680 0 0 0 {name=l129 lab=held_b}
C {lab_pin.sym} 2920 130 0 0 {name=l130 lab=held_b}
C {lab_pin.sym} 3080 160 0 0 {name=l131 lab=held_b}
C {lab_pin.sym} 2700 450 0 0 {name=l132 lab=held_b}
C {lab_pin.sym} 2480 0 0 0 {name=l133 lab=dec}
C {lab_pin.sym} 2720 30 0 0 {name=l134 lab=dec}
C {lab_pin.sym} 2720 130 0 0 {name=l135 lab=dec}
C {lab_pin.sym} 2880 160 0 0 {name=l136 lab=dec}
C {lab_pin.sym} 3120 130 0 0 {name=l137 lab=dec}
C {lab_pin.sym} 2500 450 0 0 {name=l138 lab=dec}
T {The followers take the average below 1.32 V, so every sg13_lv device sits on vdd levels. All four swap switches are PMOS on their own wells, because an NMOS passing the 0.68 V level at slow has about 0.45 V of drive and 130 kohm.} -280 -220 0 0 0.25 0.25 {}
T {Decides while clk is low, resets while it is high. dec is high when xp averages above xn with swap low.} 1700 -220 0 0 0.25 0.25 {}
