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
T {C0 = 2.00 pF. Cint = C0 (0.895 + 0.03 code). With range high, Crange (three copies of the Cint array on the same code) is added, so the integration capacitance is four times Cint. Each cap_cmim is a square whose side solves 1.5 fF/um2 times area plus 0.04 fF/um times perimeter for its share of C0, so the segment ratios hold at every cap corner.} -200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 sig_type=std_logic lab=ib_ctia}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ib_ctia}
C {lab_pin.sym} 220 170 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {0.5 uA reference diode, one 4 um finger} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 200 0 0 {name=RF w=1u l=105u model=rhigh body=vss spiceprefix=X b=6 m=1}
C {lab_pin.sym} 560 170 0 0 {name=l5 sig_type=std_logic lab=ib_ctia}
C {lab_pin.sym} 560 230 0 0 {name=l6 sig_type=std_logic lab=pbias}
T {1 Mohm, seven 105 um legs (b=6) to fit the core: with CF a 120 kHz pole keeps the reference's noise out of MLOAD2} 600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 200 0 0 {name=CF model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 230 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {1 pF to vdd, so vdd ripple does not reach the gates} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 200 0 0 {name=MTAIL l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1260 200 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1300 170 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {1 uA tail, two fingers of MREF} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 200 0 0 {name=MLOAD2 l=4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 230 0 0 {name=l13 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1620 200 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1660 170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {4 uA second stage, eight fingers of MREF} 1680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MIN1 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1980 200 0 0 {name=l18 sig_type=std_logic lab=x_amp}
C {lab_pin.sym} 2020 170 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 200 0 0 {name=l20 sig_type=std_logic lab=tail}
T {W/L 40 at 0.5 uA: weak inversion; 160 um2 for flicker and offset; n-well on tail} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 420 0 0 {name=MIN2 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 420 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 390 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 420 0 0 {name=l24 sig_type=std_logic lab=tail}
T {matched to MIN1} 240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 420 0 0 {name=MM1 l=16u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 390 0 0 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 420 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 450 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 420 0 0 {name=l28 sig_type=std_logic lab=vss}
T {W/L 1/4, L 16 um: gm a third of MIN1's and little flicker} 600 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 420 0 0 {name=MM2 l=16u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 390 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 900 420 0 0 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 940 450 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 420 0 0 {name=l32 sig_type=std_logic lab=vss}
T {matched to MM1} 960 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 420 0 0 {name=MOUT l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 390 0 0 {name=l33 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1260 420 0 0 {name=l34 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1300 450 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 420 0 0 {name=l36 sig_type=std_logic lab=vss}
T {gm about 57 uS at 4 uA sets the output pole} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 420 0 0 {name=RZ w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 390 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1640 450 0 0 {name=l38 sig_type=std_logic lab=nz}
T {31 kohm, above 1/gm of MOUT: puts the Miller zero in the left half plane} 1680 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 420 0 0 {name=CC model=cap_cmim w=51.59e-6 l=51.59e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 390 0 0 {name=l39 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2000 450 0 0 {name=l40 sig_type=std_logic lab=nz}
T {Miller cap 4.0 pF: a 380 kHz crossing limits the amplifier's noise band} 2040 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 640 0 0 {name=CINT0 model=cap_cmim w=34.49e-6 l=34.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 610 0 0 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 200 670 0 0 {name=l42 sig_type=std_logic lab=vc}
T {0.895 C0 base} 240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 640 0 0 {name=CINT1 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 610 0 0 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 560 670 0 0 {name=l44 sig_type=std_logic lab=seg0}
T {0.03 C0 segment} 600 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 640 0 0 {name=MGN0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 610 0 0 {name=l45 sig_type=std_logic lab=seg0}
C {lab_pin.sym} 900 640 0 0 {name=l46 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 940 670 0 0 {name=l47 sig_type=std_logic lab=vc}
C {lab_pin.sym} 940 640 0 0 {name=l48 sig_type=std_logic lab=vss}
T {transmission gate, vc spans the whole swing} 960 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 640 0 0 {name=MGP0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 670 0 0 {name=l49 sig_type=std_logic lab=seg0}
C {lab_pin.sym} 1260 640 0 0 {name=l50 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} 1300 610 0 0 {name=l51 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1300 640 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {twice MGN for equal on-resistance} 1320 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 640 0 0 {name=MGX0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 610 0 0 {name=l53 sig_type=std_logic lab=seg0}
C {lab_pin.sym} 1620 640 0 0 {name=l54 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} 1660 670 0 0 {name=l55 sig_type=std_logic lab=x}
C {lab_pin.sym} 1660 640 0 0 {name=l56 sig_type=std_logic lab=vss}
T {parks an unused segment on x, so it holds no charge} 1680 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 640 0 0 {name=CINT2 model=cap_cmim w=8.89e-6 l=8.89e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 610 0 0 {name=l57 sig_type=std_logic lab=x}
C {lab_pin.sym} 2000 670 0 0 {name=l58 sig_type=std_logic lab=seg1}
T {0.06 C0 segment} 2040 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 860 0 0 {name=MGN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l59 sig_type=std_logic lab=seg1}
C {lab_pin.sym} 180 860 0 0 {name=l60 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 220 890 0 0 {name=l61 sig_type=std_logic lab=vc}
C {lab_pin.sym} 220 860 0 0 {name=l62 sig_type=std_logic lab=vss}
T {as MGN0} 240 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 860 0 0 {name=MGP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 890 0 0 {name=l63 sig_type=std_logic lab=seg1}
C {lab_pin.sym} 540 860 0 0 {name=l64 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} 580 830 0 0 {name=l65 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 860 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {as MGP0} 600 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 860 0 0 {name=MGX1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 830 0 0 {name=l67 sig_type=std_logic lab=seg1}
C {lab_pin.sym} 900 860 0 0 {name=l68 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} 940 890 0 0 {name=l69 sig_type=std_logic lab=x}
C {lab_pin.sym} 940 860 0 0 {name=l70 sig_type=std_logic lab=vss}
T {as MGX0} 960 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 860 0 0 {name=CINT3 model=cap_cmim w=12.60e-6 l=12.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l71 sig_type=std_logic lab=x}
C {lab_pin.sym} 1280 890 0 0 {name=l72 sig_type=std_logic lab=seg2}
T {0.12 C0 segment} 1320 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 860 0 0 {name=MGN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 830 0 0 {name=l73 sig_type=std_logic lab=seg2}
C {lab_pin.sym} 1620 860 0 0 {name=l74 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 1660 890 0 0 {name=l75 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1660 860 0 0 {name=l76 sig_type=std_logic lab=vss}
T {as MGN0} 1680 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 860 0 0 {name=MGP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 890 0 0 {name=l77 sig_type=std_logic lab=seg2}
C {lab_pin.sym} 1980 860 0 0 {name=l78 sig_type=std_logic lab=gain2_b}
C {lab_pin.sym} 2020 830 0 0 {name=l79 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2020 860 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {as MGP0} 2040 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1080 0 0 {name=MGX2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 0 {name=l81 sig_type=std_logic lab=seg2}
C {lab_pin.sym} 180 1080 0 0 {name=l82 sig_type=std_logic lab=gain2_b}
C {lab_pin.sym} 220 1110 0 0 {name=l83 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 1080 0 0 {name=l84 sig_type=std_logic lab=vss}
T {as MGX0} 240 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1080 0 0 {name=CR1B model=cap_cmim w=34.49e-6 l=34.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 1050 0 0 {name=l85 sig_type=std_logic lab=x}
C {lab_pin.sym} 560 1110 0 0 {name=l86 sig_type=std_logic lab=rb}
T {Crange copy 1: 0.895 C0 base, like CINT0} 600 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 1080 0 0 {name=CR1S0 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1050 0 0 {name=l87 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 1110 0 0 {name=l88 sig_type=std_logic lab=rs0}
T {copy 1: 0.03 C0 segment, like CINT1} 960 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1080 0 0 {name=CR1S1 model=cap_cmim w=8.89e-6 l=8.89e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 0 {name=l89 sig_type=std_logic lab=x}
C {lab_pin.sym} 1280 1110 0 0 {name=l90 sig_type=std_logic lab=rs1}
T {copy 1: 0.06 C0 segment, like CINT2} 1320 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 1080 0 0 {name=CR1S2 model=cap_cmim w=12.60e-6 l=12.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 1050 0 0 {name=l91 sig_type=std_logic lab=x}
C {lab_pin.sym} 1640 1110 0 0 {name=l92 sig_type=std_logic lab=rs2}
T {copy 1: 0.12 C0 segment, like CINT3} 1680 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1080 0 0 {name=CR2B model=cap_cmim w=34.49e-6 l=34.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1050 0 0 {name=l93 sig_type=std_logic lab=x}
C {lab_pin.sym} 2000 1110 0 0 {name=l94 sig_type=std_logic lab=rb}
T {Crange copy 2: 0.895 C0 base, like CINT0} 2040 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=CR2S0 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l95 sig_type=std_logic lab=x}
C {lab_pin.sym} 200 1330 0 0 {name=l96 sig_type=std_logic lab=rs0}
T {copy 2: 0.03 C0 segment, like CINT1} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1300 0 0 {name=CR2S1 model=cap_cmim w=8.89e-6 l=8.89e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 1270 0 0 {name=l97 sig_type=std_logic lab=x}
C {lab_pin.sym} 560 1330 0 0 {name=l98 sig_type=std_logic lab=rs1}
T {copy 2: 0.06 C0 segment, like CINT2} 600 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 1300 0 0 {name=CR2S2 model=cap_cmim w=12.60e-6 l=12.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l99 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 1330 0 0 {name=l100 sig_type=std_logic lab=rs2}
T {copy 2: 0.12 C0 segment, like CINT3} 960 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1300 0 0 {name=CR3B model=cap_cmim w=34.49e-6 l=34.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l101 sig_type=std_logic lab=x}
C {lab_pin.sym} 1280 1330 0 0 {name=l102 sig_type=std_logic lab=rb}
T {Crange copy 3: 0.895 C0 base, like CINT0} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 1300 0 0 {name=CR3S0 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 1270 0 0 {name=l103 sig_type=std_logic lab=x}
C {lab_pin.sym} 1640 1330 0 0 {name=l104 sig_type=std_logic lab=rs0}
T {copy 3: 0.03 C0 segment, like CINT1} 1680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1300 0 0 {name=CR3S1 model=cap_cmim w=8.89e-6 l=8.89e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 0 {name=l105 sig_type=std_logic lab=x}
C {lab_pin.sym} 2000 1330 0 0 {name=l106 sig_type=std_logic lab=rs1}
T {copy 3: 0.06 C0 segment, like CINT2} 2040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1520 0 0 {name=CR3S2 model=cap_cmim w=12.60e-6 l=12.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1490 0 0 {name=l107 sig_type=std_logic lab=x}
C {lab_pin.sym} 200 1550 0 0 {name=l108 sig_type=std_logic lab=rs2}
T {copy 3: 0.12 C0 segment, like CINT3} 240 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1520 0 0 {name=MRN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1490 0 0 {name=l109 sig_type=std_logic lab=rb}
C {lab_pin.sym} 540 1520 0 0 {name=l110 sig_type=std_logic lab=range}
C {lab_pin.sym} 580 1550 0 0 {name=l111 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 1520 0 0 {name=l112 sig_type=std_logic lab=vss}
T {range transmission gate, carries all three copies} 600 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1520 0 0 {name=MRP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1550 0 0 {name=l113 sig_type=std_logic lab=rb}
C {lab_pin.sym} 900 1520 0 0 {name=l114 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 940 1490 0 0 {name=l115 sig_type=std_logic lab=vc}
C {lab_pin.sym} 940 1520 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {twice MRN} 960 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1520 0 0 {name=MRX l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1490 0 0 {name=l117 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1260 1520 0 0 {name=l118 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 1300 1550 0 0 {name=l119 sig_type=std_logic lab=x}
C {lab_pin.sym} 1300 1520 0 0 {name=l120 sig_type=std_logic lab=vss}
T {parks the copies' bases on x in high gain} 1320 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1520 0 0 {name=MRGN0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1490 0 0 {name=l121 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 1620 1520 0 0 {name=l122 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 1660 1550 0 0 {name=l123 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1660 1520 0 0 {name=l124 sig_type=std_logic lab=vss}
T {joins the three copies' segments to rb, in series with the range gate} 1680 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1520 0 0 {name=MRGP0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1550 0 0 {name=l125 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 1980 1520 0 0 {name=l126 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} 2020 1490 0 0 {name=l127 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2020 1520 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {rb follows vc in low gain, so a transmission gate} 2040 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1740 0 0 {name=MRGX0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1710 0 0 {name=l129 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 180 1740 0 0 {name=l130 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} 220 1770 0 0 {name=l131 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 1740 0 0 {name=l132 sig_type=std_logic lab=vss}
T {parks unused copy segments on x, as MGX0} 240 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1740 0 0 {name=MRGN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1710 0 0 {name=l133 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 540 1740 0 0 {name=l134 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 580 1770 0 0 {name=l135 sig_type=std_logic lab=rb}
C {lab_pin.sym} 580 1740 0 0 {name=l136 sig_type=std_logic lab=vss}
T {as MRGN0} 600 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1740 0 0 {name=MRGP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1770 0 0 {name=l137 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 900 1740 0 0 {name=l138 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} 940 1710 0 0 {name=l139 sig_type=std_logic lab=rb}
C {lab_pin.sym} 940 1740 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {as MRGP0} 960 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1740 0 0 {name=MRGX1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1710 0 0 {name=l141 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 1260 1740 0 0 {name=l142 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} 1300 1770 0 0 {name=l143 sig_type=std_logic lab=x}
C {lab_pin.sym} 1300 1740 0 0 {name=l144 sig_type=std_logic lab=vss}
T {as MRGX0} 1320 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1740 0 0 {name=MRGN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1710 0 0 {name=l145 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 1620 1740 0 0 {name=l146 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 1660 1770 0 0 {name=l147 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1660 1740 0 0 {name=l148 sig_type=std_logic lab=vss}
T {as MRGN0} 1680 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1740 0 0 {name=MRGP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l149 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 1980 1740 0 0 {name=l150 sig_type=std_logic lab=gain2_b}
C {lab_pin.sym} 2020 1710 0 0 {name=l151 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2020 1740 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {as MRGP0} 2040 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1960 0 0 {name=MRGX2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1930 0 0 {name=l153 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 180 1960 0 0 {name=l154 sig_type=std_logic lab=gain2_b}
C {lab_pin.sym} 220 1990 0 0 {name=l155 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 1960 0 0 {name=l156 sig_type=std_logic lab=vss}
T {as MRGX0} 240 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1960 0 0 {name=MRST l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1930 0 0 {name=l157 sig_type=std_logic lab=x}
C {lab_pin.sym} 540 1960 0 0 {name=l158 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 1990 0 0 {name=l159 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 1960 0 0 {name=l160 sig_type=std_logic lab=vss}
T {reset, gate sees vdd} 600 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1960 0 0 {name=MDUM l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1930 0 0 {name=l161 sig_type=std_logic lab=x}
C {lab_pin.sym} 900 1960 0 0 {name=l162 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 940 1990 0 0 {name=l163 sig_type=std_logic lab=x}
C {lab_pin.sym} 940 1960 0 0 {name=l164 sig_type=std_logic lab=vss}
T {half-size dummy takes back the reset charge} 960 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1960 0 0 {name=MTN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1930 0 0 {name=l165 sig_type=std_logic lab=test}
C {lab_pin.sym} 1260 1960 0 0 {name=l166 sig_type=std_logic lab=test_en}
C {lab_pin.sym} 1300 1990 0 0 {name=l167 sig_type=std_logic lab=x}
C {lab_pin.sym} 1300 1960 0 0 {name=l168 sig_type=std_logic lab=vss}
T {test charge input} 1320 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 1960 0 0 {name=MTP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1990 0 0 {name=l169 sig_type=std_logic lab=test}
C {lab_pin.sym} 1620 1960 0 0 {name=l170 sig_type=std_logic lab=test_en_b}
C {lab_pin.sym} 1660 1930 0 0 {name=l171 sig_type=std_logic lab=x}
C {lab_pin.sym} 1660 1960 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {twice MTN} 1680 2000 0 0 0.2 0.2 {}
