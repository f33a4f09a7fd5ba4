v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p2 lab=x}
C {iopin.sym} -300 120 0 0 {name=p3 lab=col}
C {iopin.sym} -300 160 0 0 {name=p4 lab=blind}
C {iopin.sym} -300 200 0 0 {name=p5 lab=dump}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vgar}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vga}
C {iopin.sym} -300 320 0 0 {name=p8 lab=na}
C {iopin.sym} -300 360 0 0 {name=p9 lab=vgbr}
C {iopin.sym} -300 400 0 0 {name=p10 lab=vgb}
C {iopin.sym} -300 440 0 0 {name=p11 lab=nb}
C {ipin.sym} -300 480 0 0 {name=p12 lab=row_en}
C {ipin.sym} -300 520 0 0 {name=p13 lab=row_en_b}
C {ipin.sym} -300 560 0 0 {name=p14 lab=trim0}
C {ipin.sym} -300 600 0 0 {name=p15 lab=trim1}
C {ipin.sym} -300 640 0 0 {name=p16 lab=trim2}
C {ipin.sym} -300 680 0 0 {name=p17 lab=trim3}
C {ipin.sym} -300 720 0 0 {name=p18 lab=trim4}
C {ipin.sym} -300 760 0 0 {name=p19 lab=trim0_b}
C {ipin.sym} -300 800 0 0 {name=p20 lab=trim1_b}
C {ipin.sym} -300 840 0 0 {name=p21 lab=trim2_b}
C {ipin.sym} -300 880 0 0 {name=p22 lab=trim3_b}
C {ipin.sym} -300 920 0 0 {name=p23 lab=trim4_b}
T {ACTIVE SIDE} 40 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 120 0 0 {name=MA l=2u w=190.93u ng=61 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l1 sig_type=std_logic lab=ad}
C {lab_pin.sym} 120 150 0 0 {name=l2 sig_type=std_logic lab=col}
C {lab_pin.sym} 80 120 0 0 {name=l3 sig_type=std_logic lab=vga}
C {lab_pin.sym} 120 120 0 0 {name=l4 sig_type=std_logic lab=vss}
T {61 of 64 equal fingers: IC about 0.02 at 480 nA, bulk at vss} 140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 120 0 0 {name=MAR l=2u w=954.65u ng=305 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 90 0 0 {name=l5 sig_type=std_logic lab=vgar}
C {lab_pin.sym} 480 150 0 0 {name=l6 sig_type=std_logic lab=na}
C {lab_pin.sym} 440 120 0 0 {name=l7 sig_type=std_logic lab=vgar}
C {lab_pin.sym} 480 120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {5x MA: same IC at 0.5 uA as MA near 100 nA} 500 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 120 0 0 {name=MAS l=2u w=9.39u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 90 0 0 {name=l9 sig_type=std_logic lab=as}
C {lab_pin.sym} 840 150 0 0 {name=l10 sig_type=std_logic lab=col}
C {lab_pin.sym} 800 120 0 0 {name=l11 sig_type=std_logic lab=vga}
C {lab_pin.sym} 840 120 0 0 {name=l12 sig_type=std_logic lab=vss}
T {fixed slice, 3 of 64 fingers (15 units of 320), always to the dump node} 860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 120 0 0 {name=MENA l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 90 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 1200 150 0 0 {name=l14 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1160 120 0 0 {name=l15 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 1200 120 0 0 {name=l16 sig_type=std_logic lab=vss}
T {enable: MA idle while row_en is low} 1220 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 120 0 0 {name=MENAP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 150 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 1560 90 0 0 {name=l18 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1520 120 0 0 {name=l19 sig_type=std_logic lab=row_en_b}
C {lab_pin.sym} 1560 120 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {PMOS half of the gate, 0.5 um: gate sees vdd} 1580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 120 0 0 {name=MENS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 90 0 0 {name=l21 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1920 150 0 0 {name=l22 sig_type=std_logic lab=as}
C {lab_pin.sym} 1880 120 0 0 {name=l23 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 1920 120 0 0 {name=l24 sig_type=std_logic lab=vss}
T {slice enable} 1940 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 120 0 0 {name=MENSP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 150 0 0 {name=l25 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2280 90 0 0 {name=l26 sig_type=std_logic lab=as}
C {lab_pin.sym} 2240 120 0 0 {name=l27 sig_type=std_logic lab=row_en_b}
C {lab_pin.sym} 2280 120 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {PMOS half, carries 5 % of MA} 2300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 360 0 0 {name=MPRA l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l29 sig_type=std_logic lab=col}
C {lab_pin.sym} 120 390 0 0 {name=l30 sig_type=std_logic lab=na}
C {lab_pin.sym} 80 360 0 0 {name=l31 sig_type=std_logic lab=row_en_b}
C {lab_pin.sym} 120 360 0 0 {name=l32 sig_type=std_logic lab=vss}
T {precharges the bus from the replica source during the read} 140 400 0 0 0.2 0.2 {}
T {BLIND SIDE} 40 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 720 0 0 {name=MB l=2u w=397.375u ng=289 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 750 0 0 {name=l33 sig_type=std_logic lab=bx}
C {lab_pin.sym} 120 690 0 0 {name=l34 sig_type=std_logic lab=blind}
C {lab_pin.sym} 80 720 0 0 {name=l35 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 120 720 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {289 of 320 unit fingers, L 2 um for DIBL, n-well at vdd} 140 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 720 0 0 {name=MBR l=2u w=1986.875u ng=1445 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l37 sig_type=std_logic lab=vgbr}
C {lab_pin.sym} 480 690 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 720 0 0 {name=l39 sig_type=std_logic lab=vgbr}
C {lab_pin.sym} 480 720 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {5x MB main, same fingers} 500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 720 0 0 {name=MBS0 l=2u w=1.375u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 750 0 0 {name=l41 sig_type=std_logic lab=s0}
C {lab_pin.sym} 840 690 0 0 {name=l42 sig_type=std_logic lab=blind}
C {lab_pin.sym} 800 720 0 0 {name=l43 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 840 720 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {trim slice, one unit finger: 0.3125 % of MB} 860 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 720 0 0 {name=MBS1 l=2u w=2.75u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l45 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1200 690 0 0 {name=l46 sig_type=std_logic lab=blind}
C {lab_pin.sym} 1160 720 0 0 {name=l47 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1200 720 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {trim slice, 2 unit fingers of 0.3125 %} 1220 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 720 0 0 {name=MBS2 l=2u w=5.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 750 0 0 {name=l49 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1560 690 0 0 {name=l50 sig_type=std_logic lab=blind}
C {lab_pin.sym} 1520 720 0 0 {name=l51 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1560 720 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {trim slice, 4 unit fingers of 0.3125 %} 1580 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 720 0 0 {name=MBS3 l=2u w=11u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l53 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1920 690 0 0 {name=l54 sig_type=std_logic lab=blind}
C {lab_pin.sym} 1880 720 0 0 {name=l55 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1920 720 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {trim slice, 8 unit fingers of 0.3125 %} 1940 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 720 0 0 {name=MBS4 l=2u w=22u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 750 0 0 {name=l57 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2280 690 0 0 {name=l58 sig_type=std_logic lab=blind}
C {lab_pin.sym} 2240 720 0 0 {name=l59 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 2280 720 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {trim slice, 16 unit fingers of 0.3125 %} 2300 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 960 0 0 {name=MES0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 930 0 0 {name=l61 sig_type=std_logic lab=s0}
C {lab_pin.sym} 120 990 0 0 {name=l62 sig_type=std_logic lab=e0}
C {lab_pin.sym} 80 960 0 0 {name=l63 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 120 960 0 0 {name=l64 sig_type=std_logic lab=vss}
T {slice enable: the slice idles while row_en is low} 140 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 960 0 0 {name=MSX0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 930 0 0 {name=l65 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 990 0 0 {name=l66 sig_type=std_logic lab=e0}
C {lab_pin.sym} 440 960 0 0 {name=l67 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 480 960 0 0 {name=l68 sig_type=std_logic lab=vss}
T {steers the slice to x, 0.6 um: gate sees vdd} 500 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 960 0 0 {name=MSD0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 930 0 0 {name=l69 sig_type=std_logic lab=dump}
C {lab_pin.sym} 840 990 0 0 {name=l70 sig_type=std_logic lab=e0}
C {lab_pin.sym} 800 960 0 0 {name=l71 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 840 960 0 0 {name=l72 sig_type=std_logic lab=vss}
T {or to the dump node} 860 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 960 0 0 {name=MES1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 930 0 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1200 990 0 0 {name=l74 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1160 960 0 0 {name=l75 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 1200 960 0 0 {name=l76 sig_type=std_logic lab=vss}
T {as MES0} 1220 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 960 0 0 {name=MSX1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 930 0 0 {name=l77 sig_type=std_logic lab=x}
C {lab_pin.sym} 1560 990 0 0 {name=l78 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1520 960 0 0 {name=l79 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1560 960 0 0 {name=l80 sig_type=std_logic lab=vss}
T {as MSX0} 1580 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 960 0 0 {name=MSD1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 930 0 0 {name=l81 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1920 990 0 0 {name=l82 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1880 960 0 0 {name=l83 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1920 960 0 0 {name=l84 sig_type=std_logic lab=vss}
T {as MSD0} 1940 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 960 0 0 {name=MES2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 930 0 0 {name=l85 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2280 990 0 0 {name=l86 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2240 960 0 0 {name=l87 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 2280 960 0 0 {name=l88 sig_type=std_logic lab=vss}
T {as MES0} 2300 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1200 0 0 {name=MSX2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l89 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 1230 0 0 {name=l90 sig_type=std_logic lab=e2}
C {lab_pin.sym} 80 1200 0 0 {name=l91 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 120 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {as MSX0} 140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1200 0 0 {name=MSD2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l93 sig_type=std_logic lab=dump}
C {lab_pin.sym} 480 1230 0 0 {name=l94 sig_type=std_logic lab=e2}
C {lab_pin.sym} 440 1200 0 0 {name=l95 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 480 1200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {as MSD0} 500 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 1200 0 0 {name=MES3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1170 0 0 {name=l97 sig_type=std_logic lab=s3}
C {lab_pin.sym} 840 1230 0 0 {name=l98 sig_type=std_logic lab=e3}
C {lab_pin.sym} 800 1200 0 0 {name=l99 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 840 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {as MES0} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1200 0 0 {name=MSX3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l101 sig_type=std_logic lab=x}
C {lab_pin.sym} 1200 1230 0 0 {name=l102 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1160 1200 0 0 {name=l103 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1200 1200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {as MSX0} 1220 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1200 0 0 {name=MSD3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l105 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1560 1230 0 0 {name=l106 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1520 1200 0 0 {name=l107 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 1560 1200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {as MSD0} 1580 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1200 0 0 {name=MES4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 0 {name=l109 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1920 1230 0 0 {name=l110 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1880 1200 0 0 {name=l111 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 1920 1200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {as MES0} 1940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 1200 0 0 {name=MSX4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1170 0 0 {name=l113 sig_type=std_logic lab=x}
C {lab_pin.sym} 2280 1230 0 0 {name=l114 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2240 1200 0 0 {name=l115 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2280 1200 0 0 {name=l116 sig_type=std_logic lab=vss}
T {as MSX0} 2300 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1440 0 0 {name=MSD4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1410 0 0 {name=l117 sig_type=std_logic lab=dump}
C {lab_pin.sym} 120 1470 0 0 {name=l118 sig_type=std_logic lab=e4}
C {lab_pin.sym} 80 1440 0 0 {name=l119 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 120 1440 0 0 {name=l120 sig_type=std_logic lab=vss}
T {as MSD0} 140 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1440 0 0 {name=MENB l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1410 0 0 {name=l121 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 1470 0 0 {name=l122 sig_type=std_logic lab=bx}
C {lab_pin.sym} 440 1440 0 0 {name=l123 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 480 1440 0 0 {name=l124 sig_type=std_logic lab=vss}
T {enable: MB idle while row_en is low} 500 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 1440 0 0 {name=MENBP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1470 0 0 {name=l125 sig_type=std_logic lab=x}
C {lab_pin.sym} 840 1410 0 0 {name=l126 sig_type=std_logic lab=bx}
C {lab_pin.sym} 800 1440 0 0 {name=l127 sig_type=std_logic lab=row_en_b}
C {lab_pin.sym} 840 1440 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 860 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 1440 0 0 {name=MPRB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l129 sig_type=std_logic lab=blind}
C {lab_pin.sym} 1200 1410 0 0 {name=l130 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1160 1440 0 0 {name=l131 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 1200 1440 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {precharges the blind node from the replica source during the read} 1220 1480 0 0 0.2 0.2 {}
