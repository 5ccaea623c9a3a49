v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23.sch    E-TSPC divide-by-2/3 cell} -400 -900 0 0 0.5 0.5 {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -700 -560 0 0 {name=p2 lab=mod_in}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=p}
C {opin.sym} -700 -480 0 0 {name=p4 lab=clk_out}
C {opin.sym} -700 -440 0 0 {name=p5 lab=mod_out}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -360 0 0 {name=p7 lab=vss}
T {Ratioed stages} -700 -760 0 0 0.3 0.3 {}
T {Each first stage has a clocked PMOS load and each output stage a clocked NMOS pull-down.} -700 -730 0 0 0.2 0.2 {}
T {They fight the data devices on purpose, which saves the stacked clock devices of TSPC.} -700 -705 0 0 0.2 0.2 {}
T {mod_out is clk_out delayed one clock and ANDed with mod_in, so it also makes the swallow.} -700 -680 0 0 0.2 0.2 {}
T {Count flip-flop, clk_out = NOR(clk_out, mod_out p)} -20 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=vdd}
T {clocked load, loses to any pull-down} 40 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -20 -280 0 0 {name=l5 lab=clk_out}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=vss}
T {toggle} -120 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -280 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -280 0 0 {name=l7 lab=mod_out}
C {lab_pin.sym} 140 -280 0 1 {name=l8 lab=vss}
T {swallow pair, series still beats MP1} 60 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -200 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -200 0 0 {name=l9 lab=p}
C {lab_pin.sym} 140 -170 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 140 -200 0 1 {name=l11 lab=vss}
T {as MN2} 180 -220 0 0 0.15 0.15 {}
N 20 -370 20 -310 {lab=count_next}
N 20 -340 240 -340 {lab=count_next}
N 140 -340 140 -310 {lab=count_next}
N 140 -250 140 -230 {lab=swallow}
N 240 -340 240 -280 {lab=count_next}
N 240 -280 300 -280 {lab=count_next}
C {sg13g2_pr/cap_cpara.sym} 200 -280 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 -250 0 1 {name=l12 lab=vss}
N 200 -340 200 -310 {lab=count_next}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 300 -400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 340 -400 0 1 {name=l15 lab=vdd}
T {precharge in half a period} 360 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -280 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -280 0 1 {name=l16 lab=vss}
T {evaluate in 0.1 ns} 360 -300 0 0 0.15 0.15 {}
N 340 -370 340 -310 {lab=count_eval}
N 340 -340 520 -340 {lab=count_eval}
N 520 -340 520 -400 {lab=count_eval}
N 520 -400 580 -400 {lab=count_eval}
C {sg13g2_pr/cap_cpara.sym} 460 -280 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 460 -250 0 1 {name=l17 lab=vss}
N 460 -340 460 -310 {lab=count_eval}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l19 lab=vdd}
T {beats MN5 for a high above 1 V} 640 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -280 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 620 -250 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 620 -280 0 1 {name=l22 lab=vss}
T {clocked pull-down} 640 -300 0 0 0.15 0.15 {}
N 620 -370 620 -310 {lab=clk_out}
N 620 -340 780 -340 {lab=clk_out}
C {lab_pin.sym} 780 -340 0 1 {name=l23 lab=clk_out}
C {sg13g2_pr/cap_cpara.sym} 700 -280 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 -250 0 1 {name=l24 lab=vss}
N 700 -340 700 -310 {lab=clk_out}
N 340 -250 340 -220 {lab=foot}
N 340 -220 400 -220 {lab=foot}
N 400 -220 400 380 {lab=foot}
N 400 380 340 380 {lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 410 0 0 {name=MN9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 410 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 340 440 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 340 410 0 1 {name=l27 lab=vss}
T {shared footer of both evaluate stages} 420 390 0 0 0.15 0.15 {}
T {Modulus flip-flop, mod_n = NAND(clk_out, mod_in)} -20 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 20 200 0 1 {name=l30 lab=vdd}
T {clocked load, as MP1} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l31 lab=clk_out}
C {lab_pin.sym} 20 320 0 1 {name=l32 lab=vss}
T {series pair beats MP4} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=mod_in}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vss}
T {as MN6} 40 380 0 0 0.15 0.15 {}
N 20 230 20 290 {lab=modulus_next}
N 20 350 20 370 {lab=modulus_stack}
N 20 260 240 260 {lab=modulus_next}
N 240 260 240 320 {lab=modulus_next}
N 240 320 300 320 {lab=modulus_next}
C {sg13g2_pr/cap_cpara.sym} 200 320 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 350 0 1 {name=l36 lab=vss}
N 200 260 200 290 {lab=modulus_next}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 340 200 0 1 {name=l39 lab=vdd}
T {as MP2} 360 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 320 0 1 {name=l40 lab=vss}
T {as MN4} 420 300 0 0 0.15 0.15 {}
N 340 230 340 290 {lab=modulus_eval}
N 340 350 340 380 {lab=foot}
N 340 260 520 260 {lab=modulus_eval}
N 520 260 520 200 {lab=modulus_eval}
N 520 200 580 200 {lab=modulus_eval}
C {sg13g2_pr/cap_cpara.sym} 460 320 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 460 350 0 1 {name=l41 lab=vss}
N 460 260 460 290 {lab=modulus_eval}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l43 lab=vdd}
T {beats MN10} 640 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MN10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 320 0 0 {name=l44 lab=clk}
C {lab_pin.sym} 620 350 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 320 0 1 {name=l46 lab=vss}
T {clocked pull-down, small load} 640 300 0 0 0.15 0.15 {}
N 620 230 620 290 {lab=mod_n}
N 620 260 820 260 {lab=mod_n}
N 820 200 820 320 {lab=mod_n}
N 820 200 880 200 {lab=mod_n}
N 820 320 880 320 {lab=mod_n}
C {sg13g2_pr/cap_cpara.sym} 720 320 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 350 0 1 {name=l47 lab=vss}
N 720 260 720 290 {lab=mod_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l49 lab=vdd}
T {drives fb or the cell before} 940 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 350 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 920 320 0 1 {name=l51 lab=vss}
T {half of MP7, trip near mid-rail} 940 300 0 0 0.15 0.15 {}
N 920 230 920 290 {lab=mod_out}
N 920 260 1080 260 {lab=mod_out}
C {lab_pin.sym} 1080 260 0 1 {name=l52 lab=mod_out}
C {sg13g2_pr/cap_cpara.sym} 1000 320 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 350 0 1 {name=l53 lab=vss}
N 1000 260 1000 290 {lab=mod_out}
T {C1 to C7 are estimated wire loads.} -20 520 0 0 0.2 0.2 {}
C {lab_wire.sym} 240 -340 0 0 {name=l54 lab=count_next}
C {lab_wire.sym} 140 -250 0 0 {name=l55 lab=swallow}
C {lab_wire.sym} 520 -340 0 0 {name=l56 lab=count_eval}
C {lab_wire.sym} 400 -220 0 0 {name=l57 lab=foot}
C {lab_wire.sym} 240 260 0 0 {name=l58 lab=modulus_next}
C {lab_wire.sym} 20 350 0 0 {name=l59 lab=modulus_stack}
C {lab_wire.sym} 520 260 0 0 {name=l60 lab=modulus_eval}
C {lab_wire.sym} 820 260 0 0 {name=l61 lab=mod_n}
