v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -140 1300 -140 {}
T {lpf.sch    Third-order passive loop filter} -20 -120 0 0 0.5 0.5 {}
L 4 -40 -60 1300 -60 {}
C {ipin.sym} 0 100 0 0 {name=p1 lab=in}
C {opin.sym} 1000 220 0 0 {name=p2 lab=vtune}
C {iopin.sym} 0 440 0 0 {name=p3 lab=vss}
T {Integrator and zero} 0 0 0 0 0.4 0.4 {}
T {Third pole into the varactor load} 600 0 0 0 0.4 0.4 {}
N 0 100 120 100 {lab=in}
N 120 100 220 100 {lab=in}
N 220 100 360 100 {lab=in}
N 360 100 600 100 {lab=in}
N 120 100 120 130 {lab=in}
N 220 100 220 130 {lab=in}
N 360 100 360 130 {lab=in}
N 600 100 600 130 {lab=in}
N 360 190 360 220 {lab=zero}
N 360 220 360 250 {lab=zero}
N 360 220 460 220 {lab=zero}
N 460 220 460 250 {lab=zero}
N 600 190 600 220 {lab=vtune}
N 600 220 740 220 {lab=vtune}
N 740 220 860 220 {lab=vtune}
N 860 220 1000 220 {lab=vtune}
N 740 220 740 250 {lab=vtune}
N 860 220 860 250 {lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 120 160 0 0 {name=C2 model=cap_cmim w=29.75e-6 l=29.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l1 lab=vss}
T {1.33 pF, shunts the pump edges} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 160 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l2 lab=vss}
T {pump to filter} 180 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 160 0 0 {name=R1 w=1e-6 l=9.64e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {2.54 kohm, sets f_c with 600 uA of pump} 380 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 280 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=105 spiceprefix=X}
C {lab_pin.sym} 360 310 0 0 {name=l3 lab=vss}
T {142.3 pF, 105 units of 30 x 30 um, zero at 422 kHz} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 280 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 460 310 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 360 220 0 0 {name=l7 lab=zero}
T {spread C1 array} 440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 160 0 0 {name=R3 w=1e-6 l=3.21e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {895 ohm, pole at 31 MHz with 5.7 pF on vtune} 620 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 280 0 0 {name=C3 model=cap_cmim w=20.75e-6 l=20.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 310 0 0 {name=l5 lab=vss}
T {0.65 pF, beside 2 pF of varactor at 250 MHz} 640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 280 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 860 310 0 0 {name=l6 lab=vss}
T {route to the oscillator} 840 360 0 0 0.2 0.2 {}
