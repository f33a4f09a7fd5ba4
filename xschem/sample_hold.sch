v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 -220 0 1 {name=p0 lab=vdd}
C {iopin.sym} -40 320 0 1 {name=p1 lab=vss}
C {iopin.sym} 280 -10 0 1 {name=p6 lab=ib_sh}
C {ipin.sym} 20 40 0 0 {name=p2 lab=vc}
C {opin.sym} 700 60 0 0 {name=p5 lab=out}
C {ipin.sym} 40 100 0 0 {name=p3 lab=sample}
C {ipin.sym} 20 -40 0 0 {name=p4 lab=sample_b}
N -40 -220 350 -220 {lab=vdd}
N 350 -220 380 -220 {lab=vdd}
N 380 -220 540 -220 {lab=vdd}
N 540 -220 570 -220 {lab=vdd}
N 570 -220 640 -220 {lab=vdd}
N -40 320 360 320 {lab=vss}
N 360 320 540 320 {lab=vss}
N 540 320 640 320 {lab=vss}
N 20 40 120 40 {lab=vc}
N 120 40 280 40 {lab=vc}
N 280 40 280 70 {lab=vc}
N 120 40 120 70 {lab=vc}
N 120 130 120 160 {lab=hold}
N 120 160 280 160 {lab=hold}
N 280 160 280 130 {lab=hold}
N 280 160 360 160 {lab=hold}
N 360 160 420 160 {lab=hold}
N 420 160 500 160 {lab=hold}
N 40 100 80 100 {lab=sample}
N 20 -40 60 -40 {lab=sample_b}
N 360 160 360 200 {lab=hold}
N 360 260 360 320 {lab=vss}
N 540 190 540 320 {lab=vss}
N 540 -30 540 60 {lab=out}
N 540 60 540 110 {lab=out}
N 540 110 540 130 {lab=out}
N 540 160 570 160 {lab=out}
N 570 160 570 110 {lab=out}
N 570 110 540 110 {lab=out}
N 540 60 700 60 {lab=out}
N 540 -90 540 -220 {lab=vdd}
N 540 -60 570 -60 {lab=vdd}
N 570 -60 570 -220 {lab=vdd}
N 420 -60 460 -60 {lab=ib_sh}
N 460 -60 500 -60 {lab=ib_sh}
N 380 -90 380 -220 {lab=vdd}
N 380 -60 350 -60 {lab=vdd}
N 350 -60 350 -220 {lab=vdd}
N 380 -30 380 -10 {lab=ib_sh}
N 380 -10 460 -10 {lab=ib_sh}
N 460 -10 460 -60 {lab=ib_sh}
N 380 -10 280 -10 {lab=ib_sh}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MSN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 100 2 1 {name=MSP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 420 0 0 {name=MSND l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 420 0 0 {name=MSPD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 160 0 0 {name=l3 sig_type=std_logic lab=hold}
C {lab_pin.sym} 240 100 0 0 {name=l4 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 120 100 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 100 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -40 2 0 {name=l7 sig_type=std_logic lab=sample_b}
C {sg13g2_pr/cap_cmim.sym} 360 230 0 0 {name=CH model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 160 0 0 {name=MSF l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -60 0 0 {name=MSRC l=4u w=2u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 1 {name=MREF l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {transmission gate, vc
spans 0.47 to 1.63 V} 0 190 0 0 0.2 0.2 {}
T {Ch 2 pF} 380 275 0 0 0.2 0.2 {}
T {W/L 40 keeps the shift near 0.7 V
at ss, 0 C; n-well on out removes
body effect} 600 180 0 0 0.2 0.2 {}
T {6x reference} 600 -50 0 0 0.2 0.2 {}
T {0.25 uA reference diode} 260 -150 0 0 0.2 0.2 {}
N 120 390 120 370 {lab=hold}
N 120 450 120 470 {lab=hold}
N 280 390 280 370 {lab=hold}
N 280 450 280 470 {lab=hold}
C {lab_pin.sym} 120 370 0 0 {name=l8 sig_type=std_logic lab=hold}
C {lab_pin.sym} 120 470 0 0 {name=l9 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 370 0 0 {name=l10 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 470 0 0 {name=l11 sig_type=std_logic lab=hold}
C {lab_pin.sym} 80 420 0 0 {name=l12 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 240 420 0 0 {name=l13 sig_type=std_logic lab=sample}
C {lab_pin.sym} 120 420 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 420 2 0 {name=l15 sig_type=std_logic lab=vdd}
T {half-size dummies on the opposite
phase take up the switches' charge} 360 400 0 0 0.2 0.2 {}
