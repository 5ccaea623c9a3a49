v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 140 -140 2380 -140 {}
T {pfd.sch    Tri-state phase detector with lock samples} 160 -120 0 0 0.5 0.5 {}
L 4 140 -60 2380 -60 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=fb}
C {opin.sym} -200 80 0 0 {name=p3 lab=up}
C {opin.sym} -200 120 0 0 {name=p4 lab=up_b}
C {opin.sym} -200 160 0 0 {name=p5 lab=dn}
C {opin.sym} -200 200 0 0 {name=p6 lab=dn_b}
C {opin.sym} -200 240 0 0 {name=p7 lab=dirty_ref}
C {opin.sym} -200 280 0 0 {name=p8 lab=dirty_fb}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
T {Phase flip-flops and reset} 140 80 0 0 0.4 0.4 {}
L 4 140 125 2280 125 {}
T {UP flip-flop, set by ref} 80 265 0 0 0.2 0.2 {}
T {DN flip-flop, set by fb} 640 265 0 0 0.2 0.2 {}
T {both set, reset} 1200 265 0 0 0.2 0.2 {}
T {80 ps, with XRN about 150 ps so that both flip-flops are set before reset} 1760 265 0 0 0.2 0.2 {}
T {wire estimate} 180 515 0 0 0.2 0.2 {}
T {wire estimate} 740 515 0 0 0.2 0.2 {}
T {wire estimate} 1300 515 0 0 0.2 0.2 {}
T {wire estimate} 1860 515 0 0 0.2 0.2 {}
T {Complementary switch drivers} 140 600 0 0 0.4 0.4 {}
L 4 140 645 2280 645 {}
T {first inversion for up} 80 785 0 0 0.2 0.2 {}
T {drives the pump switch} 640 785 0 0 0.2 0.2 {}
T {pass gate in place of XUI, matches its delay} 1300 775 0 0 0.2 0.2 {}
T {PMOS half of the pass gate} 1860 775 0 0 0.2 0.2 {}
T {drives the pump switch} 80 1045 0 0 0.2 0.2 {}
T {first inversion for dn} 640 1045 0 0 0.2 0.2 {}
T {drives the pump switch} 1200 1045 0 0 0.2 0.2 {}
T {pass gate in place of XDI} 1860 1035 0 0 0.2 0.2 {}
T {PMOS half of the pass gate} 180 1295 0 0 0.2 0.2 {}
T {drives the pump switch} 640 1305 0 0 0.2 0.2 {}
T {wire estimate} 1300 1295 0 0 0.2 0.2 {}
T {wire estimate} 1860 1295 0 0 0.2 0.2 {}
T {wire estimate} 180 1555 0 0 0.2 0.2 {}
T {wire estimate} 740 1555 0 0 0.2 0.2 {}
T {Lock samples, UP or DN after each edge} 140 1640 0 0 0.4 0.4 {}
L 4 140 1685 2280 1685 {}
T {ref sample, ramp delay and TSPC flip-flop} 140 1860 0 0 0.3 0.3 {}
T {recharges the ramp within 0.5 ns at slow} 80 2025 0 0 0.2 0.2 {}
T {minimum size, discharges the ramp in about 1 ns} 640 2025 0 0 0.2 0.2 {}
T {wire estimate} 1200 2025 0 0 0.2 0.2 {}
T {gate area is the ramp load, tracks the reset path} 80 2285 0 0 0.2 0.2 {}
T {gate area is the ramp load, tracks the reset path} 640 2285 0 0 0.2 0.2 {}
T {wire estimate} 1200 2285 0 0 0.2 0.2 {}
T {NOR input, three PMOS in series} 80 2545 0 0 0.2 0.2 {}
T {NOR input, three PMOS in series} 640 2545 0 0 0.2 0.2 {}
T {open while the sample clock is low} 1200 2545 0 0 0.2 0.2 {}
T {small, light load on the reset path} 80 2805 0 0 0.2 0.2 {}
T {small, light load on the reset path} 640 2805 0 0 0.2 0.2 {}
T {wire estimate} 1200 2805 0 0 0.2 0.2 {}
T {precharge while the clock is low} 80 3065 0 0 0.2 0.2 {}
T {wide, so the precharged node falls fast} 640 3065 0 0 0.2 0.2 {}
T {wide, so the precharged node falls fast} 1200 3065 0 0 0.2 0.2 {}
T {wire estimate} 1760 3065 0 0 0.2 0.2 {}
T {output stage pull-up} 80 3325 0 0 0.2 0.2 {}
T {narrow, shortens the evaluation glitch} 640 3325 0 0 0.2 0.2 {}
T {narrow, shortens the evaluation glitch} 1200 3325 0 0 0.2 0.2 {}
T {wire estimate} 1760 3325 0 0 0.2 0.2 {}
T {drives one logic input} 80 3585 0 0 0.2 0.2 {}
T {drives one logic input} 640 3585 0 0 0.2 0.2 {}
T {weak keeper, holds the low clock phase} 1200 3585 0 0 0.2 0.2 {}
T {weak keeper, holds the low clock phase} 1760 3585 0 0 0.2 0.2 {}
T {wire estimate} 80 3845 0 0 0.2 0.2 {}
T {fb sample, ramp delay and TSPC flip-flop} 140 3940 0 0 0.3 0.3 {}
T {recharges the ramp within 0.5 ns at slow} 80 4105 0 0 0.2 0.2 {}
T {minimum size, discharges the ramp in about 1 ns} 640 4105 0 0 0.2 0.2 {}
T {wire estimate} 1200 4105 0 0 0.2 0.2 {}
T {gate area is the ramp load, tracks the reset path} 80 4365 0 0 0.2 0.2 {}
T {gate area is the ramp load, tracks the reset path} 640 4365 0 0 0.2 0.2 {}
T {wire estimate} 1200 4365 0 0 0.2 0.2 {}
T {NOR input, three PMOS in series} 80 4625 0 0 0.2 0.2 {}
T {NOR input, three PMOS in series} 640 4625 0 0 0.2 0.2 {}
T {open while the sample clock is low} 1200 4625 0 0 0.2 0.2 {}
T {small, light load on the reset path} 80 4885 0 0 0.2 0.2 {}
T {small, light load on the reset path} 640 4885 0 0 0.2 0.2 {}
T {wire estimate} 1200 4885 0 0 0.2 0.2 {}
T {precharge while the clock is low} 80 5145 0 0 0.2 0.2 {}
T {wide, so the precharged node falls fast} 640 5145 0 0 0.2 0.2 {}
T {wide, so the precharged node falls fast} 1200 5145 0 0 0.2 0.2 {}
T {wire estimate} 1760 5145 0 0 0.2 0.2 {}
T {output stage pull-up} 80 5405 0 0 0.2 0.2 {}
T {narrow, shortens the evaluation glitch} 640 5405 0 0 0.2 0.2 {}
T {narrow, shortens the evaluation glitch} 1200 5405 0 0 0.2 0.2 {}
T {wire estimate} 1760 5405 0 0 0.2 0.2 {}
T {drives one logic input} 80 5665 0 0 0.2 0.2 {}
T {drives one logic input} 640 5665 0 0 0.2 0.2 {}
T {weak keeper, holds the low clock phase} 1200 5665 0 0 0.2 0.2 {}
T {weak keeper, holds the low clock phase} 1760 5665 0 0 0.2 0.2 {}
T {wire estimate} 80 5925 0 0 0.2 0.2 {}
T {Output wires} 140 6020 0 0 0.3 0.3 {}
T {wire to the pump} 80 6185 0 0 0.2 0.2 {}
T {wire to the pump} 640 6185 0 0 0.2 0.2 {}
T {wire to the pump} 1200 6185 0 0 0.2 0.2 {}
T {wire to the pump} 1760 6185 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 200 0 0 {name=XFU VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 180 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 110 200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 110 220 0 0 {name=l3 lab=rst_b}
C {lab_pin.sym} 290 180 0 0 {name=l4 lab=qu}
C {lab_pin.sym} 290 200 0 0 {name=l5 lab=qu_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 760 200 0 0 {name=XFD VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 670 180 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 670 200 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 670 220 0 0 {name=l8 lab=rst_b}
C {lab_pin.sym} 850 180 0 0 {name=l9 lab=qd}
C {lab_pin.sym} 850 200 0 0 {name=l10 lab=qd_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1320 200 0 0 {name=XRN VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 180 0 0 {name=l11 lab=qu}
C {lab_pin.sym} 1260 220 0 0 {name=l12 lab=qd}
C {lab_pin.sym} 1380 200 0 0 {name=l13 lab=rst_n}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1880 200 0 0 {name=XRD VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1840 200 0 0 {name=l14 lab=rst_n}
C {lab_pin.sym} 1920 200 0 0 {name=l15 lab=rst_b}
C {sg13g2_pr/cap_cpara.sym} 200 460 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 430 0 0 {name=l16 lab=qu}
C {lab_pin.sym} 200 490 0 0 {name=l17 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 460 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 430 0 0 {name=l18 lab=qd}
C {lab_pin.sym} 760 490 0 0 {name=l19 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 460 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l20 lab=rst_n}
C {lab_pin.sym} 1320 490 0 0 {name=l21 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 460 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 430 0 0 {name=l22 lab=rst_b}
C {lab_pin.sym} 1880 490 0 0 {name=l23 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 720 0 0 {name=XUI VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 720 0 0 {name=l24 lab=qu}
C {lab_pin.sym} 240 720 0 0 {name=l25 lab=up_n}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 760 720 0 0 {name=XUO VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 720 720 0 0 {name=l26 lab=up_n}
C {lab_pin.sym} 800 720 0 0 {name=l27 lab=up}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 720 0 0 {name=MUT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 690 0 0 {name=l28 lab=qu}
C {lab_pin.sym} 1300 720 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1340 750 0 0 {name=l30 lab=up_t}
C {lab_pin.sym} 1340 720 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 720 0 0 {name=MUT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 750 0 0 {name=l32 lab=qu}
C {lab_pin.sym} 1860 720 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1900 690 0 0 {name=l34 lab=up_t}
C {lab_pin.sym} 1900 720 0 0 {name=l35 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 980 0 0 {name=XUB VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 980 0 0 {name=l36 lab=up_t}
C {lab_pin.sym} 240 980 0 0 {name=l37 lab=up_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 980 0 0 {name=XDI VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 720 980 0 0 {name=l38 lab=qd}
C {lab_pin.sym} 800 980 0 0 {name=l39 lab=dn_n}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1320 980 0 0 {name=XDO VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1280 980 0 0 {name=l40 lab=dn_n}
C {lab_pin.sym} 1360 980 0 0 {name=l41 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 980 0 0 {name=MDT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 950 0 0 {name=l42 lab=qd}
C {lab_pin.sym} 1860 980 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1900 1010 0 0 {name=l44 lab=dn_t}
C {lab_pin.sym} 1900 980 0 0 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1240 0 0 {name=MDT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l46 lab=qd}
C {lab_pin.sym} 180 1240 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 1210 0 0 {name=l48 lab=dn_t}
C {lab_pin.sym} 220 1240 0 0 {name=l49 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 760 1240 0 0 {name=XDB VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 720 1240 0 0 {name=l50 lab=dn_t}
C {lab_pin.sym} 800 1240 0 0 {name=l51 lab=dn_b}
C {sg13g2_pr/cap_cpara.sym} 1320 1240 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 1210 0 0 {name=l52 lab=up_n}
C {lab_pin.sym} 1320 1270 0 0 {name=l53 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 1240 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1880 1210 0 0 {name=l54 lab=up_t}
C {lab_pin.sym} 1880 1270 0 0 {name=l55 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l56 lab=dn_n}
C {lab_pin.sym} 200 1530 0 0 {name=l57 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 1500 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 1470 0 0 {name=l58 lab=dn_t}
C {lab_pin.sym} 760 1530 0 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1960 0 0 {name=MRDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1930 0 0 {name=l1001 lab=vdd}
C {lab_pin.sym} 180 1960 0 0 {name=l1002 lab=ref}
C {lab_pin.sym} 220 1990 0 0 {name=l1003 lab=ref_ramp}
C {lab_pin.sym} 220 1960 0 0 {name=l1004 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1960 0 0 {name=MRDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1930 0 0 {name=l1005 lab=ref_ramp}
C {lab_pin.sym} 740 1960 0 0 {name=l1006 lab=ref}
C {lab_pin.sym} 780 1990 0 0 {name=l1007 lab=vss}
C {lab_pin.sym} 780 1960 0 0 {name=l1008 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 1960 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 1930 0 0 {name=l1009 lab=ref_ramp}
C {lab_pin.sym} 1320 1990 0 0 {name=l1010 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2220 0 0 {name=MRSP l=1u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2190 0 0 {name=l1011 lab=vdd}
C {lab_pin.sym} 180 2220 0 0 {name=l1012 lab=ref_ramp}
C {lab_pin.sym} 220 2250 0 0 {name=l1013 lab=ref_sample}
C {lab_pin.sym} 220 2220 0 0 {name=l1014 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2220 0 0 {name=MRSN l=1u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2190 0 0 {name=l1015 lab=ref_sample}
C {lab_pin.sym} 740 2220 0 0 {name=l1016 lab=ref_ramp}
C {lab_pin.sym} 780 2250 0 0 {name=l1017 lab=vss}
C {lab_pin.sym} 780 2220 0 0 {name=l1018 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 2220 0 0 {name=CW22 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 2190 0 0 {name=l1019 lab=ref_sample}
C {lab_pin.sym} 1320 2250 0 0 {name=l1020 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2480 0 0 {name=MR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2450 0 0 {name=l1021 lab=vdd}
C {lab_pin.sym} 180 2480 0 0 {name=l1022 lab=qu}
C {lab_pin.sym} 220 2510 0 0 {name=l1023 lab=ref_a}
C {lab_pin.sym} 220 2480 0 0 {name=l1024 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2480 0 0 {name=MR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2450 0 0 {name=l1025 lab=ref_a}
C {lab_pin.sym} 740 2480 0 0 {name=l1026 lab=qd}
C {lab_pin.sym} 780 2510 0 0 {name=l1027 lab=ref_a2}
C {lab_pin.sym} 780 2480 0 0 {name=l1028 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2480 0 0 {name=MR3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2450 0 0 {name=l1029 lab=ref_a2}
C {lab_pin.sym} 1300 2480 0 0 {name=l1030 lab=ref_sample}
C {lab_pin.sym} 1340 2510 0 0 {name=l1031 lab=ref_x}
C {lab_pin.sym} 1340 2480 0 0 {name=l1032 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2740 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2710 0 0 {name=l1033 lab=ref_x}
C {lab_pin.sym} 180 2740 0 0 {name=l1034 lab=qu}
C {lab_pin.sym} 220 2770 0 0 {name=l1035 lab=vss}
C {lab_pin.sym} 220 2740 0 0 {name=l1036 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2740 0 0 {name=MR5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2710 0 0 {name=l1037 lab=ref_x}
C {lab_pin.sym} 740 2740 0 0 {name=l1038 lab=qd}
C {lab_pin.sym} 780 2770 0 0 {name=l1039 lab=vss}
C {lab_pin.sym} 780 2740 0 0 {name=l1040 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 2740 0 0 {name=CW23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1320 2710 0 0 {name=l1041 lab=ref_x}
C {lab_pin.sym} 1320 2770 0 0 {name=l1042 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=MR6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l1043 lab=vdd}
C {lab_pin.sym} 180 3000 0 0 {name=l1044 lab=ref_sample}
C {lab_pin.sym} 220 3030 0 0 {name=l1045 lab=ref_y}
C {lab_pin.sym} 220 3000 0 0 {name=l1046 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3000 0 0 {name=MR7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2970 0 0 {name=l1047 lab=ref_y}
C {lab_pin.sym} 740 3000 0 0 {name=l1048 lab=ref_x}
C {lab_pin.sym} 780 3030 0 0 {name=l1049 lab=ref_b}
C {lab_pin.sym} 780 3000 0 0 {name=l1050 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3000 0 0 {name=MR8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2970 0 0 {name=l1051 lab=ref_b}
C {lab_pin.sym} 1300 3000 0 0 {name=l1052 lab=ref_sample}
C {lab_pin.sym} 1340 3030 0 0 {name=l1053 lab=vss}
C {lab_pin.sym} 1340 3000 0 0 {name=l1054 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 3000 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1880 2970 0 0 {name=l1055 lab=ref_y}
C {lab_pin.sym} 1880 3030 0 0 {name=l1056 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3260 0 0 {name=MR9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3230 0 0 {name=l1057 lab=vdd}
C {lab_pin.sym} 180 3260 0 0 {name=l1058 lab=ref_y}
C {lab_pin.sym} 220 3290 0 0 {name=l1059 lab=dirty_ref_n}
C {lab_pin.sym} 220 3260 0 0 {name=l1060 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3260 0 0 {name=MR10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3230 0 0 {name=l1061 lab=dirty_ref_n}
C {lab_pin.sym} 740 3260 0 0 {name=l1062 lab=ref_sample}
C {lab_pin.sym} 780 3290 0 0 {name=l1063 lab=ref_c}
C {lab_pin.sym} 780 3260 0 0 {name=l1064 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3260 0 0 {name=MR11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 3230 0 0 {name=l1065 lab=ref_c}
C {lab_pin.sym} 1300 3260 0 0 {name=l1066 lab=ref_y}
C {lab_pin.sym} 1340 3290 0 0 {name=l1067 lab=vss}
C {lab_pin.sym} 1340 3260 0 0 {name=l1068 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 3260 0 0 {name=CW25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1880 3230 0 0 {name=l1069 lab=dirty_ref_n}
C {lab_pin.sym} 1880 3290 0 0 {name=l1070 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3520 0 0 {name=MROP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3490 0 0 {name=l1071 lab=vdd}
C {lab_pin.sym} 180 3520 0 0 {name=l1072 lab=dirty_ref_n}
C {lab_pin.sym} 220 3550 0 0 {name=l1073 lab=dirty_ref}
C {lab_pin.sym} 220 3520 0 0 {name=l1074 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3520 0 0 {name=MRON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3490 0 0 {name=l1075 lab=dirty_ref}
C {lab_pin.sym} 740 3520 0 0 {name=l1076 lab=dirty_ref_n}
C {lab_pin.sym} 780 3550 0 0 {name=l1077 lab=vss}
C {lab_pin.sym} 780 3520 0 0 {name=l1078 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 3520 0 0 {name=MRKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 3490 0 0 {name=l1079 lab=vdd}
C {lab_pin.sym} 1300 3520 0 0 {name=l1080 lab=dirty_ref}
C {lab_pin.sym} 1340 3550 0 0 {name=l1081 lab=dirty_ref_n}
C {lab_pin.sym} 1340 3520 0 0 {name=l1082 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3520 0 0 {name=MRKN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3490 0 0 {name=l1083 lab=dirty_ref_n}
C {lab_pin.sym} 1860 3520 0 0 {name=l1084 lab=dirty_ref}
C {lab_pin.sym} 1900 3550 0 0 {name=l1085 lab=vss}
C {lab_pin.sym} 1900 3520 0 0 {name=l1086 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 3780 0 0 {name=CW26 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 3750 0 0 {name=l1087 lab=dirty_ref}
C {lab_pin.sym} 200 3810 0 0 {name=l1088 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4040 0 0 {name=MFDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4010 0 0 {name=l1089 lab=vdd}
C {lab_pin.sym} 180 4040 0 0 {name=l1090 lab=fb}
C {lab_pin.sym} 220 4070 0 0 {name=l1091 lab=fb_ramp}
C {lab_pin.sym} 220 4040 0 0 {name=l1092 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 4040 0 0 {name=MFDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 4010 0 0 {name=l1093 lab=fb_ramp}
C {lab_pin.sym} 740 4040 0 0 {name=l1094 lab=fb}
C {lab_pin.sym} 780 4070 0 0 {name=l1095 lab=vss}
C {lab_pin.sym} 780 4040 0 0 {name=l1096 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 4040 0 0 {name=CW27 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 4010 0 0 {name=l1097 lab=fb_ramp}
C {lab_pin.sym} 1320 4070 0 0 {name=l1098 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4300 0 0 {name=MFSP l=1u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4270 0 0 {name=l1099 lab=vdd}
C {lab_pin.sym} 180 4300 0 0 {name=l1100 lab=fb_ramp}
C {lab_pin.sym} 220 4330 0 0 {name=l1101 lab=fb_sample}
C {lab_pin.sym} 220 4300 0 0 {name=l1102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 4300 0 0 {name=MFSN l=1u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 4270 0 0 {name=l1103 lab=fb_sample}
C {lab_pin.sym} 740 4300 0 0 {name=l1104 lab=fb_ramp}
C {lab_pin.sym} 780 4330 0 0 {name=l1105 lab=vss}
C {lab_pin.sym} 780 4300 0 0 {name=l1106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 4300 0 0 {name=CW28 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 4270 0 0 {name=l1107 lab=fb_sample}
C {lab_pin.sym} 1320 4330 0 0 {name=l1108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4560 0 0 {name=MF1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4530 0 0 {name=l1109 lab=vdd}
C {lab_pin.sym} 180 4560 0 0 {name=l1110 lab=qu}
C {lab_pin.sym} 220 4590 0 0 {name=l1111 lab=fb_a}
C {lab_pin.sym} 220 4560 0 0 {name=l1112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 4560 0 0 {name=MF2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 4530 0 0 {name=l1113 lab=fb_a}
C {lab_pin.sym} 740 4560 0 0 {name=l1114 lab=qd}
C {lab_pin.sym} 780 4590 0 0 {name=l1115 lab=fb_a2}
C {lab_pin.sym} 780 4560 0 0 {name=l1116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 4560 0 0 {name=MF3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 4530 0 0 {name=l1117 lab=fb_a2}
C {lab_pin.sym} 1300 4560 0 0 {name=l1118 lab=fb_sample}
C {lab_pin.sym} 1340 4590 0 0 {name=l1119 lab=fb_x}
C {lab_pin.sym} 1340 4560 0 0 {name=l1120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4820 0 0 {name=MF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4790 0 0 {name=l1121 lab=fb_x}
C {lab_pin.sym} 180 4820 0 0 {name=l1122 lab=qu}
C {lab_pin.sym} 220 4850 0 0 {name=l1123 lab=vss}
C {lab_pin.sym} 220 4820 0 0 {name=l1124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 4820 0 0 {name=MF5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 4790 0 0 {name=l1125 lab=fb_x}
C {lab_pin.sym} 740 4820 0 0 {name=l1126 lab=qd}
C {lab_pin.sym} 780 4850 0 0 {name=l1127 lab=vss}
C {lab_pin.sym} 780 4820 0 0 {name=l1128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 4820 0 0 {name=CW29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1320 4790 0 0 {name=l1129 lab=fb_x}
C {lab_pin.sym} 1320 4850 0 0 {name=l1130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5080 0 0 {name=MF6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 5050 0 0 {name=l1131 lab=vdd}
C {lab_pin.sym} 180 5080 0 0 {name=l1132 lab=fb_sample}
C {lab_pin.sym} 220 5110 0 0 {name=l1133 lab=fb_y}
C {lab_pin.sym} 220 5080 0 0 {name=l1134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 5080 0 0 {name=MF7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 5050 0 0 {name=l1135 lab=fb_y}
C {lab_pin.sym} 740 5080 0 0 {name=l1136 lab=fb_x}
C {lab_pin.sym} 780 5110 0 0 {name=l1137 lab=fb_b}
C {lab_pin.sym} 780 5080 0 0 {name=l1138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 5080 0 0 {name=MF8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 5050 0 0 {name=l1139 lab=fb_b}
C {lab_pin.sym} 1300 5080 0 0 {name=l1140 lab=fb_sample}
C {lab_pin.sym} 1340 5110 0 0 {name=l1141 lab=vss}
C {lab_pin.sym} 1340 5080 0 0 {name=l1142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 5080 0 0 {name=CW30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1880 5050 0 0 {name=l1143 lab=fb_y}
C {lab_pin.sym} 1880 5110 0 0 {name=l1144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5340 0 0 {name=MF9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 5310 0 0 {name=l1145 lab=vdd}
C {lab_pin.sym} 180 5340 0 0 {name=l1146 lab=fb_y}
C {lab_pin.sym} 220 5370 0 0 {name=l1147 lab=dirty_fb_n}
C {lab_pin.sym} 220 5340 0 0 {name=l1148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 5340 0 0 {name=MF10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 5310 0 0 {name=l1149 lab=dirty_fb_n}
C {lab_pin.sym} 740 5340 0 0 {name=l1150 lab=fb_sample}
C {lab_pin.sym} 780 5370 0 0 {name=l1151 lab=fb_c}
C {lab_pin.sym} 780 5340 0 0 {name=l1152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 5340 0 0 {name=MF11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 5310 0 0 {name=l1153 lab=fb_c}
C {lab_pin.sym} 1300 5340 0 0 {name=l1154 lab=fb_y}
C {lab_pin.sym} 1340 5370 0 0 {name=l1155 lab=vss}
C {lab_pin.sym} 1340 5340 0 0 {name=l1156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 5340 0 0 {name=CW31 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1880 5310 0 0 {name=l1157 lab=dirty_fb_n}
C {lab_pin.sym} 1880 5370 0 0 {name=l1158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5600 0 0 {name=MFOP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 5570 0 0 {name=l1159 lab=vdd}
C {lab_pin.sym} 180 5600 0 0 {name=l1160 lab=dirty_fb_n}
C {lab_pin.sym} 220 5630 0 0 {name=l1161 lab=dirty_fb}
C {lab_pin.sym} 220 5600 0 0 {name=l1162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 5600 0 0 {name=MFON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 5570 0 0 {name=l1163 lab=dirty_fb}
C {lab_pin.sym} 740 5600 0 0 {name=l1164 lab=dirty_fb_n}
C {lab_pin.sym} 780 5630 0 0 {name=l1165 lab=vss}
C {lab_pin.sym} 780 5600 0 0 {name=l1166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 5600 0 0 {name=MFKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 5570 0 0 {name=l1167 lab=vdd}
C {lab_pin.sym} 1300 5600 0 0 {name=l1168 lab=dirty_fb}
C {lab_pin.sym} 1340 5630 0 0 {name=l1169 lab=dirty_fb_n}
C {lab_pin.sym} 1340 5600 0 0 {name=l1170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 5600 0 0 {name=MFKN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 5570 0 0 {name=l1171 lab=dirty_fb_n}
C {lab_pin.sym} 1860 5600 0 0 {name=l1172 lab=dirty_fb}
C {lab_pin.sym} 1900 5630 0 0 {name=l1173 lab=vss}
C {lab_pin.sym} 1900 5600 0 0 {name=l1174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 5860 0 0 {name=CW32 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 5830 0 0 {name=l1175 lab=dirty_fb}
C {lab_pin.sym} 200 5890 0 0 {name=l1176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 6120 0 0 {name=CW16 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 6090 0 0 {name=l99 lab=up}
C {lab_pin.sym} 200 6150 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 6120 0 0 {name=CW17 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 760 6090 0 0 {name=l101 lab=up_b}
C {lab_pin.sym} 760 6150 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 6120 0 0 {name=CW18 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1320 6090 0 0 {name=l103 lab=dn}
C {lab_pin.sym} 1320 6150 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 6120 0 0 {name=CW19 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1880 6090 0 0 {name=l105 lab=dn_b}
C {lab_pin.sym} 1880 6150 0 0 {name=l106 lab=vss}
