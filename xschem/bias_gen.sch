v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 680 0 1 {name=p1 lab=vss}
C {opin.sym} 1300 1320 0 0 {name=p2 lab=vcm}
C {iopin.sym} 1280 240 0 0 {name=p3 lab=ib_ctia}
C {iopin.sym} 1520 240 0 0 {name=p4 lab=ib_sh}
C {iopin.sym} 1760 240 0 0 {name=p5 lab=ib_inj}
N 0 0 120 0 {}
N 120 0 640 0 {}
N 640 0 880 0 {}
N 880 0 2040 0 {}
N 0 680 120 680 {}
N 120 680 320 680 {}
N 320 680 640 680 {}
N 640 680 880 680 {}
N 880 680 1280 680 {}
N 1280 680 1520 680 {}
N 1520 680 1760 680 {}
N 1760 680 2040 680 {}
N 0 840 640 840 {}
N 640 840 1440 840 {}
N 1440 840 1620 840 {}
N 1620 840 1840 840 {}
N 1840 840 2040 840 {}
N 0 1520 640 1520 {}
N 640 1520 760 1520 {}
N 760 1520 1200 1520 {}
N 1200 1520 1440 1520 {}
N 1440 1520 1620 1520 {}
N 1620 1520 1840 1520 {}
N 1840 1520 2040 1520 {}
N 640 0 640 50 {}
N 880 0 880 50 {}
N 640 110 640 140 {}
N 640 140 640 170 {}
N 880 110 880 140 {}
N 880 140 880 170 {}
N 680 200 800 200 {}
N 800 200 840 200 {}
N 800 200 800 260 {}
N 800 260 880 260 {}
N 880 230 880 260 {}
N 640 230 640 270 {}
N 640 270 640 280 {}
N 640 280 640 310 {}
N 880 260 880 285 {}
N 880 285 880 310 {}
N 680 340 720 340 {}
N 720 340 840 340 {}
N 720 280 720 340 {}
N 640 280 720 280 {}
N 640 370 640 400 {}
N 640 400 640 430 {}
N 880 370 880 400 {}
N 880 400 880 430 {}
N 680 460 760 460 {}
N 760 460 840 460 {}
N 760 400 760 460 {}
N 640 400 760 400 {}
N 640 460 640 490 {}
N 640 490 640 680 {}
N 880 490 880 515 {}
N 880 515 880 530 {}
N 880 590 880 680 {}
N 120 0 120 50 {}
N 120 460 120 490 {}
N 120 110 120 250 {}
N 120 250 120 380 {}
N 120 380 120 430 {}
N 120 490 120 680 {}
N 320 460 320 490 {}
N 120 380 260 380 {}
N 260 380 260 460 {}
N 260 460 280 460 {}
N 320 380 320 430 {}
N 320 490 320 680 {}
N 1280 240 1280 310 {}
N 1280 370 1280 400 {}
N 1280 400 1280 430 {}
N 1280 460 1280 490 {}
N 1280 490 1280 680 {}
N 1520 240 1520 310 {}
N 1520 370 1520 400 {}
N 1520 400 1520 430 {}
N 1520 460 1520 490 {}
N 1520 490 1520 680 {}
N 1760 240 1760 310 {}
N 1760 370 1760 400 {}
N 1760 400 1760 430 {}
N 1760 460 1760 490 {}
N 1760 490 1760 680 {}
N 640 840 640 890 {}
N 640 950 640 980 {}
N 640 980 640 1010 {}
N 640 1070 640 1110 {}
N 640 1110 640 1140 {}
N 640 1140 760 1140 {}
N 760 1140 900 1140 {}
N 900 1140 1040 1140 {}
N 640 1140 640 1210 {}
N 640 1270 640 1520 {}
N 760 1140 760 1350 {}
N 760 1410 760 1520 {}
N 900 1140 900 1210 {}
N 1040 1140 1040 1210 {}
N 900 1270 900 1320 {}
N 900 1320 1040 1320 {}
N 1040 1320 1200 1320 {}
N 1200 1320 1300 1320 {}
N 1040 1270 1040 1320 {}
N 1200 1320 1200 1370 {}
N 1200 1430 1200 1520 {}
N 1440 890 1440 920 {}
N 1440 840 1440 890 {}
N 1620 890 1620 920 {}
N 1620 840 1620 890 {}
N 1480 920 1520 920 {}
N 1520 920 1580 920 {}
N 1520 920 1520 980 {}
N 1440 980 1520 980 {}
N 1440 1240 1440 1270 {}
N 1440 950 1440 980 {}
N 1440 980 1440 1090 {}
N 1440 1090 1440 1210 {}
N 1440 1270 1440 1520 {}
N 1620 950 1620 1090 {}
N 1620 1090 1620 1140 {}
N 1620 1140 1760 1140 {}
N 1620 1140 1620 1370 {}
N 1620 1430 1620 1520 {}
N 1840 1050 1840 1080 {}
N 1840 1200 1840 1230 {}
N 1840 840 1840 1050 {}
N 1840 1230 1840 1520 {}
N 1760 1080 1800 1080 {}
N 1760 1080 1760 1140 {}
N 1760 1140 1760 1200 {}
N 1760 1200 1800 1200 {}
N 1840 1110 1840 1140 {}
N 1840 1140 1840 1170 {}
N 1840 1140 1920 1140 {}
C {sg13g2_pr/rhigh.sym} 640 80 0 0 {name=RDA w=1u l=139.99u model=rhigh body=vss spiceprefix=X b=5 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 200 0 1 {name=MPA l=4u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 880 80 0 0 {name=RDB w=1u l=139.99u model=rhigh body=vss spiceprefix=X b=5 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 200 0 0 {name=MPB l=4u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 340 0 1 {name=MNAC l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 460 0 1 {name=MNA l=8u w=120u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 340 0 0 {name=MNBC l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 460 0 0 {name=MNB l=8u w=960u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 880 560 0 0 {name=RS w=1u l=128.2u model=rppd body=vss spiceprefix=X b=6 m=1}
C {sg13g2_pr/rhigh.sym} 120 80 0 0 {name=RSU w=0.5u l=70.5u model=rhigh body=vss spiceprefix=X b=99 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 460 0 0 {name=MSU1 l=8u w=120u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 460 0 0 {name=MSU3 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 640 920 0 0 {name=RDV w=1u l=55.56u model=rhigh body=vss spiceprefix=X b=2 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1040 0 0 {name=MPV l=4u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 640 1240 0 0 {name=RV w=1u l=117.54u model=rhigh body=vss spiceprefix=X b=4 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1370 1 0 {name=CV1 l=20u w=120u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 790 1390 760 1390 {lab=}
N 730 1390 760 1390 {lab=}
N 760 1390 760 1410 {lab=}
T {MOS cap, 9.8 pF} 800 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 1240 0 0 {name=RF w=1u l=139.79u model=rhigh body=vss spiceprefix=X b=79 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1390 1 0 {name=CV2 l=20u w=720u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1230 1410 1200 1410 {lab=}
N 1170 1410 1200 1410 {lab=}
N 1200 1410 1200 1430 {lab=}
T {MOS cap in inversion,
59 pF at vcm} 1240 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1240 0 0 {name=MTB l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 920 0 1 {name=MTD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 920 0 0 {name=MTC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 1390 1 0 {name=CT l=20u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1650 1410 1620 1410 {lab=}
N 1590 1410 1620 1410 {lab=}
N 1620 1410 1620 1430 {lab=}
T {MOS cap, in depletion
below 0.6 V: four fingers
keep the release near 1 ms} 1660 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1080 0 0 {name=MSP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1200 0 0 {name=MSN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1240 0 0 {name=MFS l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 460 0 0 {name=MNOCTIA l=8u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 340 0 0 {name=MNOCTIAC l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 460 0 0 {name=MNOSH l=8u w=120u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 340 0 0 {name=MNOSHC l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 460 0 0 {name=MNOINJ l=8u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 340 0 0 {name=MNOINJC l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 840 0 0 {name=n1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1520 0 0 {name=n2 sig_type=std_logic lab=vss}
T {CORE: BETA MULTIPLIER} 560 -80 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 640 140 0 0 {name=n3 sig_type=std_logic lab=sa}
C {lab_pin.sym} 880 140 2 0 {name=n4 sig_type=std_logic lab=sb}
C {lab_pin.sym} 640 200 0 0 {name=n5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 2 0 {name=n6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 285 2 0 {name=n7 sig_type=std_logic lab=vp}
C {lab_pin.sym} 640 270 0 0 {name=n8 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 880 400 2 0 {name=n9 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 640 400 0 0 {name=n10 sig_type=std_logic lab=vn}
C {lab_pin.sym} 640 340 0 0 {name=n11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 340 2 0 {name=n12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 460 2 0 {name=n13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 515 2 0 {name=n14 sig_type=std_logic lab=ns}
T {1.2 Mohm, 0.25 V of
degeneration keeps PMOS
flicker out of vcm} 440 40 0 0 0.2 0.2 {}
T {as RDA; one serpentine
device, since a chain of
units stalled gmin stepping} 990 30 0 0 0.2 0.2 {}
T {MPA: mirror
of MPB, 1:1} 440 170 0 0 0.2 0.2 {}
T {core diode, L = 4 um
for matching} 990 170 0 0 0.2 0.2 {}
T {stacked diode, sets
vnc for the cascodes} 430 310 0 0 0.2 0.2 {}
T {cascode, equal drain
voltages for MNA and MNB} 990 310 0 0 0.2 0.2 {}
T {unit, weak inversion,
large area for flicker} 430 440 0 0 0.2 0.2 {}
T {K = 8, bulk at vss,
so I = UT ln K / RS} 990 440 0 0 0.2 0.2 {}
T {rppd: nearly flat with
temperature, sets
about 240 nA; folded in
seven legs of 128 um} 990 610 0 0 0.2 0.2 {}
T {START-UP} 0 -80 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 120 250 0 0 {name=n15 sig_type=std_logic lab=su}
C {lab_pin.sym} 80 460 0 0 {name=n16 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 380 2 0 {name=n17 sig_type=std_logic lab=vp}
T {19 Mohm: su sits at vdd
while the core is off, and
0.1 to 0.2 uA flow once it runs} 140 150 0 0 0.2 0.2 {}
T {MSU1: copy of MNA,
pulls su low once the
core runs. It senses vn,
which gmin and leakage
can only pull down, so
neither can fake a
running core} -40 520 0 0 0.2 0.2 {}
T {MSU3: kick of 1 to 3 uA
out of vp while su is
high. It feeds the core
through the PMOS mirror,
never straight into vnc
or vn, where it would
fool MSU1} 340 500 0 0 0.2 0.2 {}
T {OUTPUTS} 1180 -80 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 1280 400 0 0 {name=n18 sig_type=std_logic lab=o_ib_ctia}
C {lab_pin.sym} 1240 340 0 0 {name=n19 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1280 340 2 0 {name=n20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 460 0 0 {name=n21 sig_type=std_logic lab=vn}
T {cascode,
2 x MNAC} 1360 320 0 0 0.2 0.2 {}
T {2 x MNA} 1360 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 400 0 0 {name=n22 sig_type=std_logic lab=o_ib_sh}
C {lab_pin.sym} 1480 340 0 0 {name=n23 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1520 340 2 0 {name=n24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 460 0 0 {name=n25 sig_type=std_logic lab=vn}
T {cascode,
1 x MNAC} 1600 320 0 0 0.2 0.2 {}
T {1 x MNA} 1600 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 400 0 0 {name=n26 sig_type=std_logic lab=o_ib_inj}
C {lab_pin.sym} 1720 340 0 0 {name=n27 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1760 340 2 0 {name=n28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 460 0 0 {name=n29 sig_type=std_logic lab=vn}
T {cascode,
2 x MNAC} 1840 320 0 0 0.2 0.2 {}
T {2 x MNA} 1840 450 0 0 0.2 0.2 {}
T {VCM FILTER} 480 780 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 640 980 0 0 {name=n30 sig_type=std_logic lab=sv}
C {lab_pin.sym} 600 1040 0 0 {name=n31 sig_type=std_logic lab=vp}
C {lab_pin.sym} 640 1040 2 0 {name=n32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1110 0 0 {name=n33 sig_type=std_logic lab=vr}
C {lab_pin.sym} 860 1240 0 0 {name=n34 sig_type=std_logic lab=settle}
C {lab_pin.sym} 900 1240 2 0 {name=n35 sig_type=std_logic lab=vss}
T {RDB / 5} 660 860 0 0 0.2 0.2 {}
T {five MPB, 1.2 uA: RV / 5
charges the filter five
times faster} 750 1020 0 0 0.2 0.2 {}
T {840 kohm, a fifth of
the former 21 units,
for five times the current} 380 1170 0 0 0.2 0.2 {}
T {first pole
with RV} 770 1420 0 0 0.2 0.2 {}
T {MFS shorts RF during
power-up; off, it sees no
drain-source voltage and a
minimal junction on vcm} 790 1480 0 0 0.2 0.2 {}
T {16 Mohm, second pole;
no DC current, vcm
only drives gates} 1060 1170 0 0 0.2 0.2 {}
T {second pole
with RF} 1220 1440 0 0 0.2 0.2 {}
T {FAST SETTLE} 1400 780 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 1440 1090 0 0 {name=n36 sig_type=std_logic lab=timer_bias}
C {lab_pin.sym} 1400 1240 0 0 {name=n37 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1620 1090 0 0 {name=n38 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1920 1140 2 0 {name=n39 sig_type=std_logic lab=settle}
T {MNA / 40,
about 5 nA} 1470 1290 0 0 0.2 0.2 {}
T {mirror diode,
as MTC} 1320 860 0 0 0.2 0.2 {}
T {charges CT, no current
once timer is at vdd} 1660 960 0 0 0.2 0.2 {}
T {holds settle for 0.5 to 1.2 ms
after power-up} 1640 1440 0 0 0.2 0.2 {}
T {MSP, MSN long: limit
the crowbar current
while timer ramps} 1910 970 0 0 0.2 0.2 {}
