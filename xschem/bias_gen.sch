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
T {CORE} 40 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=RDA w=1u l=139.99u model=rhigh body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=sa}
T {1.2 Mohm, 0.25 V of degeneration keeps PMOS flicker out of vcm} 140 140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 100 0 0 {name=MPA l=4u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l3 sig_type=std_logic lab=sa}
C {lab_pin.sym} 440 100 0 0 {name=l4 sig_type=std_logic lab=vp}
C {lab_pin.sym} 480 130 0 0 {name=l5 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {mirror of MPB, 1:1} 500 140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 820 100 0 0 {name=RDB w=1u l=139.99u model=rhigh body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 820 70 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 130 0 0 {name=l8 sig_type=std_logic lab=sb}
T {as RDA; one serpentine device, since a chain of units stalled gmin stepping} 860 140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 100 0 0 {name=MPB l=4u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l9 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1160 100 0 0 {name=l10 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1200 130 0 0 {name=l11 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1200 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {core diode, L = 4 um for matching} 1220 140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 100 0 0 {name=MNAC l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 70 0 0 {name=l13 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1520 100 0 0 {name=l14 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1560 130 0 0 {name=l15 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1560 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {stacked diode, sets vnc for the cascodes} 1580 140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MNA l=8u w=120u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l17 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1880 100 0 0 {name=l18 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1920 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {unit, weak inversion, large area for flicker} 1940 140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 360 0 0 {name=MNBC l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l21 sig_type=std_logic lab=vp}
C {lab_pin.sym} 80 360 0 0 {name=l22 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 120 390 0 0 {name=l23 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 120 360 0 0 {name=l24 sig_type=std_logic lab=vss}
T {cascode, equal drain voltages for MNA and MNB} 140 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 360 0 0 {name=MNB l=8u w=960u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 330 0 0 {name=l25 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 440 360 0 0 {name=l26 sig_type=std_logic lab=vn}
C {lab_pin.sym} 480 390 0 0 {name=l27 sig_type=std_logic lab=ns}
C {lab_pin.sym} 480 360 0 0 {name=l28 sig_type=std_logic lab=vss}
T {K = 8, bulk at vss so I = UT ln K / RS} 500 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 360 0 0 {name=RS w=1u l=905u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 330 0 0 {name=l29 sig_type=std_logic lab=ns}
C {lab_pin.sym} 820 390 0 0 {name=l30 sig_type=std_logic lab=vss}
T {rppd: nearly flat with temperature, sets about 240 nA} 860 400 0 0 0 0.2 0.2 {}
T {START-UP} 40 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 620 0 0 {name=RSU w=0.5u l=70.5u model=rhigh body=vss spiceprefix=X b=99 m=1}
C {lab_pin.sym} 100 590 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 650 0 0 {name=l33 sig_type=std_logic lab=su}
T {19 Mohm: su sits at vdd while the core is off, and 0.1 to 0.2 uA flow once it runs} 140 660 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 620 0 0 {name=MSU1 l=8u w=120u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 590 0 0 {name=l35 sig_type=std_logic lab=su}
C {lab_pin.sym} 440 620 0 0 {name=l36 sig_type=std_logic lab=vn}
C {lab_pin.sym} 480 650 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 620 0 0 {name=l38 sig_type=std_logic lab=vss}
T {copy of MNA: pulls su low once the core runs. It senses vn, which gmin and leakage can only pull down, so neither can fake a running core} 500 660 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 620 0 0 {name=MSU3 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 590 0 0 {name=l47 sig_type=std_logic lab=vp}
C {lab_pin.sym} 800 620 0 0 {name=l48 sig_type=std_logic lab=su}
C {lab_pin.sym} 840 650 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 620 0 0 {name=l50 sig_type=std_logic lab=vss}
T {kick of 1 to 3 uA out of vp while su is high. It feeds the core through the PMOS mirror, never straight into vnc or vn, where it would fool MSU1} 860 660 0 0 0 0.2 0.2 {}
T {VCM} 40 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 880 0 0 {name=RDV w=1u l=169.12u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 850 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 910 0 0 {name=l52 sig_type=std_logic lab=sv}
T {RDB / 5} 140 920 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 880 0 0 {name=MPV l=4u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l53 sig_type=std_logic lab=sv}
C {lab_pin.sym} 440 880 0 0 {name=l54 sig_type=std_logic lab=vp}
C {lab_pin.sym} 480 910 0 0 {name=l55 sig_type=std_logic lab=vr}
C {lab_pin.sym} 480 880 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {five MPB, 1.2 uA: RV / 5 charges the filter five times faster} 500 920 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 820 880 0 0 {name=RV w=1u l=147.23u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 820 850 0 0 {name=l57 sig_type=std_logic lab=vr}
C {lab_pin.sym} 820 910 0 0 {name=l58 sig_type=std_logic lab=vss}
T {840 kohm, a fifth of the former 21 units, for five times the current} 860 920 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 880 0 0 {name=CV1 model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 850 0 0 {name=l59 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1180 910 0 0 {name=l60 sig_type=std_logic lab=vss}
T {first pole with RV} 1220 920 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1540 880 0 0 {name=RF w=1u l=139.79u model=rhigh body=vss spiceprefix=X b=79 m=1}
C {lab_pin.sym} 1540 850 0 0 {name=l61 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1540 910 0 0 {name=l62 sig_type=std_logic lab=vcm}
T {16 Mohm, second pole; no DC current, vcm only drives gates} 1580 920 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 880 0 0 {name=CV2 model=cap_cmim w=200u l=200u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 850 0 0 {name=l63 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1900 910 0 0 {name=l64 sig_type=std_logic lab=vss}
T {second pole with RF} 1940 920 0 0 0 0.2 0.2 {}
T {FAST SETTLE} 40 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1140 0 0 {name=MTB l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1110 0 0 {name=l65 sig_type=std_logic lab=timer_bias}
C {lab_pin.sym} 80 1140 0 0 {name=l66 sig_type=std_logic lab=vn}
C {lab_pin.sym} 120 1170 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1140 0 0 {name=l68 sig_type=std_logic lab=vss}
T {MNA / 40, about 5 nA} 140 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1140 0 0 {name=MTD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1110 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1140 0 0 {name=l70 sig_type=std_logic lab=timer_bias}
C {lab_pin.sym} 480 1170 0 0 {name=l71 sig_type=std_logic lab=timer_bias}
C {lab_pin.sym} 480 1140 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {mirror diode, as MTC} 500 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 1140 0 0 {name=MTC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1110 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1140 0 0 {name=l74 sig_type=std_logic lab=timer_bias}
C {lab_pin.sym} 840 1170 0 0 {name=l75 sig_type=std_logic lab=timer}
C {lab_pin.sym} 840 1140 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {charges CT, no current once timer is at vdd} 860 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 1140 0 0 {name=CT model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 1110 0 0 {name=l77 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1180 1170 0 0 {name=l78 sig_type=std_logic lab=vss}
T {holds settle for 0.5 to 1.2 ms after power-up} 1220 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1140 0 0 {name=MSP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1110 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1140 0 0 {name=l80 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1560 1170 0 0 {name=l81 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1560 1140 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {long, limits the crowbar current while timer ramps} 1580 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1140 0 0 {name=MSN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1110 0 0 {name=l83 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1880 1140 0 0 {name=l84 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1920 1170 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1140 0 0 {name=l86 sig_type=std_logic lab=vss}
T {as MSP} 1940 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1400 0 0 {name=MFS l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l87 sig_type=std_logic lab=vr}
C {lab_pin.sym} 80 1400 0 0 {name=l88 sig_type=std_logic lab=settle}
C {lab_pin.sym} 120 1430 0 0 {name=l89 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 1400 0 0 {name=l90 sig_type=std_logic lab=vss}
T {shorts RF during power-up; off, it sees no drain-source voltage and a minimal junction on vcm} 140 1440 0 0 0 0.2 0.2 {}
T {OUTPUTS} 40 1600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1660 0 0 {name=MNOCTIA l=8u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1630 0 0 {name=l91 sig_type=std_logic lab=o_ib_ctia}
C {lab_pin.sym} 80 1660 0 0 {name=l92 sig_type=std_logic lab=vn}
C {lab_pin.sym} 120 1690 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1660 0 0 {name=l94 sig_type=std_logic lab=vss}
T {2 x MNA} 140 1700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1660 0 0 {name=MNOCTIAC l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1630 0 0 {name=l95 sig_type=std_logic lab=ib_ctia}
C {lab_pin.sym} 440 1660 0 0 {name=l96 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 480 1690 0 0 {name=l97 sig_type=std_logic lab=o_ib_ctia}
C {lab_pin.sym} 480 1660 0 0 {name=l98 sig_type=std_logic lab=vss}
T {cascode, 2 x MNAC} 500 1700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 1660 0 0 {name=MNOSH l=8u w=120u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1630 0 0 {name=l99 sig_type=std_logic lab=o_ib_sh}
C {lab_pin.sym} 800 1660 0 0 {name=l100 sig_type=std_logic lab=vn}
C {lab_pin.sym} 840 1690 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1660 0 0 {name=l102 sig_type=std_logic lab=vss}
T {1 x MNA} 860 1700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1660 0 0 {name=MNOSHC l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1630 0 0 {name=l103 sig_type=std_logic lab=ib_sh}
C {lab_pin.sym} 1160 1660 0 0 {name=l104 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1200 1690 0 0 {name=l105 sig_type=std_logic lab=o_ib_sh}
C {lab_pin.sym} 1200 1660 0 0 {name=l106 sig_type=std_logic lab=vss}
T {cascode, 1 x MNAC} 1220 1700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1660 0 0 {name=MNOINJ l=8u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1630 0 0 {name=l107 sig_type=std_logic lab=o_ib_inj}
C {lab_pin.sym} 1520 1660 0 0 {name=l108 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1560 1690 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 1660 0 0 {name=l110 sig_type=std_logic lab=vss}
T {2 x MNA} 1580 1700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1660 0 0 {name=MNOINJC l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1630 0 0 {name=l111 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 1880 1660 0 0 {name=l112 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1920 1690 0 0 {name=l113 sig_type=std_logic lab=o_ib_inj}
C {lab_pin.sym} 1920 1660 0 0 {name=l114 sig_type=std_logic lab=vss}
T {cascode, 2 x MNAC} 1940 1700 0 0 0 0.2 0.2 {}
