v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMPARISON} -60 -480 0 0 0.4 0.4 {}
T {M1: a VBP unit at a quarter width, about IU/4.
M2A to M2D: four VBN units of half width in series, about IU/9.
Both keep the 2u length of the reference diodes, so the ratio holds in both modes} -60 -440 0 0 0.2 0.2 {}
T {VBP settles after VBN through its 1 pF bypass, so sense stays low
until VBP is within about n Vt ln 2.5 of its final value} -60 440 0 0 0.2 0.2 {}
T {C1: 37 fF holds sense low while the supply ramps and the copies carry no current} 260 180 0 0 0.2 0.2 {}
T {OUTPUT} 500 -480 0 0 0.4 0.4 {}
T {M3, M4: long devices limit the shoot-through while sense moves slowly} 500 -420 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 -480 0 0 {name=p5 lab=GOOD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=sense}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2A l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 20 -130 0 1 {name=l31 lab=sense}
C {lab_pin.sym} 20 -100 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l33 lab=stack1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M2B l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 50 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 20 20 0 1 {name=l35 lab=stack1}
C {lab_pin.sym} 20 50 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l37 lab=stack2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2C l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 20 170 0 1 {name=l39 lab=stack2}
C {lab_pin.sym} 20 200 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l41 lab=stack3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M2D l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 350 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 20 320 0 1 {name=l43 lab=stack3}
C {lab_pin.sym} 20 350 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 20 380 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 300 130 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l9 lab=sense}
C {lab_pin.sym} 620 -330 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l12 lab=sense_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l13 lab=sense}
C {lab_pin.sym} 620 70 0 1 {name=l14 lab=sense_n}
C {lab_pin.sym} 620 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l17 lab=sense_n}
C {lab_pin.sym} 820 -330 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l20 lab=GOOD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l21 lab=sense_n}
C {lab_pin.sym} 820 70 0 1 {name=l22 lab=GOOD}
C {lab_pin.sym} 820 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 130 0 1 {name=l24 lab=VSS}
