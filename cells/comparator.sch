v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator: level-shifted NMOS StrongARM with threshold mux and SR latch} -400 -760 0 0 0.4 0.4 {}
T {out and both thresholds are lifted halfway to vdd by matched rhigh dividers (0.82 to 0.94 V at 1.08 V), where an
NMOS pair has both V_GS and tail headroom. The dividers draw 3 to 8 uA each and are opened at the top when en is low.
A resistor-loaded preamplifier keeps the latch's kickback off the 25k taps.} -400 -710 0 0 0.25 0.25 {}

C {iopin.sym} -400 -600 2 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 2 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=vth_a}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=vth_b}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=sel}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=clk}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=en}
C {opin.sym} -300 -280 0 0 {name=p9 lab=q}

T {level shift} -20 -140 0 0 0.3 0.3 {}
T {50k + 50k rhigh: 8 uA from out at most, 0.2 mV across its 25 ohm;
a 25k tap settles well inside a clock, and identical legs keep the shift common} -20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTOPO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en_n}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=top_out}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/rhigh.sym} 20 120 0 0 {name=RO2 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 90 2 0 {name=l5 lab=top_out}
C {lab_pin.sym} 20 150 2 0 {name=l6 lab=tap_out}
C {sg13g2_pr/rhigh.sym} 20 240 0 0 {name=RO1 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 210 2 0 {name=l7 lab=tap_out}
C {lab_pin.sym} 20 270 2 0 {name=l8 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MTOPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=en_n}
C {lab_pin.sym} 220 30 2 0 {name=l11 lab=top_a}
C {lab_pin.sym} 220 0 2 0 {name=l12 lab=vdd}
C {sg13g2_pr/rhigh.sym} 220 120 0 0 {name=RA2 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 90 2 0 {name=l13 lab=top_a}
C {lab_pin.sym} 220 150 2 0 {name=l14 lab=tap_a}
C {sg13g2_pr/rhigh.sym} 220 240 0 0 {name=RA1 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 210 2 0 {name=l15 lab=tap_a}
C {lab_pin.sym} 220 270 2 0 {name=l16 lab=vth_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MTOPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=en_n}
C {lab_pin.sym} 420 30 2 0 {name=l19 lab=top_b}
C {lab_pin.sym} 420 0 2 0 {name=l20 lab=vdd}
C {sg13g2_pr/rhigh.sym} 420 120 0 0 {name=RB2 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 90 2 0 {name=l21 lab=top_b}
C {lab_pin.sym} 420 150 2 0 {name=l22 lab=tap_b}
C {sg13g2_pr/rhigh.sym} 420 240 0 0 {name=RB1 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 210 2 0 {name=l23 lab=tap_b}
C {lab_pin.sym} 420 270 2 0 {name=l24 lab=vth_b}

T {threshold mux, and the same gates on the out side so both inputs see one path} 600 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MTGAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 2 0 {name=l25 lab=inm}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=sel_n}
C {lab_pin.sym} 720 30 2 0 {name=l27 lab=tap_a}
C {lab_pin.sym} 720 0 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MTGAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l29 lab=tap_a}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=sel}
C {lab_pin.sym} 920 30 2 0 {name=l31 lab=inm}
C {lab_pin.sym} 920 0 2 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MTGBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 2 0 {name=l33 lab=inm}
C {lab_pin.sym} 1080 0 0 0 {name=l34 lab=sel}
C {lab_pin.sym} 1120 30 2 0 {name=l35 lab=tap_b}
C {lab_pin.sym} 1120 0 2 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MTGBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 2 0 {name=l37 lab=tap_b}
C {lab_pin.sym} 1280 0 0 0 {name=l38 lab=sel_n}
C {lab_pin.sym} 1320 30 2 0 {name=l39 lab=inm}
C {lab_pin.sym} 1320 0 2 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MTGON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on} 740 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 130 2 0 {name=l41 lab=inp}
C {lab_pin.sym} 680 160 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 720 190 2 0 {name=l43 lab=tap_out}
C {lab_pin.sym} 720 160 2 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=MTGOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 2 0 {name=l45 lab=tap_out}
C {lab_pin.sym} 880 160 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 920 190 2 0 {name=l47 lab=inp}
C {lab_pin.sym} 920 160 2 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MTGXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always off, loads inp as the
unselected gate loads inm} 1140 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 130 2 0 {name=l49 lab=inp}
C {lab_pin.sym} 1080 160 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1120 190 2 0 {name=l51 lab=tap_out}
C {lab_pin.sym} 1120 160 2 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=MTGXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 2 0 {name=l53 lab=tap_out}
C {lab_pin.sym} 1280 160 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1320 190 2 0 {name=l55 lab=inp}
C {lab_pin.sym} 1320 160 2 0 {name=l56 lab=vdd}

T {control} -20 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l58 lab=en}
C {lab_pin.sym} 20 530 2 0 {name=l59 lab=en_n}
C {lab_pin.sym} 20 500 2 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 2 0 {name=l61 lab=en_n}
C {lab_pin.sym} 180 500 0 0 {name=l62 lab=en}
C {lab_pin.sym} 220 530 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 220 500 2 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MSELP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 2 0 {name=l65 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l66 lab=sel}
C {lab_pin.sym} 420 530 2 0 {name=l67 lab=sel_n}
C {lab_pin.sym} 420 500 2 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MSELN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 2 0 {name=l69 lab=sel_n}
C {lab_pin.sym} 580 500 0 0 {name=l70 lab=sel}
C {lab_pin.sym} 620 530 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 500 2 0 {name=l72 lab=vss}
T {clock gate: clk AND en, so en low holds the latch in reset} -20 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MCKA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 2 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 20 730 2 0 {name=l75 lab=clk_gate}
C {lab_pin.sym} 20 700 2 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MCKB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 180 700 0 0 {name=l78 lab=en}
C {lab_pin.sym} 220 730 2 0 {name=l79 lab=clk_gate}
C {lab_pin.sym} 220 700 2 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MCKC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 2 0 {name=l81 lab=clk_gate}
C {lab_pin.sym} 380 700 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 420 730 2 0 {name=l83 lab=clk_stack}
C {lab_pin.sym} 420 700 2 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MCKD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 2 0 {name=l85 lab=clk_stack}
C {lab_pin.sym} 580 700 0 0 {name=l86 lab=en}
C {lab_pin.sym} 620 730 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 620 700 2 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MCKP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l90 lab=clk_gate}
C {lab_pin.sym} 820 730 2 0 {name=l91 lab=clk_latch}
C {lab_pin.sym} 820 700 2 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MCKN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 2 0 {name=l93 lab=clk_latch}
C {lab_pin.sym} 980 700 0 0 {name=l94 lab=clk_gate}
C {lab_pin.sym} 1020 730 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 700 2 0 {name=l96 lab=vss}

T {StrongARM latch; outputs are precharged high while clk_latch is low} 1500 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MTAIL l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 2 0 {name=l97 lab=tail}
C {lab_pin.sym} 1580 400 0 0 {name=l98 lab=clk_latch}
C {lab_pin.sym} 1620 430 2 0 {name=l99 lab=vss}
C {lab_pin.sym} 1620 400 2 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MINP l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair: 0.2 um long for offset} 1480 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 230 2 0 {name=l101 lab=stage_p}
C {lab_pin.sym} 1580 260 0 0 {name=l102 lab=pre_p}
C {lab_pin.sym} 1620 290 2 0 {name=l103 lab=tail}
C {lab_pin.sym} 1620 260 2 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MINM l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 2 0 {name=l105 lab=stage_m}
C {lab_pin.sym} 1780 260 0 0 {name=l106 lab=pre_m}
C {lab_pin.sym} 1820 290 2 0 {name=l107 lab=tail}
C {lab_pin.sym} 1820 260 2 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MCNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 2 0 {name=l109 lab=latch_m}
C {lab_pin.sym} 1580 120 0 0 {name=l110 lab=latch_p}
C {lab_pin.sym} 1620 150 2 0 {name=l111 lab=stage_p}
C {lab_pin.sym} 1620 120 2 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=MCNM l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 2 0 {name=l113 lab=latch_p}
C {lab_pin.sym} 1780 120 0 0 {name=l114 lab=latch_m}
C {lab_pin.sym} 1820 150 2 0 {name=l115 lab=stage_m}
C {lab_pin.sym} 1820 120 2 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -20 0 0 {name=MCPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -50 2 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1580 -20 0 0 {name=l118 lab=latch_p}
C {lab_pin.sym} 1620 10 2 0 {name=l119 lab=latch_m}
C {lab_pin.sym} 1620 -20 2 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -20 0 0 {name=MCPM l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -50 2 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1780 -20 0 0 {name=l122 lab=latch_m}
C {lab_pin.sym} 1820 10 2 0 {name=l123 lab=latch_p}
C {lab_pin.sym} 1820 -20 2 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -20 0 0 {name=MPRE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -50 2 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1980 -20 0 0 {name=l126 lab=clk_latch}
C {lab_pin.sym} 2020 10 2 0 {name=l127 lab=latch_m}
C {lab_pin.sym} 2020 -20 2 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -20 0 0 {name=MPRE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -50 2 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2180 -20 0 0 {name=l130 lab=clk_latch}
C {lab_pin.sym} 2220 10 2 0 {name=l131 lab=latch_p}
C {lab_pin.sym} 2220 -20 2 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=MPRE3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 90 2 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1980 120 0 0 {name=l134 lab=clk_latch}
C {lab_pin.sym} 2020 150 2 0 {name=l135 lab=stage_p}
C {lab_pin.sym} 2020 120 2 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 120 0 0 {name=MPRE4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 90 2 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2180 120 0 0 {name=l138 lab=clk_latch}
C {lab_pin.sym} 2220 150 2 0 {name=l139 lab=stage_m}
C {lab_pin.sym} 2220 120 2 0 {name=l140 lab=vdd}

T {SR latch; latch_m falls when out is above the threshold} 1500 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 660 0 0 {name=MSETP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 2 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1580 660 0 0 {name=l142 lab=latch_m}
C {lab_pin.sym} 1620 690 2 0 {name=l143 lab=set}
C {lab_pin.sym} 1620 660 2 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=MSETN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 2 0 {name=l145 lab=set}
C {lab_pin.sym} 1780 660 0 0 {name=l146 lab=latch_m}
C {lab_pin.sym} 1820 690 2 0 {name=l147 lab=vss}
C {lab_pin.sym} 1820 660 2 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 660 0 0 {name=MRSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 2 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1980 660 0 0 {name=l150 lab=latch_p}
C {lab_pin.sym} 2020 690 2 0 {name=l151 lab=reset}
C {lab_pin.sym} 2020 660 2 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 660 0 0 {name=MRSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 630 2 0 {name=l153 lab=reset}
C {lab_pin.sym} 2180 660 0 0 {name=l154 lab=latch_p}
C {lab_pin.sym} 2220 690 2 0 {name=l155 lab=vss}
C {lab_pin.sym} 2220 660 2 0 {name=l156 lab=vss}
T {state = NOR(reset, en_n, state_n)} 1500 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 860 0 0 {name=MNOR3PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 2 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1580 860 0 0 {name=l158 lab=reset}
C {lab_pin.sym} 1620 890 2 0 {name=l159 lab=nor3_a}
C {lab_pin.sym} 1620 860 2 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 860 0 0 {name=MNOR3PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 2 0 {name=l161 lab=nor3_a}
C {lab_pin.sym} 1780 860 0 0 {name=l162 lab=en_n}
C {lab_pin.sym} 1820 890 2 0 {name=l163 lab=nor3_b}
C {lab_pin.sym} 1820 860 2 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 860 0 0 {name=MNOR3PC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 2 0 {name=l165 lab=nor3_b}
C {lab_pin.sym} 1980 860 0 0 {name=l166 lab=state_n}
C {lab_pin.sym} 2020 890 2 0 {name=l167 lab=state}
C {lab_pin.sym} 2020 860 2 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 860 0 0 {name=MNOR3NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 830 2 0 {name=l169 lab=state}
C {lab_pin.sym} 2180 860 0 0 {name=l170 lab=reset}
C {lab_pin.sym} 2220 890 2 0 {name=l171 lab=vss}
C {lab_pin.sym} 2220 860 2 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 860 0 0 {name=MNOR3NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 830 2 0 {name=l173 lab=state}
C {lab_pin.sym} 2380 860 0 0 {name=l174 lab=en_n}
C {lab_pin.sym} 2420 890 2 0 {name=l175 lab=vss}
C {lab_pin.sym} 2420 860 2 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 860 0 0 {name=MNOR3NC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 830 2 0 {name=l177 lab=state}
C {lab_pin.sym} 2580 860 0 0 {name=l178 lab=state_n}
C {lab_pin.sym} 2620 890 2 0 {name=l179 lab=vss}
C {lab_pin.sym} 2620 860 2 0 {name=l180 lab=vss}
T {state_n = NOR(set, state)} 1500 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=MNOR2PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 2 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1580 1040 0 0 {name=l182 lab=set}
C {lab_pin.sym} 1620 1070 2 0 {name=l183 lab=nor2_a}
C {lab_pin.sym} 1620 1040 2 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=MNOR2PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 2 0 {name=l185 lab=nor2_a}
C {lab_pin.sym} 1780 1040 0 0 {name=l186 lab=state}
C {lab_pin.sym} 1820 1070 2 0 {name=l187 lab=state_n}
C {lab_pin.sym} 1820 1040 2 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=MNOR2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 2 0 {name=l189 lab=state_n}
C {lab_pin.sym} 1980 1040 0 0 {name=l190 lab=set}
C {lab_pin.sym} 2020 1070 2 0 {name=l191 lab=vss}
C {lab_pin.sym} 2020 1040 2 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1040 0 0 {name=MNOR2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1010 2 0 {name=l193 lab=state_n}
C {lab_pin.sym} 2180 1040 0 0 {name=l194 lab=state}
C {lab_pin.sym} 2220 1070 2 0 {name=l195 lab=vss}
C {lab_pin.sym} 2220 1040 2 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=MQP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 2 0 {name=l197 lab=vdd}
C {lab_pin.sym} 2380 1040 0 0 {name=l198 lab=state_n}
C {lab_pin.sym} 2420 1070 2 0 {name=l199 lab=q}
C {lab_pin.sym} 2420 1040 2 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1040 0 0 {name=MQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1010 2 0 {name=l201 lab=q}
C {lab_pin.sym} 2580 1040 0 0 {name=l202 lab=state_n}
C {lab_pin.sym} 2620 1070 2 0 {name=l203 lab=vss}
C {lab_pin.sym} 2620 1040 2 0 {name=l204 lab=vss}


T {preamplifier, on only while en is high} 600 -560 0 0 0.3 0.3 {}
T {gain 2.1 to 3.0 from the taps; its static tail keeps the taps quiet
when the latch fires, which a latch fed from the taps directly did not} 600 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -420 0 0 {name=RLM w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -450 2 0 {name=l301 lab=vdd}
C {lab_pin.sym} 720 -390 2 0 {name=l302 lab=pre_m}
C {sg13g2_pr/rppd.sym} 920 -420 0 0 {name=RLP w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -450 2 0 {name=l303 lab=vdd}
C {lab_pin.sym} 920 -390 2 0 {name=l304 lab=pre_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -420 0 0 {name=MPREP l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -450 2 0 {name=l305 lab=pre_m}
C {lab_pin.sym} 1080 -420 0 0 {name=l306 lab=inp}
C {lab_pin.sym} 1120 -390 2 0 {name=l307 lab=pre_tail}
C {lab_pin.sym} 1120 -420 2 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -420 0 0 {name=MPREM l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -450 2 0 {name=l309 lab=pre_p}
C {lab_pin.sym} 1280 -420 0 0 {name=l310 lab=inm}
C {lab_pin.sym} 1320 -390 2 0 {name=l311 lab=pre_tail}
C {lab_pin.sym} 1320 -420 2 0 {name=l312 lab=vss}
C {sg13g2_pr/rppd.sym} 1420 -320 0 0 {name=RT w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {tail 10k: 30 to 60 uA over the corners} 1440 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -350 2 0 {name=l313 lab=pre_tail}
C {lab_pin.sym} 1420 -290 2 0 {name=l314 lab=tail_switch}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -220 0 0 {name=MPRESW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -250 2 0 {name=l315 lab=tail_switch}
C {lab_pin.sym} 1380 -220 0 0 {name=l316 lab=en}
C {lab_pin.sym} 1420 -190 2 0 {name=l317 lab=vss}
C {lab_pin.sym} 1420 -220 2 0 {name=l318 lab=vss}
