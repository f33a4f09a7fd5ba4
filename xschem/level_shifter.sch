v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -40 420 0 1 {name=p1 lab=vss}
C {iopin.sym} -40 60 0 1 {name=p2 lab=vlogic}
C {ipin.sym} -40 220 0 0 {name=p3 lab=in}
C {opin.sym} 940 220 0 0 {name=p4 lab=out}
C {opin.sym} 1220 220 0 0 {name=p5 lab=out_b}
N -40 0 400 0 {lab=vdd}
N 400 0 580 0 {lab=vdd}
N 580 0 840 0 {lab=vdd}
N 840 0 1120 0 {lab=vdd}
N 1120 0 1280 0 {lab=vdd}
N -40 420 140 420 {lab=vss}
N 140 420 400 420 {lab=vss}
N 400 420 580 420 {lab=vss}
N 580 420 840 420 {lab=vss}
N 840 420 1120 420 {lab=vss}
N 1120 420 1280 420 {lab=vss}
N 140 140 140 110 {lab=vlogic}
N 140 300 140 330 {lab=vss}
N -40 60 140 60 {lab=vlogic}
N 140 60 140 110 {lab=vlogic}
N -40 220 60 220 {lab=in}
N 60 140 60 220 {lab=in}
N 60 220 60 300 {lab=in}
N 60 300 60 370 {lab=in}
N 60 140 100 140 {lab=in}
N 60 300 100 300 {lab=in}
N 140 170 140 220 {lab=in_b}
N 140 220 140 270 {lab=in_b}
N 140 330 140 420 {lab=vss}
N 140 220 220 220 {lab=in_b}
N 220 220 220 390 {lab=in_b}
N 220 390 680 390 {lab=in_b}
N 680 390 680 300 {lab=in_b}
N 400 140 400 110 {lab=vdd}
N 580 140 580 110 {lab=vdd}
N 400 300 400 330 {lab=vss}
N 580 300 580 330 {lab=vss}
N 400 110 400 0 {lab=vdd}
N 580 110 580 0 {lab=vdd}
N 400 330 400 420 {lab=vss}
N 580 330 580 420 {lab=vss}
N 400 170 400 200 {lab=x}
N 400 200 400 240 {lab=x}
N 400 240 400 270 {lab=x}
N 580 170 580 220 {lab=y}
N 580 220 580 250 {lab=y}
N 580 250 580 270 {lab=y}
N 400 200 440 200 {lab=x}
N 440 200 440 180 {lab=x}
N 440 180 640 180 {lab=x}
N 640 180 640 140 {lab=x}
N 640 140 620 140 {lab=x}
N 580 220 340 220 {lab=y}
N 340 220 340 180 {lab=y}
N 340 180 340 140 {lab=y}
N 340 140 360 140 {lab=y}
N 60 370 320 370 {lab=in}
N 320 370 320 300 {lab=in}
N 320 300 360 300 {lab=in}
N 680 300 620 300 {lab=in_b}
N 840 140 840 110 {lab=vdd}
N 840 300 840 330 {lab=vss}
N 840 110 840 0 {lab=vdd}
N 840 330 840 420 {lab=vss}
N 780 140 780 220 {lab=x}
N 780 220 780 300 {lab=x}
N 780 140 800 140 {lab=x}
N 780 300 800 300 {lab=x}
N 840 170 840 220 {lab=out}
N 840 220 840 270 {lab=out}
N 840 220 940 220 {lab=out}
N 1120 140 1120 110 {lab=vdd}
N 1120 300 1120 330 {lab=vss}
N 1120 110 1120 0 {lab=vdd}
N 1120 330 1120 420 {lab=vss}
N 1060 140 1060 220 {lab=y}
N 1060 220 1060 300 {lab=y}
N 1060 140 1080 140 {lab=y}
N 1060 300 1080 300 {lab=y}
N 1120 170 1120 220 {lab=out_b}
N 1120 220 1120 270 {lab=out_b}
N 1120 220 1220 220 {lab=out_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 140 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 300 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 2 0 {name=l3 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 140 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 140 0 1 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 300 0 0 {name=M4 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 1 {name=M6 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 240 0 0 {name=l8 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 250 2 0 {name=l9 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 140 0 0 {name=M7 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 300 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 220 0 0 {name=l12 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 140 0 0 {name=M9 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=M10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 220 0 0 {name=l15 sig_type=std_logic lab=y}
T {INPUT INVERTER (vlogic)} 0 -80 0 0 0.3 0.3 {layer=4}
T {CROSS-COUPLED STAGE (vdd)} 300 -80 0 0 0.3 0.3 {layer=4}
T {OUTPUT INVERTERS (vdd)} 760 -80 0 0 0.3 0.3 {layer=4}
T {gate sees
vlogic only} 150 90 0 0 0.2 0.2 {}
T {gate sees
vlogic only} 150 340 0 0 0.2 0.2 {}
T {weak: the pull-down
must win at ss, 1.08 V} 240 40 0 0 0.2 0.2 {}
T {matches M3} 640 60 0 0 0.2 0.2 {}
T {0.6 um: drain
sees vdd, wide
for 1.08 V
drive} 230 300 0 0 0.2 0.2 {}
T {matches M4} 640 340 0 0 0.2 0.2 {}
T {0.5 um: gate sees
vdd, drives 70 fF} 850 60 0 0 0.2 0.2 {}
T {0.6 um: gate
sees vdd} 850 340 0 0 0.2 0.2 {}
T {matches M7} 1130 180 0 0 0.2 0.2 {}
T {matches M8} 1130 340 0 0 0.2 0.2 {}
