v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ib_ctia}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vcm}
C {iopin.sym} -200 160 0 0 {name=p5 lab=x}
C {ipin.sym} -200 200 0 0 {name=p6 lab=x_amp}
C {opin.sym} -200 240 0 0 {name=p7 lab=vc}
C {iopin.sym} -200 280 0 0 {name=p8 lab=test}
C {ipin.sym} -200 320 0 0 {name=p9 lab=test_en}
C {ipin.sym} -200 360 0 0 {name=p10 lab=test_en_b}
C {ipin.sym} -200 400 0 0 {name=p11 lab=rst}
C {ipin.sym} -200 440 0 0 {name=p12 lab=rst_b}
C {ipin.sym} -200 480 0 0 {name=p13 lab=gain0}
C {ipin.sym} -200 520 0 0 {name=p14 lab=gain1}
C {ipin.sym} -200 560 0 0 {name=p15 lab=gain2}
C {ipin.sym} -200 600 0 0 {name=p16 lab=gain0_b}
C {ipin.sym} -200 640 0 0 {name=p17 lab=gain1_b}
C {ipin.sym} -200 680 0 0 {name=p18 lab=gain2_b}
C {ipin.sym} -200 720 0 0 {name=p19 lab=range}
C {ipin.sym} -200 760 0 0 {name=p20 lab=range_b}
T {C0 = 2.00 pF. Cint = C0 (0.895 + 0.03 code). Each cap_cmim is a square whose side solves 1.5 fF/um2 times area plus 0.04 fF/um times perimeter for its share of C0, so the segment ratios hold at every cap corner.} -200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=ib_ctia}
C {lab_pin.sym} 180 200 0 0 {name=l20 sig_type=std_logic lab=ib_ctia}
C {lab_pin.sym} 220 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {0.5 uA reference diode} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=MTAIL l=4u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 200 0 0 {name=l24 sig_type=std_logic lab=ib_ctia}
C {lab_pin.sym} 580 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {2x: 1 uA tail} 600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 200 0 0 {name=MLOAD2 l=4u w=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l27 sig_type=std_logic lab=vc}
C {lab_pin.sym} 900 200 0 0 {name=l28 sig_type=std_logic lab=ib_ctia}
C {lab_pin.sym} 940 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {8x: 4 uA second stage} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 200 0 0 {name=MIN1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1260 200 0 0 {name=l32 sig_type=std_logic lab=x_amp}
C {lab_pin.sym} 1300 170 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 200 0 0 {name=l34 sig_type=std_logic lab=tail}
T {W/L 10 at 0.5 uA: weak inversion, n-well on tail} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 200 0 0 {name=MIN2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 230 0 0 {name=l35 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1620 200 0 0 {name=l36 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1660 170 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1660 200 0 0 {name=l38 sig_type=std_logic lab=tail}
T {matched to MIN1} 1680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MM1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1980 200 0 0 {name=l40 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2020 230 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {mirror diode} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 420 0 0 {name=MM2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l43 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 420 0 0 {name=l44 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 450 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 420 0 0 {name=l46 sig_type=std_logic lab=vss}
T {mirror output} 240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 420 0 0 {name=MOUT l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 390 0 0 {name=l47 sig_type=std_logic lab=vc}
C {lab_pin.sym} 540 420 0 0 {name=l48 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 450 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 420 0 0 {name=l50 sig_type=std_logic lab=vss}
T {8x MM2 density: no systematic offset} 600 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 420 0 0 {name=RZ w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 390 0 0 {name=l51 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 450 0 0 {name=l52 sig_type=std_logic lab=nz}
T {31 kohm, about 4/gm of MOUT: puts the Miller zero in the left half plane near the output pole} 960 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 420 0 0 {name=CC model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 390 0 0 {name=l53 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1280 450 0 0 {name=l54 sig_type=std_logic lab=nz}
T {Miller cap 1.00 pF} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 420 0 0 {name=CINT0 model=cap_cmim w=34.49e-6 l=34.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 390 0 0 {name=l55 sig_type=std_logic lab=x}
C {lab_pin.sym} 1640 450 0 0 {name=l56 sig_type=std_logic lab=vc}
T {0.895 C0 base} 1680 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 420 0 0 {name=CINT1 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 390 0 0 {name=l57 sig_type=std_logic lab=x}
C {lab_pin.sym} 2000 450 0 0 {name=l58 sig_type=std_logic lab=seg0}
T {0.03 C0 segment} 2040 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=MGN0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l59 sig_type=std_logic lab=seg0}
C {lab_pin.sym} 180 640 0 0 {name=l60 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 220 670 0 0 {name=l61 sig_type=std_logic lab=vc}
C {lab_pin.sym} 220 640 0 0 {name=l62 sig_type=std_logic lab=vss}
T {transmission gate, vc spans the whole swing} 240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 640 0 0 {name=MGP0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 670 0 0 {name=l63 sig_type=std_logic lab=seg0}
C {lab_pin.sym} 540 640 0 0 {name=l64 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} 580 610 0 0 {name=l65 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 640 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 640 0 0 {name=MGX0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 610 0 0 {name=l67 sig_type=std_logic lab=seg0}
C {lab_pin.sym} 900 640 0 0 {name=l68 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} 940 670 0 0 {name=l69 sig_type=std_logic lab=x}
C {lab_pin.sym} 940 640 0 0 {name=l70 sig_type=std_logic lab=vss}
T {parks an unused segment on x, so it holds no charge} 960 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 640 0 0 {name=CINT2 model=cap_cmim w=8.89e-6 l=8.89e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l71 sig_type=std_logic lab=x}
C {lab_pin.sym} 1280 670 0 0 {name=l72 sig_type=std_logic lab=seg1}
T {0.06 C0 segment} 1320 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 640 0 0 {name=MGN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 610 0 0 {name=l73 sig_type=std_logic lab=seg1}
C {lab_pin.sym} 1620 640 0 0 {name=l74 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 1660 670 0 0 {name=l75 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1660 640 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 640 0 0 {name=MGP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l77 sig_type=std_logic lab=seg1}
C {lab_pin.sym} 1980 640 0 0 {name=l78 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} 2020 610 0 0 {name=l79 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2020 640 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 860 0 0 {name=MGX1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l81 sig_type=std_logic lab=seg1}
C {lab_pin.sym} 180 860 0 0 {name=l82 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} 220 890 0 0 {name=l83 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 860 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 860 0 0 {name=CINT3 model=cap_cmim w=12.60e-6 l=12.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 830 0 0 {name=l85 sig_type=std_logic lab=x}
C {lab_pin.sym} 560 890 0 0 {name=l86 sig_type=std_logic lab=seg2}
T {0.12 C0 segment} 600 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 860 0 0 {name=MGN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 830 0 0 {name=l87 sig_type=std_logic lab=seg2}
C {lab_pin.sym} 900 860 0 0 {name=l88 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 940 890 0 0 {name=l89 sig_type=std_logic lab=vc}
C {lab_pin.sym} 940 860 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 860 0 0 {name=MGP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 890 0 0 {name=l91 sig_type=std_logic lab=seg2}
C {lab_pin.sym} 1260 860 0 0 {name=l92 sig_type=std_logic lab=gain2_b}
C {lab_pin.sym} 1300 830 0 0 {name=l93 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1300 860 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 860 0 0 {name=MGX2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 830 0 0 {name=l95 sig_type=std_logic lab=seg2}
C {lab_pin.sym} 1620 860 0 0 {name=l96 sig_type=std_logic lab=gain2_b}
C {lab_pin.sym} 1660 890 0 0 {name=l97 sig_type=std_logic lab=x}
C {lab_pin.sym} 1660 860 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 860 0 0 {name=MRST l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l99 sig_type=std_logic lab=x}
C {lab_pin.sym} 1980 860 0 0 {name=l100 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2020 890 0 0 {name=l101 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2020 860 0 0 {name=l102 sig_type=std_logic lab=vss}
T {reset, gate sees vdd} 2040 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1080 0 0 {name=MDUM l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 0 {name=l103 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 1080 0 0 {name=l104 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 220 1110 0 0 {name=l105 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 1080 0 0 {name=l106 sig_type=std_logic lab=vss}
T {half-size dummy takes back the reset charge} 240 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1080 0 0 {name=MTN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1050 0 0 {name=l107 sig_type=std_logic lab=test}
C {lab_pin.sym} 540 1080 0 0 {name=l108 sig_type=std_logic lab=test_en}
C {lab_pin.sym} 580 1110 0 0 {name=l109 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 1080 0 0 {name=l110 sig_type=std_logic lab=vss}
T {test charge input} 600 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1080 0 0 {name=MTP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1110 0 0 {name=l111 sig_type=std_logic lab=test}
C {lab_pin.sym} 900 1080 0 0 {name=l112 sig_type=std_logic lab=test_en_b}
C {lab_pin.sym} 940 1050 0 0 {name=l113 sig_type=std_logic lab=x}
C {lab_pin.sym} 940 1080 0 0 {name=l114 sig_type=std_logic lab=vdd}
