v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 140 -140 2740 -140 {}
T {cp.sch    Current-steering charge pump with preset} 160 -120 0 0 0.5 0.5 {}
L 4 140 -60 2740 -60 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=up}
C {ipin.sym} -200 40 0 0 {name=p2 lab=up_b}
C {ipin.sym} -200 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=dn_b}
C {ipin.sym} -200 160 0 0 {name=p5 lab=preset}
C {iopin.sym} -200 200 0 0 {name=p6 lab=iref_cp}
C {ipin.sym} -200 240 0 0 {name=p7 lab=vpreset}
C {opin.sym} -200 280 0 0 {name=p8 lab=out}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
T {Current references} 140 80 0 0 0.4 0.4 {}
L 4 140 125 2640 125 {}
T {diode for the 100 uA from bias} 180 255 0 0 0.2 0.2 {}
T {100 uA to the NMOS diode} 700 255 0 0 0.2 0.2 {}
T {NMOS diode, 100 uA} 1220 255 0 0 0.2 0.2 {}
T {route from bias} 1740 255 0 0 0.2 0.2 {}
T {wire estimate} 2260 255 0 0 0.2 0.2 {}
T {Pump core (Icp = 200 uA)} 140 340 0 0 0.4 0.4 {}
L 4 140 385 2640 385 {}
T {UP source, 2 units} 180 515 0 0 0.2 0.2 {}
T {UP switch} 700 515 0 0 0.2 0.2 {}
T {steers UP current to the dummy} 1220 515 0 0 0.2 0.2 {}
T {DN switch} 1740 515 0 0 0.2 0.2 {}
T {steers DN current from the dummy} 2260 515 0 0 0.2 0.2 {}
T {DN sink, 2 units, gate from the replica loop} 180 775 0 0 0.2 0.2 {}
T {wire estimate} 700 775 0 0 0.2 0.2 {}
T {wire estimate} 1220 775 0 0 0.2 0.2 {}
T {wire estimate} 1740 775 0 0 0.2 0.2 {}
T {wire estimate} 2260 775 0 0 0.2 0.2 {}
T {wire estimate} 180 1035 0 0 0.2 0.2 {}
T {Replica at half scale (sink gate set so that both currents match at out)} 140 1120 0 0 0.4 0.4 {}
L 4 140 1165 2640 1165 {}
T {UP source replica, 1 unit, stays on in preset} 180 1295 0 0 0.2 0.2 {}
T {UP switch replica, always on} 700 1295 0 0 0.2 0.2 {}
T {DN switch replica, always on} 1220 1295 0 0 0.2 0.2 {}
T {DN sink replica, 1 unit} 1740 1295 0 0 0.2 0.2 {}
T {NMOS pair, narrow to keep nbt low at 0.9 V} 2260 1295 0 0 0.2 0.2 {}
T {matched to MB1} 180 1555 0 0 0.2 0.2 {}
T {folded output, keeps ngr free of nbt} 700 1555 0 0 0.2 0.2 {}
T {sources the rep share into ngr} 1220 1555 0 0 0.2 0.2 {}
T {diode for the out share} 1740 1555 0 0 0.2 0.2 {}
T {out share to the NMOS mirror} 2260 1555 0 0 0.2 0.2 {}
T {NMOS mirror diode} 180 1815 0 0 0.2 0.2 {}
T {sinks the out share from ngr} 700 1815 0 0 0.2 0.2 {}
T {tail about 5 uA, low gm for stability} 1220 1815 0 0 0.2 0.2 {}
T {PMOS pair, weak inversion} 1740 1815 0 0 0.2 0.2 {}
T {matched to MB6} 2260 1815 0 0 0.2 0.2 {}
T {diode for the rep share} 180 2075 0 0 0.2 0.2 {}
T {sinks the rep share from ngr} 700 2075 0 0 0.2 0.2 {}
T {folded output, keeps ngr below pbt free} 1220 2075 0 0 0.2 0.2 {}
T {out share to the PMOS mirror} 1740 2075 0 0 0.2 0.2 {}
T {PMOS mirror diode} 2260 2075 0 0 0.2 0.2 {}
T {sources the out share into ngr} 180 2335 0 0 0.2 0.2 {}
T {tail about 5 uA} 700 2335 0 0 0.2 0.2 {}
T {3.8 pF, dominant pole of the replica loop} 1220 2335 0 0 0.2 0.2 {}
T {wire estimate} 1740 2335 0 0 0.2 0.2 {}
T {wire estimate} 2260 2335 0 0 0.2 0.2 {}
T {wire estimate} 180 2595 0 0 0.2 0.2 {}
T {wire estimate} 700 2595 0 0 0.2 0.2 {}
T {wire estimate} 1220 2595 0 0 0.2 0.2 {}
T {wire estimate} 1740 2595 0 0 0.2 0.2 {}
T {wire estimate} 2260 2595 0 0 0.2 0.2 {}
T {wire estimate} 180 2855 0 0 0.2 0.2 {}
T {wire estimate} 700 2855 0 0 0.2 0.2 {}
T {wire estimate} 1220 2855 0 0 0.2 0.2 {}
T {wire estimate} 1740 2855 0 0 0.2 0.2 {}
T {wire estimate} 2260 2855 0 0 0.2 0.2 {}
T {Dummy buffer (NMOS and PMOS pairs in parallel for 0.3 to 0.9 V)} 140 2940 0 0 0.4 0.4 {}
L 4 140 2985 2640 2985 {}
T {NMOS pair, works above 0.55 V} 180 3115 0 0 0.2 0.2 {}
T {matched to MA1} 700 3115 0 0 0.2 0.2 {}
T {mirror load} 1220 3115 0 0 0.2 0.2 {}
T {mirror load} 1740 3115 0 0 0.2 0.2 {}
T {tail 50 uA, half unit} 2260 3115 0 0 0.2 0.2 {}
T {PMOS pair, works below 0.65 V} 180 3375 0 0 0.2 0.2 {}
T {matched to MA6} 700 3375 0 0 0.2 0.2 {}
T {mirror load} 1220 3375 0 0 0.2 0.2 {}
T {mirror load} 1740 3375 0 0 0.2 0.2 {}
T {tail 50 uA} 2260 3375 0 0 0.2 0.2 {}
T {0.94 pF, absorbs steering steps} 180 3635 0 0 0.2 0.2 {}
T {wire estimate} 700 3635 0 0 0.2 0.2 {}
T {wire estimate} 1220 3635 0 0 0.2 0.2 {}
T {wire estimate} 1740 3635 0 0 0.2 0.2 {}
T {wire estimate} 2260 3635 0 0 0.2 0.2 {}
T {wire estimate} 180 3895 0 0 0.2 0.2 {}
T {wire estimate} 700 3895 0 0 0.2 0.2 {}
T {Preset (buffer follows vpreset and drives out, sources off)} 140 3980 0 0 0.4 0.4 {}
L 4 140 4025 2640 4025 {}
T {local inverter} 180 4155 0 0 0.2 0.2 {}
T {local inverter} 700 4155 0 0 0.2 0.2 {}
T {buffer input from out} 1220 4155 0 0 0.2 0.2 {}
T {PMOS half, 0.9 V inputs} 1740 4155 0 0 0.2 0.2 {}
T {buffer input from vpreset} 2260 4155 0 0 0.2 0.2 {}
T {PMOS half} 180 4415 0 0 0.2 0.2 {}
T {buffer drives out in preset, charges C1 through R1} 700 4415 0 0 0.2 0.2 {}
T {PMOS half, 2x NMOS width} 1220 4415 0 0 0.2 0.2 {}
T {source gate from the diode} 1740 4415 0 0 0.2 0.2 {}
T {PMOS half} 2260 4415 0 0 0.2 0.2 {}
T {source off in preset} 180 4675 0 0 0.2 0.2 {}
T {sink gate from the replica loop} 700 4675 0 0 0.2 0.2 {}
T {PMOS half} 1220 4675 0 0 0.2 0.2 {}
T {sink off in preset} 1740 4675 0 0 0.2 0.2 {}
T {wire estimate} 2260 4675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MR1 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=iref_cp}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=iref_cp}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MR2 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 700 200 0 0 {name=l6 lab=iref_cp}
C {lab_pin.sym} 740 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MR3 l=1u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 1220 200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1260 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1260 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l13 lab=iref_cp}
C {lab_pin.sym} 1760 230 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 170 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 2280 230 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MSRC l=1u w=80u ng=16 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l17 lab=xu}
C {lab_pin.sym} 180 460 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 220 430 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 460 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 460 0 0 {name=MUP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l21 lab=out}
C {lab_pin.sym} 700 460 0 0 {name=l22 lab=up_b}
C {lab_pin.sym} 740 430 0 0 {name=l23 lab=xu}
C {lab_pin.sym} 740 460 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 460 0 0 {name=MUPD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l25 lab=dummy}
C {lab_pin.sym} 1220 460 0 0 {name=l26 lab=up}
C {lab_pin.sym} 1260 430 0 0 {name=l27 lab=xu}
C {lab_pin.sym} 1260 460 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 460 0 0 {name=MDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 430 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1740 460 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 1780 490 0 0 {name=l31 lab=xd}
C {lab_pin.sym} 1780 460 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 460 0 0 {name=MDND l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 430 0 0 {name=l33 lab=dummy}
C {lab_pin.sym} 2260 460 0 0 {name=l34 lab=dn_b}
C {lab_pin.sym} 2300 490 0 0 {name=l35 lab=xd}
C {lab_pin.sym} 2300 460 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MSNK l=1u w=5u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l37 lab=xd}
C {lab_pin.sym} 180 720 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 220 750 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 720 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 720 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l41 lab=xu}
C {lab_pin.sym} 720 750 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 720 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 690 0 0 {name=l43 lab=xd}
C {lab_pin.sym} 1240 750 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 720 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1760 690 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1760 750 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 720 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 690 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 2280 750 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 980 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 950 0 0 {name=l49 lab=ng}
C {lab_pin.sym} 200 1010 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1240 0 0 {name=MRS l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l51 lab=xur}
C {lab_pin.sym} 180 1240 0 0 {name=l52 lab=iref_cp}
C {lab_pin.sym} 220 1210 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 220 1240 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1240 0 0 {name=MRU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l55 lab=rep}
C {lab_pin.sym} 700 1240 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 740 1210 0 0 {name=l57 lab=xur}
C {lab_pin.sym} 740 1240 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1240 0 0 {name=MRD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1210 0 0 {name=l59 lab=rep}
C {lab_pin.sym} 1220 1240 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1260 1270 0 0 {name=l61 lab=xdr}
C {lab_pin.sym} 1260 1240 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1240 0 0 {name=MRN l=1u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1210 0 0 {name=l63 lab=xdr}
C {lab_pin.sym} 1740 1240 0 0 {name=l64 lab=ngr}
C {lab_pin.sym} 1780 1270 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1780 1240 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1240 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1210 0 0 {name=l67 lab=pd1}
C {lab_pin.sym} 2260 1240 0 0 {name=l68 lab=rep}
C {lab_pin.sym} 2300 1270 0 0 {name=l69 lab=nbt}
C {lab_pin.sym} 2300 1240 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l71 lab=pd2}
C {lab_pin.sym} 180 1500 0 0 {name=l72 lab=out}
C {lab_pin.sym} 220 1530 0 0 {name=l73 lab=nbt}
C {lab_pin.sym} 220 1500 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=MB3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l75 lab=pd1}
C {lab_pin.sym} 700 1500 0 0 {name=l76 lab=pd1}
C {lab_pin.sym} 740 1470 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 740 1500 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1500 0 0 {name=MB4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 0 {name=l79 lab=ngr}
C {lab_pin.sym} 1220 1500 0 0 {name=l80 lab=pd1}
C {lab_pin.sym} 1260 1470 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1260 1500 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1500 0 0 {name=MB11 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1530 0 0 {name=l83 lab=pd2}
C {lab_pin.sym} 1740 1500 0 0 {name=l84 lab=pd2}
C {lab_pin.sym} 1780 1470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1500 0 0 {name=MB12 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1530 0 0 {name=l87 lab=nm}
C {lab_pin.sym} 2260 1500 0 0 {name=l88 lab=pd2}
C {lab_pin.sym} 2300 1470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2300 1500 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1760 0 0 {name=MB13 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1730 0 0 {name=l91 lab=nm}
C {lab_pin.sym} 180 1760 0 0 {name=l92 lab=nm}
C {lab_pin.sym} 220 1790 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 220 1760 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1760 0 0 {name=MB14 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 0 {name=l95 lab=ngr}
C {lab_pin.sym} 700 1760 0 0 {name=l96 lab=nm}
C {lab_pin.sym} 740 1790 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 740 1760 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1760 0 0 {name=MB5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1730 0 0 {name=l99 lab=nbt}
C {lab_pin.sym} 1220 1760 0 0 {name=l100 lab=nb}
C {lab_pin.sym} 1260 1790 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1260 1760 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1760 0 0 {name=MB6 l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1790 0 0 {name=l103 lab=pba}
C {lab_pin.sym} 1740 1760 0 0 {name=l104 lab=rep}
C {lab_pin.sym} 1780 1730 0 0 {name=l105 lab=pbt}
C {lab_pin.sym} 1780 1760 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1760 0 0 {name=MB7 l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1790 0 0 {name=l107 lab=pd3}
C {lab_pin.sym} 2260 1760 0 0 {name=l108 lab=out}
C {lab_pin.sym} 2300 1730 0 0 {name=l109 lab=pbt}
C {lab_pin.sym} 2300 1760 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2020 0 0 {name=MB8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1990 0 0 {name=l111 lab=pba}
C {lab_pin.sym} 180 2020 0 0 {name=l112 lab=pba}
C {lab_pin.sym} 220 2050 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 220 2020 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2020 0 0 {name=MB9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1990 0 0 {name=l115 lab=ngr}
C {lab_pin.sym} 700 2020 0 0 {name=l116 lab=pba}
C {lab_pin.sym} 740 2050 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 740 2020 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2020 0 0 {name=MB15 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1990 0 0 {name=l119 lab=pd3}
C {lab_pin.sym} 1220 2020 0 0 {name=l120 lab=pd3}
C {lab_pin.sym} 1260 2050 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1260 2020 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2020 0 0 {name=MB16 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1990 0 0 {name=l123 lab=pm}
C {lab_pin.sym} 1740 2020 0 0 {name=l124 lab=pd3}
C {lab_pin.sym} 1780 2050 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1780 2020 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2020 0 0 {name=MB17 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 2050 0 0 {name=l127 lab=pm}
C {lab_pin.sym} 2260 2020 0 0 {name=l128 lab=pm}
C {lab_pin.sym} 2300 1990 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2300 2020 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2280 0 0 {name=MB18 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l131 lab=ngr}
C {lab_pin.sym} 180 2280 0 0 {name=l132 lab=pm}
C {lab_pin.sym} 220 2250 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 220 2280 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2280 0 0 {name=MB10 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2310 0 0 {name=l135 lab=pbt}
C {lab_pin.sym} 700 2280 0 0 {name=l136 lab=iref_cp}
C {lab_pin.sym} 740 2250 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 740 2280 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1240 2280 0 0 {name=CR model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 2250 0 0 {name=l139 lab=ngr}
C {lab_pin.sym} 1240 2310 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 2280 0 0 {name=CW30 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 2250 0 0 {name=l141 lab=xur}
C {lab_pin.sym} 1760 2310 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 2280 0 0 {name=CW31 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 2250 0 0 {name=l143 lab=xdr}
C {lab_pin.sym} 2280 2310 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2540 0 0 {name=CW32 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 2510 0 0 {name=l145 lab=rep}
C {lab_pin.sym} 200 2570 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2540 0 0 {name=CW33 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 2510 0 0 {name=l147 lab=pd1}
C {lab_pin.sym} 720 2570 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 2540 0 0 {name=CW34 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 2510 0 0 {name=l149 lab=pd2}
C {lab_pin.sym} 1240 2570 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 2540 0 0 {name=CW35 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 2510 0 0 {name=l151 lab=pd3}
C {lab_pin.sym} 1760 2570 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 2540 0 0 {name=CW36 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 2510 0 0 {name=l153 lab=nm}
C {lab_pin.sym} 2280 2570 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2800 0 0 {name=CW37 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 2770 0 0 {name=l155 lab=pm}
C {lab_pin.sym} 200 2830 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2800 0 0 {name=CW38 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 2770 0 0 {name=l157 lab=pba}
C {lab_pin.sym} 720 2830 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 2800 0 0 {name=CW39 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 2770 0 0 {name=l159 lab=nbt}
C {lab_pin.sym} 1240 2830 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 2800 0 0 {name=CW40 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 2770 0 0 {name=l161 lab=pbt}
C {lab_pin.sym} 1760 2830 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 2800 0 0 {name=CW41 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 2770 0 0 {name=l163 lab=ngr}
C {lab_pin.sym} 2280 2830 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3060 0 0 {name=MA1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3030 0 0 {name=l165 lab=na}
C {lab_pin.sym} 180 3060 0 0 {name=l166 lab=oin}
C {lab_pin.sym} 220 3090 0 0 {name=l167 lab=ntail}
C {lab_pin.sym} 220 3060 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3060 0 0 {name=MA2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3030 0 0 {name=l169 lab=dummy}
C {lab_pin.sym} 700 3060 0 0 {name=l170 lab=dummy}
C {lab_pin.sym} 740 3090 0 0 {name=l171 lab=ntail}
C {lab_pin.sym} 740 3060 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3060 0 0 {name=MA3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3090 0 0 {name=l173 lab=na}
C {lab_pin.sym} 1220 3060 0 0 {name=l174 lab=na}
C {lab_pin.sym} 1260 3030 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1260 3060 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3060 0 0 {name=MA4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3090 0 0 {name=l177 lab=dummy}
C {lab_pin.sym} 1740 3060 0 0 {name=l178 lab=na}
C {lab_pin.sym} 1780 3030 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1780 3060 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 3060 0 0 {name=MA5 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 3030 0 0 {name=l181 lab=ntail}
C {lab_pin.sym} 2260 3060 0 0 {name=l182 lab=nb}
C {lab_pin.sym} 2300 3090 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2300 3060 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3320 0 0 {name=MA6 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3350 0 0 {name=l185 lab=pa}
C {lab_pin.sym} 180 3320 0 0 {name=l186 lab=oin}
C {lab_pin.sym} 220 3290 0 0 {name=l187 lab=ptail}
C {lab_pin.sym} 220 3320 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3320 0 0 {name=MA7 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3350 0 0 {name=l189 lab=dummy}
C {lab_pin.sym} 700 3320 0 0 {name=l190 lab=dummy}
C {lab_pin.sym} 740 3290 0 0 {name=l191 lab=ptail}
C {lab_pin.sym} 740 3320 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3320 0 0 {name=MA8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 3290 0 0 {name=l193 lab=pa}
C {lab_pin.sym} 1220 3320 0 0 {name=l194 lab=pa}
C {lab_pin.sym} 1260 3350 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1260 3320 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3320 0 0 {name=MA9 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3290 0 0 {name=l197 lab=dummy}
C {lab_pin.sym} 1740 3320 0 0 {name=l198 lab=pa}
C {lab_pin.sym} 1780 3350 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1780 3320 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 3320 0 0 {name=MA10 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 3350 0 0 {name=l201 lab=ptail}
C {lab_pin.sym} 2260 3320 0 0 {name=l202 lab=iref_cp}
C {lab_pin.sym} 2300 3290 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 2300 3320 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 3580 0 0 {name=CD model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 3550 0 0 {name=l205 lab=dummy}
C {lab_pin.sym} 200 3610 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 3580 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 3550 0 0 {name=l207 lab=na}
C {lab_pin.sym} 720 3610 0 0 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 3580 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 3550 0 0 {name=l209 lab=pa}
C {lab_pin.sym} 1240 3610 0 0 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 3580 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 3550 0 0 {name=l211 lab=ntail}
C {lab_pin.sym} 1760 3610 0 0 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 3580 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 3550 0 0 {name=l213 lab=ptail}
C {lab_pin.sym} 2280 3610 0 0 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 3840 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 3810 0 0 {name=l215 lab=oin}
C {lab_pin.sym} 200 3870 0 0 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 3840 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 3810 0 0 {name=l217 lab=dummy}
C {lab_pin.sym} 720 3870 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4100 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4130 0 0 {name=l219 lab=preset_b}
C {lab_pin.sym} 180 4100 0 0 {name=l220 lab=preset}
C {lab_pin.sym} 220 4070 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 220 4100 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4100 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4070 0 0 {name=l223 lab=preset_b}
C {lab_pin.sym} 700 4100 0 0 {name=l224 lab=preset}
C {lab_pin.sym} 740 4130 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 740 4100 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 4100 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 4070 0 0 {name=l227 lab=out}
C {lab_pin.sym} 1220 4100 0 0 {name=l228 lab=preset_b}
C {lab_pin.sym} 1260 4130 0 0 {name=l229 lab=oin}
C {lab_pin.sym} 1260 4100 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 4100 0 0 {name=MT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 4130 0 0 {name=l231 lab=out}
C {lab_pin.sym} 1740 4100 0 0 {name=l232 lab=preset}
C {lab_pin.sym} 1780 4070 0 0 {name=l233 lab=oin}
C {lab_pin.sym} 1780 4100 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 4100 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 4070 0 0 {name=l235 lab=vpreset}
C {lab_pin.sym} 2260 4100 0 0 {name=l236 lab=preset}
C {lab_pin.sym} 2300 4130 0 0 {name=l237 lab=oin}
C {lab_pin.sym} 2300 4100 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4360 0 0 {name=MT4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4390 0 0 {name=l239 lab=vpreset}
C {lab_pin.sym} 180 4360 0 0 {name=l240 lab=preset_b}
C {lab_pin.sym} 220 4330 0 0 {name=l241 lab=oin}
C {lab_pin.sym} 220 4360 0 0 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4360 0 0 {name=MT5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4330 0 0 {name=l243 lab=dummy}
C {lab_pin.sym} 700 4360 0 0 {name=l244 lab=preset}
C {lab_pin.sym} 740 4390 0 0 {name=l245 lab=out}
C {lab_pin.sym} 740 4360 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 4360 0 0 {name=MT6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 4390 0 0 {name=l247 lab=dummy}
C {lab_pin.sym} 1220 4360 0 0 {name=l248 lab=preset_b}
C {lab_pin.sym} 1260 4330 0 0 {name=l249 lab=out}
C {lab_pin.sym} 1260 4360 0 0 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 4360 0 0 {name=MT7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4330 0 0 {name=l251 lab=iref_cp}
C {lab_pin.sym} 1740 4360 0 0 {name=l252 lab=preset_b}
C {lab_pin.sym} 1780 4390 0 0 {name=l253 lab=pg}
C {lab_pin.sym} 1780 4360 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 4360 0 0 {name=MT8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 4390 0 0 {name=l255 lab=iref_cp}
C {lab_pin.sym} 2260 4360 0 0 {name=l256 lab=preset}
C {lab_pin.sym} 2300 4330 0 0 {name=l257 lab=pg}
C {lab_pin.sym} 2300 4360 0 0 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4620 0 0 {name=MT9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4650 0 0 {name=l259 lab=pg}
C {lab_pin.sym} 180 4620 0 0 {name=l260 lab=preset_b}
C {lab_pin.sym} 220 4590 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 220 4620 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4620 0 0 {name=MT10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4590 0 0 {name=l263 lab=ngr}
C {lab_pin.sym} 700 4620 0 0 {name=l264 lab=preset_b}
C {lab_pin.sym} 740 4650 0 0 {name=l265 lab=ng}
C {lab_pin.sym} 740 4620 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 4620 0 0 {name=MT11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 4650 0 0 {name=l267 lab=ngr}
C {lab_pin.sym} 1220 4620 0 0 {name=l268 lab=preset}
C {lab_pin.sym} 1260 4590 0 0 {name=l269 lab=ng}
C {lab_pin.sym} 1260 4620 0 0 {name=l270 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 4620 0 0 {name=MT12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4590 0 0 {name=l271 lab=ng}
C {lab_pin.sym} 1740 4620 0 0 {name=l272 lab=preset}
C {lab_pin.sym} 1780 4650 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 1780 4620 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 4620 0 0 {name=CW20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2280 4590 0 0 {name=l275 lab=preset_b}
C {lab_pin.sym} 2280 4650 0 0 {name=l276 lab=vss}
