v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 520 0 1 {name=p1 lab=vss}
C {iopin.sym} 40 170 0 1 {name=p2 lab=ib_ctia}
C {ipin.sym} 40 470 0 0 {name=p4 lab=vcm}
C {iopin.sym} -60 700 0 1 {name=p6 lab=x}
C {ipin.sym} 40 330 0 0 {name=p3 lab=x_amp}
C {opin.sym} 1480 300 0 0 {name=p5 lab=vc}
C {iopin.sym} 580 980 0 0 {name=p7 lab=test}
C {ipin.sym} -400 760 0 0 {name=p8 lab=test_en}
C {ipin.sym} -400 800 0 0 {name=p9 lab=test_en_b}
C {ipin.sym} -400 840 0 0 {name=p10 lab=rst}
C {ipin.sym} -400 880 0 0 {name=p11 lab=rst_b}
C {ipin.sym} -400 920 0 0 {name=p12 lab=gain0}
C {ipin.sym} -400 960 0 0 {name=p13 lab=gain1}
C {ipin.sym} -400 1000 0 0 {name=p14 lab=gain2}
C {ipin.sym} -400 1040 0 0 {name=p15 lab=gain0_b}
C {ipin.sym} -400 1080 0 0 {name=p16 lab=gain1_b}
C {ipin.sym} -400 1120 0 0 {name=p17 lab=gain2_b}
C {ipin.sym} -400 1160 0 0 {name=p18 lab=range}
C {ipin.sym} -400 1200 0 0 {name=p19 lab=range_b}
N 0 0 120 0 {lab=vdd}
N 120 0 700 0 {lab=vdd}
N 700 0 1320 0 {lab=vdd}
N 1320 0 2060 0 {lab=vdd}
N 0 520 600 520 {lab=vss}
N 600 520 860 520 {lab=vss}
N 860 520 1320 520 {lab=vss}
N 1320 520 2060 520 {lab=vss}
N 120 120 120 90 {lab=vdd}
N 120 90 120 0 {lab=vdd}
N 120 150 120 170 {lab=ib_ctia}
N 120 170 200 170 {lab=ib_ctia}
N 200 170 200 120 {lab=ib_ctia}
N 200 120 160 120 {lab=ib_ctia}
N 40 170 120 170 {lab=ib_ctia}
N 200 120 200 80 {lab=ib_ctia}
N 200 80 300 80 {lab=ib_ctia}
N 300 80 300 110 {lab=ib_ctia}
N 300 170 300 200 {lab=pbias}
N 300 200 420 200 {lab=pbias}
N 420 200 460 200 {lab=pbias}
N 460 200 500 200 {lab=pbias}
N 500 200 500 100 {lab=pbias}
N 500 100 660 100 {lab=pbias}
N 420 200 420 260 {lab=pbias}
N 420 320 420 350 {lab=vdd}
N 700 100 700 70 {lab=vdd}
N 700 70 700 0 {lab=vdd}
N 600 260 600 230 {lab=tail}
N 860 260 860 230 {lab=tail}
N 600 230 600 200 {lab=tail}
N 600 200 700 200 {lab=tail}
N 700 200 860 200 {lab=tail}
N 860 200 860 230 {lab=tail}
N 700 130 700 170 {lab=tail}
N 700 170 700 200 {lab=tail}
N 40 330 520 330 {lab=x_amp}
N 520 330 520 260 {lab=x_amp}
N 520 260 560 260 {lab=x_amp}
N 40 470 100 470 {lab=vcm}
N 600 410 600 440 {lab=vss}
N 860 410 860 440 {lab=vss}
N 600 290 600 310 {lab=d1}
N 600 310 600 340 {lab=d1}
N 600 340 600 380 {lab=d1}
N 640 410 730 410 {lab=d1}
N 730 410 820 410 {lab=d1}
N 600 340 730 340 {lab=d1}
N 730 340 730 410 {lab=d1}
N 860 290 860 310 {lab=n1}
N 860 310 860 340 {lab=n1}
N 860 340 860 380 {lab=n1}
N 600 440 600 520 {lab=vss}
N 860 440 860 520 {lab=vss}
N 1320 410 1320 440 {lab=vss}
N 860 340 960 340 {lab=n1}
N 960 340 960 410 {lab=n1}
N 960 410 1280 410 {lab=n1}
N 1320 440 1320 520 {lab=vss}
N 960 340 960 240 {lab=n1}
N 960 240 1020 240 {lab=n1}
N 1020 240 1020 270 {lab=n1}
N 1020 330 1020 380 {lab=nz}
N 1020 380 1120 380 {lab=nz}
N 1120 380 1220 380 {lab=nz}
N 1220 380 1220 330 {lab=nz}
N 1320 100 1320 70 {lab=vdd}
N 1320 70 1320 0 {lab=vdd}
N 1320 130 1320 240 {lab=vc}
N 1320 240 1320 300 {lab=vc}
N 1320 300 1320 380 {lab=vc}
N 1220 270 1220 240 {lab=vc}
N 1220 240 1320 240 {lab=vc}
N 1320 300 1480 300 {lab=vc}
N 0 700 80 700 {lab=x}
N 80 700 280 700 {lab=x}
N 280 700 330 700 {lab=x}
N 330 700 400 700 {lab=x}
N 400 700 500 700 {lab=x}
N 500 700 660 700 {lab=x}
N 660 700 780 700 {lab=x}
N 780 700 1020 700 {lab=x}
N 1020 700 1110 700 {lab=x}
N 1110 700 1350 700 {lab=x}
N 1350 700 1440 700 {lab=x}
N 1440 700 1680 700 {lab=x}
N 1680 700 2260 700 {lab=x}
N 0 1140 80 1140 {lab=vc}
N 80 1140 400 1140 {lab=vc}
N 400 1140 860 1140 {lab=vc}
N 860 1140 1060 1140 {lab=vc}
N 1060 1140 1190 1140 {lab=vc}
N 1190 1140 1390 1140 {lab=vc}
N 1390 1140 1520 1140 {lab=vc}
N 1520 1140 1720 1140 {lab=vc}
N 1720 1140 2260 1140 {lab=vc}
N -60 700 0 700 {lab=x}
N 80 700 80 770 {lab=x}
N 80 830 80 1140 {lab=vc}
N 400 700 400 980 {lab=x}
N 400 1040 400 1140 {lab=vc}
N 280 770 280 700 {lab=x}
N 280 830 280 850 {lab=x}
N 280 850 330 850 {lab=x}
N 330 850 330 700 {lab=x}
N 500 770 500 700 {lab=x}
N 660 770 660 700 {lab=x}
N 500 830 500 880 {lab=test}
N 500 880 580 880 {lab=test}
N 580 880 660 880 {lab=test}
N 660 880 660 830 {lab=test}
N 580 880 580 980 {lab=test}
N 780 700 780 770 {lab=x}
N 780 830 780 900 {lab=seg0}
N 1020 770 1020 700 {lab=x}
N 1020 830 1020 900 {lab=seg0}
N 860 980 860 900 {lab=seg0}
N 1060 980 1060 900 {lab=seg0}
N 860 1040 860 1140 {lab=vc}
N 1060 1040 1060 1140 {lab=vc}
N 780 900 820 900 {lab=seg0}
N 820 900 860 900 {lab=seg0}
N 860 900 1020 900 {lab=seg0}
N 1020 900 1060 900 {lab=seg0}
N 1110 700 1110 770 {lab=x}
N 1110 830 1110 900 {lab=seg1}
N 1350 770 1350 700 {lab=x}
N 1350 830 1350 900 {lab=seg1}
N 1190 980 1190 900 {lab=seg1}
N 1390 980 1390 900 {lab=seg1}
N 1190 1040 1190 1140 {lab=vc}
N 1390 1040 1390 1140 {lab=vc}
N 1110 900 1150 900 {lab=seg1}
N 1150 900 1190 900 {lab=seg1}
N 1190 900 1350 900 {lab=seg1}
N 1350 900 1390 900 {lab=seg1}
N 1440 700 1440 770 {lab=x}
N 1440 830 1440 900 {lab=seg2}
N 1680 770 1680 700 {lab=x}
N 1680 830 1680 900 {lab=seg2}
N 1520 980 1520 900 {lab=seg2}
N 1720 980 1720 900 {lab=seg2}
N 1520 1040 1520 1140 {lab=vc}
N 1720 1040 1720 1140 {lab=vc}
N 1440 900 1480 900 {lab=seg2}
N 1480 900 1520 900 {lab=seg2}
N 1520 900 1680 900 {lab=seg2}
N 1680 900 1720 900 {lab=seg2}
N 0 1380 40 1380 {lab=x}
N 40 1380 190 1380 {lab=x}
N 190 1380 340 1380 {lab=x}
N 340 1380 580 1380 {lab=x}
N 580 1380 740 1380 {lab=x}
N 740 1380 890 1380 {lab=x}
N 890 1380 1040 1380 {lab=x}
N 1040 1380 1280 1380 {lab=x}
N 1280 1380 1440 1380 {lab=x}
N 1440 1380 1590 1380 {lab=x}
N 1590 1380 1740 1380 {lab=x}
N 1740 1380 1980 1380 {lab=x}
N 1980 1380 2260 1380 {lab=x}
N 0 1820 120 1820 {lab=rb}
N 120 1820 320 1820 {lab=rb}
N 320 1820 820 1820 {lab=rb}
N 820 1820 1020 1820 {lab=rb}
N 1020 1820 1520 1820 {lab=rb}
N 1520 1820 1720 1820 {lab=rb}
N 1720 1820 2260 1820 {lab=rb}
N 40 1380 40 1450 {lab=x}
N 40 1510 40 1580 {lab=rs0}
N 190 1380 190 1420 {lab=x}
N 190 1480 190 1580 {lab=rs0}
N 340 1380 340 1450 {lab=x}
N 340 1510 340 1580 {lab=rs0}
N 580 1450 580 1380 {lab=x}
N 580 1510 580 1580 {lab=rs0}
N 120 1660 120 1580 {lab=rs0}
N 320 1660 320 1580 {lab=rs0}
N 120 1720 120 1820 {lab=rb}
N 320 1720 320 1820 {lab=rb}
N 40 1580 80 1580 {lab=rs0}
N 80 1580 120 1580 {lab=rs0}
N 120 1580 190 1580 {lab=rs0}
N 190 1580 320 1580 {lab=rs0}
N 320 1580 340 1580 {lab=rs0}
N 340 1580 580 1580 {lab=rs0}
N 740 1380 740 1450 {lab=x}
N 740 1510 740 1580 {lab=rs1}
N 890 1380 890 1420 {lab=x}
N 890 1480 890 1580 {lab=rs1}
N 1040 1380 1040 1450 {lab=x}
N 1040 1510 1040 1580 {lab=rs1}
N 1280 1450 1280 1380 {lab=x}
N 1280 1510 1280 1580 {lab=rs1}
N 820 1660 820 1580 {lab=rs1}
N 1020 1660 1020 1580 {lab=rs1}
N 820 1720 820 1820 {lab=rb}
N 1020 1720 1020 1820 {lab=rb}
N 740 1580 780 1580 {lab=rs1}
N 780 1580 820 1580 {lab=rs1}
N 820 1580 890 1580 {lab=rs1}
N 890 1580 1020 1580 {lab=rs1}
N 1020 1580 1040 1580 {lab=rs1}
N 1040 1580 1280 1580 {lab=rs1}
N 1440 1380 1440 1450 {lab=x}
N 1440 1510 1440 1580 {lab=rs2}
N 1590 1380 1590 1420 {lab=x}
N 1590 1480 1590 1580 {lab=rs2}
N 1740 1380 1740 1450 {lab=x}
N 1740 1510 1740 1580 {lab=rs2}
N 1980 1450 1980 1380 {lab=x}
N 1980 1510 1980 1580 {lab=rs2}
N 1520 1660 1520 1580 {lab=rs2}
N 1720 1660 1720 1580 {lab=rs2}
N 1520 1720 1520 1820 {lab=rb}
N 1720 1720 1720 1820 {lab=rb}
N 1440 1580 1480 1580 {lab=rs2}
N 1480 1580 1520 1580 {lab=rs2}
N 1520 1580 1590 1580 {lab=rs2}
N 1590 1580 1720 1580 {lab=rs2}
N 1720 1580 1740 1580 {lab=rs2}
N 1740 1580 1980 1580 {lab=rs2}
N 0 2060 40 2060 {lab=x}
N 40 2060 190 2060 {lab=x}
N 190 2060 340 2060 {lab=x}
N 340 2060 600 2060 {lab=x}
N 600 2060 2260 2060 {lab=x}
N 0 2500 320 2500 {lab=vc}
N 320 2500 520 2500 {lab=vc}
N 520 2500 2260 2500 {lab=vc}
N 40 2060 40 2130 {lab=x}
N 40 2190 40 2260 {lab=rb}
N 190 2060 190 2100 {lab=x}
N 190 2160 190 2260 {lab=rb}
N 340 2060 340 2130 {lab=x}
N 340 2190 340 2260 {lab=rb}
N 40 2260 80 2260 {lab=rb}
N 80 2260 190 2260 {lab=rb}
N 190 2260 320 2260 {lab=rb}
N 320 2260 340 2260 {lab=rb}
N 340 2260 520 2260 {lab=rb}
N 520 2260 600 2260 {lab=rb}
N 600 2260 720 2260 {lab=rb}
N 600 2130 600 2060 {lab=x}
N 600 2190 600 2260 {lab=rb}
N 320 2340 320 2260 {lab=rb}
N 520 2340 520 2260 {lab=rb}
N 320 2400 320 2500 {lab=vc}
N 520 2400 520 2500 {lab=vc}
N -400 760 -340 760 {lab=test_en}
N -400 800 -340 800 {lab=test_en_b}
N -400 840 -340 840 {lab=rst}
N -400 880 -340 880 {lab=rst_b}
N -400 920 -340 920 {lab=gain0}
N -400 960 -340 960 {lab=gain1}
N -400 1000 -340 1000 {lab=gain2}
N -400 1040 -340 1040 {lab=gain0_b}
N -400 1080 -340 1080 {lab=gain1_b}
N -400 1120 -340 1120 {lab=gain2_b}
N -400 1160 -340 1160 {lab=range}
N -400 1200 -340 1200 {lab=range_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 120 0 1 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 300 140 0 0 {name=RF w=1u l=105u model=rhigh body=vss spiceprefix=X b=6 m=1}
C {lab_pin.sym} 460 200 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 280 1 0 {name=CF l=16u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 390 300 420 300 {lab=}
N 450 300 420 300 {lab=}
N 420 300 420 320 {lab=}
C {lab_pin.sym} 420 350 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 100 0 0 {name=MTAIL l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 260 0 0 {name=MIN1 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 260 0 1 {name=MIN2 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 470 2 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 900 260 2 0 {name=l11 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 410 0 1 {name=MM1 l=16u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 410 0 0 {name=MM2 l=16u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 310 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 860 310 0 0 {name=l15 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 410 0 0 {name=MOUT l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1020 300 0 0 {name=RZ w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1220 300 0 0 {name=CC model=cap_cmim w=51.59e-6 l=51.59e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 380 0 0 {name=l19 sig_type=std_logic lab=nz}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=MLOAD2 l=4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 700 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1140 0 0 {name=l23 sig_type=std_logic lab=vc}
C {sg13g2_pr/cap_cmim.sym} 80 800 0 0 {name=CINT0 model=cap_cmim w=34.49e-6 l=34.49e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1010 0 0 {name=MRST l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1010 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1010 0 0 {name=l27 sig_type=std_logic lab=rst}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MDUM l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 800 0 0 {name=l30 sig_type=std_logic lab=rst_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 2 1 {name=MTN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 800 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 800 0 0 {name=MTP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 800 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 800 0 0 {name=l35 sig_type=std_logic lab=test_en}
C {lab_pin.sym} 620 800 0 0 {name=l36 sig_type=std_logic lab=test_en_b}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=CINT1 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 2 1 {name=MGX0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 800 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l40 sig_type=std_logic lab=gain0_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1010 0 0 {name=MGN0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 2 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1010 2 1 {name=MGP0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1010 0 0 {name=l45 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 1020 1010 0 0 {name=l46 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} 820 900 0 0 {name=l47 sig_type=std_logic lab=seg0}
C {sg13g2_pr/cap_cmim.sym} 1110 800 0 0 {name=CINT2 model=cap_cmim w=8.89e-6 l=8.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1330 800 2 1 {name=MGX1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1350 800 2 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1310 800 0 0 {name=l51 sig_type=std_logic lab=gain1_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 1010 0 0 {name=MGN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1190 1010 2 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1370 1010 2 1 {name=MGP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1390 1010 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1150 1010 0 0 {name=l56 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 1350 1010 0 0 {name=l57 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} 1150 900 0 0 {name=l58 sig_type=std_logic lab=seg1}
C {sg13g2_pr/cap_cmim.sym} 1440 800 0 0 {name=CINT3 model=cap_cmim w=12.60e-6 l=12.60e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 800 2 1 {name=MGX2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 800 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 800 0 0 {name=l62 sig_type=std_logic lab=gain2_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1010 0 0 {name=MGN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1010 2 1 {name=MGP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1010 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1010 0 0 {name=l67 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 1680 1010 0 0 {name=l68 sig_type=std_logic lab=gain2_b}
C {lab_pin.sym} 1480 900 0 0 {name=l69 sig_type=std_logic lab=seg2}
C {lab_pin.sym} 0 1380 0 0 {name=l70 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1820 0 0 {name=l71 sig_type=std_logic lab=rb}
C {sg13g2_pr/cap_cmim.sym} 40 1480 0 0 {name=CR1S0 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 190 1450 0 0 {name=CR2S0 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 1480 0 0 {name=CR3S0 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1480 2 1 {name=MRGX0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1480 2 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1480 0 0 {name=l77 sig_type=std_logic lab=gain0_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1690 0 0 {name=MRGN0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1690 2 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1690 2 1 {name=MRGP0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1690 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1690 0 0 {name=l82 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 280 1690 0 0 {name=l83 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} 80 1580 0 0 {name=l84 sig_type=std_logic lab=rs0}
C {sg13g2_pr/cap_cmim.sym} 740 1480 0 0 {name=CR1S1 model=cap_cmim w=8.89e-6 l=8.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 890 1450 0 0 {name=CR2S1 model=cap_cmim w=8.89e-6 l=8.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1040 1480 0 0 {name=CR3S1 model=cap_cmim w=8.89e-6 l=8.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1480 2 1 {name=MRGX1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1480 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1480 0 0 {name=l90 sig_type=std_logic lab=gain1_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1690 0 0 {name=MRGN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1690 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1690 2 1 {name=MRGP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1690 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1690 0 0 {name=l95 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 980 1690 0 0 {name=l96 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} 780 1580 0 0 {name=l97 sig_type=std_logic lab=rs1}
C {sg13g2_pr/cap_cmim.sym} 1440 1480 0 0 {name=CR1S2 model=cap_cmim w=12.60e-6 l=12.60e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1590 1450 0 0 {name=CR2S2 model=cap_cmim w=12.60e-6 l=12.60e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1740 1480 0 0 {name=CR3S2 model=cap_cmim w=12.60e-6 l=12.60e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1480 2 1 {name=MRGX2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1480 2 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1480 0 0 {name=l103 sig_type=std_logic lab=gain2_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1690 0 0 {name=MRGN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1690 2 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1690 2 1 {name=MRGP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1690 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1690 0 0 {name=l108 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 1680 1690 0 0 {name=l109 sig_type=std_logic lab=gain2_b}
C {lab_pin.sym} 1480 1580 0 0 {name=l110 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 0 2060 0 0 {name=l111 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 2500 0 0 {name=l112 sig_type=std_logic lab=vc}
C {sg13g2_pr/cap_cmim.sym} 40 2160 0 0 {name=CR1B model=cap_cmim w=34.49e-6 l=34.49e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 190 2130 0 0 {name=CR2B model=cap_cmim w=34.49e-6 l=34.49e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 2160 0 0 {name=CR3B model=cap_cmim w=34.49e-6 l=34.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 2260 0 0 {name=l116 sig_type=std_logic lab=rb}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 2160 2 1 {name=MRX l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2160 2 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2160 0 0 {name=l119 sig_type=std_logic lab=range_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2370 0 0 {name=MRN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 2 0 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2370 2 1 {name=MRP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2370 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2370 0 0 {name=l124 sig_type=std_logic lab=range}
C {lab_pin.sym} 480 2370 0 0 {name=l125 sig_type=std_logic lab=range_b}
C {lab_pin.sym} -340 760 2 0 {name=l126 sig_type=std_logic lab=test_en}
C {lab_pin.sym} -340 800 2 0 {name=l127 sig_type=std_logic lab=test_en_b}
C {lab_pin.sym} -340 840 2 0 {name=l128 sig_type=std_logic lab=rst}
C {lab_pin.sym} -340 880 2 0 {name=l129 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} -340 920 2 0 {name=l130 sig_type=std_logic lab=gain0}
C {lab_pin.sym} -340 960 2 0 {name=l131 sig_type=std_logic lab=gain1}
C {lab_pin.sym} -340 1000 2 0 {name=l132 sig_type=std_logic lab=gain2}
C {lab_pin.sym} -340 1040 2 0 {name=l133 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} -340 1080 2 0 {name=l134 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} -340 1120 2 0 {name=l135 sig_type=std_logic lab=gain2_b}
C {lab_pin.sym} -340 1160 2 0 {name=l136 sig_type=std_logic lab=range}
C {lab_pin.sym} -340 1200 2 0 {name=l137 sig_type=std_logic lab=range_b}
T {TWO-STAGE AMPLIFIER} 60 -40 0 0 0.3 0.3 {layer=4}
T {C0 = 2.00 pF. Cint = C0 (0.895 + 0.03
code). With range high, Crange (three
copies of the Cint array on the same
code) is added, so the integration
capacitance is four times Cint. Each
cap_cmim is a square whose side solves
1.5 fF/um2 times area plus 0.04 fF/um
times perimeter for its share of C0, so
the segment ratios hold at every cap
corner.} -420 1250 0 0 0.2 0.2 {}
T {0.5 uA reference
diode, one 4 um finger} 10 200 0 0 0.2 0.2 {}
T {1 Mohm, seven 105 um legs
(b=6) to fit the core:
with CF a 120 kHz pole
keeps the reference's
noise out of MLOAD2} 320 230 0 0 0.2 0.2 {}
T {1 pF MOS cap to vdd,
in inversion, so vdd
ripple does not reach
the gates} 300 380 0 0 0.2 0.2 {}
T {1 uA tail, two
fingers of MREF} 740 120 0 0 0.2 0.2 {}
T {W/L 40 at 0.5 uA: weak
inversion; 160 um2 for
flicker and offset; n-well
on tail} 380 420 0 0 0.2 0.2 {}
T {matched to MIN1} 900 200 0 0 0.2 0.2 {}
T {W/L 1/4, L 16 um: gm a
third of MIN1's and
little flicker} 610 450 0 0 0.2 0.2 {}
T {matched to MM1} 870 450 0 0 0.2 0.2 {}
T {gm about 57 uS at 4 uA
sets the output pole} 1340 450 0 0 0.2 0.2 {}
T {31 kohm, above 1/gm of MOUT:
puts the Miller zero in the
left half plane} 1000 130 0 0 0.2 0.2 {}
T {Miller cap 4.0 pF: a 380 kHz
crossing limits the
amplifier's noise band} 1090 450 0 0 0.2 0.2 {}
T {4 uA second stage,
eight fingers of MREF} 1360 120 0 0 0.2 0.2 {}
T {INTEGRATING CAPACITOR, GAIN SEGMENTS, RESET AND TEST} 0 620 0 0 0.3 0.3 {layer=4}
T {0.895 C0 base} 95 850 0 0 0.2 0.2 {}
T {reset, gate
sees vdd} 330 1060 0 0 0.2 0.2 {}
T {half-size dummy
takes back the
reset charge} 300 850 0 0 0.2 0.2 {}
T {test charge
input} 430 930 0 0 0.2 0.2 {}
T {twice MTN} 620 930 0 0 0.2 0.2 {}
T {0.03 C0
segment} 795 845 0 0 0.2 0.2 {}
T {parks an unused
segment on x, so
it holds no charge} 1030 845 0 0 0.2 0.2 {}
T {transmission
gate, vc spans
the whole swing} 870 1055 0 0 0.2 0.2 {}
T {twice MGN for
equal on-
resistance} 1070 1055 0 0 0.2 0.2 {}
T {0.06 C0
segment} 1125 845 0 0 0.2 0.2 {}
T {as MGX0} 1360 845 0 0 0.2 0.2 {}
T {as MGN0} 1200 1055 0 0 0.2 0.2 {}
T {as MGP0} 1400 1055 0 0 0.2 0.2 {}
T {0.12 C0
segment} 1455 845 0 0 0.2 0.2 {}
T {as MGX0} 1690 845 0 0 0.2 0.2 {}
T {as MGN0} 1530 1055 0 0 0.2 0.2 {}
T {as MGP0} 1730 1055 0 0 0.2 0.2 {}
T {RANGE CAPACITORS: THREE COPIES OF THE ARRAY ON THE SAME CODE} 0 1300 0 0 0.3 0.3 {layer=4}
T {copy 1: 0.03
C0 segment,
like CINT1} 55 1525 0 0 0.2 0.2 {}
T {copy 2: 0.03
C0 segment,
like CINT1} 205 1525 0 0 0.2 0.2 {}
T {copy 3: 0.03
C0 segment,
like CINT1} 355 1525 0 0 0.2 0.2 {}
T {parks unused copy
segments on x, as
MGX0} 590 1525 0 0 0.2 0.2 {}
T {joins the three
copies' segments
to rb, in series
with the range
gate} 130 1735 0 0 0.2 0.2 {}
T {rb follows vc in
low gain, so a
transmission
gate} 330 1735 0 0 0.2 0.2 {}
T {copy 1: 0.06
C0 segment,
like CINT2} 755 1525 0 0 0.2 0.2 {}
T {copy 2: 0.06
C0 segment,
like CINT2} 905 1525 0 0 0.2 0.2 {}
T {copy 3: 0.06
C0 segment,
like CINT2} 1055 1525 0 0 0.2 0.2 {}
T {as MRGX0} 1290 1525 0 0 0.2 0.2 {}
T {as MRGN0} 830 1735 0 0 0.2 0.2 {}
T {as MRGP0} 1030 1735 0 0 0.2 0.2 {}
T {copy 1: 0.12
C0 segment,
like CINT3} 1455 1525 0 0 0.2 0.2 {}
T {copy 2: 0.12
C0 segment,
like CINT3} 1605 1525 0 0 0.2 0.2 {}
T {copy 3: 0.12
C0 segment,
like CINT3} 1755 1525 0 0 0.2 0.2 {}
T {as MRGX0} 1990 1525 0 0 0.2 0.2 {}
T {as MRGN0} 1530 1735 0 0 0.2 0.2 {}
T {as MRGP0} 1730 1735 0 0 0.2 0.2 {}
T {RANGE BASE AND RANGE GATE} 0 1980 0 0 0.3 0.3 {layer=4}
T {Crange copy 1:
0.895 C0 base,
like CINT0} 55 2205 0 0 0.2 0.2 {}
T {Crange copy 2:
0.895 C0 base,
like CINT0} 205 2205 0 0 0.2 0.2 {}
T {Crange copy 3:
0.895 C0 base,
like CINT0} 355 2205 0 0 0.2 0.2 {}
T {parks the copies'
bases on x in high
gain} 610 2205 0 0 0.2 0.2 {}
T {range
transmission
gate, carries
all three copies} 330 2415 0 0 0.2 0.2 {}
T {twice MRN} 530 2415 0 0 0.2 0.2 {}
