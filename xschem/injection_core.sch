v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 1320 0 1 {name=p1 lab=vss}
C {iopin.sym} 2520 720 0 0 {name=p2 lab=x}
C {iopin.sym} 0 1120 0 1 {name=p3 lab=col}
C {iopin.sym} 0 300 0 1 {name=p4 lab=blind}
C {iopin.sym} 2520 760 0 0 {name=p5 lab=dump}
C {iopin.sym} -420 420 0 1 {name=p6 lab=vgar}
C {iopin.sym} 0 1020 0 1 {name=p7 lab=vga}
C {iopin.sym} 0 1240 0 1 {name=p8 lab=na}
C {iopin.sym} 0 260 0 1 {name=p9 lab=vgbr}
C {iopin.sym} 0 380 0 1 {name=p10 lab=vgb}
C {iopin.sym} 0 80 0 1 {name=p11 lab=nb}
C {ipin.sym} -420 460 0 0 {name=p12 lab=row_en}
C {ipin.sym} -420 500 0 0 {name=p13 lab=row_en_b}
C {ipin.sym} -420 540 0 0 {name=p14 lab=trim0}
C {ipin.sym} -420 580 0 0 {name=p15 lab=trim1}
C {ipin.sym} -420 620 0 0 {name=p16 lab=trim2}
C {ipin.sym} -420 660 0 0 {name=p17 lab=trim3}
C {ipin.sym} -420 700 0 0 {name=p18 lab=trim4}
C {ipin.sym} -420 740 0 0 {name=p19 lab=trim0_b}
C {ipin.sym} -420 780 0 0 {name=p20 lab=trim1_b}
C {ipin.sym} -420 820 0 0 {name=p21 lab=trim2_b}
C {ipin.sym} -420 860 0 0 {name=p22 lab=trim3_b}
C {ipin.sym} -420 900 0 0 {name=p23 lab=trim4_b}
N -420 420 -340 420 {}
N -420 460 -340 460 {}
N -420 500 -340 500 {}
N -420 540 -340 540 {}
N -420 580 -340 580 {}
N -420 620 -340 620 {}
N -420 660 -340 660 {}
N -420 700 -340 700 {}
N -420 740 -340 740 {}
N -420 780 -340 780 {}
N -420 820 -340 820 {}
N -420 860 -340 860 {}
N -420 900 -340 900 {}
N 0 0 2520 0 {}
N 0 1320 2520 1320 {}
N 0 80 320 80 {}
N 320 80 580 80 {}
N 320 80 320 130 {}
N 260 160 280 160 {}
N 260 160 260 220 {}
N 260 220 320 220 {}
N 320 190 320 220 {}
N 320 220 320 260 {}
N 0 260 320 260 {}
N 580 80 580 130 {}
N 580 190 580 300 {}
N 0 300 580 300 {}
N 580 300 640 300 {}
N 640 300 1100 300 {}
N 1100 300 1420 300 {}
N 1420 300 1740 300 {}
N 1740 300 2060 300 {}
N 2060 300 2380 300 {}
N 640 300 640 350 {}
N 0 380 600 380 {}
N 640 410 640 440 {}
N 640 440 640 460 {}
N 640 460 640 490 {}
N 640 460 840 460 {}
N 840 460 840 490 {}
N 640 550 640 600 {}
N 640 600 640 720 {}
N 840 550 840 600 {}
N 640 600 840 600 {}
N 1100 300 1100 350 {}
N 1100 410 1100 435 {}
N 1100 435 1100 460 {}
N 1100 520 1100 545 {}
N 1100 545 1100 560 {}
N 1020 560 1020 590 {}
N 1020 560 1100 560 {}
N 1100 560 1180 560 {}
N 1180 560 1180 590 {}
N 1020 650 1020 720 {}
N 1180 650 1180 760 {}
N 1420 300 1420 350 {}
N 1420 410 1420 435 {}
N 1420 435 1420 460 {}
N 1420 520 1420 545 {}
N 1420 545 1420 560 {}
N 1340 560 1340 590 {}
N 1340 560 1420 560 {}
N 1420 560 1500 560 {}
N 1500 560 1500 590 {}
N 1340 650 1340 720 {}
N 1500 650 1500 760 {}
N 1740 300 1740 350 {}
N 1740 410 1740 435 {}
N 1740 435 1740 460 {}
N 1740 520 1740 545 {}
N 1740 545 1740 560 {}
N 1660 560 1660 590 {}
N 1660 560 1740 560 {}
N 1740 560 1820 560 {}
N 1820 560 1820 590 {}
N 1660 650 1660 720 {}
N 1820 650 1820 760 {}
N 2060 300 2060 350 {}
N 2060 410 2060 435 {}
N 2060 435 2060 460 {}
N 2060 520 2060 545 {}
N 2060 545 2060 560 {}
N 1980 560 1980 590 {}
N 1980 560 2060 560 {}
N 2060 560 2140 560 {}
N 2140 560 2140 590 {}
N 1980 650 1980 720 {}
N 2140 650 2140 760 {}
N 2380 300 2380 350 {}
N 2380 410 2380 435 {}
N 2380 435 2380 460 {}
N 2380 520 2380 545 {}
N 2380 545 2380 560 {}
N 2300 560 2300 590 {}
N 2300 560 2380 560 {}
N 2380 560 2460 560 {}
N 2460 560 2460 590 {}
N 2300 650 2300 720 {}
N 2460 650 2460 760 {}
N 640 720 1020 720 {}
N 1020 720 1340 720 {}
N 1340 720 1660 720 {}
N 1660 720 1980 720 {}
N 1980 720 2300 720 {}
N 2300 720 2520 720 {}
N 1040 760 1100 760 {}
N 1100 760 1180 760 {}
N 1180 760 1500 760 {}
N 1500 760 1820 760 {}
N 1820 760 2140 760 {}
N 2140 760 2460 760 {}
N 2460 760 2520 760 {}
N 640 720 640 810 {}
N 640 810 640 850 {}
N 640 810 840 810 {}
N 840 810 840 850 {}
N 640 910 640 950 {}
N 640 950 640 970 {}
N 640 970 640 990 {}
N 840 910 840 950 {}
N 640 950 840 950 {}
N 0 1020 600 1020 {}
N 640 1050 640 1120 {}
N 1100 760 1100 810 {}
N 1100 810 1100 850 {}
N 1100 810 1300 810 {}
N 1300 810 1300 850 {}
N 1100 910 1100 950 {}
N 1100 950 1100 970 {}
N 1100 970 1100 990 {}
N 1300 910 1300 950 {}
N 1100 950 1300 950 {}
N 1100 1050 1100 1120 {}
N 1680 1020 1700 1020 {}
N 1680 960 1680 1020 {}
N 1680 960 1740 960 {}
N 1740 960 1740 990 {}
N 1740 930 1740 960 {}
N 1740 930 1800 930 {}
N 1740 1050 1740 1240 {}
N 2060 1120 2060 1150 {}
N 2060 1210 2060 1240 {}
N 0 1120 640 1120 {}
N 640 1120 1100 1120 {}
N 1100 1120 2060 1120 {}
N 0 1240 1740 1240 {}
N 1740 1240 2060 1240 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1020 0 0 {name=MA l=2u w=190.93u ng=61 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1020 0 0 {name=MAR l=2u w=954.65u ng=305 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1020 0 0 {name=MAS l=2u w=9.39u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 880 0 0 {name=MENA l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 880 2 1 {name=MENAP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 880 0 0 {name=MENS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 880 2 1 {name=MENSP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 1180 0 0 {name=MPRA l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 380 0 0 {name=MB l=2u w=397.375u ng=289 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 160 0 0 {name=MBR l=2u w=1986.875u ng=1445 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 380 0 0 {name=MBS0 l=2u w=1.375u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 380 0 0 {name=MBS1 l=2u w=2.75u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 380 0 0 {name=MBS2 l=2u w=5.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 380 0 0 {name=MBS3 l=2u w=11u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 380 0 0 {name=MBS4 l=2u w=22u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 490 0 0 {name=MES0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 620 2 1 {name=MSX0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 620 2 1 {name=MSD0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 490 0 0 {name=MES1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 620 2 1 {name=MSX1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 620 2 1 {name=MSD1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 490 0 0 {name=MES2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 620 2 1 {name=MSX2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 620 2 1 {name=MSD2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 490 0 0 {name=MES3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 620 2 1 {name=MSX3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 620 2 1 {name=MSD3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 490 0 0 {name=MES4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 620 2 1 {name=MSX4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 620 2 1 {name=MSD4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 520 2 1 {name=MENB l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 520 0 0 {name=MENBP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 160 0 0 {name=MPRB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 420 2 0 {name=n1 sig_type=std_logic lab=vgar}
C {lab_pin.sym} -340 460 2 0 {name=n2 sig_type=std_logic lab=row_en}
C {lab_pin.sym} -340 500 2 0 {name=n3 sig_type=std_logic lab=row_en_b}
C {lab_pin.sym} -340 540 2 0 {name=n4 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -340 580 2 0 {name=n5 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -340 620 2 0 {name=n6 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -340 660 2 0 {name=n7 sig_type=std_logic lab=trim3}
C {lab_pin.sym} -340 700 2 0 {name=n8 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -340 740 2 0 {name=n9 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} -340 780 2 0 {name=n10 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} -340 820 2 0 {name=n11 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} -340 860 2 0 {name=n12 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} -340 900 2 0 {name=n13 sig_type=std_logic lab=trim4_b}
T {BLIND SIDE: CG DEVICE MB, TRIM SLICES AND THEIR STEERING} -20 -70 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 320 160 2 0 {name=n14 sig_type=std_logic lab=vdd}
T {5x MB main,
same fingers} 120 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 160 0 0 {name=n15 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 580 160 2 0 {name=n16 sig_type=std_logic lab=vdd}
T {precharges the blind
node from the replica
source during the read} 680 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 380 2 0 {name=n17 sig_type=std_logic lab=vdd}
T {289 of 320 unit fingers,
L 2 um for DIBL,
n-well at vdd} 740 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 440 0 0 {name=n18 sig_type=std_logic lab=bx}
C {lab_pin.sym} 600 520 0 0 {name=n19 sig_type=std_logic lab=row_en_b}
C {lab_pin.sym} 640 520 2 0 {name=n20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 520 0 0 {name=n21 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 840 520 2 0 {name=n22 sig_type=std_logic lab=vss}
T {enable: MB idle while
row_en is low; PMOS
half of the gate} 900 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 380 0 0 {name=n23 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1100 380 2 0 {name=n24 sig_type=std_logic lab=vdd}
T {trim slice, one unit
finger: 0.3125 % of MB} 1180 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 435 0 0 {name=n25 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1060 490 0 0 {name=n26 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 1100 490 2 0 {name=n27 sig_type=std_logic lab=vss}
T {slice enable: the slice
idles while row_en is low} 1180 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 545 0 0 {name=n28 sig_type=std_logic lab=e0}
C {lab_pin.sym} 980 620 0 0 {name=n29 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1140 620 0 0 {name=n30 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 1020 620 2 0 {name=n31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 620 2 0 {name=n32 sig_type=std_logic lab=vss}
T {steers the slice to x or
to the dump node, 0.6 um:
gate sees vdd} 1030 664 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 380 0 0 {name=n33 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1420 380 2 0 {name=n34 sig_type=std_logic lab=vdd}
T {trim slice, 2 unit
fingers of 0.3125 %} 1500 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 435 0 0 {name=n35 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1380 490 0 0 {name=n36 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 1420 490 2 0 {name=n37 sig_type=std_logic lab=vss}
T {as MES0} 1500 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 545 0 0 {name=n38 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1300 620 0 0 {name=n39 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1460 620 0 0 {name=n40 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1340 620 2 0 {name=n41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 620 2 0 {name=n42 sig_type=std_logic lab=vss}
T {as MSX0, MSD0} 1350 664 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 380 0 0 {name=n43 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1740 380 2 0 {name=n44 sig_type=std_logic lab=vdd}
T {trim slice, 4 unit
fingers of 0.3125 %} 1820 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 435 0 0 {name=n45 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1700 490 0 0 {name=n46 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 1740 490 2 0 {name=n47 sig_type=std_logic lab=vss}
T {as MES0} 1820 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 545 0 0 {name=n48 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1620 620 0 0 {name=n49 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1780 620 0 0 {name=n50 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 1660 620 2 0 {name=n51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 620 2 0 {name=n52 sig_type=std_logic lab=vss}
T {as MSX0, MSD0} 1670 664 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 380 0 0 {name=n53 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 2060 380 2 0 {name=n54 sig_type=std_logic lab=vdd}
T {trim slice, 8 unit
fingers of 0.3125 %} 2140 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 435 0 0 {name=n55 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2020 490 0 0 {name=n56 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 2060 490 2 0 {name=n57 sig_type=std_logic lab=vss}
T {as MES0} 2140 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 545 0 0 {name=n58 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1940 620 0 0 {name=n59 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2100 620 0 0 {name=n60 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 1980 620 2 0 {name=n61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 620 2 0 {name=n62 sig_type=std_logic lab=vss}
T {as MSX0, MSD0} 1990 664 0 0 0.2 0.2 {}
C {lab_pin.sym} 2340 380 0 0 {name=n63 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 2380 380 2 0 {name=n64 sig_type=std_logic lab=vdd}
T {trim slice, 16 unit
fingers of 0.3125 %} 2460 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 435 0 0 {name=n65 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2340 490 0 0 {name=n66 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 2380 490 2 0 {name=n67 sig_type=std_logic lab=vss}
T {as MES0} 2460 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 545 0 0 {name=n68 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2260 620 0 0 {name=n69 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2420 620 0 0 {name=n70 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 2300 620 2 0 {name=n71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 620 2 0 {name=n72 sig_type=std_logic lab=vss}
T {as MSX0, MSD0} 2310 664 0 0 0.2 0.2 {}
T {ACTIVE SIDE: CG DEVICE MA, ITS FIXED SLICE AND THE REPLICA} -20 790 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 600 880 0 0 {name=n73 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 640 880 2 0 {name=n74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 880 0 0 {name=n75 sig_type=std_logic lab=row_en_b}
C {lab_pin.sym} 840 880 2 0 {name=n76 sig_type=std_logic lab=vdd}
T {enable: MA idle while
row_en is low; PMOS half,
0.5 um: gate sees vdd} 900 915 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 970 0 0 {name=n77 sig_type=std_logic lab=ad}
C {lab_pin.sym} 640 1020 2 0 {name=n78 sig_type=std_logic lab=vss}
T {61 of 64 equal fingers:
IC about 0.02 at 480 nA,
bulk at vss} 740 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 880 0 0 {name=n79 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 1100 880 2 0 {name=n80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 880 0 0 {name=n81 sig_type=std_logic lab=row_en_b}
C {lab_pin.sym} 1300 880 2 0 {name=n82 sig_type=std_logic lab=vdd}
T {slice enable; PMOS half
carries 5 % of MA} 1360 915 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 970 0 0 {name=n83 sig_type=std_logic lab=as}
C {lab_pin.sym} 1060 1020 0 0 {name=n84 sig_type=std_logic lab=vga}
C {lab_pin.sym} 1100 1020 2 0 {name=n85 sig_type=std_logic lab=vss}
T {fixed slice, 3 of 64 fingers
(15 units of 320),
always to the dump node} 1200 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 930 2 0 {name=n86 sig_type=std_logic lab=vgar}
C {lab_pin.sym} 1740 1020 2 0 {name=n87 sig_type=std_logic lab=vss}
T {5x MA: same IC at 0.5 uA
as MA near 100 nA} 1840 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1180 0 0 {name=n88 sig_type=std_logic lab=row_en_b}
C {lab_pin.sym} 2060 1180 2 0 {name=n89 sig_type=std_logic lab=vss}
T {precharges the bus from
the replica source
during the read} 2120 1160 0 0 0.2 0.2 {}
