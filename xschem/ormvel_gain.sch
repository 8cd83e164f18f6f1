v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain device at the current density of the input mirror, so Z1 keeps 0.2 V or more when the output sinks its full load} -40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=Z1}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=K}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=VSS}
T {Cc 0.5 pF wraps the gain stage alone, since Cm in the input stage sets the crossover. Its share of the loop gain at 20 kHz still follows the output stage's gain, so a larger Cc raises the distortion (1 pF read -57 dBc against -62 dBc)} 260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l5 lab=Z1}
C {lab_pin.sym} 300 -70 0 0 {name=l6 lab=RC}
T {Rc 53 kohm damps the inner loop through Cm: without it OUT's impedance peaks near 6 MHz at about 30 kohm at tt, with it at about 2 kohm} 460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 0 {name=l7 lab=RC}
C {lab_pin.sym} 500 -70 0 0 {name=l8 lab=K}
T {load, ten bias units: 10 uA fast, 2.5 uA low-power} -40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 220 -330 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l17 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 420 -330 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 420 -270 0 1 {name=l21 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 620 -330 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l25 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 820 -330 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l29 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1020 -330 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1020 -300 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1020 -270 0 1 {name=l33 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 1220 -330 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 -300 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1220 -270 0 1 {name=l37 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1420 -330 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1420 -300 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1420 -270 0 1 {name=l41 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1620 -330 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 -300 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1620 -270 0 1 {name=l45 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1820 -330 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1820 -300 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1820 -270 0 1 {name=l49 lab=K}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=Z1}
C {opin.sym} -200 -540 0 0 {name=p4 lab=K}
C {ipin.sym} -200 -520 0 0 {name=p5 lab=VBP}
