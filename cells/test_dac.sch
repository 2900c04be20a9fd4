v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {test_dac: 4-bit current-steering sink on pd, 16 uA LSB from iref_test, mid-scale cancelled} -400 -760 0 0 0.4 0.4 {}
T {Every source stays on in test mode and is steered to pd or to the vdd dump. With dac_en low every
switch on pd is off, so pd sees only the switch drains, and the mid-scale gate line is parked at vdd.} -400 -710 0 0 0.25 0.25 {}

C {iopin.sym} -400 -600 2 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 2 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 2 0 {name=p3 lab=pd}
C {iopin.sym} -400 -480 2 0 {name=p4 lab=iref_test}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=dac_en}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=code3}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=code2}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=code1}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=code0}

T {steering logic} -20 -140 0 0 0.3 0.3 {}
T {each bit: dump gate = NAND(code, dac_en), sink gate its inverse, so dac_en low dumps every bit} -20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=dac_en}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=dac_en_n}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l5 lab=dac_en_n}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=dac_en}
C {lab_pin.sym} 220 30 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 2 0 {name=l8 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MNAND0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=code0}
C {lab_pin.sym} 20 190 2 0 {name=l11 lab=dump0}
C {lab_pin.sym} 20 160 2 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MNAND0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 160 0 0 {name=l14 lab=dac_en}
C {lab_pin.sym} 220 190 2 0 {name=l15 lab=dump0}
C {lab_pin.sym} 220 160 2 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MNAND0C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 2 0 {name=l17 lab=dump0}
C {lab_pin.sym} 380 160 0 0 {name=l18 lab=code0}
C {lab_pin.sym} 420 190 2 0 {name=l19 lab=stack0}
C {lab_pin.sym} 420 160 2 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNAND0D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 2 0 {name=l21 lab=stack0}
C {lab_pin.sym} 580 160 0 0 {name=l22 lab=dac_en}
C {lab_pin.sym} 620 190 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 160 2 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MINV0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 160 0 0 {name=l26 lab=dump0}
C {lab_pin.sym} 820 190 2 0 {name=l27 lab=sink0}
C {lab_pin.sym} 820 160 2 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MINV0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 2 0 {name=l29 lab=sink0}
C {lab_pin.sym} 980 160 0 0 {name=l30 lab=dump0}
C {lab_pin.sym} 1020 190 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 160 2 0 {name=l32 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MNAND1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=code1}
C {lab_pin.sym} 20 350 2 0 {name=l35 lab=dump1}
C {lab_pin.sym} 20 320 2 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MNAND1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 320 0 0 {name=l38 lab=dac_en}
C {lab_pin.sym} 220 350 2 0 {name=l39 lab=dump1}
C {lab_pin.sym} 220 320 2 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MNAND1C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 2 0 {name=l41 lab=dump1}
C {lab_pin.sym} 380 320 0 0 {name=l42 lab=code1}
C {lab_pin.sym} 420 350 2 0 {name=l43 lab=stack1}
C {lab_pin.sym} 420 320 2 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MNAND1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 2 0 {name=l45 lab=stack1}
C {lab_pin.sym} 580 320 0 0 {name=l46 lab=dac_en}
C {lab_pin.sym} 620 350 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 320 2 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MINV1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l50 lab=dump1}
C {lab_pin.sym} 820 350 2 0 {name=l51 lab=sink1}
C {lab_pin.sym} 820 320 2 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MINV1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 2 0 {name=l53 lab=sink1}
C {lab_pin.sym} 980 320 0 0 {name=l54 lab=dump1}
C {lab_pin.sym} 1020 350 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 320 2 0 {name=l56 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MNAND2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l58 lab=code2}
C {lab_pin.sym} 20 510 2 0 {name=l59 lab=dump2}
C {lab_pin.sym} 20 480 2 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MNAND2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 180 480 0 0 {name=l62 lab=dac_en}
C {lab_pin.sym} 220 510 2 0 {name=l63 lab=dump2}
C {lab_pin.sym} 220 480 2 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MNAND2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 2 0 {name=l65 lab=dump2}
C {lab_pin.sym} 380 480 0 0 {name=l66 lab=code2}
C {lab_pin.sym} 420 510 2 0 {name=l67 lab=stack2}
C {lab_pin.sym} 420 480 2 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MNAND2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 2 0 {name=l69 lab=stack2}
C {lab_pin.sym} 580 480 0 0 {name=l70 lab=dac_en}
C {lab_pin.sym} 620 510 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 480 2 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MINV2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 2 0 {name=l73 lab=vdd}
C {lab_pin.sym} 780 480 0 0 {name=l74 lab=dump2}
C {lab_pin.sym} 820 510 2 0 {name=l75 lab=sink2}
C {lab_pin.sym} 820 480 2 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MINV2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 2 0 {name=l77 lab=sink2}
C {lab_pin.sym} 980 480 0 0 {name=l78 lab=dump2}
C {lab_pin.sym} 1020 510 2 0 {name=l79 lab=vss}
C {lab_pin.sym} 1020 480 2 0 {name=l80 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MNAND3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 2 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l82 lab=code3}
C {lab_pin.sym} 20 670 2 0 {name=l83 lab=dump3}
C {lab_pin.sym} 20 640 2 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=MNAND3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 610 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 180 640 0 0 {name=l86 lab=dac_en}
C {lab_pin.sym} 220 670 2 0 {name=l87 lab=dump3}
C {lab_pin.sym} 220 640 2 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MNAND3C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 2 0 {name=l89 lab=dump3}
C {lab_pin.sym} 380 640 0 0 {name=l90 lab=code3}
C {lab_pin.sym} 420 670 2 0 {name=l91 lab=stack3}
C {lab_pin.sym} 420 640 2 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MNAND3D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 2 0 {name=l93 lab=stack3}
C {lab_pin.sym} 580 640 0 0 {name=l94 lab=dac_en}
C {lab_pin.sym} 620 670 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 640 2 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MINV3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 610 2 0 {name=l97 lab=vdd}
C {lab_pin.sym} 780 640 0 0 {name=l98 lab=dump3}
C {lab_pin.sym} 820 670 2 0 {name=l99 lab=sink3}
C {lab_pin.sym} 820 640 2 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=MINV3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 610 2 0 {name=l101 lab=sink3}
C {lab_pin.sym} 980 640 0 0 {name=l102 lab=dump3}
C {lab_pin.sym} 1020 670 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 1020 640 2 0 {name=l104 lab=vss}

T {reference} 1300 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -40 0 0 {name=MREFSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of an on sink switch, so the diode's drain sits where the unit
drains sit. Always on: the long units' gate line follows iref_test
whenever the tester forces it, so test_en needs no turn-on wait.} 1450 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -70 2 0 {name=l105 lab=iref_test}
C {lab_pin.sym} 1380 -40 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1420 -10 2 0 {name=l107 lab=ref_drain}
C {lab_pin.sym} 1420 -40 2 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=MREF l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit, 12/16 um: 192 um2 for matching,
16 um long for output resistance} 1450 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 50 2 0 {name=l109 lab=ref_drain}
C {lab_pin.sym} 1380 80 0 0 {name=l110 lab=iref_test}
C {lab_pin.sym} 1420 110 2 0 {name=l111 lab=vss}
C {lab_pin.sym} 1420 80 2 0 {name=l112 lab=vss}

T {binary-weighted sinks, repeated units: bit0 x1, bit1 x2, bit2 x4, bit3 x8} 1300 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MU0 l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 2 0 {name=l117 lab=bit0}
C {lab_pin.sym} 1380 300 0 0 {name=l118 lab=iref_test}
C {lab_pin.sym} 1420 330 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 1420 300 2 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MU1A l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 2 0 {name=l121 lab=bit1}
C {lab_pin.sym} 1580 300 0 0 {name=l122 lab=iref_test}
C {lab_pin.sym} 1620 330 2 0 {name=l123 lab=vss}
C {lab_pin.sym} 1620 300 2 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MU1B l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 2 0 {name=l125 lab=bit1}
C {lab_pin.sym} 1780 300 0 0 {name=l126 lab=iref_test}
C {lab_pin.sym} 1820 330 2 0 {name=l127 lab=vss}
C {lab_pin.sym} 1820 300 2 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MU2A l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 2 0 {name=l129 lab=bit2}
C {lab_pin.sym} 1980 300 0 0 {name=l130 lab=iref_test}
C {lab_pin.sym} 2020 330 2 0 {name=l131 lab=vss}
C {lab_pin.sym} 2020 300 2 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MU2B l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 2 0 {name=l133 lab=bit2}
C {lab_pin.sym} 2180 300 0 0 {name=l134 lab=iref_test}
C {lab_pin.sym} 2220 330 2 0 {name=l135 lab=vss}
C {lab_pin.sym} 2220 300 2 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MU2C l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 2 0 {name=l137 lab=bit2}
C {lab_pin.sym} 2380 300 0 0 {name=l138 lab=iref_test}
C {lab_pin.sym} 2420 330 2 0 {name=l139 lab=vss}
C {lab_pin.sym} 2420 300 2 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MU2D l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 2 0 {name=l141 lab=bit2}
C {lab_pin.sym} 2580 300 0 0 {name=l142 lab=iref_test}
C {lab_pin.sym} 2620 330 2 0 {name=l143 lab=vss}
C {lab_pin.sym} 2620 300 2 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 460 0 0 {name=MU3A l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 430 2 0 {name=l145 lab=bit3}
C {lab_pin.sym} 1380 460 0 0 {name=l146 lab=iref_test}
C {lab_pin.sym} 1420 490 2 0 {name=l147 lab=vss}
C {lab_pin.sym} 1420 460 2 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 460 0 0 {name=MU3B l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 430 2 0 {name=l149 lab=bit3}
C {lab_pin.sym} 1580 460 0 0 {name=l150 lab=iref_test}
C {lab_pin.sym} 1620 490 2 0 {name=l151 lab=vss}
C {lab_pin.sym} 1620 460 2 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 460 0 0 {name=MU3C l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 430 2 0 {name=l153 lab=bit3}
C {lab_pin.sym} 1780 460 0 0 {name=l154 lab=iref_test}
C {lab_pin.sym} 1820 490 2 0 {name=l155 lab=vss}
C {lab_pin.sym} 1820 460 2 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 460 0 0 {name=MU3D l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 430 2 0 {name=l157 lab=bit3}
C {lab_pin.sym} 1980 460 0 0 {name=l158 lab=iref_test}
C {lab_pin.sym} 2020 490 2 0 {name=l159 lab=vss}
C {lab_pin.sym} 2020 460 2 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 460 0 0 {name=MU3E l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 430 2 0 {name=l161 lab=bit3}
C {lab_pin.sym} 2180 460 0 0 {name=l162 lab=iref_test}
C {lab_pin.sym} 2220 490 2 0 {name=l163 lab=vss}
C {lab_pin.sym} 2220 460 2 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 460 0 0 {name=MU3F l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 430 2 0 {name=l165 lab=bit3}
C {lab_pin.sym} 2380 460 0 0 {name=l166 lab=iref_test}
C {lab_pin.sym} 2420 490 2 0 {name=l167 lab=vss}
C {lab_pin.sym} 2420 460 2 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 460 0 0 {name=MU3G l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 430 2 0 {name=l169 lab=bit3}
C {lab_pin.sym} 2580 460 0 0 {name=l170 lab=iref_test}
C {lab_pin.sym} 2620 490 2 0 {name=l171 lab=vss}
C {lab_pin.sym} 2620 460 2 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 460 0 0 {name=MU3H l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 430 2 0 {name=l173 lab=bit3}
C {lab_pin.sym} 2780 460 0 0 {name=l174 lab=iref_test}
C {lab_pin.sym} 2820 490 2 0 {name=l175 lab=vss}
C {lab_pin.sym} 2820 460 2 0 {name=l176 lab=vss}

T {steering switches, 0.5 um fingers at 16 uA each; the sink side is all that pd sees} 1300 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MSINK0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 630 2 0 {name=l177 lab=pd}
C {lab_pin.sym} 1380 660 0 0 {name=l178 lab=sink0}
C {lab_pin.sym} 1420 690 2 0 {name=l179 lab=bit0}
C {lab_pin.sym} 1420 660 2 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=MSINK1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 2 0 {name=l181 lab=pd}
C {lab_pin.sym} 1580 660 0 0 {name=l182 lab=sink1}
C {lab_pin.sym} 1620 690 2 0 {name=l183 lab=bit1}
C {lab_pin.sym} 1620 660 2 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=MSINK2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 2 0 {name=l185 lab=pd}
C {lab_pin.sym} 1780 660 0 0 {name=l186 lab=sink2}
C {lab_pin.sym} 1820 690 2 0 {name=l187 lab=bit2}
C {lab_pin.sym} 1820 660 2 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 660 0 0 {name=MSINK3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 630 2 0 {name=l189 lab=pd}
C {lab_pin.sym} 1980 660 0 0 {name=l190 lab=sink3}
C {lab_pin.sym} 2020 690 2 0 {name=l191 lab=bit3}
C {lab_pin.sym} 2020 660 2 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 660 0 0 {name=MDUMP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 630 2 0 {name=l193 lab=vdd}
C {lab_pin.sym} 2180 660 0 0 {name=l194 lab=dump0}
C {lab_pin.sym} 2220 690 2 0 {name=l195 lab=bit0}
C {lab_pin.sym} 2220 660 2 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 660 0 0 {name=MDUMP1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 630 2 0 {name=l197 lab=vdd}
C {lab_pin.sym} 2380 660 0 0 {name=l198 lab=dump1}
C {lab_pin.sym} 2420 690 2 0 {name=l199 lab=bit1}
C {lab_pin.sym} 2420 660 2 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 660 0 0 {name=MDUMP2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 630 2 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2580 660 0 0 {name=l202 lab=dump2}
C {lab_pin.sym} 2620 690 2 0 {name=l203 lab=bit2}
C {lab_pin.sym} 2620 660 2 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 660 0 0 {name=MDUMP3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 630 2 0 {name=l205 lab=vdd}
C {lab_pin.sym} 2780 660 0 0 {name=l206 lab=dump3}
C {lab_pin.sym} 2820 690 2 0 {name=l207 lab=bit3}
C {lab_pin.sym} 2820 660 2 0 {name=l208 lab=vss}

T {mid-scale source, 8 units into pd} 1300 780 0 0 0.3 0.3 {}
T {A ninth NMOS unit feeds the PMOS diode, and copies of the switches sit in both reference legs.
At ss_cold pd is near 0.74 V, so the PMOS units are wide (small overdrive) and leave 0.2 V for the pd switch.} 1300 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 940 0 0 {name=MUM l=16u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 910 2 0 {name=l209 lab=mid_cascode}
C {lab_pin.sym} 1380 940 0 0 {name=l210 lab=iref_test}
C {lab_pin.sym} 1420 970 2 0 {name=l211 lab=vss}
C {lab_pin.sym} 1420 940 2 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 940 0 0 {name=MMIDSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 910 2 0 {name=l213 lab=mid_gate}
C {lab_pin.sym} 1580 940 0 0 {name=l214 lab=dac_en}
C {lab_pin.sym} 1620 970 2 0 {name=l215 lab=mid_cascode}
C {lab_pin.sym} 1620 940 2 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 940 0 0 {name=MPREF l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 910 2 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1780 940 0 0 {name=l218 lab=mid_gate}
C {lab_pin.sym} 1820 970 2 0 {name=l219 lab=mid_ref}
C {lab_pin.sym} 1820 940 2 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 940 0 0 {name=MPREFSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 910 2 0 {name=l221 lab=mid_ref}
C {lab_pin.sym} 1980 940 0 0 {name=l222 lab=dac_en_n}
C {lab_pin.sym} 2020 970 2 0 {name=l223 lab=mid_gate}
C {lab_pin.sym} 2020 940 2 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 940 0 0 {name=MPPARK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 910 2 0 {name=l225 lab=vdd}
C {lab_pin.sym} 2180 940 0 0 {name=l226 lab=dac_en}
C {lab_pin.sym} 2220 970 2 0 {name=l227 lab=mid_gate}
C {lab_pin.sym} 2220 940 2 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 940 0 0 {name=MPSW l=0.13u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 910 2 0 {name=l229 lab=mid_drain}
C {lab_pin.sym} 2380 940 0 0 {name=l230 lab=dac_en_n}
C {lab_pin.sym} 2420 970 2 0 {name=l231 lab=pd}
C {lab_pin.sym} 2420 940 2 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPUA l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 2 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1380 1100 0 0 {name=l234 lab=mid_gate}
C {lab_pin.sym} 1420 1130 2 0 {name=l235 lab=mid_drain}
C {lab_pin.sym} 1420 1100 2 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=MPUB l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 2 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1580 1100 0 0 {name=l238 lab=mid_gate}
C {lab_pin.sym} 1620 1130 2 0 {name=l239 lab=mid_drain}
C {lab_pin.sym} 1620 1100 2 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MPUC l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 2 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l242 lab=mid_gate}
C {lab_pin.sym} 1820 1130 2 0 {name=l243 lab=mid_drain}
C {lab_pin.sym} 1820 1100 2 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1100 0 0 {name=MPUD l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 2 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1980 1100 0 0 {name=l246 lab=mid_gate}
C {lab_pin.sym} 2020 1130 2 0 {name=l247 lab=mid_drain}
C {lab_pin.sym} 2020 1100 2 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1100 0 0 {name=MPUE l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 2 0 {name=l249 lab=vdd}
C {lab_pin.sym} 2180 1100 0 0 {name=l250 lab=mid_gate}
C {lab_pin.sym} 2220 1130 2 0 {name=l251 lab=mid_drain}
C {lab_pin.sym} 2220 1100 2 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=MPUF l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 2 0 {name=l253 lab=vdd}
C {lab_pin.sym} 2380 1100 0 0 {name=l254 lab=mid_gate}
C {lab_pin.sym} 2420 1130 2 0 {name=l255 lab=mid_drain}
C {lab_pin.sym} 2420 1100 2 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1100 0 0 {name=MPUG l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1070 2 0 {name=l257 lab=vdd}
C {lab_pin.sym} 2580 1100 0 0 {name=l258 lab=mid_gate}
C {lab_pin.sym} 2620 1130 2 0 {name=l259 lab=mid_drain}
C {lab_pin.sym} 2620 1100 2 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1100 0 0 {name=MPUH l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 2 0 {name=l261 lab=vdd}
C {lab_pin.sym} 2780 1100 0 0 {name=l262 lab=mid_gate}
C {lab_pin.sym} 2820 1130 2 0 {name=l263 lab=mid_drain}
C {lab_pin.sym} 2820 1100 2 0 {name=l264 lab=vdd}
