v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FASTS inverse for the bypass gates} -40 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l1 lab=FASTS}
C {lab_pin.sym} 20 -730 0 1 {name=l2 lab=FASTB}
C {lab_pin.sym} 20 -700 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -670 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l5 lab=FASTS}
C {lab_pin.sym} 220 -730 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -700 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -670 0 1 {name=l8 lab=FASTB}
T {replica at one sixth of the output devices: the outputs idle at six times its current} 460 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=M3 l=0.2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -700 0 0 {name=l9 lab=RP}
C {lab_pin.sym} 520 -730 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 520 -700 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 520 -670 0 1 {name=l12 lab=RP}
C {sg13g2_pr/rppd.sym} 700 -700 0 0 {name=R1 w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -730 0 0 {name=l13 lab=RP}
C {lab_pin.sym} 700 -670 0 0 {name=l14 lab=RA}
T {300 um segments raise the replica and R1 + R2 about four times in low-power mode} 860 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -700 0 0 {name=R2 w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -730 0 0 {name=l15 lab=RAM}
C {lab_pin.sym} 900 -670 0 0 {name=l16 lab=RB}
C {sg13g2_pr/rppd.sym} 1100 -700 0 0 {name=R3 w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -730 0 0 {name=l17 lab=RB}
C {lab_pin.sym} 1100 -670 0 0 {name=l18 lab=RBM}
C {sg13g2_pr/rppd.sym} 1300 -700 0 0 {name=R4 w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -730 0 0 {name=l19 lab=RC}
C {lab_pin.sym} 1300 -670 0 0 {name=l20 lab=RN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=M4 l=0.2u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -700 0 0 {name=l21 lab=RN}
C {lab_pin.sym} 1520 -730 0 1 {name=l22 lab=RN}
C {lab_pin.sym} 1520 -700 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 -670 0 1 {name=l24 lab=VSS}
T {bypass gates, the same pair in each leg so their on-resistance cancels; each fast-mode gate spans its leg's low-power and micro-power segments} 460 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l25 lab=FASTS}
C {lab_pin.sym} 520 -430 0 1 {name=l26 lab=RA}
C {lab_pin.sym} 520 -400 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 -370 0 1 {name=l28 lab=RB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -400 0 0 {name=l29 lab=FASTB}
C {lab_pin.sym} 720 -430 0 1 {name=l30 lab=RB}
C {lab_pin.sym} 720 -400 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 720 -370 0 1 {name=l32 lab=RA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l33 lab=FASTS}
C {lab_pin.sym} 920 -430 0 1 {name=l34 lab=RB}
C {lab_pin.sym} 920 -400 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 920 -370 0 1 {name=l36 lab=RC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -400 0 0 {name=l37 lab=FASTB}
C {lab_pin.sym} 1120 -430 0 1 {name=l38 lab=RC}
C {lab_pin.sym} 1120 -400 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1120 -370 0 1 {name=l40 lab=RB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l41 lab=FASTS}
C {lab_pin.sym} 1320 -430 0 1 {name=l42 lab=PA}
C {lab_pin.sym} 1320 -400 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1320 -370 0 1 {name=l44 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l45 lab=FASTB}
C {lab_pin.sym} 1520 -430 0 1 {name=l46 lab=K}
C {lab_pin.sym} 1520 -400 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1520 -370 0 1 {name=l48 lab=PA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -400 0 0 {name=l49 lab=FASTS}
C {lab_pin.sym} 1720 -430 0 1 {name=l50 lab=K}
C {lab_pin.sym} 1720 -400 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1720 -370 0 1 {name=l52 lab=NA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -400 0 0 {name=l53 lab=FASTB}
C {lab_pin.sym} 1920 -430 0 1 {name=l54 lab=NA}
C {lab_pin.sym} 1920 -400 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1920 -370 0 1 {name=l56 lab=K}
T {floating biases mirror the replica one to one, and R1 + R2 equals the replica resistor} -40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M13 l=0.2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l57 lab=RP}
C {lab_pin.sym} 20 -130 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l60 lab=GP}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R5 w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l61 lab=GP}
C {lab_pin.sym} 200 -70 0 0 {name=l62 lab=PA}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R6 w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l63 lab=PM}
C {lab_pin.sym} 400 -70 0 0 {name=l64 lab=K}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R7 w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l65 lab=K}
C {lab_pin.sym} 600 -70 0 0 {name=l66 lab=NM}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R8 w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=l67 lab=NA}
C {lab_pin.sym} 800 -70 0 0 {name=l68 lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M14 l=0.2u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l69 lab=RN}
C {lab_pin.sym} 1020 -130 0 1 {name=l70 lab=GN}
C {lab_pin.sym} 1020 -100 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 -70 0 1 {name=l72 lab=VSS}
T {1 pF, four times the output gate's load, keeps the gates an AC short to K with the 200 kohm of low-power mode} 1160 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l73 lab=GP}
C {lab_pin.sym} 1200 -70 0 0 {name=l74 lab=K}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l75 lab=GN}
C {lab_pin.sym} 1300 -70 0 0 {name=l76 lab=K}
T {output devices: near 30 uA each at rest, still saturated with 60 uA at 0.1 V from their rail} -40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M15 l=0.2u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l77 lab=GP}
C {lab_pin.sym} 20 170 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l80 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M16 l=0.2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l81 lab=GN}
C {lab_pin.sym} 220 170 0 1 {name=l82 lab=OUT}
C {lab_pin.sym} 220 200 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l84 lab=VSS}
C {iopin.sym} -200 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -960 0 0 {name=p3 lab=K}
C {opin.sym} -200 -940 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 -920 0 0 {name=p5 lab=FASTS}
C {ipin.sym} -200 -900 0 0 {name=p6 lab=MICRO}
T {MICRO-POWER SEGMENTS} -40 420 0 0 0.4 0.4 {}
T {1.3 mm segments lower the replica current about four times again} -40 460 0 0 0.2 0.2 {}
T {Their bypass gates stay on in fast and low-power mode, two in the replica and one in each floating leg, so their on-resistance cancels too} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1001 lab=MICROB}
C {lab_pin.sym} -20 600 0 0 {name=l1002 lab=MICRO}
C {lab_pin.sym} 20 630 0 1 {name=l1003 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l1004 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l1005 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l1006 lab=MICRO}
C {lab_pin.sym} 220 630 0 1 {name=l1007 lab=MICROB}
C {lab_pin.sym} 220 600 0 1 {name=l1008 lab=VDD}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=R9 w=0.5e-6 l=1300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l1009 lab=RA}
C {lab_pin.sym} 500 630 0 0 {name=l1010 lab=RAM}
C {sg13g2_pr/rppd.sym} 700 600 0 0 {name=R10 w=0.5e-6 l=1300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 570 0 0 {name=l1011 lab=RBM}
C {lab_pin.sym} 700 630 0 0 {name=l1012 lab=RC}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R11 w=0.5e-6 l=1300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l1013 lab=PA}
C {lab_pin.sym} 900 630 0 0 {name=l1014 lab=PM}
C {sg13g2_pr/rppd.sym} 1100 600 0 0 {name=R12 w=0.5e-6 l=1300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 570 0 0 {name=l1015 lab=NM}
C {lab_pin.sym} 1100 630 0 0 {name=l1016 lab=NA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l1017 lab=RA}
C {lab_pin.sym} -20 900 0 0 {name=l1018 lab=MICROB}
C {lab_pin.sym} 20 930 0 1 {name=l1019 lab=RAM}
C {lab_pin.sym} 20 900 0 1 {name=l1020 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l1021 lab=RA}
C {lab_pin.sym} 180 900 0 0 {name=l1022 lab=MICRO}
C {lab_pin.sym} 220 930 0 1 {name=l1023 lab=RAM}
C {lab_pin.sym} 220 900 0 1 {name=l1024 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l1025 lab=RBM}
C {lab_pin.sym} 380 900 0 0 {name=l1026 lab=MICROB}
C {lab_pin.sym} 420 930 0 1 {name=l1027 lab=RC}
C {lab_pin.sym} 420 900 0 1 {name=l1028 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l1029 lab=RBM}
C {lab_pin.sym} 580 900 0 0 {name=l1030 lab=MICRO}
C {lab_pin.sym} 620 930 0 1 {name=l1031 lab=RC}
C {lab_pin.sym} 620 900 0 1 {name=l1032 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l1033 lab=PA}
C {lab_pin.sym} 780 900 0 0 {name=l1034 lab=MICROB}
C {lab_pin.sym} 820 930 0 1 {name=l1035 lab=PM}
C {lab_pin.sym} 820 900 0 1 {name=l1036 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l1037 lab=PA}
C {lab_pin.sym} 980 900 0 0 {name=l1038 lab=MICRO}
C {lab_pin.sym} 1020 930 0 1 {name=l1039 lab=PM}
C {lab_pin.sym} 1020 900 0 1 {name=l1040 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l1041 lab=NM}
C {lab_pin.sym} 1180 900 0 0 {name=l1042 lab=MICROB}
C {lab_pin.sym} 1220 930 0 1 {name=l1043 lab=NA}
C {lab_pin.sym} 1220 900 0 1 {name=l1044 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l1045 lab=NM}
C {lab_pin.sym} 1380 900 0 0 {name=l1046 lab=MICRO}
C {lab_pin.sym} 1420 930 0 1 {name=l1047 lab=NA}
C {lab_pin.sym} 1420 900 0 1 {name=l1048 lab=VDD}
