v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p2 lab=ib_inj}
C {iopin.sym} -300 120 0 0 {name=p3 lab=x}
C {iopin.sym} -300 160 0 0 {name=p4 lab=col}
C {iopin.sym} -300 200 0 0 {name=p5 lab=blind}
C {ipin.sym} -300 240 0 0 {name=p6 lab=row_en}
C {ipin.sym} -300 280 0 0 {name=p7 lab=row_en_b}
C {ipin.sym} -300 320 0 0 {name=p8 lab=trim0}
C {ipin.sym} -300 360 0 0 {name=p9 lab=trim1}
C {ipin.sym} -300 400 0 0 {name=p10 lab=trim2}
C {ipin.sym} -300 440 0 0 {name=p11 lab=trim3}
C {ipin.sym} -300 480 0 0 {name=p12 lab=trim4}
C {ipin.sym} -300 520 0 0 {name=p13 lab=trim0_b}
C {ipin.sym} -300 560 0 0 {name=p14 lab=trim1_b}
C {ipin.sym} -300 600 0 0 {name=p15 lab=trim2_b}
C {ipin.sym} -300 640 0 0 {name=p16 lab=trim3_b}
C {ipin.sym} -300 680 0 0 {name=p17 lab=trim4_b}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=RPR0 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=rpr_1}
T {1 Mohm, 0.5 V of degeneration, matched to RQA and RQB} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 100 0 0 {name=RPR1 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 70 0 0 {name=l3 sig_type=std_logic lab=rpr_1}
C {lab_pin.sym} 360 130 0 0 {name=l4 sig_type=std_logic lab=rpr_2}
C {sg13g2_pr/rhigh.sym} 620 100 0 0 {name=RPR2 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 70 0 0 {name=l5 sig_type=std_logic lab=rpr_2}
C {lab_pin.sym} 620 130 0 0 {name=l6 sig_type=std_logic lab=rpr_3}
C {sg13g2_pr/rhigh.sym} 880 100 0 0 {name=RPR3 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 70 0 0 {name=l7 sig_type=std_logic lab=rpr_3}
C {lab_pin.sym} 880 130 0 0 {name=l8 sig_type=std_logic lab=rpr_4}
C {sg13g2_pr/rhigh.sym} 1140 100 0 0 {name=RPR4 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 70 0 0 {name=l9 sig_type=std_logic lab=rpr_4}
C {lab_pin.sym} 1140 130 0 0 {name=l10 sig_type=std_logic lab=spr}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MPR l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l11 sig_type=std_logic lab=prc}
C {lab_pin.sym} 1380 100 0 0 {name=l12 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1420 70 0 0 {name=l13 sig_type=std_logic lab=spr}
C {lab_pin.sym} 1420 100 0 0 {name=l14 sig_type=std_logic lab=spr}
T {takes ib_inj, n-well at its source} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 100 0 0 {name=MPRC l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 130 0 0 {name=l15 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1640 100 0 0 {name=l16 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 1680 70 0 0 {name=l17 sig_type=std_logic lab=prc}
C {lab_pin.sym} 1680 100 0 0 {name=l18 sig_type=std_logic lab=prc}
T {own n-well} 1700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 100 0 0 {name=RLP0 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 70 0 0 {name=l19 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1920 130 0 0 {name=l20 sig_type=std_logic lab=rlp_1}
T {0.2 V between the gate lines keeps MPR and MPQA/B saturated with little headroom} 1960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 300 0 0 {name=RLP1 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 0 {name=l21 sig_type=std_logic lab=rlp_1}
C {lab_pin.sym} 100 330 0 0 {name=l22 sig_type=std_logic lab=ib_inj}
C {sg13g2_pr/rhigh.sym} 360 300 0 0 {name=RQA0 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 270 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 330 0 0 {name=l24 sig_type=std_logic lab=rqa_1}
T {own noise of MPQ cut by 1 + gm R} 400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 300 0 0 {name=RQA1 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 270 0 0 {name=l25 sig_type=std_logic lab=rqa_1}
C {lab_pin.sym} 620 330 0 0 {name=l26 sig_type=std_logic lab=rqa_2}
C {sg13g2_pr/rhigh.sym} 880 300 0 0 {name=RQA2 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 270 0 0 {name=l27 sig_type=std_logic lab=rqa_2}
C {lab_pin.sym} 880 330 0 0 {name=l28 sig_type=std_logic lab=rqa_3}
C {sg13g2_pr/rhigh.sym} 1140 300 0 0 {name=RQA3 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 270 0 0 {name=l29 sig_type=std_logic lab=rqa_3}
C {lab_pin.sym} 1140 330 0 0 {name=l30 sig_type=std_logic lab=rqa_4}
C {sg13g2_pr/rhigh.sym} 1400 300 0 0 {name=RQA4 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 0 0 {name=l31 sig_type=std_logic lab=rqa_4}
C {lab_pin.sym} 1400 330 0 0 {name=l32 sig_type=std_logic lab=sqa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 300 0 0 {name=MPQA l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 330 0 0 {name=l33 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1640 300 0 0 {name=l34 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1680 270 0 0 {name=l35 sig_type=std_logic lab=sqa}
C {lab_pin.sym} 1680 300 0 0 {name=l36 sig_type=std_logic lab=sqa}
T {matched pair with MPQB} 1700 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 300 0 0 {name=MPQAC l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 330 0 0 {name=l37 sig_type=std_logic lab=vga}
C {lab_pin.sym} 1900 300 0 0 {name=l38 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 1940 270 0 0 {name=l39 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1940 300 0 0 {name=l40 sig_type=std_logic lab=qa}
T {cascodes in own n-wells} 1960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 500 0 0 {name=RQB0 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 470 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 530 0 0 {name=l42 sig_type=std_logic lab=rqb_1}
C {sg13g2_pr/rhigh.sym} 360 500 0 0 {name=RQB1 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 470 0 0 {name=l43 sig_type=std_logic lab=rqb_1}
C {lab_pin.sym} 360 530 0 0 {name=l44 sig_type=std_logic lab=rqb_2}
C {sg13g2_pr/rhigh.sym} 620 500 0 0 {name=RQB2 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 470 0 0 {name=l45 sig_type=std_logic lab=rqb_2}
C {lab_pin.sym} 620 530 0 0 {name=l46 sig_type=std_logic lab=rqb_3}
C {sg13g2_pr/rhigh.sym} 880 500 0 0 {name=RQB3 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 470 0 0 {name=l47 sig_type=std_logic lab=rqb_3}
C {lab_pin.sym} 880 530 0 0 {name=l48 sig_type=std_logic lab=rqb_4}
C {sg13g2_pr/rhigh.sym} 1140 500 0 0 {name=RQB4 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 470 0 0 {name=l49 sig_type=std_logic lab=rqb_4}
C {lab_pin.sym} 1140 530 0 0 {name=l50 sig_type=std_logic lab=sqb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=MPQB l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l51 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 500 0 0 {name=l52 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1420 470 0 0 {name=l53 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1420 500 0 0 {name=l54 sig_type=std_logic lab=sqb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 500 0 0 {name=MPQBC l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 530 0 0 {name=l55 sig_type=std_logic lab=vndc}
C {lab_pin.sym} 1640 500 0 0 {name=l56 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 1680 470 0 0 {name=l57 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1680 500 0 0 {name=l58 sig_type=std_logic lab=qb}
C {sg13g2_pr/rhigh.sym} 1920 500 0 0 {name=RLN0 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 470 0 0 {name=l59 sig_type=std_logic lab=vndc}
C {lab_pin.sym} 1920 530 0 0 {name=l60 sig_type=std_logic lab=rln_1}
T {low-voltage cascode bias, as RLP} 1960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 700 0 0 {name=RLN1 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 670 0 0 {name=l61 sig_type=std_logic lab=rln_1}
C {lab_pin.sym} 100 730 0 0 {name=l62 sig_type=std_logic lab=vnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 700 0 0 {name=MNDC l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 0 {name=l63 sig_type=std_logic lab=vnd}
C {lab_pin.sym} 340 700 0 0 {name=l64 sig_type=std_logic lab=vndc}
C {lab_pin.sym} 380 730 0 0 {name=l65 sig_type=std_logic lab=mdc}
C {lab_pin.sym} 380 700 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 700 0 0 {name=MND l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l67 sig_type=std_logic lab=mdc}
C {lab_pin.sym} 600 700 0 0 {name=l68 sig_type=std_logic lab=vnd}
C {lab_pin.sym} 640 730 0 0 {name=l69 sig_type=std_logic lab=snd}
C {lab_pin.sym} 640 700 0 0 {name=l70 sig_type=std_logic lab=vss}
T {large area and degenerated: its noise reaches only the blind side} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 880 700 0 0 {name=RND0 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 670 0 0 {name=l71 sig_type=std_logic lab=snd}
C {lab_pin.sym} 880 730 0 0 {name=l72 sig_type=std_logic lab=rnd_1}
T {0.8 Mohm, 0.4 V of degeneration, fits under vgb at 2.7 V} 920 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1140 700 0 0 {name=RND1 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 670 0 0 {name=l73 sig_type=std_logic lab=rnd_1}
C {lab_pin.sym} 1140 730 0 0 {name=l74 sig_type=std_logic lab=rnd_2}
C {sg13g2_pr/rhigh.sym} 1400 700 0 0 {name=RND2 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 670 0 0 {name=l75 sig_type=std_logic lab=rnd_2}
C {lab_pin.sym} 1400 730 0 0 {name=l76 sig_type=std_logic lab=rnd_3}
C {sg13g2_pr/rhigh.sym} 1660 700 0 0 {name=RND3 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 670 0 0 {name=l77 sig_type=std_logic lab=rnd_3}
C {lab_pin.sym} 1660 730 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 700 0 0 {name=MNQB l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 670 0 0 {name=l79 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1900 700 0 0 {name=l80 sig_type=std_logic lab=vnd}
C {lab_pin.sym} 1940 730 0 0 {name=l81 sig_type=std_logic lab=snq}
C {lab_pin.sym} 1940 700 0 0 {name=l82 sig_type=std_logic lab=vss}
T {sink for the PMOS replica} 1960 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 900 0 0 {name=RNQB0 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 0 {name=l83 sig_type=std_logic lab=snq}
C {lab_pin.sym} 100 930 0 0 {name=l84 sig_type=std_logic lab=rnqb_1}
C {sg13g2_pr/rhigh.sym} 360 900 0 0 {name=RNQB1 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 870 0 0 {name=l85 sig_type=std_logic lab=rnqb_1}
C {lab_pin.sym} 360 930 0 0 {name=l86 sig_type=std_logic lab=rnqb_2}
C {sg13g2_pr/rhigh.sym} 620 900 0 0 {name=RNQB2 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 870 0 0 {name=l87 sig_type=std_logic lab=rnqb_2}
C {lab_pin.sym} 620 930 0 0 {name=l88 sig_type=std_logic lab=rnqb_3}
C {sg13g2_pr/rhigh.sym} 880 900 0 0 {name=RNQB3 w=2u l=282u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 870 0 0 {name=l89 sig_type=std_logic lab=rnqb_3}
C {lab_pin.sym} 880 930 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 900 0 0 {name=MNQBC l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 870 0 0 {name=l91 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1120 900 0 0 {name=l92 sig_type=std_logic lab=vndc}
C {lab_pin.sym} 1160 930 0 0 {name=l93 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1160 900 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1400 900 0 0 {name=RQD0 w=1u l=705u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 930 0 0 {name=l96 sig_type=std_logic lab=rqd_1}
T {same drop as RQA at the DAC reference current} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1660 900 0 0 {name=RQD1 w=1u l=705u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 870 0 0 {name=l97 sig_type=std_logic lab=rqd_1}
C {lab_pin.sym} 1660 930 0 0 {name=l98 sig_type=std_logic lab=rqd_2}
C {sg13g2_pr/rhigh.sym} 1920 900 0 0 {name=RQD2 w=1u l=705u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 870 0 0 {name=l99 sig_type=std_logic lab=rqd_2}
C {lab_pin.sym} 1920 930 0 0 {name=l100 sig_type=std_logic lab=rqd_3}
C {sg13g2_pr/rhigh.sym} 100 1100 0 0 {name=RQD3 w=1u l=705u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1070 0 0 {name=l101 sig_type=std_logic lab=rqd_3}
C {lab_pin.sym} 100 1130 0 0 {name=l102 sig_type=std_logic lab=rqd_4}
C {sg13g2_pr/rhigh.sym} 360 1100 0 0 {name=RQD4 w=1u l=705u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1070 0 0 {name=l103 sig_type=std_logic lab=rqd_4}
C {lab_pin.sym} 360 1130 0 0 {name=l104 sig_type=std_logic lab=sqd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1100 0 0 {name=MPQD l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1130 0 0 {name=l105 sig_type=std_logic lab=qd}
C {lab_pin.sym} 600 1100 0 0 {name=l106 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 640 1070 0 0 {name=l107 sig_type=std_logic lab=sqd}
C {lab_pin.sym} 640 1100 0 0 {name=l108 sig_type=std_logic lab=sqd}
T {DAC reference current, 1/5 of MPQA} 660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1100 0 0 {name=MPQDC l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1130 0 0 {name=l109 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 860 1100 0 0 {name=l110 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 900 1070 0 0 {name=l111 sig_type=std_logic lab=qd}
C {lab_pin.sym} 900 1100 0 0 {name=l112 sig_type=std_logic lab=qd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1100 0 0 {name=MNDU l=34.5u w=17.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1070 0 0 {name=l113 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1120 1100 0 0 {name=l114 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1160 1130 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1100 0 0 {name=l116 sig_type=std_logic lab=vss}
T {diode for the DAC units, same L} 1180 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1100 0 0 {name=MAR l=1u w=500u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l117 sig_type=std_logic lab=vga}
C {lab_pin.sym} 1380 1100 0 0 {name=l118 sig_type=std_logic lab=vga}
C {lab_pin.sym} 1420 1130 0 0 {name=l119 sig_type=std_logic lab=na}
C {lab_pin.sym} 1420 1100 0 0 {name=l120 sig_type=std_logic lab=vss}
T {5x MA: same IC at 500 nA as MA at 100 nA} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1660 1100 0 0 {name=RA0 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1070 0 0 {name=l121 sig_type=std_logic lab=na}
C {lab_pin.sym} 1660 1130 0 0 {name=l122 sig_type=std_logic lab=ra_1}
T {1.6 Mohm, 0.5 uA gives VBOL} 1700 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 1100 0 0 {name=RA1 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1070 0 0 {name=l123 sig_type=std_logic lab=ra_1}
C {lab_pin.sym} 1920 1130 0 0 {name=l124 sig_type=std_logic lab=ra_2}
C {sg13g2_pr/rhigh.sym} 100 1300 0 0 {name=RA2 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1270 0 0 {name=l125 sig_type=std_logic lab=ra_2}
C {lab_pin.sym} 100 1330 0 0 {name=l126 sig_type=std_logic lab=ra_3}
C {sg13g2_pr/rhigh.sym} 360 1300 0 0 {name=RA3 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1270 0 0 {name=l127 sig_type=std_logic lab=ra_3}
C {lab_pin.sym} 360 1330 0 0 {name=l128 sig_type=std_logic lab=ra_4}
C {sg13g2_pr/rhigh.sym} 620 1300 0 0 {name=RA4 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1270 0 0 {name=l129 sig_type=std_logic lab=ra_4}
C {lab_pin.sym} 620 1330 0 0 {name=l130 sig_type=std_logic lab=ra_5}
C {sg13g2_pr/rhigh.sym} 880 1300 0 0 {name=RA5 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1270 0 0 {name=l131 sig_type=std_logic lab=ra_5}
C {lab_pin.sym} 880 1330 0 0 {name=l132 sig_type=std_logic lab=ra_6}
C {sg13g2_pr/rhigh.sym} 1140 1300 0 0 {name=RA6 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1270 0 0 {name=l133 sig_type=std_logic lab=ra_6}
C {lab_pin.sym} 1140 1330 0 0 {name=l134 sig_type=std_logic lab=ra_7}
C {sg13g2_pr/rhigh.sym} 1400 1300 0 0 {name=RA7 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1270 0 0 {name=l135 sig_type=std_logic lab=ra_7}
C {lab_pin.sym} 1400 1330 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1300 0 0 {name=MBR l=2u w=2200u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1330 0 0 {name=l137 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1640 1300 0 0 {name=l138 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1680 1270 0 0 {name=l139 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1680 1300 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {5x MB} 1700 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 1300 0 0 {name=RB0 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1270 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1330 0 0 {name=l142 sig_type=std_logic lab=rb_1}
T {7.6 units: VBOL less 16 LSB at 0.5 uA} 1960 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 1500 0 0 {name=RB1 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1470 0 0 {name=l143 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 100 1530 0 0 {name=l144 sig_type=std_logic lab=rb_2}
C {sg13g2_pr/rhigh.sym} 360 1500 0 0 {name=RB2 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1470 0 0 {name=l145 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 360 1530 0 0 {name=l146 sig_type=std_logic lab=rb_3}
C {sg13g2_pr/rhigh.sym} 620 1500 0 0 {name=RB3 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1470 0 0 {name=l147 sig_type=std_logic lab=rb_3}
C {lab_pin.sym} 620 1530 0 0 {name=l148 sig_type=std_logic lab=rb_4}
C {sg13g2_pr/rhigh.sym} 880 1500 0 0 {name=RB4 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1470 0 0 {name=l149 sig_type=std_logic lab=rb_4}
C {lab_pin.sym} 880 1530 0 0 {name=l150 sig_type=std_logic lab=rb_5}
C {sg13g2_pr/rhigh.sym} 1140 1500 0 0 {name=RB5 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1470 0 0 {name=l151 sig_type=std_logic lab=rb_5}
C {lab_pin.sym} 1140 1530 0 0 {name=l152 sig_type=std_logic lab=rb_6}
C {sg13g2_pr/rhigh.sym} 1400 1500 0 0 {name=RB6 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1470 0 0 {name=l153 sig_type=std_logic lab=rb_6}
C {lab_pin.sym} 1400 1530 0 0 {name=l154 sig_type=std_logic lab=rb_7}
C {sg13g2_pr/rhigh.sym} 1660 1500 0 0 {name=RB7 w=1u l=84.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1470 0 0 {name=l155 sig_type=std_logic lab=rb_7}
C {lab_pin.sym} 1660 1530 0 0 {name=l156 sig_type=std_logic lab=nb}
C {sg13g2_pr/cap_cmim.sym} 1920 1500 0 0 {name=CGA model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1470 0 0 {name=l157 sig_type=std_logic lab=vga}
C {lab_pin.sym} 1920 1530 0 0 {name=l158 sig_type=std_logic lab=vss}
T {VGA decoupling to vss} 1960 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1700 0 0 {name=CGB model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1670 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1730 0 0 {name=l160 sig_type=std_logic lab=vgb}
T {VGB decoupling to vdd} 140 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1700 0 0 {name=MA l=1u w=100u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1670 0 0 {name=l161 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 1700 0 0 {name=l162 sig_type=std_logic lab=vga}
C {lab_pin.sym} 380 1730 0 0 {name=l163 sig_type=std_logic lab=col}
C {lab_pin.sym} 380 1700 0 0 {name=l164 sig_type=std_logic lab=vss}
T {IC about 0.02 at 480 nA, bulk at vss} 400 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1700 0 0 {name=MB l=2u w=440u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1730 0 0 {name=l165 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 600 1700 0 0 {name=l166 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 640 1670 0 0 {name=l167 sig_type=std_logic lab=blind}
C {lab_pin.sym} 640 1700 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {IC as MA, long for DIBL, n-well at vdd} 660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1700 0 0 {name=MEN l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1670 0 0 {name=l169 sig_type=std_logic lab=x}
C {lab_pin.sym} 860 1700 0 0 {name=l170 sig_type=std_logic lab=row_en}
C {lab_pin.sym} 900 1730 0 0 {name=l171 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 900 1700 0 0 {name=l172 sig_type=std_logic lab=vss}
T {blind enable, outside the bolometer path; steers to MDUMP while row_en is low} 920 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1700 0 0 {name=MENP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1730 0 0 {name=l173 sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 1700 0 0 {name=l174 sig_type=std_logic lab=row_en_b}
C {lab_pin.sym} 1160 1670 0 0 {name=l175 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 1160 1700 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1700 0 0 {name=MU0_0 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 0 {name=l177 sig_type=std_logic lab=du0}
C {lab_pin.sym} 1380 1700 0 0 {name=l178 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1420 1730 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1700 0 0 {name=l180 sig_type=std_logic lab=vss}
T {unit, 1/35 of MNDU} 1440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1700 0 0 {name=MS0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1730 0 0 {name=l181 sig_type=std_logic lab=du0}
C {lab_pin.sym} 1640 1700 0 0 {name=l182 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 1680 1670 0 0 {name=l183 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1680 1700 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {steers the unit into RB} 1700 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1700 0 0 {name=MSD0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1730 0 0 {name=l185 sig_type=std_logic lab=du0}
C {lab_pin.sym} 1900 1700 0 0 {name=l186 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1940 1670 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1700 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {dump to vdd} 1960 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1900 0 0 {name=MU1_0 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1870 0 0 {name=l189 sig_type=std_logic lab=du1}
C {lab_pin.sym} 80 1900 0 0 {name=l190 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 120 1930 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1900 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1900 0 0 {name=MU1_1 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1870 0 0 {name=l193 sig_type=std_logic lab=du1}
C {lab_pin.sym} 340 1900 0 0 {name=l194 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 380 1930 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1900 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1900 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1930 0 0 {name=l197 sig_type=std_logic lab=du1}
C {lab_pin.sym} 600 1900 0 0 {name=l198 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 640 1870 0 0 {name=l199 sig_type=std_logic lab=nb}
C {lab_pin.sym} 640 1900 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1900 0 0 {name=MSD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1930 0 0 {name=l201 sig_type=std_logic lab=du1}
C {lab_pin.sym} 860 1900 0 0 {name=l202 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 900 1870 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1900 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1900 0 0 {name=MU2_0 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1870 0 0 {name=l205 sig_type=std_logic lab=du2}
C {lab_pin.sym} 1120 1900 0 0 {name=l206 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1160 1930 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1900 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1900 0 0 {name=MU2_1 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 0 {name=l209 sig_type=std_logic lab=du2}
C {lab_pin.sym} 1380 1900 0 0 {name=l210 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1420 1930 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1900 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1900 0 0 {name=MU2_2 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1870 0 0 {name=l213 sig_type=std_logic lab=du2}
C {lab_pin.sym} 1640 1900 0 0 {name=l214 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1680 1930 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1900 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1900 0 0 {name=MU2_3 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1870 0 0 {name=l217 sig_type=std_logic lab=du2}
C {lab_pin.sym} 1900 1900 0 0 {name=l218 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1940 1930 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1900 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2100 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2130 0 0 {name=l221 sig_type=std_logic lab=du2}
C {lab_pin.sym} 80 2100 0 0 {name=l222 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 120 2070 0 0 {name=l223 sig_type=std_logic lab=nb}
C {lab_pin.sym} 120 2100 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2100 0 0 {name=MSD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2130 0 0 {name=l225 sig_type=std_logic lab=du2}
C {lab_pin.sym} 340 2100 0 0 {name=l226 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 380 2070 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2100 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2100 0 0 {name=MU3_0 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2070 0 0 {name=l229 sig_type=std_logic lab=du3}
C {lab_pin.sym} 600 2100 0 0 {name=l230 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 640 2130 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2100 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2100 0 0 {name=MU3_1 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2070 0 0 {name=l233 sig_type=std_logic lab=du3}
C {lab_pin.sym} 860 2100 0 0 {name=l234 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 900 2130 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2100 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2100 0 0 {name=MU3_2 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2070 0 0 {name=l237 sig_type=std_logic lab=du3}
C {lab_pin.sym} 1120 2100 0 0 {name=l238 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1160 2130 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2100 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2100 0 0 {name=MU3_3 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 0 {name=l241 sig_type=std_logic lab=du3}
C {lab_pin.sym} 1380 2100 0 0 {name=l242 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1420 2130 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2100 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 2100 0 0 {name=MU3_4 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2070 0 0 {name=l245 sig_type=std_logic lab=du3}
C {lab_pin.sym} 1640 2100 0 0 {name=l246 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1680 2130 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 2100 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2100 0 0 {name=MU3_5 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2070 0 0 {name=l249 sig_type=std_logic lab=du3}
C {lab_pin.sym} 1900 2100 0 0 {name=l250 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1940 2130 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 2100 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2300 0 0 {name=MU3_6 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2270 0 0 {name=l253 sig_type=std_logic lab=du3}
C {lab_pin.sym} 80 2300 0 0 {name=l254 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 120 2330 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2300 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2300 0 0 {name=MU3_7 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2270 0 0 {name=l257 sig_type=std_logic lab=du3}
C {lab_pin.sym} 340 2300 0 0 {name=l258 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 380 2330 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2300 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2300 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2330 0 0 {name=l261 sig_type=std_logic lab=du3}
C {lab_pin.sym} 600 2300 0 0 {name=l262 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 640 2270 0 0 {name=l263 sig_type=std_logic lab=nb}
C {lab_pin.sym} 640 2300 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2300 0 0 {name=MSD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2330 0 0 {name=l265 sig_type=std_logic lab=du3}
C {lab_pin.sym} 860 2300 0 0 {name=l266 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 900 2270 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2300 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2300 0 0 {name=MU4_0 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2270 0 0 {name=l269 sig_type=std_logic lab=du4}
C {lab_pin.sym} 1120 2300 0 0 {name=l270 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1160 2330 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2300 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2300 0 0 {name=MU4_1 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=l273 sig_type=std_logic lab=du4}
C {lab_pin.sym} 1380 2300 0 0 {name=l274 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1420 2330 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2300 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 2300 0 0 {name=MU4_2 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2270 0 0 {name=l277 sig_type=std_logic lab=du4}
C {lab_pin.sym} 1640 2300 0 0 {name=l278 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1680 2330 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 2300 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2300 0 0 {name=MU4_3 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2270 0 0 {name=l281 sig_type=std_logic lab=du4}
C {lab_pin.sym} 1900 2300 0 0 {name=l282 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1940 2330 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 2300 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2500 0 0 {name=MU4_4 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2470 0 0 {name=l285 sig_type=std_logic lab=du4}
C {lab_pin.sym} 80 2500 0 0 {name=l286 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 120 2530 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2500 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2500 0 0 {name=MU4_5 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2470 0 0 {name=l289 sig_type=std_logic lab=du4}
C {lab_pin.sym} 340 2500 0 0 {name=l290 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 380 2530 0 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2500 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2500 0 0 {name=MU4_6 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2470 0 0 {name=l293 sig_type=std_logic lab=du4}
C {lab_pin.sym} 600 2500 0 0 {name=l294 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 640 2530 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2500 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2500 0 0 {name=MU4_7 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2470 0 0 {name=l297 sig_type=std_logic lab=du4}
C {lab_pin.sym} 860 2500 0 0 {name=l298 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 900 2530 0 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2500 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2500 0 0 {name=MU4_8 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2470 0 0 {name=l301 sig_type=std_logic lab=du4}
C {lab_pin.sym} 1120 2500 0 0 {name=l302 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1160 2530 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2500 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2500 0 0 {name=MU4_9 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 0 {name=l305 sig_type=std_logic lab=du4}
C {lab_pin.sym} 1380 2500 0 0 {name=l306 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1420 2530 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2500 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 2500 0 0 {name=MU4_10 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2470 0 0 {name=l309 sig_type=std_logic lab=du4}
C {lab_pin.sym} 1640 2500 0 0 {name=l310 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1680 2530 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 2500 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2500 0 0 {name=MU4_11 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2470 0 0 {name=l313 sig_type=std_logic lab=du4}
C {lab_pin.sym} 1900 2500 0 0 {name=l314 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 1940 2530 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 2500 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2700 0 0 {name=MU4_12 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2670 0 0 {name=l317 sig_type=std_logic lab=du4}
C {lab_pin.sym} 80 2700 0 0 {name=l318 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 120 2730 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2700 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2700 0 0 {name=MU4_13 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2670 0 0 {name=l321 sig_type=std_logic lab=du4}
C {lab_pin.sym} 340 2700 0 0 {name=l322 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 380 2730 0 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2700 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2700 0 0 {name=MU4_14 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2670 0 0 {name=l325 sig_type=std_logic lab=du4}
C {lab_pin.sym} 600 2700 0 0 {name=l326 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 640 2730 0 0 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2700 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2700 0 0 {name=MU4_15 l=34.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2670 0 0 {name=l329 sig_type=std_logic lab=du4}
C {lab_pin.sym} 860 2700 0 0 {name=l330 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 900 2730 0 0 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2700 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2700 0 0 {name=MS4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2730 0 0 {name=l333 sig_type=std_logic lab=du4}
C {lab_pin.sym} 1120 2700 0 0 {name=l334 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 1160 2670 0 0 {name=l335 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1160 2700 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2700 0 0 {name=MSD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2730 0 0 {name=l337 sig_type=std_logic lab=du4}
C {lab_pin.sym} 1380 2700 0 0 {name=l338 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1420 2670 0 0 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2700 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 3000 0 0 {name=MDUMP l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2970 0 0 {name=l349 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 600 3000 0 0 {name=l350 sig_type=std_logic lab=row_en_b}
C {lab_pin.sym} 640 3030 0 0 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 3000 0 0 {name=l352 sig_type=std_logic lab=vss}
T {MB's current is dumped to vss while row_en is low: the blind node stays at its operating point, so the next line starts without a slow recovery of its capacitance} 660 3040 0 0 0.2 0.2 {}
