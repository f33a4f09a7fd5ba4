v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ib_sh}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vc}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {ipin.sym} -200 200 0 0 {name=p6 lab=sample}
C {ipin.sym} -200 240 0 0 {name=p7 lab=sample_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MSN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l8 sig_type=std_logic lab=vc}
C {lab_pin.sym} 180 200 0 0 {name=l9 sig_type=std_logic lab=sample}
C {lab_pin.sym} 220 230 0 0 {name=l10 sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {transmission gate, vc spans 0.47 to 1.63 V} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=MSP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l12 sig_type=std_logic lab=vc}
C {lab_pin.sym} 540 200 0 0 {name=l13 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 580 170 0 0 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} 580 200 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 920 200 0 0 {name=CH model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l16 sig_type=std_logic lab=hold}
C {lab_pin.sym} 920 230 0 0 {name=l17 sig_type=std_logic lab=vss}
T {Ch 2 pF} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 200 0 0 {name=MREF l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l18 sig_type=std_logic lab=ib_sh}
C {lab_pin.sym} 1260 200 0 0 {name=l19 sig_type=std_logic lab=ib_sh}
C {lab_pin.sym} 1300 170 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 200 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {0.25 uA reference diode} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 200 0 0 {name=MSRC l=4u w=2u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 230 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 200 0 0 {name=l23 sig_type=std_logic lab=ib_sh}
C {lab_pin.sym} 1660 170 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 200 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {6x reference} 1680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MSF l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 170 0 0 {name=l28 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 200 0 0 {name=l29 sig_type=std_logic lab=out}
T {W/L 40 keeps the shift near 0.7 V at ss, 0 C; n-well on out removes body effect} 2040 240 0 0 0.2 0.2 {}
