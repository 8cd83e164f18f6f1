v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} -60 -480 0 0 0.4 0.4 {}
T {M1, M2A to M2D: K = 4 units of 4u/2u, weak inversion at 1 uA} -60 180 0 0 0.2 0.2 {}
T {R1 = 58 kohm: I = n Vt ln(K)/R, about 60 mV across R1 at 1 uA} 900 380 0 0 0.2 0.2 {}
T {M3, M4: 1 uA, four 1u fingers, each finger an output unit} -60 -420 0 0 0.2 0.2 {}
T {START-UP} -480 -480 0 0 0.4 0.4 {}
T {M5, M6: weak pull-up,
4 to 50 nA once M7 holds kick low} -620 -240 0 0 0.2 0.2 {}
T {M7 sinks far more than the pull-up at any corner} -620 180 0 0 0.2 0.2 {}
T {M8 pulls pgate down while ngate is low} -620 220 0 0 0.2 0.2 {}
T {MODE} 1700 -480 0 0 0.4 0.4 {}
T {M9, M10: local inverse of FASTS} 1700 -240 0 0 0.2 0.2 {}
T {M11: full gate drive, a few mV drop at 0.75 uA.
L = 0.5u keeps its off leakage out of VBN} 560 -640 0 0 0.2 0.2 {}
T {VBN, VBP} 340 -480 0 0 0.4 0.4 {}
T {M12A to M12D: 0.25 uA units, M12B to M12D only in fast mode, M12A off in micro-power mode} 340 -420 0 0 0.2 0.2 {}
T {M13, M15: reference diodes that the stages copy} 900 180 0 0 0.2 0.2 {}
T {M14 copies IU from VBN into M15} 900 220 0 0 0.2 0.2 {}
T {M18, M19: M14 alone, at a drain of 0.75 V, carries 25% more than M13
(DIBL in weak inversion), so M19 holds its drain at VBN} 900 -80 0 0 0.2 0.2 {}
T {VCP} 1300 -480 0 0 0.4 0.4 {}
T {M16: 0.3u against the cascode's 4u, so its Vsg exceeds the cascode's
by about n Vt ln(13) at IU} 1300 -260 0 0 0.2 0.2 {}
T {M17 copies IU from VBN, so VCP follows the cascodes' Vsg into low-power mode.
VCP sits about 0.57 V under VDD in fast mode and 0.47 V in low-power mode at tt,
which keeps the pair's drains high enough for inputs 33 mV under VDD.
R2 (10 kohm) trims it by about 10 mV} 1300 -700 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 440 0 0 0.4 0.4 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -540 0 0 {name=p3 lab=FASTS}
C {ipin.sym} -800 -420 0 0 {name=p7 lab=MICRO}
C {opin.sym} -800 -510 0 0 {name=p4 lab=VBN}
C {opin.sym} -800 -480 0 0 {name=p5 lab=VBP}
C {opin.sym} -800 -450 0 0 {name=p6 lab=VCP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M4 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=pgate}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M3 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=ngate}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=ngate}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2A l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=rtop}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2B l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l17 lab=pgate}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 420 130 0 1 {name=l19 lab=rtop}
C {lab_pin.sym} 420 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2C l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=rtop}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M2D l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l25 lab=pgate}
C {lab_pin.sym} 780 100 0 0 {name=l26 lab=ngate}
C {lab_pin.sym} 820 130 0 1 {name=l27 lab=rtop}
C {lab_pin.sym} 820 100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R1 w=0.5e-6 l=113e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l29 lab=rtop}
C {lab_pin.sym} 1000 330 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l32 lab=chain}
C {lab_pin.sym} -380 -270 0 1 {name=l33 lab=chain}
C {lab_pin.sym} -380 -300 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -150 0 0 {name=M6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l35 lab=chain}
C {lab_pin.sym} -420 -150 0 0 {name=l36 lab=kick}
C {lab_pin.sym} -380 -120 0 1 {name=l37 lab=kick}
C {lab_pin.sym} -380 -150 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l39 lab=kick}
C {lab_pin.sym} -420 100 0 0 {name=l40 lab=ngate}
C {lab_pin.sym} -380 130 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} -380 100 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l43 lab=pgate}
C {lab_pin.sym} -220 100 0 0 {name=l44 lab=kick}
C {lab_pin.sym} -180 130 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l48 lab=FASTS}
C {lab_pin.sym} 1820 -270 0 1 {name=l49 lab=fast_n}
C {lab_pin.sym} 1820 -300 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l51 lab=fast_n}
C {lab_pin.sym} 1780 100 0 0 {name=l52 lab=FASTS}
C {lab_pin.sym} 1820 130 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 780 -560 0 0 {name=l56 lab=fast_n}
C {lab_pin.sym} 820 -530 0 1 {name=l57 lab=switched}
C {lab_pin.sym} 820 -560 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M12A l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l60 lab=gate_unit}
C {lab_pin.sym} 420 -270 0 1 {name=l61 lab=cascode}
C {lab_pin.sym} 420 -300 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M12B l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l63 lab=switched}
C {lab_pin.sym} 580 -300 0 0 {name=l64 lab=pgate}
C {lab_pin.sym} 620 -270 0 1 {name=l65 lab=cascode}
C {lab_pin.sym} 620 -300 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M12C l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l67 lab=switched}
C {lab_pin.sym} 780 -300 0 0 {name=l68 lab=pgate}
C {lab_pin.sym} 820 -270 0 1 {name=l69 lab=cascode}
C {lab_pin.sym} 820 -300 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M12D l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l71 lab=switched}
C {lab_pin.sym} 980 -300 0 0 {name=l72 lab=pgate}
C {lab_pin.sym} 1020 -270 0 1 {name=l73 lab=cascode}
C {lab_pin.sym} 1020 -300 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l75 lab=VBN}
C {lab_pin.sym} 980 100 0 0 {name=l76 lab=VBN}
C {lab_pin.sym} 1020 130 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l79 lab=mirror}
C {lab_pin.sym} 1180 100 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 1220 130 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M15 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l84 lab=VBP}
C {lab_pin.sym} 1220 -270 0 1 {name=l85 lab=VBP}
C {lab_pin.sym} 1220 -300 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/rppd.sym} 1400 -560 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -590 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1400 -530 0 0 {name=l88 lab=ctop}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M16 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l89 lab=ctop}
C {lab_pin.sym} 1380 -300 0 0 {name=l90 lab=VCP}
C {lab_pin.sym} 1420 -270 0 1 {name=l91 lab=VCP}
C {lab_pin.sym} 1420 -300 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l93 lab=VCP}
C {lab_pin.sym} 1380 100 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 1420 130 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 560 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l97 lab=pgate}
C {lab_pin.sym} 0 590 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 560 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 530 0 0 {name=l99 lab=ngate}
C {lab_pin.sym} 200 590 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 560 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 530 0 0 {name=l101 lab=VBN}
C {lab_pin.sym} 400 590 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 560 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 530 0 0 {name=l103 lab=VBP}
C {lab_pin.sym} 600 590 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 560 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l105 lab=VCP}
C {lab_pin.sym} 800 590 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l107 lab=cascode}
C {lab_pin.sym} 980 -100 0 0 {name=l108 lab=cascode}
C {lab_pin.sym} 1020 -70 0 1 {name=l109 lab=VBN}
C {lab_pin.sym} 1020 -100 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l111 lab=VBP}
C {lab_pin.sym} 1180 -100 0 0 {name=l112 lab=cascode}
C {lab_pin.sym} 1220 -70 0 1 {name=l113 lab=mirror}
C {lab_pin.sym} 1220 -100 0 1 {name=l114 lab=VSS}
T {DECOUPLING} -60 680 0 0 0.4 0.4 {}
T {1 pF on each output: the phase driver's hold sink kicked VBN by 12 mV and VCP by 13 mV
at every falling CLK edge through its gate-drain capacitance, and OUT moved 4.5 mV} -60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 840 0 0 {name=C6 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l200 lab=VBN}
C {lab_pin.sym} 0 870 0 0 {name=l201 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 840 0 0 {name=C7 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 810 0 0 {name=l202 lab=VBP}
C {lab_pin.sym} 200 870 0 0 {name=l203 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 840 0 0 {name=C8 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 810 0 0 {name=l204 lab=VCP}
C {lab_pin.sym} 400 870 0 0 {name=l205 lab=VDD}
T {MICRO-POWER STEP} 2100 -480 0 0 0.4 0.4 {}
T {M12M1 to M12M4: one unit cell stacked four high, a quarter of M12A} 2100 -440 0 0 0.2 0.2 {}
T {Gates switched rather than sources, so no switch drop enters IU in the other modes} 2100 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l1001 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l1002 lab=MICRO}
C {lab_pin.sym} 2120 -270 0 1 {name=l1003 lab=micro_n}
C {lab_pin.sym} 2120 -300 0 1 {name=l1004 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l1005 lab=micro_n}
C {lab_pin.sym} 2080 100 0 0 {name=l1006 lab=MICRO}
C {lab_pin.sym} 2120 130 0 1 {name=l1007 lab=VSS}
C {lab_pin.sym} 2120 100 0 1 {name=l1008 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l1009 lab=gate_unit}
C {lab_pin.sym} 2280 100 0 0 {name=l1010 lab=micro_n}
C {lab_pin.sym} 2320 130 0 1 {name=l1011 lab=pgate}
C {lab_pin.sym} 2320 100 0 1 {name=l1012 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l1013 lab=pgate}
C {lab_pin.sym} 2280 -300 0 0 {name=l1014 lab=MICRO}
C {lab_pin.sym} 2320 -270 0 1 {name=l1015 lab=gate_unit}
C {lab_pin.sym} 2320 -300 0 1 {name=l1016 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l1017 lab=VDD}
C {lab_pin.sym} 2480 -300 0 0 {name=l1018 lab=micro_n}
C {lab_pin.sym} 2520 -270 0 1 {name=l1019 lab=gate_unit}
C {lab_pin.sym} 2520 -300 0 1 {name=l1020 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l1021 lab=gate_micro}
C {lab_pin.sym} 2680 100 0 0 {name=l1022 lab=MICRO}
C {lab_pin.sym} 2720 130 0 1 {name=l1023 lab=pgate}
C {lab_pin.sym} 2720 100 0 1 {name=l1024 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l1025 lab=pgate}
C {lab_pin.sym} 2680 -300 0 0 {name=l1026 lab=micro_n}
C {lab_pin.sym} 2720 -270 0 1 {name=l1027 lab=gate_micro}
C {lab_pin.sym} 2720 -300 0 1 {name=l1028 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -330 0 1 {name=l1029 lab=VDD}
C {lab_pin.sym} 2880 -300 0 0 {name=l1030 lab=MICRO}
C {lab_pin.sym} 2920 -270 0 1 {name=l1031 lab=gate_micro}
C {lab_pin.sym} 2920 -300 0 1 {name=l1032 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -300 0 0 {name=M12M1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 1 {name=l1033 lab=VDD}
C {lab_pin.sym} 3080 -300 0 0 {name=l1034 lab=gate_micro}
C {lab_pin.sym} 3120 -270 0 1 {name=l1035 lab=stack1}
C {lab_pin.sym} 3120 -300 0 1 {name=l1036 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=M12M2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=l1037 lab=stack1}
C {lab_pin.sym} 3280 -300 0 0 {name=l1038 lab=gate_micro}
C {lab_pin.sym} 3320 -270 0 1 {name=l1039 lab=stack2}
C {lab_pin.sym} 3320 -300 0 1 {name=l1040 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=M12M3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -330 0 1 {name=l1041 lab=stack2}
C {lab_pin.sym} 3480 -300 0 0 {name=l1042 lab=gate_micro}
C {lab_pin.sym} 3520 -270 0 1 {name=l1043 lab=stack3}
C {lab_pin.sym} 3520 -300 0 1 {name=l1044 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -300 0 0 {name=M12M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -330 0 1 {name=l1045 lab=stack3}
C {lab_pin.sym} 3680 -300 0 0 {name=l1046 lab=gate_micro}
C {lab_pin.sym} 3720 -270 0 1 {name=l1047 lab=cascode}
C {lab_pin.sym} 3720 -300 0 1 {name=l1048 lab=VDD}
