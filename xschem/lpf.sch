v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 140 -140 2220 -140 {}
T {lpf.sch    Third-order passive loop filter} 160 -120 0 0 0.5 0.5 {}
L 4 140 -60 2220 -60 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=vtune}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
T {Integrator and zero} 140 80 0 0 0.4 0.4 {}
L 4 140 125 2120 125 {}
T {9.03 kohm, zero at 394 kHz with C1} 180 255 0 0 0.2 0.2 {}
T {44.7 pF, 33 units of 30 x 30 um} 700 255 0 0 0.2 0.2 {}
T {1.39 pF, C1/C2 = 32 for the phase margin} 1220 255 0 0 0.2 0.2 {}
T {spread C1 array} 1740 255 0 0 0.2 0.2 {}
T {Third pole} 140 340 0 0 0.4 0.4 {}
L 4 140 385 2120 385 {}
T {2.65 kohm, pole at 59 MHz with C3} 180 515 0 0 0.2 0.2 {}
T {0.70 pF, plus 0.3 pF of the varactors} 700 515 0 0 0.2 0.2 {}
T {pump to filter} 1220 515 0 0 0.2 0.2 {}
T {route to the oscillator} 1740 515 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R1 w=1e-6 l=34.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=in}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=33 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 720 230 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 200 0 0 {name=C2 model=cap_cmim w=30.4e-6 l=30.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 170 0 0 {name=l5 lab=in}
C {lab_pin.sym} 1240 230 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l7 lab=zero}
C {lab_pin.sym} 1760 230 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 200 460 0 0 {name=R3 w=1e-6 l=10e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 430 0 0 {name=l9 lab=in}
C {lab_pin.sym} 200 490 0 0 {name=l10 lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 720 460 0 0 {name=C3 model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 430 0 0 {name=l11 lab=vtune}
C {lab_pin.sym} 720 490 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 460 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1240 430 0 0 {name=l13 lab=in}
C {lab_pin.sym} 1240 490 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 460 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1760 430 0 0 {name=l15 lab=vtune}
C {lab_pin.sym} 1760 490 0 0 {name=l16 lab=vss}
