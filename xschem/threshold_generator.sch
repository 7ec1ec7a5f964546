v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=sig}
C {ipin.sym} 120 -400 0 0 {name=p2 lab=code0}
C {ipin.sym} 240 -400 0 0 {name=p3 lab=code1}
C {ipin.sym} 360 -400 0 0 {name=p4 lab=code2}
C {ipin.sym} 480 -400 0 0 {name=p5 lab=code3}
C {ipin.sym} 600 -400 0 0 {name=p6 lab=hold}
C {opin.sym} 720 -400 0 0 {name=p7 lab=vth}
C {opin.sym} 780 -400 0 0 {name=p400 lab=freeze}
C {iopin.sym} 840 -400 0 0 {name=p8 lab=vdd}
C {iopin.sym} 960 -400 0 0 {name=p9 lab=vss}
T {resistor string} -100 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=p10 lab=tap1}
C {lab_pin.sym} 0 2430 0 0 {name=p11 lab=sig}
T {1 kohm unit, tap 0 is sig} 180 2395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2300 0 0 {name=R2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2270 0 0 {name=p12 lab=tap2}
C {lab_pin.sym} 0 2330 0 0 {name=p13 lab=tap1}
T {1 kohm unit, 10 uA at 0.25 V} 180 2295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=R3 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 {name=p14 lab=tap3}
C {lab_pin.sym} 0 2230 0 0 {name=p15 lab=tap2}
T {1 kohm unit, 10 uA at 0.25 V} 180 2195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=R4 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=p16 lab=tap4}
C {lab_pin.sym} 0 2130 0 0 {name=p17 lab=tap3}
T {1 kohm unit, 10 uA at 0.25 V} 180 2095 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R5 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=p18 lab=tap5}
C {lab_pin.sym} 0 2030 0 0 {name=p19 lab=tap4}
T {1 kohm unit, 10 uA at 0.25 V} 180 1995 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=R6 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 0 {name=p20 lab=tap6}
C {lab_pin.sym} 0 1930 0 0 {name=p21 lab=tap5}
T {1 kohm unit, 10 uA at 0.25 V} 180 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R7 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=p22 lab=tap7}
C {lab_pin.sym} 0 1830 0 0 {name=p23 lab=tap6}
T {1 kohm unit, 10 uA at 0.25 V} 180 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=R8 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 0 {name=p24 lab=tap8}
C {lab_pin.sym} 0 1730 0 0 {name=p25 lab=tap7}
T {1 kohm unit, 10 uA at 0.25 V} 180 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R9 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=p26 lab=tap9}
C {lab_pin.sym} 0 1630 0 0 {name=p27 lab=tap8}
T {1 kohm unit, 10 uA at 0.25 V} 180 1595 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R10 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=p28 lab=tap10}
C {lab_pin.sym} 0 1530 0 0 {name=p29 lab=tap9}
T {1 kohm unit, 10 uA at 0.25 V} 180 1495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R11 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=p30 lab=tap11}
C {lab_pin.sym} 0 1430 0 0 {name=p31 lab=tap10}
T {1 kohm unit, 10 uA at 0.25 V} 180 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R12 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=p32 lab=tap12}
C {lab_pin.sym} 0 1330 0 0 {name=p33 lab=tap11}
T {1 kohm unit, 10 uA at 0.25 V} 180 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R13 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=p34 lab=tap13}
C {lab_pin.sym} 0 1230 0 0 {name=p35 lab=tap12}
T {1 kohm unit, 10 uA at 0.25 V} 180 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R14 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=p36 lab=tap14}
C {lab_pin.sym} 0 1130 0 0 {name=p37 lab=tap13}
T {1 kohm unit, 10 uA at 0.25 V} 180 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R15 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=p38 lab=tap15}
C {lab_pin.sym} 0 1030 0 0 {name=p39 lab=tap14}
T {1 kohm unit, 10 uA at 0.25 V} 180 995 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R16 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=p40 lab=tap16}
C {lab_pin.sym} 0 930 0 0 {name=p41 lab=tap15}
T {1 kohm unit, 10 uA at 0.25 V} 180 895 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R17 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=p42 lab=tap17}
C {lab_pin.sym} 0 830 0 0 {name=p43 lab=tap16}
T {1 kohm unit, 10 uA at 0.25 V} 180 795 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R18 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=p44 lab=tap18}
C {lab_pin.sym} 0 730 0 0 {name=p45 lab=tap17}
T {1 kohm unit, 10 uA at 0.25 V} 180 695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R19 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=p46 lab=tap19}
C {lab_pin.sym} 0 630 0 0 {name=p47 lab=tap18}
T {1 kohm unit, 10 uA at 0.25 V} 180 595 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R20 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=p48 lab=tap20}
C {lab_pin.sym} 0 530 0 0 {name=p49 lab=tap19}
T {1 kohm unit, 10 uA at 0.25 V} 180 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R21 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=p50 lab=tap21}
C {lab_pin.sym} 0 430 0 0 {name=p51 lab=tap20}
T {1 kohm unit, 10 uA at 0.25 V} 180 395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R22 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=p52 lab=tap22}
C {lab_pin.sym} 0 330 0 0 {name=p53 lab=tap21}
T {1 kohm unit, 10 uA at 0.25 V} 180 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R23 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=p54 lab=tap23}
C {lab_pin.sym} 0 230 0 0 {name=p55 lab=tap22}
T {1 kohm unit, 10 uA at 0.25 V} 180 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R24 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=p56 lab=tap24}
C {lab_pin.sym} 0 130 0 0 {name=p57 lab=tap23}
T {1 kohm unit, 10 uA at 0.25 V} 180 95 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R25 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p58 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=p59 lab=tap24}
T {1 kohm unit, 10 uA at 0.25 V} 180 -5 0 0 0.2 0.2 {}
T {code tree} 420 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=p60 lab=code0_n}
N 520 -30 520 -50 {lab=tap4}
C {lab_pin.sym} 520 -50 0 1 {name=p61 lab=tap4}
N 520 30 520 50 {lab=level1_0}
C {lab_pin.sym} 520 50 0 1 {name=p62 lab=level1_0}
C {lab_pin.sym} 520 0 0 1 {name=p63 lab=vss}
T {min size, off near vdd} 440 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 0 0 0 {name=p64 lab=code0}
N 780 30 780 50 {lab=level1_0}
C {lab_pin.sym} 780 50 0 1 {name=p65 lab=level1_0}
N 780 -30 780 -50 {lab=tap4}
C {lab_pin.sym} 780 -50 0 1 {name=p66 lab=tap4}
C {lab_pin.sym} 780 0 0 1 {name=p67 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=p68 lab=code0}
N 520 120 520 100 {lab=tap5}
C {lab_pin.sym} 520 100 0 1 {name=p69 lab=tap5}
N 520 180 520 200 {lab=level1_0}
C {lab_pin.sym} 520 200 0 1 {name=p70 lab=level1_0}
C {lab_pin.sym} 520 150 0 1 {name=p71 lab=vss}
T {min size, off near vdd} 440 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 150 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 150 0 0 {name=p72 lab=code0_n}
N 780 180 780 200 {lab=level1_0}
C {lab_pin.sym} 780 200 0 1 {name=p73 lab=level1_0}
N 780 120 780 100 {lab=tap5}
C {lab_pin.sym} 780 100 0 1 {name=p74 lab=tap5}
C {lab_pin.sym} 780 150 0 1 {name=p75 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=p76 lab=code0_n}
N 520 270 520 250 {lab=tap6}
C {lab_pin.sym} 520 250 0 1 {name=p77 lab=tap6}
N 520 330 520 350 {lab=level1_1}
C {lab_pin.sym} 520 350 0 1 {name=p78 lab=level1_1}
C {lab_pin.sym} 520 300 0 1 {name=p79 lab=vss}
T {min size, off near vdd} 440 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 300 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 300 0 0 {name=p80 lab=code0}
N 780 330 780 350 {lab=level1_1}
C {lab_pin.sym} 780 350 0 1 {name=p81 lab=level1_1}
N 780 270 780 250 {lab=tap6}
C {lab_pin.sym} 780 250 0 1 {name=p82 lab=tap6}
C {lab_pin.sym} 780 300 0 1 {name=p83 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=p84 lab=code0}
N 520 420 520 400 {lab=tap7}
C {lab_pin.sym} 520 400 0 1 {name=p85 lab=tap7}
N 520 480 520 500 {lab=level1_1}
C {lab_pin.sym} 520 500 0 1 {name=p86 lab=level1_1}
C {lab_pin.sym} 520 450 0 1 {name=p87 lab=vss}
T {min size, off near vdd} 440 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 450 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=p88 lab=code0_n}
N 780 480 780 500 {lab=level1_1}
C {lab_pin.sym} 780 500 0 1 {name=p89 lab=level1_1}
N 780 420 780 400 {lab=tap7}
C {lab_pin.sym} 780 400 0 1 {name=p90 lab=tap7}
C {lab_pin.sym} 780 450 0 1 {name=p91 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=p92 lab=code0_n}
N 520 570 520 550 {lab=tap8}
C {lab_pin.sym} 520 550 0 1 {name=p93 lab=tap8}
N 520 630 520 650 {lab=level1_2}
C {lab_pin.sym} 520 650 0 1 {name=p94 lab=level1_2}
C {lab_pin.sym} 520 600 0 1 {name=p95 lab=vss}
T {min size, off near vdd} 440 662 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 600 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 600 0 0 {name=p96 lab=code0}
N 780 630 780 650 {lab=level1_2}
C {lab_pin.sym} 780 650 0 1 {name=p97 lab=level1_2}
N 780 570 780 550 {lab=tap8}
C {lab_pin.sym} 780 550 0 1 {name=p98 lab=tap8}
C {lab_pin.sym} 780 600 0 1 {name=p99 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 662 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=p100 lab=code0}
N 520 720 520 700 {lab=tap9}
C {lab_pin.sym} 520 700 0 1 {name=p101 lab=tap9}
N 520 780 520 800 {lab=level1_2}
C {lab_pin.sym} 520 800 0 1 {name=p102 lab=level1_2}
C {lab_pin.sym} 520 750 0 1 {name=p103 lab=vss}
T {min size, off near vdd} 440 812 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 750 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=p104 lab=code0_n}
N 780 780 780 800 {lab=level1_2}
C {lab_pin.sym} 780 800 0 1 {name=p105 lab=level1_2}
N 780 720 780 700 {lab=tap9}
C {lab_pin.sym} 780 700 0 1 {name=p106 lab=tap9}
C {lab_pin.sym} 780 750 0 1 {name=p107 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 812 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=p108 lab=code0_n}
N 520 870 520 850 {lab=tap10}
C {lab_pin.sym} 520 850 0 1 {name=p109 lab=tap10}
N 520 930 520 950 {lab=level1_3}
C {lab_pin.sym} 520 950 0 1 {name=p110 lab=level1_3}
C {lab_pin.sym} 520 900 0 1 {name=p111 lab=vss}
T {min size, off near vdd} 440 962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 900 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 900 0 0 {name=p112 lab=code0}
N 780 930 780 950 {lab=level1_3}
C {lab_pin.sym} 780 950 0 1 {name=p113 lab=level1_3}
N 780 870 780 850 {lab=tap10}
C {lab_pin.sym} 780 850 0 1 {name=p114 lab=tap10}
C {lab_pin.sym} 780 900 0 1 {name=p115 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1050 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1050 0 0 {name=p116 lab=code0}
N 520 1020 520 1000 {lab=tap11}
C {lab_pin.sym} 520 1000 0 1 {name=p117 lab=tap11}
N 520 1080 520 1100 {lab=level1_3}
C {lab_pin.sym} 520 1100 0 1 {name=p118 lab=level1_3}
C {lab_pin.sym} 520 1050 0 1 {name=p119 lab=vss}
T {min size, off near vdd} 440 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1050 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1050 0 0 {name=p120 lab=code0_n}
N 780 1080 780 1100 {lab=level1_3}
C {lab_pin.sym} 780 1100 0 1 {name=p121 lab=level1_3}
N 780 1020 780 1000 {lab=tap11}
C {lab_pin.sym} 780 1000 0 1 {name=p122 lab=tap11}
C {lab_pin.sym} 780 1050 0 1 {name=p123 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=p124 lab=code0_n}
N 520 1170 520 1150 {lab=tap12}
C {lab_pin.sym} 520 1150 0 1 {name=p125 lab=tap12}
N 520 1230 520 1250 {lab=level1_4}
C {lab_pin.sym} 520 1250 0 1 {name=p126 lab=level1_4}
C {lab_pin.sym} 520 1200 0 1 {name=p127 lab=vss}
T {min size, off near vdd} 440 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1200 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1200 0 0 {name=p128 lab=code0}
N 780 1230 780 1250 {lab=level1_4}
C {lab_pin.sym} 780 1250 0 1 {name=p129 lab=level1_4}
N 780 1170 780 1150 {lab=tap12}
C {lab_pin.sym} 780 1150 0 1 {name=p130 lab=tap12}
C {lab_pin.sym} 780 1200 0 1 {name=p131 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1350 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1350 0 0 {name=p132 lab=code0}
N 520 1320 520 1300 {lab=tap13}
C {lab_pin.sym} 520 1300 0 1 {name=p133 lab=tap13}
N 520 1380 520 1400 {lab=level1_4}
C {lab_pin.sym} 520 1400 0 1 {name=p134 lab=level1_4}
C {lab_pin.sym} 520 1350 0 1 {name=p135 lab=vss}
T {min size, off near vdd} 440 1412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1350 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1350 0 0 {name=p136 lab=code0_n}
N 780 1380 780 1400 {lab=level1_4}
C {lab_pin.sym} 780 1400 0 1 {name=p137 lab=level1_4}
N 780 1320 780 1300 {lab=tap13}
C {lab_pin.sym} 780 1300 0 1 {name=p138 lab=tap13}
C {lab_pin.sym} 780 1350 0 1 {name=p139 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 1412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1500 0 0 {name=p140 lab=code0_n}
N 520 1470 520 1450 {lab=tap14}
C {lab_pin.sym} 520 1450 0 1 {name=p141 lab=tap14}
N 520 1530 520 1550 {lab=level1_5}
C {lab_pin.sym} 520 1550 0 1 {name=p142 lab=level1_5}
C {lab_pin.sym} 520 1500 0 1 {name=p143 lab=vss}
T {min size, off near vdd} 440 1562 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1500 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1500 0 0 {name=p144 lab=code0}
N 780 1530 780 1550 {lab=level1_5}
C {lab_pin.sym} 780 1550 0 1 {name=p145 lab=level1_5}
N 780 1470 780 1450 {lab=tap14}
C {lab_pin.sym} 780 1450 0 1 {name=p146 lab=tap14}
C {lab_pin.sym} 780 1500 0 1 {name=p147 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 1562 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1650 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1650 0 0 {name=p148 lab=code0}
N 520 1620 520 1600 {lab=tap15}
C {lab_pin.sym} 520 1600 0 1 {name=p149 lab=tap15}
N 520 1680 520 1700 {lab=level1_5}
C {lab_pin.sym} 520 1700 0 1 {name=p150 lab=level1_5}
C {lab_pin.sym} 520 1650 0 1 {name=p151 lab=vss}
T {min size, off near vdd} 440 1712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1650 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1650 0 0 {name=p152 lab=code0_n}
N 780 1680 780 1700 {lab=level1_5}
C {lab_pin.sym} 780 1700 0 1 {name=p153 lab=level1_5}
N 780 1620 780 1600 {lab=tap15}
C {lab_pin.sym} 780 1600 0 1 {name=p154 lab=tap15}
C {lab_pin.sym} 780 1650 0 1 {name=p155 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 1712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1800 0 0 {name=p156 lab=code0_n}
N 520 1770 520 1750 {lab=tap16}
C {lab_pin.sym} 520 1750 0 1 {name=p157 lab=tap16}
N 520 1830 520 1850 {lab=level1_6}
C {lab_pin.sym} 520 1850 0 1 {name=p158 lab=level1_6}
C {lab_pin.sym} 520 1800 0 1 {name=p159 lab=vss}
T {min size, off near vdd} 440 1862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1800 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1800 0 0 {name=p160 lab=code0}
N 780 1830 780 1850 {lab=level1_6}
C {lab_pin.sym} 780 1850 0 1 {name=p161 lab=level1_6}
N 780 1770 780 1750 {lab=tap16}
C {lab_pin.sym} 780 1750 0 1 {name=p162 lab=tap16}
C {lab_pin.sym} 780 1800 0 1 {name=p163 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 1862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1950 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1950 0 0 {name=p164 lab=code0}
N 520 1920 520 1900 {lab=tap17}
C {lab_pin.sym} 520 1900 0 1 {name=p165 lab=tap17}
N 520 1980 520 2000 {lab=level1_6}
C {lab_pin.sym} 520 2000 0 1 {name=p166 lab=level1_6}
C {lab_pin.sym} 520 1950 0 1 {name=p167 lab=vss}
T {min size, off near vdd} 440 2012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1950 0 0 {name=M28 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1950 0 0 {name=p168 lab=code0_n}
N 780 1980 780 2000 {lab=level1_6}
C {lab_pin.sym} 780 2000 0 1 {name=p169 lab=level1_6}
N 780 1920 780 1900 {lab=tap17}
C {lab_pin.sym} 780 1900 0 1 {name=p170 lab=tap17}
C {lab_pin.sym} 780 1950 0 1 {name=p171 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 2012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2100 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2100 0 0 {name=p172 lab=code0_n}
N 520 2070 520 2050 {lab=tap18}
C {lab_pin.sym} 520 2050 0 1 {name=p173 lab=tap18}
N 520 2130 520 2150 {lab=level1_7}
C {lab_pin.sym} 520 2150 0 1 {name=p174 lab=level1_7}
C {lab_pin.sym} 520 2100 0 1 {name=p175 lab=vss}
T {min size, off near vdd} 440 2162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2100 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2100 0 0 {name=p176 lab=code0}
N 780 2130 780 2150 {lab=level1_7}
C {lab_pin.sym} 780 2150 0 1 {name=p177 lab=level1_7}
N 780 2070 780 2050 {lab=tap18}
C {lab_pin.sym} 780 2050 0 1 {name=p178 lab=tap18}
C {lab_pin.sym} 780 2100 0 1 {name=p179 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 2162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2250 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2250 0 0 {name=p180 lab=code0}
N 520 2220 520 2200 {lab=tap19}
C {lab_pin.sym} 520 2200 0 1 {name=p181 lab=tap19}
N 520 2280 520 2300 {lab=level1_7}
C {lab_pin.sym} 520 2300 0 1 {name=p182 lab=level1_7}
C {lab_pin.sym} 520 2250 0 1 {name=p183 lab=vss}
T {min size, off near vdd} 440 2312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2250 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2250 0 0 {name=p184 lab=code0_n}
N 780 2280 780 2300 {lab=level1_7}
C {lab_pin.sym} 780 2300 0 1 {name=p185 lab=level1_7}
N 780 2220 780 2200 {lab=tap19}
C {lab_pin.sym} 780 2200 0 1 {name=p186 lab=tap19}
C {lab_pin.sym} 780 2250 0 1 {name=p187 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 700 2312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=p188 lab=code1_n}
N 1220 120 1220 100 {lab=level1_0}
C {lab_pin.sym} 1220 100 0 1 {name=p189 lab=level1_0}
N 1220 180 1220 200 {lab=level2_0}
C {lab_pin.sym} 1220 200 0 1 {name=p190 lab=level2_0}
C {lab_pin.sym} 1220 150 0 1 {name=p191 lab=vss}
T {min size, off near vdd} 1140 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 150 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 150 0 0 {name=p192 lab=code1}
N 1480 180 1480 200 {lab=level2_0}
C {lab_pin.sym} 1480 200 0 1 {name=p193 lab=level2_0}
N 1480 120 1480 100 {lab=level1_0}
C {lab_pin.sym} 1480 100 0 1 {name=p194 lab=level1_0}
C {lab_pin.sym} 1480 150 0 1 {name=p195 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 1400 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 450 0 0 {name=p196 lab=code1}
N 1220 420 1220 400 {lab=level1_1}
C {lab_pin.sym} 1220 400 0 1 {name=p197 lab=level1_1}
N 1220 480 1220 500 {lab=level2_0}
C {lab_pin.sym} 1220 500 0 1 {name=p198 lab=level2_0}
C {lab_pin.sym} 1220 450 0 1 {name=p199 lab=vss}
T {min size, off near vdd} 1140 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 450 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 450 0 0 {name=p200 lab=code1_n}
N 1480 480 1480 500 {lab=level2_0}
C {lab_pin.sym} 1480 500 0 1 {name=p201 lab=level2_0}
N 1480 420 1480 400 {lab=level1_1}
C {lab_pin.sym} 1480 400 0 1 {name=p202 lab=level1_1}
C {lab_pin.sym} 1480 450 0 1 {name=p203 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 1400 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=p204 lab=code1_n}
N 1220 720 1220 700 {lab=level1_2}
C {lab_pin.sym} 1220 700 0 1 {name=p205 lab=level1_2}
N 1220 780 1220 800 {lab=level2_1}
C {lab_pin.sym} 1220 800 0 1 {name=p206 lab=level2_1}
C {lab_pin.sym} 1220 750 0 1 {name=p207 lab=vss}
T {min size, off near vdd} 1140 812 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 750 0 0 {name=M38 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 750 0 0 {name=p208 lab=code1}
N 1480 780 1480 800 {lab=level2_1}
C {lab_pin.sym} 1480 800 0 1 {name=p209 lab=level2_1}
N 1480 720 1480 700 {lab=level1_2}
C {lab_pin.sym} 1480 700 0 1 {name=p210 lab=level1_2}
C {lab_pin.sym} 1480 750 0 1 {name=p211 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 1400 812 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1050 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1050 0 0 {name=p212 lab=code1}
N 1220 1020 1220 1000 {lab=level1_3}
C {lab_pin.sym} 1220 1000 0 1 {name=p213 lab=level1_3}
N 1220 1080 1220 1100 {lab=level2_1}
C {lab_pin.sym} 1220 1100 0 1 {name=p214 lab=level2_1}
C {lab_pin.sym} 1220 1050 0 1 {name=p215 lab=vss}
T {min size, off near vdd} 1140 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1050 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 1050 0 0 {name=p216 lab=code1_n}
N 1480 1080 1480 1100 {lab=level2_1}
C {lab_pin.sym} 1480 1100 0 1 {name=p217 lab=level2_1}
N 1480 1020 1480 1000 {lab=level1_3}
C {lab_pin.sym} 1480 1000 0 1 {name=p218 lab=level1_3}
C {lab_pin.sym} 1480 1050 0 1 {name=p219 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 1400 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1350 0 0 {name=p220 lab=code1_n}
N 1220 1320 1220 1300 {lab=level1_4}
C {lab_pin.sym} 1220 1300 0 1 {name=p221 lab=level1_4}
N 1220 1380 1220 1400 {lab=level2_2}
C {lab_pin.sym} 1220 1400 0 1 {name=p222 lab=level2_2}
C {lab_pin.sym} 1220 1350 0 1 {name=p223 lab=vss}
T {min size, off near vdd} 1140 1412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1350 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 1350 0 0 {name=p224 lab=code1}
N 1480 1380 1480 1400 {lab=level2_2}
C {lab_pin.sym} 1480 1400 0 1 {name=p225 lab=level2_2}
N 1480 1320 1480 1300 {lab=level1_4}
C {lab_pin.sym} 1480 1300 0 1 {name=p226 lab=level1_4}
C {lab_pin.sym} 1480 1350 0 1 {name=p227 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 1400 1412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1650 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1650 0 0 {name=p228 lab=code1}
N 1220 1620 1220 1600 {lab=level1_5}
C {lab_pin.sym} 1220 1600 0 1 {name=p229 lab=level1_5}
N 1220 1680 1220 1700 {lab=level2_2}
C {lab_pin.sym} 1220 1700 0 1 {name=p230 lab=level2_2}
C {lab_pin.sym} 1220 1650 0 1 {name=p231 lab=vss}
T {min size, off near vdd} 1140 1712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1650 0 0 {name=M44 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 1650 0 0 {name=p232 lab=code1_n}
N 1480 1680 1480 1700 {lab=level2_2}
C {lab_pin.sym} 1480 1700 0 1 {name=p233 lab=level2_2}
N 1480 1620 1480 1600 {lab=level1_5}
C {lab_pin.sym} 1480 1600 0 1 {name=p234 lab=level1_5}
C {lab_pin.sym} 1480 1650 0 1 {name=p235 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 1400 1712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1950 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1950 0 0 {name=p236 lab=code1_n}
N 1220 1920 1220 1900 {lab=level1_6}
C {lab_pin.sym} 1220 1900 0 1 {name=p237 lab=level1_6}
N 1220 1980 1220 2000 {lab=level2_3}
C {lab_pin.sym} 1220 2000 0 1 {name=p238 lab=level2_3}
C {lab_pin.sym} 1220 1950 0 1 {name=p239 lab=vss}
T {min size, off near vdd} 1140 2012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1950 0 0 {name=M46 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 1950 0 0 {name=p240 lab=code1}
N 1480 1980 1480 2000 {lab=level2_3}
C {lab_pin.sym} 1480 2000 0 1 {name=p241 lab=level2_3}
N 1480 1920 1480 1900 {lab=level1_6}
C {lab_pin.sym} 1480 1900 0 1 {name=p242 lab=level1_6}
C {lab_pin.sym} 1480 1950 0 1 {name=p243 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 1400 2012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2250 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2250 0 0 {name=p244 lab=code1}
N 1220 2220 1220 2200 {lab=level1_7}
C {lab_pin.sym} 1220 2200 0 1 {name=p245 lab=level1_7}
N 1220 2280 1220 2300 {lab=level2_3}
C {lab_pin.sym} 1220 2300 0 1 {name=p246 lab=level2_3}
C {lab_pin.sym} 1220 2250 0 1 {name=p247 lab=vss}
T {min size, off near vdd} 1140 2312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2250 0 0 {name=M48 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 2250 0 0 {name=p248 lab=code1_n}
N 1480 2280 1480 2300 {lab=level2_3}
C {lab_pin.sym} 1480 2300 0 1 {name=p249 lab=level2_3}
N 1480 2220 1480 2200 {lab=level1_7}
C {lab_pin.sym} 1480 2200 0 1 {name=p250 lab=level1_7}
C {lab_pin.sym} 1480 2250 0 1 {name=p251 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 1400 2312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 450 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 450 0 0 {name=p252 lab=code2_n}
N 1920 420 1920 400 {lab=level2_0}
C {lab_pin.sym} 1920 400 0 1 {name=p253 lab=level2_0}
N 1920 480 1920 500 {lab=level3_0}
C {lab_pin.sym} 1920 500 0 1 {name=p254 lab=level3_0}
C {lab_pin.sym} 1920 450 0 1 {name=p255 lab=vss}
T {min size, off near vdd} 1840 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 450 0 0 {name=M50 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 450 0 0 {name=p256 lab=code2}
N 2180 480 2180 500 {lab=level3_0}
C {lab_pin.sym} 2180 500 0 1 {name=p257 lab=level3_0}
N 2180 420 2180 400 {lab=level2_0}
C {lab_pin.sym} 2180 400 0 1 {name=p258 lab=level2_0}
C {lab_pin.sym} 2180 450 0 1 {name=p259 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 2100 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1050 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1050 0 0 {name=p260 lab=code2}
N 1920 1020 1920 1000 {lab=level2_1}
C {lab_pin.sym} 1920 1000 0 1 {name=p261 lab=level2_1}
N 1920 1080 1920 1100 {lab=level3_0}
C {lab_pin.sym} 1920 1100 0 1 {name=p262 lab=level3_0}
C {lab_pin.sym} 1920 1050 0 1 {name=p263 lab=vss}
T {min size, off near vdd} 1840 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1050 0 0 {name=M52 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1050 0 0 {name=p264 lab=code2_n}
N 2180 1080 2180 1100 {lab=level3_0}
C {lab_pin.sym} 2180 1100 0 1 {name=p265 lab=level3_0}
N 2180 1020 2180 1000 {lab=level2_1}
C {lab_pin.sym} 2180 1000 0 1 {name=p266 lab=level2_1}
C {lab_pin.sym} 2180 1050 0 1 {name=p267 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 2100 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1650 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1650 0 0 {name=p268 lab=code2_n}
N 1920 1620 1920 1600 {lab=level2_2}
C {lab_pin.sym} 1920 1600 0 1 {name=p269 lab=level2_2}
N 1920 1680 1920 1700 {lab=level3_1}
C {lab_pin.sym} 1920 1700 0 1 {name=p270 lab=level3_1}
C {lab_pin.sym} 1920 1650 0 1 {name=p271 lab=vss}
T {min size, off near vdd} 1840 1712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1650 0 0 {name=M54 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1650 0 0 {name=p272 lab=code2}
N 2180 1680 2180 1700 {lab=level3_1}
C {lab_pin.sym} 2180 1700 0 1 {name=p273 lab=level3_1}
N 2180 1620 2180 1600 {lab=level2_2}
C {lab_pin.sym} 2180 1600 0 1 {name=p274 lab=level2_2}
C {lab_pin.sym} 2180 1650 0 1 {name=p275 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 2100 1712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2250 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2250 0 0 {name=p276 lab=code2}
N 1920 2220 1920 2200 {lab=level2_3}
C {lab_pin.sym} 1920 2200 0 1 {name=p277 lab=level2_3}
N 1920 2280 1920 2300 {lab=level3_1}
C {lab_pin.sym} 1920 2300 0 1 {name=p278 lab=level3_1}
C {lab_pin.sym} 1920 2250 0 1 {name=p279 lab=vss}
T {min size, off near vdd} 1840 2312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2250 0 0 {name=M56 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2250 0 0 {name=p280 lab=code2_n}
N 2180 2280 2180 2300 {lab=level3_1}
C {lab_pin.sym} 2180 2300 0 1 {name=p281 lab=level3_1}
N 2180 2220 2180 2200 {lab=level2_3}
C {lab_pin.sym} 2180 2200 0 1 {name=p282 lab=level2_3}
C {lab_pin.sym} 2180 2250 0 1 {name=p283 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 2100 2312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1050 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1050 0 0 {name=p284 lab=code3_n}
N 2620 1020 2620 1000 {lab=level3_0}
C {lab_pin.sym} 2620 1000 0 1 {name=p285 lab=level3_0}
N 2620 1080 2620 1100 {lab=select}
C {lab_pin.sym} 2620 1100 0 1 {name=p286 lab=select}
C {lab_pin.sym} 2620 1050 0 1 {name=p287 lab=vss}
T {min size, off near vdd} 2540 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 1050 0 0 {name=M58 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 1050 0 0 {name=p288 lab=code3}
N 2880 1080 2880 1100 {lab=select}
C {lab_pin.sym} 2880 1100 0 1 {name=p289 lab=select}
N 2880 1020 2880 1000 {lab=level3_0}
C {lab_pin.sym} 2880 1000 0 1 {name=p290 lab=level3_0}
C {lab_pin.sym} 2880 1050 0 1 {name=p291 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 2800 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2250 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2250 0 0 {name=p292 lab=code3}
N 2620 2220 2620 2200 {lab=level3_1}
C {lab_pin.sym} 2620 2200 0 1 {name=p293 lab=level3_1}
N 2620 2280 2620 2300 {lab=select}
C {lab_pin.sym} 2620 2300 0 1 {name=p294 lab=select}
C {lab_pin.sym} 2620 2250 0 1 {name=p295 lab=vss}
T {min size, off near vdd} 2540 2312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 2250 0 0 {name=M60 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 2250 0 0 {name=p296 lab=code3_n}
N 2880 2280 2880 2300 {lab=select}
C {lab_pin.sym} 2880 2300 0 1 {name=p297 lab=select}
N 2880 2220 2880 2200 {lab=level3_1}
C {lab_pin.sym} 2880 2200 0 1 {name=p298 lab=level3_1}
C {lab_pin.sym} 2880 2250 0 1 {name=p299 lab=vdd}
T {wide, taps near vdd leave little overdrive; one finger fits the tap pitch} 2800 2312 0 0 0.2 0.2 {}
T {hold switch and filter} 3320 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 0 0 0 {name=p300 lab=freeze_n}
N 3420 -30 3420 -50 {lab=select}
C {lab_pin.sym} 3420 -50 0 1 {name=p301 lab=select}
N 3420 30 3420 50 {lab=held}
C {lab_pin.sym} 3420 50 0 1 {name=p302 lab=held}
C {lab_pin.sym} 3420 0 0 1 {name=p303 lab=vss}
T {min size, barely on near vdd} 3340 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 0 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 0 0 0 {name=p304 lab=freeze}
N 3680 30 3680 50 {lab=held}
C {lab_pin.sym} 3680 50 0 1 {name=p305 lab=held}
N 3680 -30 3680 -50 {lab=select}
C {lab_pin.sym} 3680 -50 0 1 {name=p306 lab=select}
C {lab_pin.sym} 3680 0 0 1 {name=p307 lab=vdd}
T {wide, carries the switch near vdd} 3600 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3440 600 0 0 {name=R28 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3440 570 0 0 {name=p314 lab=held}
C {lab_pin.sym} 3440 630 0 0 {name=p315 lab=vth}
T {10 kohm, 20 ns with the 2 pF cap} 3620 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3440 800 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3440 770 0 0 {name=p316 lab=vth}
C {lab_pin.sym} 3440 830 0 0 {name=p317 lab=vdd}
T {2 pF in two squares, as a cap_cmim side is at most 30 um; holds vth during an event} 3620 795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3440 900 0 0 {name=C2B model=cap_cmim w=25.8e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3440 870 0 0 {name=p473 lab=vth}
C {lab_pin.sym} 3440 930 0 0 {name=p474 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 900 0 0 {name=C2C model=cap_cmim w=25.8e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 870 0 0 {name=p475 lab=vth}
C {lab_pin.sym} 3200 930 0 0 {name=p476 lab=vdd}
T {three quarters to vdd (C2, C2C), a quarter to vss (C2B): at a fast supply step vth moves by 3/4 of it, between the half that sig follows at once at ff_cold and the whole that it follows within 5 ns at ss_cold} 3620 895 0 0 0.2 0.2 {}
T {code complements} 3320 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1120 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1120 0 0 {name=p318 lab=code0}
N 3420 1150 3420 1170 {lab=code0_n}
C {lab_pin.sym} 3420 1170 0 1 {name=p319 lab=code0_n}
N 3420 1090 3420 1070 {lab=vdd}
C {lab_pin.sym} 3420 1070 0 1 {name=p320 lab=vdd}
C {lab_pin.sym} 3420 1120 0 1 {name=p321 lab=vdd}
T {2x nmos, balanced edges} 3500 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1280 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1280 0 0 {name=p322 lab=code0}
N 3420 1250 3420 1230 {lab=code0_n}
C {lab_pin.sym} 3420 1230 0 1 {name=p323 lab=code0_n}
N 3420 1310 3420 1330 {lab=vss}
C {lab_pin.sym} 3420 1330 0 1 {name=p324 lab=vss}
C {lab_pin.sym} 3420 1280 0 1 {name=p325 lab=vss}
T {min size, drives gates only} 3500 1265 0 0 0.2 0.2 {}
N 3380 1120 3380 1280 {lab=code0}
C {lab_pin.sym} 3380 1200 0 0 {name=p326 lab=code0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 1120 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 1120 0 0 {name=p327 lab=code1}
N 3840 1150 3840 1170 {lab=code1_n}
C {lab_pin.sym} 3840 1170 0 1 {name=p328 lab=code1_n}
N 3840 1090 3840 1070 {lab=vdd}
C {lab_pin.sym} 3840 1070 0 1 {name=p329 lab=vdd}
C {lab_pin.sym} 3840 1120 0 1 {name=p330 lab=vdd}
T {2x nmos, balanced edges} 3920 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 1280 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 1280 0 0 {name=p331 lab=code1}
N 3840 1250 3840 1230 {lab=code1_n}
C {lab_pin.sym} 3840 1230 0 1 {name=p332 lab=code1_n}
N 3840 1310 3840 1330 {lab=vss}
C {lab_pin.sym} 3840 1330 0 1 {name=p333 lab=vss}
C {lab_pin.sym} 3840 1280 0 1 {name=p334 lab=vss}
T {min size, drives gates only} 3920 1265 0 0 0.2 0.2 {}
N 3800 1120 3800 1280 {lab=code1}
C {lab_pin.sym} 3800 1200 0 0 {name=p335 lab=code1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 1120 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1120 0 0 {name=p336 lab=code2}
N 4260 1150 4260 1170 {lab=code2_n}
C {lab_pin.sym} 4260 1170 0 1 {name=p337 lab=code2_n}
N 4260 1090 4260 1070 {lab=vdd}
C {lab_pin.sym} 4260 1070 0 1 {name=p338 lab=vdd}
C {lab_pin.sym} 4260 1120 0 1 {name=p339 lab=vdd}
T {2x nmos, balanced edges} 4340 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4240 1280 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1280 0 0 {name=p340 lab=code2}
N 4260 1250 4260 1230 {lab=code2_n}
C {lab_pin.sym} 4260 1230 0 1 {name=p341 lab=code2_n}
N 4260 1310 4260 1330 {lab=vss}
C {lab_pin.sym} 4260 1330 0 1 {name=p342 lab=vss}
C {lab_pin.sym} 4260 1280 0 1 {name=p343 lab=vss}
T {min size, drives gates only} 4340 1265 0 0 0.2 0.2 {}
N 4220 1120 4220 1280 {lab=code2}
C {lab_pin.sym} 4220 1200 0 0 {name=p344 lab=code2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1470 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1470 0 0 {name=p345 lab=code3}
N 3420 1500 3420 1520 {lab=code3_n}
C {lab_pin.sym} 3420 1520 0 1 {name=p346 lab=code3_n}
N 3420 1440 3420 1420 {lab=vdd}
C {lab_pin.sym} 3420 1420 0 1 {name=p347 lab=vdd}
C {lab_pin.sym} 3420 1470 0 1 {name=p348 lab=vdd}
T {2x nmos, balanced edges} 3500 1455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1630 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1630 0 0 {name=p349 lab=code3}
N 3420 1600 3420 1580 {lab=code3_n}
C {lab_pin.sym} 3420 1580 0 1 {name=p350 lab=code3_n}
N 3420 1660 3420 1680 {lab=vss}
C {lab_pin.sym} 3420 1680 0 1 {name=p351 lab=vss}
C {lab_pin.sym} 3420 1630 0 1 {name=p352 lab=vss}
T {min size, drives gates only} 3500 1615 0 0 0.2 0.2 {}
N 3380 1470 3380 1630 {lab=code3}
C {lab_pin.sym} 3380 1550 0 0 {name=p353 lab=code3}
T {hold stretcher} 4700 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 0 0 0 {name=M74 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 0 0 0 {name=p405 lab=vss}
N 4800 -30 4800 -50 {lab=vdd}
C {lab_pin.sym} 4800 -50 0 1 {name=p406 lab=vdd}
N 4800 30 4800 50 {lab=stretch_n}
C {lab_pin.sym} 4800 50 0 1 {name=p407 lab=stretch_n}
C {lab_pin.sym} 4800 0 0 1 {name=p408 lab=vdd}
T {always on, its weak charge sets the window; slower at ss and hot, as sig is} 4880 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 160 0 0 {name=M75 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4760 160 0 0 {name=p409 lab=hold}
N 4800 130 4800 110 {lab=stretch_n}
C {lab_pin.sym} 4800 110 0 1 {name=p410 lab=stretch_n}
N 4800 190 4800 210 {lab=vss}
C {lab_pin.sym} 4800 210 0 1 {name=p411 lab=vss}
C {lab_pin.sym} 4800 160 0 1 {name=p412 lab=vss}
T {empties the stretch cap within a gate delay, against the weak pmos} 4880 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 330 0 0 {name=M90 l=2u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 330 0 0 {name=p413 lab=stretch_n}
N 4800 300 4800 280 {lab=vdd}
C {lab_pin.sym} 4800 280 0 1 {name=p414 lab=vdd}
N 4800 360 4800 380 {lab=vdd}
C {lab_pin.sym} 4800 380 0 1 {name=p471 lab=vdd}
C {lab_pin.sym} 4800 330 0 1 {name=p472 lab=vdd}
T {stretch cap, a 3.8 um by 2 um pmos to vdd: inverted over the whole ramp up to the nor threshold; 3.8 um, as wide as the row allows, holds the servos past the anode recharge tail at ss_cold} 4880 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 0 0 0 {name=M76 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5280 0 0 0 {name=p415 lab=stuck}
N 5320 -30 5320 -50 {lab=vdd}
C {lab_pin.sym} 5320 -50 0 1 {name=p416 lab=vdd}
N 5320 30 5320 50 {lab=nor_mid}
C {lab_pin.sym} 5320 50 0 1 {name=p417 lab=nor_mid}
C {lab_pin.sym} 5320 0 0 1 {name=p418 lab=vdd}
T {nor of stretch_n and stuck, series pmos twice as wide} 5400 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 120 0 0 {name=M82 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5280 120 0 0 {name=p439 lab=stretch_n}
N 5320 90 5320 70 {lab=nor_mid}
C {lab_pin.sym} 5320 70 0 1 {name=p440 lab=nor_mid}
N 5320 150 5320 170 {lab=freeze}
C {lab_pin.sym} 5320 170 0 1 {name=p441 lab=freeze}
C {lab_pin.sym} 5320 120 0 1 {name=p442 lab=vdd}
T {drives the hold switch and both servo holds} 5400 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 260 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 260 0 0 {name=p419 lab=stretch_n}
N 5320 230 5320 210 {lab=freeze}
C {lab_pin.sym} 5320 210 0 1 {name=p420 lab=freeze}
N 5320 290 5320 310 {lab=vss}
C {lab_pin.sym} 5320 310 0 1 {name=p421 lab=vss}
C {lab_pin.sym} 5320 260 0 1 {name=p422 lab=vss}
T {min size} 5400 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5560 260 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 260 0 0 {name=p443 lab=stuck}
N 5580 230 5580 210 {lab=freeze}
C {lab_pin.sym} 5580 210 0 1 {name=p444 lab=freeze}
N 5580 290 5580 310 {lab=vss}
C {lab_pin.sym} 5580 310 0 1 {name=p445 lab=vss}
C {lab_pin.sym} 5580 260 0 1 {name=p446 lab=vss}
T {min size} 5660 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5820 0 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5800 0 0 0 {name=p423 lab=freeze}
N 5840 -30 5840 -50 {lab=vdd}
C {lab_pin.sym} 5840 -50 0 1 {name=p424 lab=vdd}
N 5840 30 5840 50 {lab=freeze_n}
C {lab_pin.sym} 5840 50 0 1 {name=p425 lab=freeze_n}
C {lab_pin.sym} 5840 0 0 1 {name=p426 lab=vdd}
T {drives the switch nmos only} 5920 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 160 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5800 160 0 0 {name=p427 lab=freeze}
N 5840 130 5840 110 {lab=freeze_n}
C {lab_pin.sym} 5840 110 0 1 {name=p428 lab=freeze_n}
N 5840 190 5840 210 {lab=vss}
C {lab_pin.sym} 5840 210 0 1 {name=p429 lab=vss}
C {lab_pin.sym} 5840 160 0 1 {name=p430 lab=vss}
T {min size} 5920 145 0 0 0.2 0.2 {}
T {hold timeout} 6300 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6380 0 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6360 0 0 0 {name=p447 lab=hold}
N 6400 -30 6400 -50 {lab=vdd}
C {lab_pin.sym} 6400 -50 0 1 {name=p448 lab=vdd}
N 6400 30 6400 50 {lab=stuck_n}
C {lab_pin.sym} 6400 50 0 1 {name=p449 lab=stuck_n}
C {lab_pin.sym} 6400 0 0 1 {name=p450 lab=vdd}
T {resets the timeout as soon as hold falls} 6480 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6380 160 0 0 {name=M85 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6360 160 0 0 {name=p451 lab=vdd}
N 6400 130 6400 110 {lab=stuck_n}
C {lab_pin.sym} 6400 110 0 1 {name=p452 lab=stuck_n}
N 6400 190 6400 210 {lab=timing}
C {lab_pin.sym} 6400 210 0 1 {name=p453 lab=timing}
C {lab_pin.sym} 6400 160 0 1 {name=p454 lab=vss}
T {weak discharge, trips after 80 to 200 ns of hold, far beyond any event} 6480 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6640 160 0 0 {name=M89 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 160 0 0 {name=p467 lab=hold}
N 6660 130 6660 110 {lab=timing}
C {lab_pin.sym} 6660 110 0 1 {name=p468 lab=timing}
N 6660 190 6660 210 {lab=vss}
C {lab_pin.sym} 6660 210 0 1 {name=p469 lab=vss}
C {lab_pin.sym} 6660 160 0 1 {name=p470 lab=vss}
T {min size, keeps the load on hold small} 6740 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6380 320 0 0 {name=M86 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6360 320 0 0 {name=p455 lab=stuck_n}
N 6400 290 6400 270 {lab=vss}
C {lab_pin.sym} 6400 270 0 1 {name=p456 lab=vss}
N 6400 350 6400 370 {lab=vss}
C {lab_pin.sym} 6400 370 0 1 {name=p457 lab=vss}
C {lab_pin.sym} 6400 320 0 1 {name=p458 lab=vss}
T {mos capacitor of the timeout, linearity does not matter} 6480 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6900 0 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6880 0 0 0 {name=p459 lab=stuck_n}
N 6920 -30 6920 -50 {lab=vdd}
C {lab_pin.sym} 6920 -50 0 1 {name=p460 lab=vdd}
N 6920 30 6920 50 {lab=stuck}
C {lab_pin.sym} 6920 50 0 1 {name=p461 lab=stuck}
C {lab_pin.sym} 6920 0 0 1 {name=p462 lab=vdd}
T {timeout inverter} 7000 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 160 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6880 160 0 0 {name=p463 lab=stuck_n}
N 6920 130 6920 110 {lab=stuck}
C {lab_pin.sym} 6920 110 0 1 {name=p464 lab=stuck}
N 6920 190 6920 210 {lab=vss}
C {lab_pin.sym} 6920 210 0 1 {name=p465 lab=vss}
C {lab_pin.sym} 6920 160 0 1 {name=p466 lab=vss}
T {min size} 7000 145 0 0 0.2 0.2 {}
