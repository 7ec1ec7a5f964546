v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=in}
C {opin.sym} 120 -400 0 0 {name=p2 lab=a}
C {opin.sym} 240 -400 0 0 {name=p3 lab=o}
C {ipin.sym} 360 -400 0 0 {name=p4 lab=fb}
C {opin.sym} 480 -400 0 0 {name=p5 lab=p}
C {iopin.sym} 600 -400 0 0 {name=p6 lab=pg}
C {ipin.sym} 720 -400 0 0 {name=p7 lab=hold}
C {ipin.sym} 840 -400 0 0 {name=p8 lab=sense}
C {ipin.sym} 960 -400 0 0 {name=p9 lab=vbn}
C {ipin.sym} 1080 -400 0 0 {name=p10 lab=vbp}
C {ipin.sym} 1200 -400 0 0 {name=p11 lab=vbg}
C {iopin.sym} 1320 -400 0 0 {name=p12 lab=vdd}
C {iopin.sym} 1440 -400 0 0 {name=p13 lab=vss}
T {sink and input device} 0 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MS l=1u w=250u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=p14 lab=in}
C {lab_pin.sym} 80 0 0 0 {name=p15 lab=vbs}
C {lab_pin.sym} 120 30 0 1 {name=p16 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=p17 lab=vss}
T {sink, 2.3 mA: fifty units of the bias diode} 210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 180 0 0 {name=RS w=0.5u l=20u m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 100 150 0 1 {name=p18 lab=vbn}
C {lab_pin.sym} 100 210 0 1 {name=p19 lab=vbs}
T {isolates the sink gate from vbn, about 10 kohm} 210 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=CS l=30u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=p20 lab=vss}
C {lab_pin.sym} 80 360 0 0 {name=p21 lab=vbs}
C {lab_pin.sym} 120 390 0 1 {name=p22 lab=vss}
C {lab_pin.sym} 120 360 0 1 {name=p23 lab=vss}
T {10 pF mos cap on the sink gate, so an event barely moves it} 210 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=M1 l=0.15u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=p24 lab=x}
C {lab_pin.sym} 80 540 0 0 {name=p25 lab=pg}
C {lab_pin.sym} 120 570 0 1 {name=p26 lab=in}
C {lab_pin.sym} 120 540 0 1 {name=p27 lab=vss}
T {common gate, gm1 near 25 mS; 0.15 um keeps it in saturation at fast and hot} 210 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=MC l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=p28 lab=in}
C {lab_pin.sym} 80 720 0 0 {name=p29 lab=in}
C {lab_pin.sym} 120 750 0 1 {name=p30 lab=vss}
C {lab_pin.sym} 120 720 0 1 {name=p31 lab=vss}
T {clamp: holds in below 0.9 V at 10 mA} 210 700 0 0 0.2 0.2 {}
T {cascoded load of x} 1400 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M2A l=0.2u w=500u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p32 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=p33 lab=vl}
C {lab_pin.sym} 1520 30 0 1 {name=p34 lab=xc}
C {lab_pin.sym} 1520 0 0 1 {name=p35 lab=vdd}
T {main load, 50 x M2R, about 0.9 of the sink} 1610 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 180 0 0 {name=M2C l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 1 {name=p36 lab=xc}
C {lab_pin.sym} 1480 180 0 0 {name=p37 lab=vc}
C {lab_pin.sym} 1520 210 0 1 {name=p38 lab=x}
C {lab_pin.sym} 1520 180 0 1 {name=p39 lab=vdd}
T {cascode: a supply step leaves the load current alone} 1610 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=M2B l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=p40 lab=s2}
C {lab_pin.sym} 1480 360 0 0 {name=p41 lab=t2}
C {lab_pin.sym} 1520 390 0 1 {name=p42 lab=x}
C {lab_pin.sym} 1520 360 0 1 {name=p43 lab=vdd}
T {trim of the balance servo, 0.2 to 0.5 mA} 1610 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 540 0 0 {name=RS2 w=2u l=2u m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 1500 510 0 1 {name=p44 lab=vdd}
C {lab_pin.sym} 1500 570 0 1 {name=p45 lab=s2}
T {degenerates M2B to slow the servo} 1610 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 720 0 0 {name=M2R l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=p46 lab=vdd}
C {lab_pin.sym} 1480 720 0 0 {name=p47 lab=vl}
C {lab_pin.sym} 1520 750 0 1 {name=p48 lab=cr}
C {lab_pin.sym} 1520 720 0 1 {name=p49 lab=vdd}
T {load reference, 50 uA} 1610 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M2RC l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=p50 lab=cr}
C {lab_pin.sym} 1480 900 0 0 {name=p51 lab=vc}
C {lab_pin.sym} 1520 930 0 1 {name=p52 lab=vl}
C {lab_pin.sym} 1520 900 0 1 {name=p53 lab=vdd}
T {cascode of the reference, density of M2C} 1610 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1080 0 0 {name=M2N l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1050 0 1 {name=p54 lab=vln}
C {lab_pin.sym} 1480 1080 0 0 {name=p55 lab=vbn}
C {lab_pin.sym} 1520 1110 0 1 {name=p56 lab=vss}
C {lab_pin.sym} 1520 1080 0 1 {name=p57 lab=vss}
T {one bias unit} 1610 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1260 0 0 {name=M2NC l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=p58 lab=vl}
C {lab_pin.sym} 1480 1260 0 0 {name=p59 lab=vbg}
C {lab_pin.sym} 1520 1290 0 1 {name=p60 lab=vln}
C {lab_pin.sym} 1520 1260 0 1 {name=p61 lab=vss}
T {keeps M2N at the drain voltage of the sink} 1610 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1440 0 0 {name=CL l=10u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1410 0 1 {name=p62 lab=vdd}
C {lab_pin.sym} 1480 1440 0 0 {name=p63 lab=vl}
C {lab_pin.sym} 1520 1470 0 1 {name=p64 lab=vdd}
C {lab_pin.sym} 1520 1440 0 1 {name=p65 lab=vdd}
T {9 pF mos cap: the load gate follows a supply step} 1610 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1620 0 0 {name=M2D l=0.7u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1590 0 1 {name=p66 lab=vdd}
C {lab_pin.sym} 1480 1620 0 0 {name=p67 lab=vc}
C {lab_pin.sym} 1520 1650 0 1 {name=p68 lab=vc}
C {lab_pin.sym} 1520 1620 0 1 {name=p69 lab=vdd}
T {cascode bias, leaves M2A about 0.1 V above saturation} 1610 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=M2DN l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=p70 lab=vc}
C {lab_pin.sym} 1480 1800 0 0 {name=p71 lab=vbn}
C {lab_pin.sym} 1520 1830 0 1 {name=p72 lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=p73 lab=vss}
T {one bias unit for M2D} 1610 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1980 0 0 {name=CC l=10u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1950 0 1 {name=p74 lab=vdd}
C {lab_pin.sym} 1480 1980 0 0 {name=p75 lab=vc}
C {lab_pin.sym} 1520 2010 0 1 {name=p76 lab=vdd}
C {lab_pin.sym} 1520 1980 0 1 {name=p77 lab=vdd}
T {9 pF mos cap: the cascode gate follows the supply} 1610 1960 0 0 0.2 0.2 {}
T {second stage and shunt feedback} 2800 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=M3 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=p78 lab=o}
C {lab_pin.sym} 2880 0 0 0 {name=p79 lab=x}
C {lab_pin.sym} 2920 30 0 1 {name=p80 lab=vss}
C {lab_pin.sym} 2920 0 0 1 {name=p81 lab=vss}
T {second stage, 1 mA; wide, so x sits low enough for the cascode} 3010 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 180 0 0 {name=MXD l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 150 0 1 {name=p82 lab=x}
C {lab_pin.sym} 2880 180 0 0 {name=p83 lab=x}
C {lab_pin.sym} 2920 210 0 1 {name=p84 lab=vss}
C {lab_pin.sym} 2920 180 0 1 {name=p85 lab=vss}
T {sets the resistance of x, so the positive loop stays small with the shunt loop open} 3010 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 360 0 0 {name=M3L l=0.3u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 330 0 1 {name=p86 lab=vdd}
C {lab_pin.sym} 2880 360 0 0 {name=p87 lab=vbp}
C {lab_pin.sym} 2920 390 0 1 {name=p88 lab=o}
C {lab_pin.sym} 2920 360 0 1 {name=p89 lab=vdd}
T {load of M3, 20 x the bias diode} 3010 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 540 0 0 {name=MR1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 510 0 1 {name=p90 lab=fb}
C {lab_pin.sym} 2880 540 0 0 {name=p91 lab=vdd}
C {lab_pin.sym} 2920 570 0 1 {name=p92 lab=in}
C {lab_pin.sym} 2920 540 0 1 {name=p93 lab=vss}
T {ohmic feedback resistor, about 300 to 600 ohm with its gate at vdd; 4 um, so that a 20 mV ground step (40 fC through the SPAD) fires nothing at ss_cold, and walk stays under 100 ps at ff, 1.08 V, 125 C} 3010 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 720 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 690 0 1 {name=p94 lab=fb}
C {lab_pin.sym} 2900 750 0 1 {name=p95 lab=in}
T {feed-forward across R1} 3010 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 900 0 0 {name=CBP l=10u w=26u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 870 0 1 {name=p96 lab=vdd}
C {lab_pin.sym} 2880 900 0 0 {name=p97 lab=vbp}
C {lab_pin.sym} 2920 930 0 1 {name=p98 lab=vdd}
C {lab_pin.sym} 2920 900 0 1 {name=p99 lab=vdd}
T {3 pF mos cap on vbp} 3010 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1080 0 0 {name=CBN l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1050 0 1 {name=p100 lab=vss}
C {lab_pin.sym} 2880 1080 0 0 {name=p101 lab=vbn}
C {lab_pin.sym} 2920 1110 0 1 {name=p102 lab=vss}
C {lab_pin.sym} 2920 1080 0 1 {name=p103 lab=vss}
T {2 pF mos cap on vbn} 3010 1060 0 0 0.2 0.2 {}
T {positive loop} 4200 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 0 0 0 {name=M4 l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -30 0 1 {name=q257 lab=y}
C {lab_pin.sym} 4280 0 0 0 {name=q258 lab=g4}
C {lab_pin.sym} 4320 30 0 1 {name=q259 lab=vss}
C {lab_pin.sym} 4320 0 0 1 {name=q260 lab=vss}
T {steers about half of M4S away from R4, so y stays within 0 and 0.55 V} 4410 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 180 0 0 {name=M4C l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 150 0 1 {name=q261 lab=y4s}
C {lab_pin.sym} 4280 180 0 0 {name=q262 lab=vc}
C {lab_pin.sym} 4320 210 0 1 {name=q263 lab=y}
C {lab_pin.sym} 4320 180 0 1 {name=q264 lab=vdd}
T {cascode of M4S, density of M2C} 4410 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 360 0 0 {name=M4S l=0.2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 330 0 1 {name=q265 lab=vdd}
C {lab_pin.sym} 4280 360 0 0 {name=q266 lab=vl}
C {lab_pin.sym} 4320 390 0 1 {name=q267 lab=y4s}
C {lab_pin.sym} 4320 360 0 1 {name=q268 lab=vdd}
T {source of y, ten M2R units} 4410 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4300 540 0 0 {name=R4 w=1u l=3.6u m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 4300 510 0 1 {name=q269 lab=y}
C {lab_pin.sym} 4300 570 0 1 {name=q270 lab=vss}
T {load of y to vss, sets the loop gain} 4410 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 720 0 0 {name=MDP l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 690 0 1 {name=q271 lab=vdd}
C {lab_pin.sym} 4280 720 0 0 {name=q272 lab=vl}
C {lab_pin.sym} 4320 750 0 1 {name=q273 lab=xr}
C {lab_pin.sym} 4320 720 0 1 {name=q274 lab=vdd}
T {one M2R unit into the gate bias of M4} 4410 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 900 0 0 {name=MDN l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 870 0 1 {name=q275 lab=xr}
C {lab_pin.sym} 4280 900 0 0 {name=q276 lab=xr}
C {lab_pin.sym} 4320 930 0 1 {name=q277 lab=vss}
C {lab_pin.sym} 4320 900 0 1 {name=q278 lab=vss}
T {gate bias of M4, a fifth of its width} 4410 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1080 0 0 {name=CXR l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 1050 0 1 {name=q279 lab=vss}
C {lab_pin.sym} 4280 1080 0 0 {name=q280 lab=xr}
C {lab_pin.sym} 4320 1110 0 1 {name=q281 lab=vss}
C {lab_pin.sym} 4320 1080 0 1 {name=q282 lab=vss}
T {holds xr to vss} 4410 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4300 1260 0 0 {name=RF4 w=0.5u l=2u m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 4300 1230 0 1 {name=q283 lab=xr}
C {lab_pin.sym} 4300 1290 0 1 {name=q284 lab=g4}
T {with CC4 a high pass near 500 MHz, above the mid band} 4410 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4300 1440 0 0 {name=CC4 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 4300 1410 0 1 {name=q285 lab=x}
C {lab_pin.sym} 4300 1470 0 1 {name=q286 lab=g4}
T {couples x to M4} 4410 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4300 1620 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 4300 1590 0 1 {name=q287 lab=y}
C {lab_pin.sym} 4300 1650 0 1 {name=q288 lab=p}
T {couples y to the gate of M1} 4410 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4300 1800 0 0 {name=RPG w=0.5u l=20u m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 4300 1770 0 1 {name=q289 lab=vbg}
C {lab_pin.sym} 4300 1830 0 1 {name=q290 lab=pg}
T {feeds the gate from vbg, corner near 5 MHz} 4410 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4300 1980 0 0 {name=CG1 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 4300 1950 0 1 {name=q291 lab=pg}
C {lab_pin.sym} 4300 2010 0 1 {name=q292 lab=vss}
T {holds the gate of M1 with C4} 4410 1960 0 0 0.2 0.2 {}
T {level shift} 5600 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 0 0 0 {name=MLS l=0.2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -30 0 1 {name=p136 lab=vdd}
C {lab_pin.sym} 5680 0 0 0 {name=p137 lab=vl}
C {lab_pin.sym} 5720 30 0 1 {name=p138 lab=ac}
C {lab_pin.sym} 5720 0 0 1 {name=p139 lab=vdd}
T {source of the shift, 35 uA from the load mirror} 5810 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 180 0 0 {name=MLC l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 150 0 1 {name=p140 lab=ac}
C {lab_pin.sym} 5680 180 0 0 {name=p141 lab=vc}
C {lab_pin.sym} 5720 210 0 1 {name=p142 lab=a}
C {lab_pin.sym} 5720 180 0 1 {name=p143 lab=vdd}
T {cascode, a supply step leaves the shift alone} 5810 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 360 0 0 {name=MLT l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 330 0 1 {name=p144 lab=a}
C {lab_pin.sym} 5680 360 0 0 {name=p145 lab=t}
C {lab_pin.sym} 5720 390 0 1 {name=p146 lab=sl}
C {lab_pin.sym} 5720 360 0 1 {name=p147 lab=vss}
T {trim sink of the level-shift servo, 5 to 25 uA} 5810 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5700 540 0 0 {name=RSL w=0.5u l=15u m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 5700 510 0 1 {name=p148 lab=sl}
C {lab_pin.sym} 5700 570 0 1 {name=p149 lab=vss}
T {degenerates MLT, about 8 kohm} 5810 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5700 720 0 0 {name=RLS w=0.5u l=38u m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 5700 690 0 1 {name=p150 lab=a}
C {lab_pin.sym} 5700 750 0 1 {name=p151 lab=o}
T {the shift, about 20 kohm} 5810 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5700 900 0 0 {name=CLS model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 5700 870 0 1 {name=p152 lab=a}
C {lab_pin.sym} 5700 930 0 1 {name=p153 lab=o}
T {bypass: a follows o above 6 MHz} 5810 880 0 0 0.2 0.2 {}
T {level-shift servo} 7000 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 0 0 0 {name=MPS l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7120 -30 0 1 {name=p154 lab=vdd}
C {lab_pin.sym} 7080 0 0 0 {name=p155 lab=sense}
C {lab_pin.sym} 7120 30 0 1 {name=p156 lab=sense}
C {lab_pin.sym} 7120 0 0 1 {name=p157 lab=vdd}
T {mirror of the sensed M6 current} 7210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 180 0 0 {name=MPM l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7120 150 0 1 {name=p158 lab=vdd}
C {lab_pin.sym} 7080 180 0 0 {name=p159 lab=sense}
C {lab_pin.sym} 7120 210 0 1 {name=p160 lab=e}
C {lab_pin.sym} 7120 180 0 1 {name=p161 lab=vdd}
T {a quarter of MPS} 7210 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 360 0 0 {name=MNRC l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 330 0 1 {name=p162 lab=e}
C {lab_pin.sym} 7080 360 0 0 {name=p163 lab=vbg}
C {lab_pin.sym} 7120 390 0 1 {name=p164 lab=r6}
C {lab_pin.sym} 7120 360 0 1 {name=p165 lab=vss}
T {cascode of the reference stack} 7210 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 540 0 0 {name=MNR1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 510 0 1 {name=p166 lab=r6}
C {lab_pin.sym} 7080 540 0 0 {name=p167 lab=vbn}
C {lab_pin.sym} 7120 570 0 1 {name=p168 lab=r5}
C {lab_pin.sym} 7120 540 0 1 {name=p169 lab=vss}
T {reference: seven bias units in series} 7210 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 720 0 0 {name=MNR2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 690 0 1 {name=p170 lab=r5}
C {lab_pin.sym} 7080 720 0 0 {name=p171 lab=vbn}
C {lab_pin.sym} 7120 750 0 1 {name=p172 lab=r4}
C {lab_pin.sym} 7120 720 0 1 {name=p173 lab=vss}
T {reference} 7210 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 900 0 0 {name=MNR3 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 870 0 1 {name=p174 lab=r4}
C {lab_pin.sym} 7080 900 0 0 {name=p175 lab=vbn}
C {lab_pin.sym} 7120 930 0 1 {name=p176 lab=r3}
C {lab_pin.sym} 7120 900 0 1 {name=p177 lab=vss}
T {reference} 7210 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 1080 0 0 {name=MNR4 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 1050 0 1 {name=p178 lab=r3}
C {lab_pin.sym} 7080 1080 0 0 {name=p179 lab=vbn}
C {lab_pin.sym} 7120 1110 0 1 {name=p180 lab=r2}
C {lab_pin.sym} 7120 1080 0 1 {name=p181 lab=vss}
T {reference} 7210 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 1260 0 0 {name=MNR5 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 1230 0 1 {name=p182 lab=r2}
C {lab_pin.sym} 7080 1260 0 0 {name=p183 lab=vbn}
C {lab_pin.sym} 7120 1290 0 1 {name=p184 lab=r1}
C {lab_pin.sym} 7120 1260 0 1 {name=p185 lab=vss}
T {reference} 7210 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 1440 0 0 {name=MNR6 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 1410 0 1 {name=p186 lab=r1}
C {lab_pin.sym} 7080 1440 0 0 {name=p187 lab=vbn}
C {lab_pin.sym} 7120 1470 0 1 {name=p188 lab=r0}
C {lab_pin.sym} 7120 1440 0 1 {name=p189 lab=vss}
T {reference} 7210 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 1620 0 0 {name=MNR7 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 1590 0 1 {name=p190 lab=r0}
C {lab_pin.sym} 7080 1620 0 0 {name=p191 lab=vbn}
C {lab_pin.sym} 7120 1650 0 1 {name=p192 lab=vss}
C {lab_pin.sym} 7120 1620 0 1 {name=p193 lab=vss}
T {reference} 7210 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 1800 0 0 {name=MHN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 1770 0 1 {name=p194 lab=e}
C {lab_pin.sym} 7080 1800 0 0 {name=p195 lab=holdb}
C {lab_pin.sym} 7120 1830 0 1 {name=p196 lab=t}
C {lab_pin.sym} 7120 1800 0 1 {name=p197 lab=vss}
T {hold switch, open while hold is high} 7210 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 1980 0 0 {name=MHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7120 1950 0 1 {name=p198 lab=t}
C {lab_pin.sym} 7080 1980 0 0 {name=p199 lab=hold}
C {lab_pin.sym} 7120 2010 0 1 {name=p200 lab=e}
C {lab_pin.sym} 7120 1980 0 1 {name=p201 lab=vdd}
T {hold switch} 7210 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 2340 0 0 {name=CT l=30u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 2310 0 1 {name=p206 lab=vss}
C {lab_pin.sym} 7080 2340 0 0 {name=p207 lab=t}
C {lab_pin.sym} 7120 2370 0 1 {name=p208 lab=vss}
C {lab_pin.sym} 7120 2340 0 1 {name=p209 lab=vss}
T {5 pF mos cap, integrator} 7210 2320 0 0 0.2 0.2 {}
T {balance servo and hold inverter} 8400 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 0 0 0 {name=MBT l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 -30 0 1 {name=p210 lab=vdd}
C {lab_pin.sym} 8480 0 0 0 {name=p211 lab=vl}
C {lab_pin.sym} 8520 30 0 1 {name=p212 lab=bt}
C {lab_pin.sym} 8520 0 0 1 {name=p213 lab=vdd}
T {tail, about 6 uA} 8610 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 180 0 0 {name=MQ l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 150 0 1 {name=p214 lab=bt}
C {lab_pin.sym} 8480 180 0 0 {name=p215 lab=o}
C {lab_pin.sym} 8520 210 0 1 {name=p216 lab=e2}
C {lab_pin.sym} 8520 180 0 1 {name=p217 lab=vdd}
T {senses o} 8610 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 360 0 0 {name=MR l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 330 0 1 {name=p218 lab=bt}
C {lab_pin.sym} 8480 360 0 0 {name=p219 lab=in}
C {lab_pin.sym} 8520 390 0 1 {name=p220 lab=d2}
C {lab_pin.sym} 8520 360 0 1 {name=p221 lab=vdd}
T {senses in} 8610 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 540 0 0 {name=MNQ l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 510 0 1 {name=p222 lab=d2}
C {lab_pin.sym} 8480 540 0 0 {name=p223 lab=d2}
C {lab_pin.sym} 8520 570 0 1 {name=p224 lab=vss}
C {lab_pin.sym} 8520 540 0 1 {name=p225 lab=vss}
T {mirror load} 8610 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 720 0 0 {name=MNM l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 690 0 1 {name=p226 lab=e2}
C {lab_pin.sym} 8480 720 0 0 {name=p227 lab=d2}
C {lab_pin.sym} 8520 750 0 1 {name=p228 lab=vss}
C {lab_pin.sym} 8520 720 0 1 {name=p229 lab=vss}
T {mirror load} 8610 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 900 0 0 {name=MHN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 870 0 1 {name=p230 lab=e2}
C {lab_pin.sym} 8480 900 0 0 {name=p231 lab=holdb}
C {lab_pin.sym} 8520 930 0 1 {name=p232 lab=t2}
C {lab_pin.sym} 8520 900 0 1 {name=p233 lab=vss}
T {hold switch} 8610 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 1080 0 0 {name=MHP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 1050 0 1 {name=p234 lab=t2}
C {lab_pin.sym} 8480 1080 0 0 {name=p235 lab=hold}
C {lab_pin.sym} 8520 1110 0 1 {name=p236 lab=e2}
C {lab_pin.sym} 8520 1080 0 1 {name=p237 lab=vdd}
T {hold switch} 8610 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 1440 0 0 {name=CT2 l=30u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 1410 0 1 {name=p242 lab=vdd}
C {lab_pin.sym} 8480 1440 0 0 {name=p243 lab=t2}
C {lab_pin.sym} 8520 1470 0 1 {name=p244 lab=vdd}
C {lab_pin.sym} 8520 1440 0 1 {name=p245 lab=vdd}
T {5 pF mos cap to vdd, integrator; t2 starts at vdd with M2B off} 8610 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 1620 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 1590 0 1 {name=p246 lab=holdb}
C {lab_pin.sym} 8480 1620 0 0 {name=p247 lab=hold}
C {lab_pin.sym} 8520 1650 0 1 {name=p248 lab=vss}
C {lab_pin.sym} 8520 1620 0 1 {name=p249 lab=vss}
T {hold inverter} 8610 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 1800 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 1770 0 1 {name=p250 lab=vdd}
C {lab_pin.sym} 8480 1800 0 0 {name=p251 lab=hold}
C {lab_pin.sym} 8520 1830 0 1 {name=p252 lab=holdb}
C {lab_pin.sym} 8520 1800 0 1 {name=p253 lab=vdd}
T {hold inverter} 8610 1780 0 0 0.2 0.2 {}
