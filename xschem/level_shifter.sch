v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER (vlogic)} -80 -360 0 0 0.3 0.3 {}
T {CROSS-COUPLED STAGE (vdd)} 280 -360 0 0 0.3 0.3 {}
T {OUTPUT INVERTERS (vdd)} 680 -360 0 0 0.3 0.3 {}
C {iopin.sym} -360 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 -240 0 0 {name=p3 lab=vlogic}
C {ipin.sym} -340 -200 0 0 {name=p4 lab=in}
C {opin.sym} -320 -160 0 0 {name=p5 lab=out}
C {opin.sym} -320 -130 0 0 {name=p6 lab=out_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -220 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -250 2 0 {name=l2 lab=vlogic}
C {lab_pin.sym} 20 -190 2 0 {name=l3 lab=in_b}
C {lab_pin.sym} 20 -220 2 0 {name=l4 lab=vlogic}
T {gate sees vlogic only} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -130 2 0 {name=l6 lab=in_b}
C {lab_pin.sym} 20 -70 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 2 0 {name=l8 lab=vss}
T {gate sees vlogic only} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -220 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -220 0 0 {name=l9 lab=y}
C {lab_pin.sym} 340 -250 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 340 -190 2 0 {name=l11 lab=x}
C {lab_pin.sym} 340 -220 2 0 {name=l12 lab=vdd}
T {weak: the pull-down must win at ss, 1.08 V} 380 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -100 0 0 {name=M4 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -100 0 0 {name=l13 lab=in}
C {lab_pin.sym} 340 -130 2 0 {name=l14 lab=x}
C {lab_pin.sym} 340 -70 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 340 -100 2 0 {name=l16 lab=vss}
T {0.6 um: drain sees vdd, wide for 1.08 V drive} 380 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 80 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 80 0 0 {name=l17 lab=x}
C {lab_pin.sym} 340 50 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 340 110 2 0 {name=l19 lab=y}
C {lab_pin.sym} 340 80 2 0 {name=l20 lab=vdd}
T {matches M3} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=M6 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 200 0 0 {name=l21 lab=in_b}
C {lab_pin.sym} 340 170 2 0 {name=l22 lab=y}
C {lab_pin.sym} 340 230 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 340 200 2 0 {name=l24 lab=vss}
T {matches M4} 380 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -220 0 0 {name=M7 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -220 0 0 {name=l25 lab=x}
C {lab_pin.sym} 740 -250 2 0 {name=l26 lab=vdd}
C {lab_pin.sym} 740 -190 2 0 {name=l27 lab=out}
C {lab_pin.sym} 740 -220 2 0 {name=l28 lab=vdd}
T {0.5 um: gate sees vdd, drives 70 fF} 780 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -100 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -100 0 0 {name=l29 lab=x}
C {lab_pin.sym} 740 -130 2 0 {name=l30 lab=out}
C {lab_pin.sym} 740 -70 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 740 -100 2 0 {name=l32 lab=vss}
T {0.6 um: gate sees vdd} 780 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 80 0 0 {name=M9 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 80 0 0 {name=l33 lab=y}
C {lab_pin.sym} 740 50 2 0 {name=l34 lab=vdd}
C {lab_pin.sym} 740 110 2 0 {name=l35 lab=out_b}
C {lab_pin.sym} 740 80 2 0 {name=l36 lab=vdd}
T {matches M7} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=M10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l37 lab=y}
C {lab_pin.sym} 740 170 2 0 {name=l38 lab=out_b}
C {lab_pin.sym} 740 230 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 740 200 2 0 {name=l40 lab=vss}
T {matches M8} 780 180 0 0 0.2 0.2 {}
