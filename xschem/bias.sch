v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=ibias}
C {opin.sym} 120 -400 0 0 {name=p2 lab=vbn}
C {opin.sym} 240 -400 0 0 {name=p3 lab=vbp}
C {opin.sym} 360 -400 0 0 {name=p4 lab=vbg}
C {iopin.sym} 480 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 -400 0 0 {name=p6 lab=vss}
T {nmos reference} 0 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN0 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=p7 lab=ibias}
C {lab_pin.sym} 80 0 0 0 {name=p8 lab=ibias}
C {lab_pin.sym} 120 30 0 1 {name=p9 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=p10 lab=vss}
T {diode for ibias, the unit of every nmos mirror} 210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 180 0 0 {name=RF w=0.5u l=20u m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 100 150 0 1 {name=p11 lab=ibias}
C {lab_pin.sym} 100 210 0 1 {name=p12 lab=vbn}
T {with CF, filters the noise of MN0 and the reference} 210 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=CF l=6u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=p13 lab=vss}
C {lab_pin.sym} 80 360 0 0 {name=p14 lab=vbn}
C {lab_pin.sym} 120 390 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 120 360 0 1 {name=p16 lab=vss}
T {0.7 pF mos cap} 210 340 0 0 0.2 0.2 {}
T {pmos lines} 1400 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p17 lab=vbp}
C {lab_pin.sym} 1480 0 0 0 {name=p18 lab=vbn}
C {lab_pin.sym} 1520 30 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=p20 lab=vss}
T {50 uA into MP0} 1610 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 180 0 0 {name=MP0 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 1480 180 0 0 {name=p22 lab=vbp}
C {lab_pin.sym} 1520 210 0 1 {name=p23 lab=vbp}
C {lab_pin.sym} 1520 180 0 1 {name=p24 lab=vdd}
T {diode for vbp, the unit of M3L} 1610 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MN2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=p25 lab=vq2}
C {lab_pin.sym} 1480 360 0 0 {name=p26 lab=vbn}
C {lab_pin.sym} 1520 390 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 1520 360 0 1 {name=p28 lab=vss}
T {50 uA into MP2} 1610 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 540 0 0 {name=MP2 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 1480 540 0 0 {name=p30 lab=vq2}
C {lab_pin.sym} 1520 570 0 1 {name=p31 lab=vq2}
C {lab_pin.sym} 1520 540 0 1 {name=p32 lab=vdd}
T {long diode: the vbg current barely moves with the supply} 1610 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 720 0 0 {name=CQ2 l=6u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 1480 720 0 0 {name=p34 lab=vq2}
C {lab_pin.sym} 1520 750 0 1 {name=p35 lab=vdd}
C {lab_pin.sym} 1520 720 0 1 {name=p36 lab=vdd}
T {0.7 pF mos cap to vdd} 1610 700 0 0 0.2 0.2 {}
T {gate reference of M1} 2800 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=MP1 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 2880 0 0 0 {name=p38 lab=vq2}
C {lab_pin.sym} 2920 30 0 1 {name=p39 lab=vbg}
C {lab_pin.sym} 2920 0 0 1 {name=p40 lab=vdd}
T {copy of MP2, 50 uA into the vbg stack} 3010 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 180 0 0 {name=M1R l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 150 0 1 {name=p41 lab=vbg}
C {lab_pin.sym} 2880 180 0 0 {name=p42 lab=vbg}
C {lab_pin.sym} 2920 210 0 1 {name=p43 lab=sg}
C {lab_pin.sym} 2920 180 0 1 {name=p44 lab=vss}
T {diode copy of M1 at its density} 3010 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 360 0 0 {name=RG w=0.5u l=11u m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 2900 330 0 1 {name=p45 lab=sg}
C {lab_pin.sym} 2900 390 0 1 {name=p46 lab=vss}
T {0.3 V drop, so in idles near 0.28 V} 3010 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 540 0 0 {name=CG l=6u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 510 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 2880 540 0 0 {name=p48 lab=vbg}
C {lab_pin.sym} 2920 570 0 1 {name=p49 lab=vss}
C {lab_pin.sym} 2920 540 0 1 {name=p50 lab=vss}
T {0.7 pF mos cap} 3010 520 0 0 0.2 0.2 {}
