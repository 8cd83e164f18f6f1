v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, one bias unit: 1 uA fast, 0.25 uA low-power} -40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=S}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=VSS}
T {pair at W/L 1 for about 80 mV more Vgs than a wide pair, so its drains keep their headroom for G 33 mV under VDD at ff_hot; 64 um2 each puts its share of the offset near 2 mV at OUT} 260 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M1 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 320 -330 0 1 {name=l6 lab=F1}
C {lab_pin.sym} 320 -300 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -270 0 1 {name=l8 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 520 -330 0 1 {name=l10 lab=F2}
C {lab_pin.sym} 520 -300 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 -270 0 1 {name=l12 lab=S}
T {fold sources, one bias unit each at twice the unit's size: half for the pair, half for the fold; their gm exceeds the pair's, so 32 um2 each} 760 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 820 -330 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l16 lab=F1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 1020 -330 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1020 -300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 -270 0 1 {name=l20 lab=F2}
T {cascodes, short L keeps the fold pole far above 10 MHz} 760 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 820 -130 0 1 {name=l22 lab=F1}
C {lab_pin.sym} 820 -100 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -70 0 1 {name=l24 lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} 1020 -130 0 1 {name=l26 lab=F2}
C {lab_pin.sym} 1020 -100 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 -70 0 1 {name=l28 lab=Z1}
T {mirror at W/L 0.25, the gain device's current density, so Z1 rests where M does; 9 um2 each, since a larger mirror moves its pole at M toward the crossover} 760 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M7 l=6u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l29 lab=M}
C {lab_pin.sym} 820 70 0 1 {name=l30 lab=M}
C {lab_pin.sym} 820 100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 130 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M8 l=6u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l33 lab=M}
C {lab_pin.sym} 1020 70 0 1 {name=l34 lab=Z1}
C {lab_pin.sym} 1020 100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l36 lab=VSS}
T {Cm 0.3 pF from OUT to the mirror node M: below the crossover the loop gain is then set by Cm rather than by Cc and the output stage's gain, which varies 2:1 over the swing. Cm on F1 rang near 10 MHz with the cascode's source resistance. At 0.6 pF the 0.1 to 0.3 V step settled too late for the model to follow} 1560 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -100 0 0 {name=C1 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 0 {name=l37 lab=M}
C {lab_pin.sym} 1600 -70 0 0 {name=l38 lab=OUT}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -540 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -520 0 0 {name=p5 lab=Z1}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=VBN}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=VBP}
C {ipin.sym} -200 -460 0 0 {name=p8 lab=VCP}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=OUT}
