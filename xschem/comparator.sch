v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} 120 -420 0 0 {name=p2 lab=inn}
C {opin.sym} 240 -420 0 0 {name=p3 lab=out}
C {ipin.sym} 360 -420 0 0 {name=p4 lab=vbn}
C {iopin.sym} 480 -420 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 -420 0 0 {name=p6 lab=vss}
T {preamplifier} 0 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 -220 0 0 {name=R1 w=1e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -250 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} 40 -190 0 0 {name=p8 lab=pre_n}
T {0.27 V drop at 300 uA, keeps pre_n high for M4} 70 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -220 0 0 {name=R2 w=1e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -250 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 400 -190 0 0 {name=p10 lab=pre_p}
T {matches R1} 430 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=M1A l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=p11 lab=inp}
C {lab_pin.sym} 60 -30 0 1 {name=p12 lab=pre_n}
C {lab_pin.sym} 60 30 0 1 {name=p13 lab=tail1}
C {lab_pin.sym} 60 0 0 1 {name=p14 lab=vss}
T {4 x 4u/0.2u per side: offset against the load on sig, and a gate-source drop low enough that tail1 stays 50 mV above saturation at ss_hot over mismatch} 20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M1B l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=p15 lab=inp}
C {lab_pin.sym} 360 -30 0 1 {name=p16 lab=pre_n}
C {lab_pin.sym} 360 30 0 1 {name=p17 lab=tail1}
C {lab_pin.sym} 360 0 0 1 {name=p18 lab=vss}
T {quarter of the inp device} 320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M1C l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=p19 lab=inp}
C {lab_pin.sym} 660 -30 0 1 {name=p20 lab=pre_n}
C {lab_pin.sym} 660 30 0 1 {name=p21 lab=tail1}
C {lab_pin.sym} 660 0 0 1 {name=p22 lab=vss}
T {quarter of the inp device} 620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=M1D l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=p23 lab=inp}
C {lab_pin.sym} 960 -30 0 1 {name=p24 lab=pre_n}
C {lab_pin.sym} 960 30 0 1 {name=p25 lab=tail1}
C {lab_pin.sym} 960 0 0 1 {name=p26 lab=vss}
T {quarter of the inp device} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M2A l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 0 0 0 {name=p27 lab=inn}
C {lab_pin.sym} 1260 -30 0 1 {name=p28 lab=pre_p}
C {lab_pin.sym} 1260 30 0 1 {name=p29 lab=tail1}
C {lab_pin.sym} 1260 0 0 1 {name=p30 lab=vss}
T {quarter of the inn device} 1220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=M2B l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 0 0 0 {name=p31 lab=inn}
C {lab_pin.sym} 1560 -30 0 1 {name=p32 lab=pre_p}
C {lab_pin.sym} 1560 30 0 1 {name=p33 lab=tail1}
C {lab_pin.sym} 1560 0 0 1 {name=p34 lab=vss}
T {quarter of the inn device} 1520 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=M2C l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 0 0 0 {name=p35 lab=inn}
C {lab_pin.sym} 1860 -30 0 1 {name=p36 lab=pre_p}
C {lab_pin.sym} 1860 30 0 1 {name=p37 lab=tail1}
C {lab_pin.sym} 1860 0 0 1 {name=p38 lab=vss}
T {quarter of the inn device} 1820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 0 0 0 {name=M2D l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 0 0 0 {name=p39 lab=inn}
C {lab_pin.sym} 2160 -30 0 1 {name=p40 lab=pre_p}
C {lab_pin.sym} 2160 30 0 1 {name=p41 lab=tail1}
C {lab_pin.sym} 2160 0 0 1 {name=p42 lab=vss}
T {quarter of the inn device} 2120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 180 0 0 {name=M3 l=0.3u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 0 {name=p43 lab=vbl}
C {lab_pin.sym} 60 150 0 1 {name=p44 lab=tail1}
C {lab_pin.sym} 60 210 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 60 180 0 1 {name=p46 lab=vss}
T {600 uA at 2.5 uA/um, saturated down to about 0.18 V} 20 225 0 0 0.2 0.2 {}
T {second stage} 0 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 420 0 0 {name=M6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=p47 lab=mirror}
C {lab_pin.sym} 60 450 0 1 {name=p48 lab=mirror}
C {lab_pin.sym} 60 390 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 60 420 0 1 {name=p50 lab=vdd}
T {small, so stage2 slews fast, but M4 still saturated at balance} 20 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 420 0 0 {name=M7 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=p51 lab=mirror}
C {lab_pin.sym} 360 450 0 1 {name=p52 lab=stage2}
C {lab_pin.sym} 360 390 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 360 420 0 1 {name=p54 lab=vdd}
T {matches M6} 320 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 600 0 0 {name=M4 l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 600 0 0 {name=p55 lab=pre_n}
C {lab_pin.sym} 60 570 0 1 {name=p56 lab=mirror}
C {lab_pin.sym} 60 630 0 1 {name=p57 lab=tail2}
C {lab_pin.sym} 60 600 0 1 {name=p58 lab=vss}
T {10 uA/um: a gate-source drop low enough that tail2 stays 50 mV above saturation at ss_hot with ibias 5 % high} 20 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 600 0 0 {name=M5 l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 600 0 0 {name=p59 lab=pre_p}
C {lab_pin.sym} 360 570 0 1 {name=p60 lab=stage2}
C {lab_pin.sym} 360 630 0 1 {name=p61 lab=tail2}
C {lab_pin.sym} 360 600 0 1 {name=p62 lab=vss}
T {matches M4} 320 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 780 0 0 {name=M8 l=0.3u w=130u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=p63 lab=vbl}
C {lab_pin.sym} 60 750 0 1 {name=p64 lab=tail2}
C {lab_pin.sym} 60 810 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 60 780 0 1 {name=p66 lab=vss}
T {330 uA, fingers and density of M3} 20 825 0 0 0.2 0.2 {}
T {tail bias} 640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 420 0 0 {name=MB l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=p67 lab=vbn}
C {lab_pin.sym} 660 390 0 1 {name=p68 lab=bp}
C {lab_pin.sym} 660 450 0 1 {name=p69 lab=vss}
C {lab_pin.sym} 660 420 0 1 {name=p70 lab=vss}
T {25 uA, half the bias diode} 620 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 600 0 0 {name=MPB l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 600 0 0 {name=p71 lab=bp}
C {lab_pin.sym} 960 630 0 1 {name=p72 lab=bp}
C {lab_pin.sym} 960 570 0 1 {name=p73 lab=vdd}
C {lab_pin.sym} 960 600 0 1 {name=p74 lab=vdd}
T {turns MB around} 920 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=MPC l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 600 0 0 {name=p75 lab=bp}
C {lab_pin.sym} 1260 630 0 1 {name=p76 lab=vbl}
C {lab_pin.sym} 1260 570 0 1 {name=p77 lab=vdd}
C {lab_pin.sym} 1260 600 0 1 {name=p78 lab=vdd}
T {matches MPB} 1220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=MNC l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 0 {name=p79 lab=vbl}
C {lab_pin.sym} 660 750 0 1 {name=p80 lab=vbl}
C {lab_pin.sym} 660 810 0 1 {name=p81 lab=vss}
C {lab_pin.sym} 660 780 0 1 {name=p82 lab=vss}
T {one tail finger at 2.5 uA/um, sets the tails' low overdrive} 620 825 0 0 0.2 0.2 {}
T {output buffer} 1540 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 420 0 0 {name=M10 l=0.13u w=7.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=p83 lab=stage2}
C {lab_pin.sym} 1560 450 0 1 {name=p84 lab=buf1}
C {lab_pin.sym} 1560 390 0 1 {name=p85 lab=vdd}
C {lab_pin.sym} 1560 420 0 1 {name=p86 lab=vdd}
T {M7 scaled by M9 against M8, a little wider for its larger drain voltage at the trip: buf1 trips with stage2 at the mirror level} 1520 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=M9 l=0.3u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 600 0 0 {name=p87 lab=vbl}
C {lab_pin.sym} 1560 570 0 1 {name=p88 lab=buf1}
C {lab_pin.sym} 1560 630 0 1 {name=p89 lab=vss}
C {lab_pin.sym} 1560 600 0 1 {name=p90 lab=vss}
T {four fingers like those of the M8 tail: sinks the M10 current at balance} 1520 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 420 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 0 {name=p91 lab=buf1}
C {lab_pin.sym} 1860 450 0 1 {name=p92 lab=buf2}
C {lab_pin.sym} 1860 390 0 1 {name=p93 lab=vdd}
C {lab_pin.sym} 1860 420 0 1 {name=p94 lab=vdd}
T {taper 3} 1820 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 600 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 600 0 0 {name=p95 lab=buf1}
C {lab_pin.sym} 1860 570 0 1 {name=p96 lab=buf2}
C {lab_pin.sym} 1860 630 0 1 {name=p97 lab=vss}
C {lab_pin.sym} 1860 600 0 1 {name=p98 lab=vss}
T {taper 3} 1820 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 420 0 0 {name=M14 l=0.13u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 420 0 0 {name=p99 lab=buf2}
C {lab_pin.sym} 2160 450 0 1 {name=p100 lab=out}
C {lab_pin.sym} 2160 390 0 1 {name=p101 lab=vdd}
C {lab_pin.sym} 2160 420 0 1 {name=p102 lab=vdd}
T {taper 3, drives 75 fF} 2120 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 600 0 0 {name=M13 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 600 0 0 {name=p103 lab=buf2}
C {lab_pin.sym} 2160 570 0 1 {name=p104 lab=out}
C {lab_pin.sym} 2160 630 0 1 {name=p105 lab=vss}
C {lab_pin.sym} 2160 600 0 1 {name=p106 lab=vss}
T {taper 3, drives 75 fF} 2120 645 0 0 0.2 0.2 {}
