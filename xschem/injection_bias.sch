v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 900 0 1 {name=p1 lab=vss}
C {iopin.sym} 0 500 0 1 {name=p2 lab=ib_inj}
C {ipin.sym} 2040 340 0 0 {name=p3 lab=vcm}
C {iopin.sym} 800 400 0 0 {name=p4 lab=vgar}
C {iopin.sym} 800 500 0 0 {name=p5 lab=vga}
C {iopin.sym} 1880 720 0 0 {name=p6 lab=na}
C {iopin.sym} 1420 340 0 0 {name=p7 lab=vgbr}
C {iopin.sym} 1720 520 0 0 {name=p8 lab=vgb}
C {iopin.sym} 2720 1290 0 0 {name=p9 lab=nb}
C {iopin.sym} 2680 420 0 0 {name=p10 lab=dump}
N 0 0 220 0 {}
N 220 0 560 0 {}
N 560 0 720 0 {}
N 720 0 940 0 {}
N 940 0 1640 0 {}
N 1640 0 1880 0 {}
N 1880 0 2280 0 {}
N 2280 0 2920 0 {}
N 0 900 720 900 {}
N 720 900 1160 900 {}
N 1160 900 1380 900 {}
N 1380 900 1880 900 {}
N 1880 900 2160 900 {}
N 2160 900 2400 900 {}
N 2400 900 2600 900 {}
N 2600 900 2920 900 {}
N 220 0 220 50 {}
N 220 170 220 200 {}
N 220 140 220 170 {}
N 220 290 220 320 {}
N 220 230 220 260 {}
N 220 260 220 290 {}
N 220 350 220 380 {}
N 260 200 300 200 {}
N 300 200 300 300 {}
N 300 300 300 380 {}
N 220 380 300 380 {}
N 220 380 220 410 {}
N 220 470 220 500 {}
N 0 500 160 500 {}
N 160 500 220 500 {}
N 160 320 180 320 {}
N 160 320 160 500 {}
N 300 200 380 200 {}
N 380 200 380 230 {}
N 380 290 380 320 {}
N 380 320 480 320 {}
N 480 200 480 320 {}
N 560 0 560 100 {}
N 560 160 560 200 {}
N 720 0 720 50 {}
N 720 170 720 200 {}
N 720 140 720 170 {}
N 480 200 560 200 {}
N 560 200 640 200 {}
N 640 200 680 200 {}
N 720 290 720 320 {}
N 720 230 720 260 {}
N 720 260 720 290 {}
N 940 0 940 50 {}
N 940 170 940 200 {}
N 940 140 940 170 {}
N 940 290 940 320 {}
N 940 230 940 260 {}
N 940 260 940 290 {}
N 720 350 720 400 {}
N 720 400 800 400 {}
N 720 400 720 420 {}
N 720 480 720 500 {}
N 720 500 800 500 {}
N 720 500 720 570 {}
N 720 630 720 900 {}
N 940 350 940 400 {}
N 940 400 1160 400 {}
N 1160 400 1280 400 {}
N 1160 400 1160 420 {}
N 1160 480 1160 500 {}
N 1160 500 1160 590 {}
N 1160 650 1160 680 {}
N 1160 680 1160 710 {}
N 1160 770 1160 790 {}
N 1160 790 1160 810 {}
N 1380 650 1380 680 {}
N 1380 680 1380 710 {}
N 1380 770 1380 790 {}
N 1380 790 1380 810 {}
N 1200 620 1280 620 {}
N 1280 620 1340 620 {}
N 1200 740 1220 740 {}
N 1220 740 1340 740 {}
N 1280 400 1280 450 {}
N 1280 450 1280 620 {}
N 1160 500 1220 500 {}
N 1220 500 1220 560 {}
N 1220 560 1220 740 {}
N 1380 400 1380 590 {}
N 1380 400 1520 400 {}
N 1380 340 1380 400 {}
N 1380 340 1420 340 {}
N 1520 400 1520 420 {}
N 1640 0 1640 270 {}
N 1520 480 1520 520 {}
N 1520 520 1640 520 {}
N 1640 520 1720 520 {}
N 1640 330 1640 520 {}
N 1880 0 1880 50 {}
N 1880 720 1880 770 {}
N 2280 0 2280 50 {}
N 2280 170 2280 200 {}
N 2280 110 2280 140 {}
N 2280 140 2280 170 {}
N 2280 230 2280 255 {}
N 2280 255 2280 280 {}
N 2160 280 2280 280 {}
N 2280 280 2400 280 {}
N 2160 310 2160 340 {}
N 2400 310 2400 340 {}
N 2160 280 2160 310 {}
N 2400 280 2400 310 {}
N 2040 340 2120 340 {}
N 2160 520 2160 550 {}
N 2160 550 2160 900 {}
N 2400 520 2400 550 {}
N 2400 550 2400 900 {}
N 2160 370 2160 420 {}
N 2160 420 2160 440 {}
N 2160 440 2160 490 {}
N 2400 370 2400 420 {}
N 2400 420 2400 490 {}
N 2200 520 2280 520 {}
N 2280 520 2360 520 {}
N 2280 420 2280 520 {}
N 2160 420 2280 420 {}
N 2440 340 2460 340 {}
N 2460 340 2460 420 {}
N 2400 420 2460 420 {}
N 2460 420 2600 420 {}
N 2600 420 2680 420 {}
N 2600 420 2600 670 {}
N 2600 730 2600 900 {}
C {sg13g2_pr/rhigh.sym} 220 80 0 0 {name=RPR1 w=2u l=141u model=rhigh body=vss spiceprefix=X b=4 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 1 {name=MPR l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 320 0 0 {name=MPRC l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 220 440 0 0 {name=RLP w=1u l=141u model=rhigh body=vss spiceprefix=X b=1 m=1}
C {sg13g2_pr/rhigh.sym} 720 80 0 0 {name=RQA1 w=2u l=141u model=rhigh body=vss spiceprefix=X b=4 m=1}
C {sg13g2_pr/rhigh.sym} 380 260 0 0 {name=RPF w=0.5u l=141u model=rhigh body=vss spiceprefix=X b=49 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 140 3 0 {name=CPF l=20u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 590 120 560 120 {lab=}
N 530 120 560 120 {lab=}
N 560 120 560 100 {lab=}
T {MOS cap, 10 pF} 600 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=MPQA l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 320 0 0 {name=MPQAC l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 940 80 0 0 {name=RQB1 w=2u l=141u model=rhigh body=vss spiceprefix=X b=4 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 1 {name=MPQB l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 320 0 1 {name=MPQBC l=2u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1160 450 0 0 {name=RLN w=1u l=141u model=rhigh body=vss spiceprefix=X b=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 620 0 1 {name=MNDC l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 740 0 1 {name=MND l=8u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1160 840 0 0 {name=RND1 w=2u l=141u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 740 0 0 {name=MNQB l=8u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1380 840 0 0 {name=RNQB1 w=2u l=141u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 620 0 0 {name=MNQBC l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1880 800 0 0 {name=RA1 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1880 80 0 0 {name=RB1 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 720 450 0 0 {name=RFA w=0.5u l=70.5u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 590 1 0 {name=CGA l=20u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
N 750 610 720 610 {lab=}
N 690 610 720 610 {lab=}
N 720 610 720 630 {lab=}
C {sg13g2_pr/rhigh.sym} 1520 450 0 0 {name=RFB w=0.5u l=70.5u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 310 3 0 {name=CGB l=20u w=240u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1670 290 1640 290 {lab=}
N 1610 290 1640 290 {lab=}
N 1640 290 1640 270 {lab=}
C {sg13g2_pr/rhigh.sym} 2280 80 0 0 {name=RPT w=2u l=141u model=rhigh body=vss spiceprefix=X b=24 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 200 0 0 {name=MPT l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 340 0 0 {name=MI1 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 340 0 1 {name=MI2 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 520 0 1 {name=MN1 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 520 0 0 {name=MN2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 690 1 0 {name=CDUMP l=16u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2630 710 2600 710 {lab=}
N 2570 710 2600 710 {lab=}
N 2600 710 2600 730 {lab=}
T {REPLICA CURRENT PAIR} 0 -80 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 220 140 0 0 {name=n1 sig_type=std_logic lab=spr}
C {lab_pin.sym} 220 260 0 0 {name=n2 sig_type=std_logic lab=prc}
C {lab_pin.sym} 300 300 2 0 {name=n3 sig_type=std_logic lab=vpr}
T {1 Mohm, 0.5 V of
degeneration, matched
to RQA and RQB} -20 60 0 0 0.2 0.2 {}
T {takes ib_inj, equal
to MPQA, n-well
at its source} -20 190 0 0 0.2 0.2 {}
T {cascode equal to
MPQAC, own n-well} -20 360 0 0 0.2 0.2 {}
T {0.2 V between the gate
lines keeps the
cascodes saturated} 250 505 0 0 0.2 0.2 {}
T {19 Mohm into CPF
(10 pF): bias noise
common to both
replicas stops
near 900 Hz} 400 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 140 0 0 {name=n4 sig_type=std_logic lab=sqa}
C {lab_wire.sym} 640 200 0 0 {name=n5 sig_type=std_logic lab=vprf}
C {lab_pin.sym} 720 260 0 0 {name=n6 sig_type=std_logic lab=qa}
C {lab_pin.sym} 680 320 0 0 {name=n7 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 940 140 0 0 {name=n8 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 980 200 2 0 {name=n9 sig_type=std_logic lab=vprf}
C {lab_pin.sym} 940 260 0 0 {name=n10 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 320 2 0 {name=n11 sig_type=std_logic lab=ib_inj}
T {RQA, RQB: noise of
MPQA cut by 1 + gm R} 1040 50 0 0 0.2 0.2 {}
T {matched pair
MPQA, MPQB} 1040 190 0 0 0.2 0.2 {}
T {cascodes in
own n-wells} 1040 310 0 0 0.2 0.2 {}
T {1.9 Mohm: with the
replica own 1.7 Mohm,
a pole near 2 kHz
on 20 pF} 880 405 0 0 0.2 0.2 {}
T {20 pF MOS cap to vss} 740 660 0 0 0.2 0.2 {}
T {BLIND REPLICA SINK} 1180 330 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 1160 680 0 0 {name=n12 sig_type=std_logic lab=mdc}
C {lab_pin.sym} 1160 790 0 0 {name=n13 sig_type=std_logic lab=snd}
C {lab_pin.sym} 1380 680 0 0 {name=n14 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1380 790 0 0 {name=n15 sig_type=std_logic lab=snq}
C {lab_pin.sym} 1280 450 2 0 {name=n16 sig_type=std_logic lab=vndc}
C {lab_pin.sym} 1220 560 0 0 {name=n17 sig_type=std_logic lab=vnd}
C {lab_pin.sym} 1160 620 0 0 {name=n18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 740 0 0 {name=n19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 620 2 0 {name=n20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 740 2 0 {name=n21 sig_type=std_logic lab=vss}
T {RLN: low-voltage cascode
bias, as RLP} 870 510 0 0 0.2 0.2 {}
T {MNDC, MNQBC: cascodes,
small: only hold the
drain of MND and MNQB} 860 600 0 0 0.2 0.2 {}
T {MND, MNQB: large area
and degenerated: the
noise reaches only
the blind side} 860 720 0 0 0.2 0.2 {}
T {0.8 Mohm, 0.4 V of
degeneration} 860 870 0 0 0.2 0.2 {}
T {RFB as RFA; CGB: 20 pF
MOS cap to vdd, so vgb
rides with vdd} 1540 560 0 0 0.2 0.2 {}
T {REPLICA RESISTORS} 1840 290 0 0 0.3 0.3 {layer=4}
T {equal to RA} 1900 180 0 0 0.2 0.2 {}
T {1.6 Mohm: 0.5 uA
sets VBOL} 1900 660 0 0 0.2 0.2 {}
T {DUMP NODE FOLLOWER} 2160 -80 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 2280 140 0 0 {name=n22 sig_type=std_logic lab=spt}
C {lab_pin.sym} 2240 200 0 0 {name=n23 sig_type=std_logic lab=vprf}
C {lab_pin.sym} 2280 255 0 0 {name=n24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2160 440 0 0 {name=n25 sig_type=std_logic lab=m1}
T {2.5 Mohm: two fifths
of RQA current} 2390 40 0 0 0.2 0.2 {}
T {tail, two fifths of
MPQA: 0.2 uA} 2390 190 0 0 0.2 0.2 {}
T {input pair, n-well on
tail, 40 um2 a side:
offset about 1 mV} 1950 380 0 0 0.2 0.2 {}
T {MI2 as MI1} 2480 300 0 0 0.2 0.2 {}
T {mirror load,
40 um2 for offset} 1950 560 0 0 0.2 0.2 {}
T {MN2 sinks or sources
the dumped current, up
to the 0.2 uA tail} 2410 600 0 0 0.2 0.2 {}
T {CDUMP, 1 pF MOS cap: takes the
slices charge at the
start of a line} 2620 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 220 1080 0 0 {name=RPR2 w=2u l=141u model=rhigh body=vss spiceprefix=X b=4 m=1}
C {sg13g2_pr/rhigh.sym} 720 1080 0 0 {name=RQA2 w=2u l=141u model=rhigh body=vss spiceprefix=X b=4 m=1}
C {sg13g2_pr/rhigh.sym} 940 1080 0 0 {name=RQB2 w=2u l=141u model=rhigh body=vss spiceprefix=X b=4 m=1}
C {sg13g2_pr/rhigh.sym} 1160 1080 0 0 {name=RND2 w=2u l=141u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/rhigh.sym} 1380 1080 0 0 {name=RNQB2 w=2u l=141u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/rhigh.sym} 1880 1080 0 0 {name=RA2 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2020 1080 0 0 {name=RA3 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2160 1080 0 0 {name=RA4 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 1080 0 0 {name=RA5 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2440 1080 0 0 {name=RA6 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2580 1080 0 0 {name=RA7 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2720 1080 0 0 {name=RA8 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1880 1230 0 0 {name=RB2 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2020 1230 0 0 {name=RB3 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2160 1230 0 0 {name=RB4 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 1230 0 0 {name=RB5 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2440 1230 0 0 {name=RB6 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2580 1230 0 0 {name=RB7 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2720 1230 0 0 {name=RB8 w=1u l=141u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2720 1260 2720 1290 {}
T {SERIES PIECES} 0 960 0 0 0.3 0.3 {layer=4}
T {second halves of RPR, RQA,
RQB, RND and RNQB} 20 1000 0 0 0.2 0.2 {}
T {RA2 to RA8 and RB2 to RB8: RA and RB
interleaved leg by leg in the layout} 1880 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 110 0 0 {name=n26 sig_type=std_logic lab=rpr}
C {lab_pin.sym} 720 110 0 0 {name=n27 sig_type=std_logic lab=rqa}
C {lab_pin.sym} 940 110 0 0 {name=n28 sig_type=std_logic lab=rqb}
C {lab_pin.sym} 1160 870 0 0 {name=n29 sig_type=std_logic lab=rnd}
C {lab_pin.sym} 1380 870 0 0 {name=n30 sig_type=std_logic lab=rnqb}
C {lab_pin.sym} 1880 830 0 0 {name=n31 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 1880 110 0 0 {name=n32 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 220 1050 0 0 {name=n33 sig_type=std_logic lab=rpr}
C {lab_pin.sym} 220 1110 0 0 {name=n34 sig_type=std_logic lab=spr}
C {lab_pin.sym} 720 1050 0 0 {name=n35 sig_type=std_logic lab=rqa}
C {lab_pin.sym} 720 1110 0 0 {name=n36 sig_type=std_logic lab=sqa}
C {lab_pin.sym} 940 1050 0 0 {name=n37 sig_type=std_logic lab=rqb}
C {lab_pin.sym} 940 1110 0 0 {name=n38 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1160 1050 0 0 {name=n39 sig_type=std_logic lab=rnd}
C {lab_pin.sym} 1160 1110 0 0 {name=n40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1050 0 0 {name=n41 sig_type=std_logic lab=rnqb}
C {lab_pin.sym} 1380 1110 0 0 {name=n42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1050 0 0 {name=n43 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 1880 1110 0 0 {name=n44 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 2020 1050 0 0 {name=n45 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 2020 1110 0 0 {name=n46 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 2160 1050 0 0 {name=n47 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 2160 1110 0 0 {name=n48 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 2300 1050 0 0 {name=n49 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 2300 1110 0 0 {name=n50 sig_type=std_logic lab=ra5}
C {lab_pin.sym} 2440 1050 0 0 {name=n51 sig_type=std_logic lab=ra5}
C {lab_pin.sym} 2440 1110 0 0 {name=n52 sig_type=std_logic lab=ra6}
C {lab_pin.sym} 2580 1050 0 0 {name=n53 sig_type=std_logic lab=ra6}
C {lab_pin.sym} 2580 1110 0 0 {name=n54 sig_type=std_logic lab=ra7}
C {lab_pin.sym} 2720 1050 0 0 {name=n55 sig_type=std_logic lab=ra7}
C {lab_pin.sym} 2720 1110 0 0 {name=n56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1200 0 0 {name=n57 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1880 1260 0 0 {name=n58 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 2020 1200 0 0 {name=n59 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 2020 1260 0 0 {name=n60 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 2160 1200 0 0 {name=n61 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 2160 1260 0 0 {name=n62 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 2300 1200 0 0 {name=n63 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 2300 1260 0 0 {name=n64 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 2440 1200 0 0 {name=n65 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 2440 1260 0 0 {name=n66 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 2580 1200 0 0 {name=n67 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 2580 1260 0 0 {name=n68 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 2720 1200 0 0 {name=n69 sig_type=std_logic lab=rb7}
