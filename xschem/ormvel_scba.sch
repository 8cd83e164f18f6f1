v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=PRE}
C {opin.sym} -400 -120 0 0 {name=p5 lab=G}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=RP}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=RPB}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=PP}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=PPB}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=AP}
C {ipin.sym} -400 0 0 0 {name=p11 lab=APB}
C {ipin.sym} -400 20 0 0 {name=p12 lab=GP}
C {ipin.sym} -400 40 0 0 {name=p13 lab=GPB}
C {ipin.sym} -400 60 0 0 {name=p14 lab=RQ}
C {ipin.sym} -400 80 0 0 {name=p15 lab=RQB}
C {ipin.sym} -400 100 0 0 {name=p16 lab=PQ}
C {ipin.sym} -400 120 0 0 {name=p17 lab=PQB}
C {ipin.sym} -400 140 0 0 {name=p18 lab=AQ}
C {ipin.sym} -400 160 0 0 {name=p19 lab=AQB}
C {ipin.sym} -400 180 0 0 {name=p20 lab=GQ}
C {ipin.sym} -400 200 0 0 {name=p21 lab=GQB}
T {Path P: C1 is one unit from A to X and
C2 two units from X to VDD, top plates
on X.} -40 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1P model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l1 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 0 230 0 1 {name=l2 sig_type=std_logic lab=a_p}
C {sg13g2_pr/cap_cmim.sym} 0 340 0 0 {name=C2P1 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 310 0 1 {name=l3 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 0 370 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C2P2 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=l5 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 0 510 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {Reset to VDD. L=0.3u on the X switch
keeps its leakage off X while the path
is active.} 360 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 230 0 1 {name=l8 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 380 200 0 0 {name=l9 sig_type=std_logic lab=RPB}
C {lab_pin.sym} 420 200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=M2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 370 0 1 {name=l12 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 380 340 0 0 {name=l13 sig_type=std_logic lab=RPB}
C {lab_pin.sym} 420 340 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {Equal N and P widths, so their kicks on
A cancel near mid-rail. 6u keeps the A
pole near 20 MHz at ss_cold.} 760 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l15 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 820 230 0 1 {name=l16 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 780 200 0 0 {name=l17 sig_type=std_logic lab=PP}
C {lab_pin.sym} 820 200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 340 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 310 0 1 {name=l19 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 820 370 0 1 {name=l20 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 780 340 0 0 {name=l21 sig_type=std_logic lab=PPB}
C {lab_pin.sym} 820 340 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l23 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 820 510 0 1 {name=l24 sig_type=std_logic lab=IN}
C {lab_pin.sym} 780 480 0 0 {name=l25 sig_type=std_logic lab=AP}
C {lab_pin.sym} 820 480 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 620 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l27 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 650 0 1 {name=l28 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 780 620 0 0 {name=l29 sig_type=std_logic lab=APB}
C {lab_pin.sym} 820 620 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {PMOS only, since X stays above 2VDD/3. Minimum
size: its turn-off charge lifts G while G floats
between the g phases, 48 mV at 1u/0.3u.} 1160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l31 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1220 230 0 1 {name=l32 sig_type=std_logic lab=G}
C {lab_pin.sym} 1180 200 0 0 {name=l33 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1220 200 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {Path Q: C1 is one unit from A to X and
C2 two units from X to VDD, top plates
on X.} 1960 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=C1Q model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l39 sig_type=std_logic lab=x_q}
C {lab_pin.sym} 2000 230 0 1 {name=l40 sig_type=std_logic lab=a_q}
C {sg13g2_pr/cap_cmim.sym} 2000 340 0 0 {name=C2Q1 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 310 0 1 {name=l41 sig_type=std_logic lab=x_q}
C {lab_pin.sym} 2000 370 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2000 480 0 0 {name=C2Q2 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 450 0 1 {name=l43 sig_type=std_logic lab=x_q}
C {lab_pin.sym} 2000 510 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {Reset to VDD. L=0.3u on the X switch
keeps its leakage off X while the path
is active.} 2360 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 230 0 1 {name=l46 sig_type=std_logic lab=a_q}
C {lab_pin.sym} 2380 200 0 0 {name=l47 sig_type=std_logic lab=RQB}
C {lab_pin.sym} 2420 200 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 340 0 0 {name=M9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 310 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 370 0 1 {name=l50 sig_type=std_logic lab=x_q}
C {lab_pin.sym} 2380 340 0 0 {name=l51 sig_type=std_logic lab=RQB}
C {lab_pin.sym} 2420 340 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {Equal N and P widths, so their kicks on
A cancel near mid-rail. 6u keeps the A
pole near 20 MHz at ss_cold.} 2760 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l53 sig_type=std_logic lab=a_q}
C {lab_pin.sym} 2820 230 0 1 {name=l54 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2780 200 0 0 {name=l55 sig_type=std_logic lab=PQ}
C {lab_pin.sym} 2820 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 340 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 310 0 1 {name=l57 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2820 370 0 1 {name=l58 sig_type=std_logic lab=a_q}
C {lab_pin.sym} 2780 340 0 0 {name=l59 sig_type=std_logic lab=PQB}
C {lab_pin.sym} 2820 340 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 480 0 0 {name=M12 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l61 sig_type=std_logic lab=a_q}
C {lab_pin.sym} 2820 510 0 1 {name=l62 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2780 480 0 0 {name=l63 sig_type=std_logic lab=AQ}
C {lab_pin.sym} 2820 480 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 620 0 0 {name=M13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 590 0 1 {name=l65 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2820 650 0 1 {name=l66 sig_type=std_logic lab=a_q}
C {lab_pin.sym} 2780 620 0 0 {name=l67 sig_type=std_logic lab=AQB}
C {lab_pin.sym} 2820 620 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {PMOS only, since X stays above 2VDD/3. Minimum
size: its turn-off charge lifts G while G floats
between the g phases, 48 mV at 1u/0.3u.} 3160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l69 sig_type=std_logic lab=x_q}
C {lab_pin.sym} 3220 230 0 1 {name=l70 sig_type=std_logic lab=G}
C {lab_pin.sym} 3180 200 0 0 {name=l71 sig_type=std_logic lab=GQB}
C {lab_pin.sym} 3220 200 0 1 {name=l72 sig_type=std_logic lab=VDD}
