v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p2 lab=ib_inj}
C {ipin.sym} -300 120 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vgar}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vga}
C {iopin.sym} -300 240 0 0 {name=p6 lab=na}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vgbr}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vgb}
C {iopin.sym} -300 360 0 0 {name=p9 lab=nb}
C {iopin.sym} -300 400 0 0 {name=p10 lab=dump}
T {REPLICA CURRENT PAIR} 40 20 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 100 120 0 0 {name=RPR w=2u l=282u model=rhigh body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 100 90 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 150 0 0 {name=l2 sig_type=std_logic lab=spr}
T {1 Mohm, 0.5 V of degeneration, matched to RQA and RQB} 140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 120 0 0 {name=MPR l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l3 sig_type=std_logic lab=prc}
C {lab_pin.sym} 480 90 0 0 {name=l4 sig_type=std_logic lab=spr}
C {lab_pin.sym} 440 120 0 0 {name=l5 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 480 120 0 0 {name=l6 sig_type=std_logic lab=spr}
T {takes ib_inj, equal to MPQA, n-well at its source} 500 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 120 0 0 {name=MPRC l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 150 0 0 {name=l7 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 840 90 0 0 {name=l8 sig_type=std_logic lab=prc}
C {lab_pin.sym} 800 120 0 0 {name=l9 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 840 120 0 0 {name=l10 sig_type=std_logic lab=prc}
T {cascode equal to MPQAC, own n-well} 860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1180 120 0 0 {name=RLP w=1u l=141u model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1180 90 0 0 {name=l11 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1180 150 0 0 {name=l12 sig_type=std_logic lab=ib_inj}
T {0.2 V between the gate lines keeps the cascodes saturated} 1220 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1540 120 0 0 {name=RQA w=2u l=282u model=rhigh body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1540 90 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 150 0 0 {name=l14 sig_type=std_logic lab=sqa}
T {noise of MPQA cut by 1 + gm R} 1580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 120 0 0 {name=RPF w=0.5u l=70.5u model=rhigh body=vss spiceprefix=X b=99 m=1}
C {lab_pin.sym} 1900 90 0 0 {name=l15 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1900 150 0 0 {name=l16 sig_type=std_logic lab=vprf}
T {19 Mohm into CPF: bias noise common to both replicas stops near 900 Hz} 1940 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2260 120 0 0 {name=CPF model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
C {lab_pin.sym} 2260 90 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 150 0 0 {name=l18 sig_type=std_logic lab=vprf}
T {9.6 pF} 2300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 360 0 0 {name=MPQA l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 0 {name=l19 sig_type=std_logic lab=qa}
C {lab_pin.sym} 120 330 0 0 {name=l20 sig_type=std_logic lab=sqa}
C {lab_pin.sym} 80 360 0 0 {name=l21 sig_type=std_logic lab=vprf}
C {lab_pin.sym} 120 360 0 0 {name=l22 sig_type=std_logic lab=sqa}
T {matched pair with MPQB} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 360 0 0 {name=MPQAC l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 390 0 0 {name=l23 sig_type=std_logic lab=vgar}
C {lab_pin.sym} 480 330 0 0 {name=l24 sig_type=std_logic lab=qa}
C {lab_pin.sym} 440 360 0 0 {name=l25 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 480 360 0 0 {name=l26 sig_type=std_logic lab=qa}
T {cascodes in own n-wells} 500 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 820 360 0 0 {name=RQB w=2u l=282u model=rhigh body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 820 330 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 390 0 0 {name=l28 sig_type=std_logic lab=sqb}
T {equal to RQA} 860 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 360 0 0 {name=MPQB l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 390 0 0 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1200 330 0 0 {name=l30 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1160 360 0 0 {name=l31 sig_type=std_logic lab=vprf}
C {lab_pin.sym} 1200 360 0 0 {name=l32 sig_type=std_logic lab=sqb}
T {equal to MPQA} 1220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 360 0 0 {name=MPQBC l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 390 0 0 {name=l33 sig_type=std_logic lab=vndc}
C {lab_pin.sym} 1560 330 0 0 {name=l34 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 360 0 0 {name=l35 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 1560 360 0 0 {name=l36 sig_type=std_logic lab=qb}
T {equal to MPQAC} 1580 400 0 0 0.2 0.2 {}
T {BLIND REPLICA SINK} 40 620 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 100 720 0 0 {name=RLN w=1u l=141u model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 100 690 0 0 {name=l37 sig_type=std_logic lab=vndc}
C {lab_pin.sym} 100 750 0 0 {name=l38 sig_type=std_logic lab=vnd}
T {low-voltage cascode bias, as RLP} 140 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 720 0 0 {name=MNDC l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 690 0 0 {name=l39 sig_type=std_logic lab=vnd}
C {lab_pin.sym} 480 750 0 0 {name=l40 sig_type=std_logic lab=mdc}
C {lab_pin.sym} 440 720 0 0 {name=l41 sig_type=std_logic lab=vndc}
C {lab_pin.sym} 480 720 0 0 {name=l42 sig_type=std_logic lab=vss}
T {cascode, small: only holds the drain of MND} 500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 720 0 0 {name=MND l=8u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 690 0 0 {name=l43 sig_type=std_logic lab=mdc}
C {lab_pin.sym} 840 750 0 0 {name=l44 sig_type=std_logic lab=snd}
C {lab_pin.sym} 800 720 0 0 {name=l45 sig_type=std_logic lab=vnd}
C {lab_pin.sym} 840 720 0 0 {name=l46 sig_type=std_logic lab=vss}
T {large area and degenerated: its noise reaches only the blind side} 860 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1180 720 0 0 {name=RND w=2u l=282u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1180 690 0 0 {name=l47 sig_type=std_logic lab=snd}
C {lab_pin.sym} 1180 750 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.8 Mohm, 0.4 V of degeneration} 1220 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 720 0 0 {name=MNQB l=8u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 690 0 0 {name=l49 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1560 750 0 0 {name=l50 sig_type=std_logic lab=snq}
C {lab_pin.sym} 1520 720 0 0 {name=l51 sig_type=std_logic lab=vnd}
C {lab_pin.sym} 1560 720 0 0 {name=l52 sig_type=std_logic lab=vss}
T {sink for the blind replica} 1580 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 720 0 0 {name=RNQB w=2u l=282u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1900 690 0 0 {name=l53 sig_type=std_logic lab=snq}
C {lab_pin.sym} 1900 750 0 0 {name=l54 sig_type=std_logic lab=vss}
T {equal to RND} 1940 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 720 0 0 {name=MNQBC l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 690 0 0 {name=l55 sig_type=std_logic lab=vgbr}
C {lab_pin.sym} 2280 750 0 0 {name=l56 sig_type=std_logic lab=nq}
C {lab_pin.sym} 2240 720 0 0 {name=l57 sig_type=std_logic lab=vndc}
C {lab_pin.sym} 2280 720 0 0 {name=l58 sig_type=std_logic lab=vss}
T {cascode, as MNDC} 2300 760 0 0 0.2 0.2 {}
T {REPLICA RESISTORS} 40 980 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 100 1080 0 0 {name=RA w=1u l=141u model=rhigh body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 100 1050 0 0 {name=l59 sig_type=std_logic lab=na}
C {lab_pin.sym} 100 1110 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1.6 Mohm: 0.5 uA sets VBOL} 140 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 460 1080 0 0 {name=RB w=1u l=141u model=rhigh body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 460 1050 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1110 0 0 {name=l62 sig_type=std_logic lab=nb}
T {equal to RA} 500 1120 0 0 0.2 0.2 {}
T {GATE FILTERS} 40 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 100 1440 0 0 {name=RFA w=0.5u l=70.5u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 100 1410 0 0 {name=l63 sig_type=std_logic lab=vgar}
C {lab_pin.sym} 100 1470 0 0 {name=l64 sig_type=std_logic lab=vga}
T {1.9 Mohm: with the replica's own 1.7 Mohm, a pole near 2 kHz on 20 pF} 140 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1440 0 0 {name=CGA model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 460 1410 0 0 {name=l65 sig_type=std_logic lab=vga}
C {lab_pin.sym} 460 1470 0 0 {name=l66 sig_type=std_logic lab=vss}
T {20 pF to vss} 500 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 820 1440 0 0 {name=RFB w=0.5u l=70.5u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 820 1410 0 0 {name=l67 sig_type=std_logic lab=vgbr}
C {lab_pin.sym} 820 1470 0 0 {name=l68 sig_type=std_logic lab=vgb}
T {as RFA} 860 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 1440 0 0 {name=CGB model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 1410 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1470 0 0 {name=l70 sig_type=std_logic lab=vgb}
T {20 pF to vdd, so vgb rides with vdd} 1220 1480 0 0 0.2 0.2 {}
T {DUMP NODE FOLLOWER} 40 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 100 1800 0 0 {name=RPT w=2u l=282u model=rhigh body=vss spiceprefix=X b=24 m=1}
C {lab_pin.sym} 100 1770 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1830 0 0 {name=l72 sig_type=std_logic lab=spt}
T {5 Mohm: a fifth of RQA's current} 140 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1800 0 0 {name=MPT l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1830 0 0 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 1770 0 0 {name=l74 sig_type=std_logic lab=spt}
C {lab_pin.sym} 440 1800 0 0 {name=l75 sig_type=std_logic lab=vprf}
C {lab_pin.sym} 480 1800 0 0 {name=l76 sig_type=std_logic lab=spt}
T {tail, a fifth of MPQA: 0.1 uA} 500 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 1800 0 0 {name=MI1 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1830 0 0 {name=l77 sig_type=std_logic lab=m1}
C {lab_pin.sym} 840 1770 0 0 {name=l78 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 1800 0 0 {name=l79 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 840 1800 0 0 {name=l80 sig_type=std_logic lab=tail}
T {input pair, n-well on tail, 40 um2 a side} 860 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 1800 0 0 {name=MI2 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1830 0 0 {name=l81 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1200 1770 0 0 {name=l82 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1160 1800 0 0 {name=l83 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1200 1800 0 0 {name=l84 sig_type=std_logic lab=tail}
T {40 um2 a side: offset about 1 mV} 1220 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1800 0 0 {name=MN1 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l85 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1560 1830 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=l87 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1560 1800 0 0 {name=l88 sig_type=std_logic lab=vss}
T {mirror load, 40 um2 for offset} 1580 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1800 0 0 {name=MN2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1770 0 0 {name=l89 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1920 1830 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1800 0 0 {name=l91 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1920 1800 0 0 {name=l92 sig_type=std_logic lab=vss}
T {sinks or sources the dumped current, up to the 0.1 uA tail} 1940 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2260 1800 0 0 {name=CDUMP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2260 1770 0 0 {name=l93 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2260 1830 0 0 {name=l94 sig_type=std_logic lab=vss}
T {1 pF: takes the slices' charge at the start of a line} 2300 1840 0 0 0.2 0.2 {}
