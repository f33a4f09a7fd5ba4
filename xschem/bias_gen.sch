v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {opin.sym} -300 80 0 0 {name=p2 lab=vcm}
C {iopin.sym} -300 120 0 0 {name=p3 lab=ib_ctia}
C {iopin.sym} -300 160 0 0 {name=p4 lab=ib_sh}
C {iopin.sym} -300 200 0 0 {name=p5 lab=ib_inj}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=RDA0 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=rda_1}
T {0.3 V of degeneration} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 100 0 0 {name=RDA1 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 70 0 0 {name=l3 sig_type=std_logic lab=rda_1}
C {lab_pin.sym} 360 130 0 0 {name=l4 sig_type=std_logic lab=rda_2}
C {sg13g2_pr/rhigh.sym} 620 100 0 0 {name=RDA2 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 70 0 0 {name=l5 sig_type=std_logic lab=rda_2}
C {lab_pin.sym} 620 130 0 0 {name=l6 sig_type=std_logic lab=rda_3}
C {sg13g2_pr/rhigh.sym} 880 100 0 0 {name=RDA3 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 70 0 0 {name=l7 sig_type=std_logic lab=rda_3}
C {lab_pin.sym} 880 130 0 0 {name=l8 sig_type=std_logic lab=rda_4}
C {sg13g2_pr/rhigh.sym} 1140 100 0 0 {name=RDA4 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 70 0 0 {name=l9 sig_type=std_logic lab=rda_4}
C {lab_pin.sym} 1140 130 0 0 {name=l10 sig_type=std_logic lab=rda_5}
C {sg13g2_pr/rhigh.sym} 1400 100 0 0 {name=RDA5 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 0 {name=l11 sig_type=std_logic lab=rda_5}
C {lab_pin.sym} 1400 130 0 0 {name=l12 sig_type=std_logic lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 100 0 0 {name=MPA l=4u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 130 0 0 {name=l13 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1640 100 0 0 {name=l14 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1680 70 0 0 {name=l15 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1680 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {degenerated: low gm keeps PMOS flicker out of vcm} 1700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 100 0 0 {name=RDB0 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 70 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 130 0 0 {name=l18 sig_type=std_logic lab=rdb_1}
C {sg13g2_pr/rhigh.sym} 100 300 0 0 {name=RDB1 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 0 {name=l19 sig_type=std_logic lab=rdb_1}
C {lab_pin.sym} 100 330 0 0 {name=l20 sig_type=std_logic lab=rdb_2}
C {sg13g2_pr/rhigh.sym} 360 300 0 0 {name=RDB2 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 270 0 0 {name=l21 sig_type=std_logic lab=rdb_2}
C {lab_pin.sym} 360 330 0 0 {name=l22 sig_type=std_logic lab=rdb_3}
C {sg13g2_pr/rhigh.sym} 620 300 0 0 {name=RDB3 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 270 0 0 {name=l23 sig_type=std_logic lab=rdb_3}
C {lab_pin.sym} 620 330 0 0 {name=l24 sig_type=std_logic lab=rdb_4}
C {sg13g2_pr/rhigh.sym} 880 300 0 0 {name=RDB4 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 270 0 0 {name=l25 sig_type=std_logic lab=rdb_4}
C {lab_pin.sym} 880 330 0 0 {name=l26 sig_type=std_logic lab=rdb_5}
C {sg13g2_pr/rhigh.sym} 1140 300 0 0 {name=RDB5 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 270 0 0 {name=l27 sig_type=std_logic lab=rdb_5}
C {lab_pin.sym} 1140 330 0 0 {name=l28 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=MPB l=4u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l29 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1380 300 0 0 {name=l30 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1420 270 0 0 {name=l31 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1420 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 1660 300 0 0 {name=RDV0 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 330 0 0 {name=l34 sig_type=std_logic lab=rdv_1}
C {sg13g2_pr/rhigh.sym} 1920 300 0 0 {name=RDV1 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 270 0 0 {name=l35 sig_type=std_logic lab=rdv_1}
C {lab_pin.sym} 1920 330 0 0 {name=l36 sig_type=std_logic lab=rdv_2}
C {sg13g2_pr/rhigh.sym} 100 500 0 0 {name=RDV2 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 470 0 0 {name=l37 sig_type=std_logic lab=rdv_2}
C {lab_pin.sym} 100 530 0 0 {name=l38 sig_type=std_logic lab=rdv_3}
C {sg13g2_pr/rhigh.sym} 360 500 0 0 {name=RDV3 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 470 0 0 {name=l39 sig_type=std_logic lab=rdv_3}
C {lab_pin.sym} 360 530 0 0 {name=l40 sig_type=std_logic lab=rdv_4}
C {sg13g2_pr/rhigh.sym} 620 500 0 0 {name=RDV4 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 470 0 0 {name=l41 sig_type=std_logic lab=rdv_4}
C {lab_pin.sym} 620 530 0 0 {name=l42 sig_type=std_logic lab=rdv_5}
C {sg13g2_pr/rhigh.sym} 880 500 0 0 {name=RDV5 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 470 0 0 {name=l43 sig_type=std_logic lab=rdv_5}
C {lab_pin.sym} 880 530 0 0 {name=l44 sig_type=std_logic lab=sv}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 500 0 0 {name=MPV l=4u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 530 0 0 {name=l45 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1120 500 0 0 {name=l46 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1160 470 0 0 {name=l47 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1160 500 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MNAC l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l49 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1380 500 0 0 {name=l50 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1420 530 0 0 {name=l51 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1420 500 0 0 {name=l52 sig_type=std_logic lab=vss}
T {stacked diode, sets vnc} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 500 0 0 {name=MNA l=8u w=120u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 470 0 0 {name=l53 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1640 500 0 0 {name=l54 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1680 530 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 500 0 0 {name=l56 sig_type=std_logic lab=vss}
T {unit, weak inversion, large area for flicker} 1700 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 500 0 0 {name=MNBC l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 470 0 0 {name=l57 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1900 500 0 0 {name=l58 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1940 530 0 0 {name=l59 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 1940 500 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=MNB l=8u w=960u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l61 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 80 700 0 0 {name=l62 sig_type=std_logic lab=vn}
C {lab_pin.sym} 120 730 0 0 {name=l63 sig_type=std_logic lab=ns}
C {lab_pin.sym} 120 700 0 0 {name=l64 sig_type=std_logic lab=vss}
T {K = 8, bulk at vss so I = UT ln K / RS} 140 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 700 0 0 {name=RS w=1u l=905u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 670 0 0 {name=l65 sig_type=std_logic lab=ns}
C {lab_pin.sym} 360 730 0 0 {name=l66 sig_type=std_logic lab=vss}
T {rppd: nearly flat with temperature, so the current stays within about 20 percent} 400 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 700 0 0 {name=MSU1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 0 {name=l67 sig_type=std_logic lab=su}
C {lab_pin.sym} 600 700 0 0 {name=l68 sig_type=std_logic lab=vp}
C {lab_pin.sym} 640 670 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 700 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {undegenerated copy of the core current, several times the pull-down, lifts su once running} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 700 0 0 {name=MSU2A l=300u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l71 sig_type=std_logic lab=su}
C {lab_pin.sym} 860 700 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 730 0 0 {name=l73 sig_type=std_logic lab=pd_1}
C {lab_pin.sym} 900 700 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 820 0 0 {name=MSU2B l=300u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 790 0 0 {name=l229 sig_type=std_logic lab=pd_1}
C {lab_pin.sym} 860 820 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 850 0 0 {name=l231 sig_type=std_logic lab=pd_2}
C {lab_pin.sym} 900 820 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 940 0 0 {name=MSU2C l=300u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 910 0 0 {name=l233 sig_type=std_logic lab=pd_2}
C {lab_pin.sym} 860 940 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 970 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 940 0 0 {name=l236 sig_type=std_logic lab=vss}
T {always-on pull-down, 3 x 300 um long, 40 to 110 nA: with the core off su is low, so the zero-current state is no DC solution} 920 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 700 0 0 {name=MSU3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 730 0 0 {name=l75 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1120 700 0 0 {name=l76 sig_type=std_logic lab=su}
C {lab_pin.sym} 1160 670 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 700 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {kicks the NMOS stack, off once su is high} 1180 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 700 0 0 {name=RV0 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 670 0 0 {name=l79 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1400 730 0 0 {name=l80 sig_type=std_logic lab=rv_1}
T {21 units: 16 for VBOL, 5 for the 0.25 V} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1660 700 0 0 {name=RV1 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 670 0 0 {name=l81 sig_type=std_logic lab=rv_1}
C {lab_pin.sym} 1660 730 0 0 {name=l82 sig_type=std_logic lab=rv_2}
C {sg13g2_pr/rhigh.sym} 1920 700 0 0 {name=RV2 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 670 0 0 {name=l83 sig_type=std_logic lab=rv_2}
C {lab_pin.sym} 1920 730 0 0 {name=l84 sig_type=std_logic lab=rv_3}
C {sg13g2_pr/rhigh.sym} 100 900 0 0 {name=RV3 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 0 {name=l85 sig_type=std_logic lab=rv_3}
C {lab_pin.sym} 100 930 0 0 {name=l86 sig_type=std_logic lab=rv_4}
C {sg13g2_pr/rhigh.sym} 360 900 0 0 {name=RV4 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 870 0 0 {name=l87 sig_type=std_logic lab=rv_4}
C {lab_pin.sym} 360 930 0 0 {name=l88 sig_type=std_logic lab=rv_5}
C {sg13g2_pr/rhigh.sym} 620 900 0 0 {name=RV5 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 870 0 0 {name=l89 sig_type=std_logic lab=rv_5}
C {lab_pin.sym} 620 930 0 0 {name=l90 sig_type=std_logic lab=rv_6}
C {sg13g2_pr/rhigh.sym} 880 900 0 0 {name=RV6 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 870 0 0 {name=l91 sig_type=std_logic lab=rv_6}
C {lab_pin.sym} 880 930 0 0 {name=l92 sig_type=std_logic lab=rv_7}
C {sg13g2_pr/rhigh.sym} 1140 900 0 0 {name=RV7 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 870 0 0 {name=l93 sig_type=std_logic lab=rv_7}
C {lab_pin.sym} 1140 930 0 0 {name=l94 sig_type=std_logic lab=rv_8}
C {sg13g2_pr/rhigh.sym} 1400 900 0 0 {name=RV8 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l95 sig_type=std_logic lab=rv_8}
C {lab_pin.sym} 1400 930 0 0 {name=l96 sig_type=std_logic lab=rv_9}
C {sg13g2_pr/rhigh.sym} 1660 900 0 0 {name=RV9 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 870 0 0 {name=l97 sig_type=std_logic lab=rv_9}
C {lab_pin.sym} 1660 930 0 0 {name=l98 sig_type=std_logic lab=rv_10}
C {sg13g2_pr/rhigh.sym} 1920 900 0 0 {name=RV10 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 870 0 0 {name=l99 sig_type=std_logic lab=rv_10}
C {lab_pin.sym} 1920 930 0 0 {name=l100 sig_type=std_logic lab=rv_11}
C {sg13g2_pr/rhigh.sym} 100 1100 0 0 {name=RV11 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1070 0 0 {name=l101 sig_type=std_logic lab=rv_11}
C {lab_pin.sym} 100 1130 0 0 {name=l102 sig_type=std_logic lab=rv_12}
C {sg13g2_pr/rhigh.sym} 360 1100 0 0 {name=RV12 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1070 0 0 {name=l103 sig_type=std_logic lab=rv_12}
C {lab_pin.sym} 360 1130 0 0 {name=l104 sig_type=std_logic lab=rv_13}
C {sg13g2_pr/rhigh.sym} 620 1100 0 0 {name=RV13 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1070 0 0 {name=l105 sig_type=std_logic lab=rv_13}
C {lab_pin.sym} 620 1130 0 0 {name=l106 sig_type=std_logic lab=rv_14}
C {sg13g2_pr/rhigh.sym} 880 1100 0 0 {name=RV14 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1070 0 0 {name=l107 sig_type=std_logic lab=rv_14}
C {lab_pin.sym} 880 1130 0 0 {name=l108 sig_type=std_logic lab=rv_15}
C {sg13g2_pr/rhigh.sym} 1140 1100 0 0 {name=RV15 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1070 0 0 {name=l109 sig_type=std_logic lab=rv_15}
C {lab_pin.sym} 1140 1130 0 0 {name=l110 sig_type=std_logic lab=rv_16}
C {sg13g2_pr/rhigh.sym} 1400 1100 0 0 {name=RV16 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1070 0 0 {name=l111 sig_type=std_logic lab=rv_16}
C {lab_pin.sym} 1400 1130 0 0 {name=l112 sig_type=std_logic lab=rv_17}
C {sg13g2_pr/rhigh.sym} 1660 1100 0 0 {name=RV17 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1070 0 0 {name=l113 sig_type=std_logic lab=rv_17}
C {lab_pin.sym} 1660 1130 0 0 {name=l114 sig_type=std_logic lab=rv_18}
C {sg13g2_pr/rhigh.sym} 1920 1100 0 0 {name=RV18 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1070 0 0 {name=l115 sig_type=std_logic lab=rv_18}
C {lab_pin.sym} 1920 1130 0 0 {name=l116 sig_type=std_logic lab=rv_19}
C {sg13g2_pr/rhigh.sym} 100 1300 0 0 {name=RV19 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1270 0 0 {name=l117 sig_type=std_logic lab=rv_19}
C {lab_pin.sym} 100 1330 0 0 {name=l118 sig_type=std_logic lab=rv_20}
C {sg13g2_pr/rhigh.sym} 360 1300 0 0 {name=RV20 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1270 0 0 {name=l119 sig_type=std_logic lab=rv_20}
C {lab_pin.sym} 360 1330 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 1300 0 0 {name=CV1 model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l121 sig_type=std_logic lab=vr}
C {lab_pin.sym} 620 1330 0 0 {name=l122 sig_type=std_logic lab=vss}
T {first pole with RV} 660 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 880 1300 0 0 {name=RF0 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1270 0 0 {name=l123 sig_type=std_logic lab=vr}
C {lab_pin.sym} 880 1330 0 0 {name=l124 sig_type=std_logic lab=rf_1}
T {second pole, no DC current: vcm only drives gates} 920 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1140 1300 0 0 {name=RF1 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1270 0 0 {name=l125 sig_type=std_logic lab=rf_1}
C {lab_pin.sym} 1140 1330 0 0 {name=l126 sig_type=std_logic lab=rf_2}
C {sg13g2_pr/rhigh.sym} 1400 1300 0 0 {name=RF2 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1270 0 0 {name=l127 sig_type=std_logic lab=rf_2}
C {lab_pin.sym} 1400 1330 0 0 {name=l128 sig_type=std_logic lab=rf_3}
C {sg13g2_pr/rhigh.sym} 1660 1300 0 0 {name=RF3 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1270 0 0 {name=l129 sig_type=std_logic lab=rf_3}
C {lab_pin.sym} 1660 1330 0 0 {name=l130 sig_type=std_logic lab=rf_4}
C {sg13g2_pr/rhigh.sym} 1920 1300 0 0 {name=RF4 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1270 0 0 {name=l131 sig_type=std_logic lab=rf_4}
C {lab_pin.sym} 1920 1330 0 0 {name=l132 sig_type=std_logic lab=rf_5}
C {sg13g2_pr/rhigh.sym} 100 1500 0 0 {name=RF5 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1470 0 0 {name=l133 sig_type=std_logic lab=rf_5}
C {lab_pin.sym} 100 1530 0 0 {name=l134 sig_type=std_logic lab=rf_6}
C {sg13g2_pr/rhigh.sym} 360 1500 0 0 {name=RF6 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1470 0 0 {name=l135 sig_type=std_logic lab=rf_6}
C {lab_pin.sym} 360 1530 0 0 {name=l136 sig_type=std_logic lab=rf_7}
C {sg13g2_pr/rhigh.sym} 620 1500 0 0 {name=RF7 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1470 0 0 {name=l137 sig_type=std_logic lab=rf_7}
C {lab_pin.sym} 620 1530 0 0 {name=l138 sig_type=std_logic lab=rf_8}
C {sg13g2_pr/rhigh.sym} 880 1500 0 0 {name=RF8 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1470 0 0 {name=l139 sig_type=std_logic lab=rf_8}
C {lab_pin.sym} 880 1530 0 0 {name=l140 sig_type=std_logic lab=rf_9}
C {sg13g2_pr/rhigh.sym} 1140 1500 0 0 {name=RF9 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1470 0 0 {name=l141 sig_type=std_logic lab=rf_9}
C {lab_pin.sym} 1140 1530 0 0 {name=l142 sig_type=std_logic lab=rf_10}
C {sg13g2_pr/rhigh.sym} 1400 1500 0 0 {name=RF10 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1470 0 0 {name=l143 sig_type=std_logic lab=rf_10}
C {lab_pin.sym} 1400 1530 0 0 {name=l144 sig_type=std_logic lab=rf_11}
C {sg13g2_pr/rhigh.sym} 1660 1500 0 0 {name=RF11 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1470 0 0 {name=l145 sig_type=std_logic lab=rf_11}
C {lab_pin.sym} 1660 1530 0 0 {name=l146 sig_type=std_logic lab=rf_12}
C {sg13g2_pr/rhigh.sym} 1920 1500 0 0 {name=RF12 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1470 0 0 {name=l147 sig_type=std_logic lab=rf_12}
C {lab_pin.sym} 1920 1530 0 0 {name=l148 sig_type=std_logic lab=rf_13}
C {sg13g2_pr/rhigh.sym} 100 1700 0 0 {name=RF13 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1670 0 0 {name=l149 sig_type=std_logic lab=rf_13}
C {lab_pin.sym} 100 1730 0 0 {name=l150 sig_type=std_logic lab=rf_14}
C {sg13g2_pr/rhigh.sym} 360 1700 0 0 {name=RF14 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1670 0 0 {name=l151 sig_type=std_logic lab=rf_14}
C {lab_pin.sym} 360 1730 0 0 {name=l152 sig_type=std_logic lab=rf_15}
C {sg13g2_pr/rhigh.sym} 620 1700 0 0 {name=RF15 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1670 0 0 {name=l153 sig_type=std_logic lab=rf_15}
C {lab_pin.sym} 620 1730 0 0 {name=l154 sig_type=std_logic lab=rf_16}
C {sg13g2_pr/rhigh.sym} 880 1700 0 0 {name=RF16 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1670 0 0 {name=l155 sig_type=std_logic lab=rf_16}
C {lab_pin.sym} 880 1730 0 0 {name=l156 sig_type=std_logic lab=rf_17}
C {sg13g2_pr/rhigh.sym} 1140 1700 0 0 {name=RF17 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1670 0 0 {name=l157 sig_type=std_logic lab=rf_17}
C {lab_pin.sym} 1140 1730 0 0 {name=l158 sig_type=std_logic lab=rf_18}
C {sg13g2_pr/rhigh.sym} 1400 1700 0 0 {name=RF18 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1670 0 0 {name=l159 sig_type=std_logic lab=rf_18}
C {lab_pin.sym} 1400 1730 0 0 {name=l160 sig_type=std_logic lab=rf_19}
C {sg13g2_pr/rhigh.sym} 1660 1700 0 0 {name=RF19 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1670 0 0 {name=l161 sig_type=std_logic lab=rf_19}
C {lab_pin.sym} 1660 1730 0 0 {name=l162 sig_type=std_logic lab=rf_20}
C {sg13g2_pr/rhigh.sym} 1920 1700 0 0 {name=RF20 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1670 0 0 {name=l163 sig_type=std_logic lab=rf_20}
C {lab_pin.sym} 1920 1730 0 0 {name=l164 sig_type=std_logic lab=rf_21}
C {sg13g2_pr/rhigh.sym} 100 1900 0 0 {name=RF21 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1870 0 0 {name=l165 sig_type=std_logic lab=rf_21}
C {lab_pin.sym} 100 1930 0 0 {name=l166 sig_type=std_logic lab=rf_22}
C {sg13g2_pr/rhigh.sym} 360 1900 0 0 {name=RF22 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1870 0 0 {name=l167 sig_type=std_logic lab=rf_22}
C {lab_pin.sym} 360 1930 0 0 {name=l168 sig_type=std_logic lab=rf_23}
C {sg13g2_pr/rhigh.sym} 620 1900 0 0 {name=RF23 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1870 0 0 {name=l169 sig_type=std_logic lab=rf_23}
C {lab_pin.sym} 620 1930 0 0 {name=l170 sig_type=std_logic lab=rf_24}
C {sg13g2_pr/rhigh.sym} 880 1900 0 0 {name=RF24 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1870 0 0 {name=l171 sig_type=std_logic lab=rf_24}
C {lab_pin.sym} 880 1930 0 0 {name=l172 sig_type=std_logic lab=rf_25}
C {sg13g2_pr/rhigh.sym} 1140 1900 0 0 {name=RF25 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1870 0 0 {name=l173 sig_type=std_logic lab=rf_25}
C {lab_pin.sym} 1140 1930 0 0 {name=l174 sig_type=std_logic lab=rf_26}
C {sg13g2_pr/rhigh.sym} 1400 1900 0 0 {name=RF26 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1870 0 0 {name=l175 sig_type=std_logic lab=rf_26}
C {lab_pin.sym} 1400 1930 0 0 {name=l176 sig_type=std_logic lab=rf_27}
C {sg13g2_pr/rhigh.sym} 1660 1900 0 0 {name=RF27 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1870 0 0 {name=l177 sig_type=std_logic lab=rf_27}
C {lab_pin.sym} 1660 1930 0 0 {name=l178 sig_type=std_logic lab=rf_28}
C {sg13g2_pr/rhigh.sym} 1920 1900 0 0 {name=RF28 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1870 0 0 {name=l179 sig_type=std_logic lab=rf_28}
C {lab_pin.sym} 1920 1930 0 0 {name=l180 sig_type=std_logic lab=rf_29}
C {sg13g2_pr/rhigh.sym} 100 2100 0 0 {name=RF29 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2070 0 0 {name=l181 sig_type=std_logic lab=rf_29}
C {lab_pin.sym} 100 2130 0 0 {name=l182 sig_type=std_logic lab=rf_30}
C {sg13g2_pr/rhigh.sym} 360 2100 0 0 {name=RF30 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2070 0 0 {name=l183 sig_type=std_logic lab=rf_30}
C {lab_pin.sym} 360 2130 0 0 {name=l184 sig_type=std_logic lab=rf_31}
C {sg13g2_pr/rhigh.sym} 620 2100 0 0 {name=RF31 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2070 0 0 {name=l185 sig_type=std_logic lab=rf_31}
C {lab_pin.sym} 620 2130 0 0 {name=l186 sig_type=std_logic lab=rf_32}
C {sg13g2_pr/rhigh.sym} 880 2100 0 0 {name=RF32 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 2070 0 0 {name=l187 sig_type=std_logic lab=rf_32}
C {lab_pin.sym} 880 2130 0 0 {name=l188 sig_type=std_logic lab=rf_33}
C {sg13g2_pr/rhigh.sym} 1140 2100 0 0 {name=RF33 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2070 0 0 {name=l189 sig_type=std_logic lab=rf_33}
C {lab_pin.sym} 1140 2130 0 0 {name=l190 sig_type=std_logic lab=rf_34}
C {sg13g2_pr/rhigh.sym} 1400 2100 0 0 {name=RF34 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2070 0 0 {name=l191 sig_type=std_logic lab=rf_34}
C {lab_pin.sym} 1400 2130 0 0 {name=l192 sig_type=std_logic lab=rf_35}
C {sg13g2_pr/rhigh.sym} 1660 2100 0 0 {name=RF35 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 2070 0 0 {name=l193 sig_type=std_logic lab=rf_35}
C {lab_pin.sym} 1660 2130 0 0 {name=l194 sig_type=std_logic lab=rf_36}
C {sg13g2_pr/rhigh.sym} 1920 2100 0 0 {name=RF36 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 2070 0 0 {name=l195 sig_type=std_logic lab=rf_36}
C {lab_pin.sym} 1920 2130 0 0 {name=l196 sig_type=std_logic lab=rf_37}
C {sg13g2_pr/rhigh.sym} 100 2300 0 0 {name=RF37 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2270 0 0 {name=l197 sig_type=std_logic lab=rf_37}
C {lab_pin.sym} 100 2330 0 0 {name=l198 sig_type=std_logic lab=rf_38}
C {sg13g2_pr/rhigh.sym} 360 2300 0 0 {name=RF38 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2270 0 0 {name=l199 sig_type=std_logic lab=rf_38}
C {lab_pin.sym} 360 2330 0 0 {name=l200 sig_type=std_logic lab=rf_39}
C {sg13g2_pr/rhigh.sym} 620 2300 0 0 {name=RF39 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2270 0 0 {name=l201 sig_type=std_logic lab=rf_39}
C {lab_pin.sym} 620 2330 0 0 {name=l202 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 880 2300 0 0 {name=CV2 model=cap_cmim w=200u l=200u m=1 spiceprefix=X}
C {lab_pin.sym} 880 2270 0 0 {name=l203 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 880 2330 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2300 0 0 {name=MNOCTIA l=8u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2270 0 0 {name=l205 sig_type=std_logic lab=o_ib_ctia}
C {lab_pin.sym} 1120 2300 0 0 {name=l206 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1160 2330 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2300 0 0 {name=l208 sig_type=std_logic lab=vss}
T {2x MNA} 1180 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2300 0 0 {name=MNOCTIAC l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=l209 sig_type=std_logic lab=ib_ctia}
C {lab_pin.sym} 1380 2300 0 0 {name=l210 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1420 2330 0 0 {name=l211 sig_type=std_logic lab=o_ib_ctia}
C {lab_pin.sym} 1420 2300 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 2300 0 0 {name=MNOSH l=8u w=120u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2270 0 0 {name=l213 sig_type=std_logic lab=o_ib_sh}
C {lab_pin.sym} 1640 2300 0 0 {name=l214 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1680 2330 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 2300 0 0 {name=l216 sig_type=std_logic lab=vss}
T {1x MNA} 1700 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2300 0 0 {name=MNOSHC l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2270 0 0 {name=l217 sig_type=std_logic lab=ib_sh}
C {lab_pin.sym} 1900 2300 0 0 {name=l218 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1940 2330 0 0 {name=l219 sig_type=std_logic lab=o_ib_sh}
C {lab_pin.sym} 1940 2300 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2500 0 0 {name=MNOINJ l=8u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2470 0 0 {name=l221 sig_type=std_logic lab=o_ib_inj}
C {lab_pin.sym} 80 2500 0 0 {name=l222 sig_type=std_logic lab=vn}
C {lab_pin.sym} 120 2530 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2500 0 0 {name=l224 sig_type=std_logic lab=vss}
T {2x MNA} 140 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2500 0 0 {name=MNOINJC l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2470 0 0 {name=l225 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 340 2500 0 0 {name=l226 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 380 2530 0 0 {name=l227 sig_type=std_logic lab=o_ib_inj}
C {lab_pin.sym} 380 2500 0 0 {name=l228 sig_type=std_logic lab=vss}
