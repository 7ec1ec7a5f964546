v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=a}
C {opin.sym} 120 -400 0 0 {name=p2 lab=sig}
C {opin.sym} 240 -400 0 0 {name=p3 lab=sense}
C {ipin.sym} 360 -400 0 0 {name=p4 lab=vbg}
C {iopin.sym} 480 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 -400 0 0 {name=p6 lab=vss}
T {output stage} 0 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M6 l=0.13u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=p7 lab=m}
C {lab_pin.sym} 80 0 0 0 {name=p8 lab=a}
C {lab_pin.sym} 120 30 0 1 {name=p9 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=p10 lab=vss}
T {common source, 1 um fingers like MSEN} 210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 0 {name=M6C l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=p11 lab=sig}
C {lab_pin.sym} 80 180 0 0 {name=p12 lab=vq}
C {lab_pin.sym} 120 210 0 1 {name=p13 lab=m}
C {lab_pin.sym} 120 180 0 1 {name=p14 lab=vss}
T {cascode: sig follows the supply, no Miller load on a} 210 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 360 0 0 {name=R3 w=1u l=2.4u m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 100 330 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} 100 390 0 1 {name=p16 lab=sig}
T {load, about 650 ohm} 210 340 0 0 0.2 0.2 {}
T {sense of the M6 current} 1400 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MSEN l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p17 lab=ms}
C {lab_pin.sym} 1480 0 0 0 {name=p18 lab=a}
C {lab_pin.sym} 1520 30 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=p20 lab=vss}
T {three fingers of M6, placed among them} 1610 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=MSENC l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 1 {name=p21 lab=sense}
C {lab_pin.sym} 1480 180 0 0 {name=p22 lab=vq}
C {lab_pin.sym} 1520 210 0 1 {name=p23 lab=ms}
C {lab_pin.sym} 1520 180 0 1 {name=p24 lab=vss}
T {same cascode, so MSEN sees the drain voltage of M6} 1610 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 360 0 0 {name=RQ w=0.5u l=40u m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 1500 330 0 1 {name=p25 lab=vbg}
C {lab_pin.sym} 1500 390 0 1 {name=p26 lab=vq}
T {feeds the cascode gates from vbg, about 20 kohm} 1610 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=CQ l=6u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 1480 540 0 0 {name=p28 lab=vq}
C {lab_pin.sym} 1520 570 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 1520 540 0 1 {name=p30 lab=vss}
T {0.7 pF mos cap, absorbs the kick of sig on the cascode gates} 1610 520 0 0 0.2 0.2 {}
