v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier at density J, V*_ref, and the replica loop that drives vsink} -1500 -620 0 0 0.4 0.4 {}
T {M1 is the reference device and its diode gives V*_ref. The amplifier BAMP holds M2's drain at vstar,
so g_m R_B of M1 does not follow the supply. The amplifier RAMP holds the replica's drain at vstar
by driving the sinks' gate line vsink, and every stage of the chain is a scaled copy of the replica.} -1500 -570 0 0 0.25 0.25 {}
T {Each loop is broken at a pair of ports, which the front end joins: bout and pgate for the beta loop
(T = -v(bout) / v(pgate)), repdrain and repsense for the replica loop (T = -v(repdrain) / v(repsense)).} 1000 -620 0 0 0.25 0.25 {}
C {iopin.sym} -1460 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1460 -410 0 0 {name=p2 lab=vss}
C {opin.sym} -1440 -380 0 0 {name=p3 lab=vsink}
C {opin.sym} -1440 -350 0 0 {name=p4 lab=vstar}
C {opin.sym} -1440 -320 0 0 {name=p5 lab=iservo}
C {opin.sym} -1440 -290 0 0 {name=p6 lab=bout}
C {ipin.sym} -1460 -260 0 0 {name=p7 lab=pgate}
C {opin.sym} -1440 -230 0 0 {name=p8 lab=repdrain}
C {ipin.sym} -1460 -200 0 0 {name=p9 lab=repsense}

T {start-up} -1360 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -200 0 0 {name=MU1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1320 -200 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -1280 -170 0 1 {name=l3 lab=kick}
C {lab_pin.sym} -1280 -200 0 1 {name=l4 lab=vdd}
T {weak pull-up, a few uA} -1420 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 100 0 0 {name=MU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 70 0 1 {name=l5 lab=kick}
C {lab_pin.sym} -1320 100 0 0 {name=l6 lab=vstar}
C {lab_pin.sym} -1280 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -1280 100 0 1 {name=l8 lab=vss}
T {releases kick once vstar is up} -1420 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 100 0 0 {name=MU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 70 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} -1070 100 0 0 {name=l10 lab=kick}
C {lab_pin.sym} -1030 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -1030 100 0 1 {name=l12 lab=vss}
T {pulls the PMOS gates down
from the zero-current state} -1120 150 0 0 0.2 0.2 {}

T {beta multiplier} -860 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -200 0 0 {name=P1 l=0.3u w=880u ng=352 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -820 -200 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} -780 -170 0 1 {name=l15 lab=vstar}
C {lab_pin.sym} -780 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -200 0 0 {name=P2 l=0.3u w=440u ng=176 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -530 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -570 -200 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} -530 -170 0 1 {name=l19 lab=drain2}
C {lab_pin.sym} -530 -200 0 1 {name=l20 lab=vdd}
T {fingers of about 10 uA, P1 twice P2;
drains held equal, so no cascode} -700 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=M1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 70 0 1 {name=l21 lab=vstar}
C {lab_pin.sym} -820 100 0 0 {name=l22 lab=vstar}
C {lab_pin.sym} -780 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -780 100 0 1 {name=l24 lab=vss}
T {reference: M1 and its copies M1B to M1P below,
sixteen 5 um devices of 2.5 um fingers at J. Its offset
moves every stage at once (0.4 dB of Zt per mV at ss_cold),
so sixteen draws average it} -900 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 100 0 0 {name=M2 l=0.13u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -530 70 0 1 {name=l25 lab=drain2}
C {lab_pin.sym} -570 100 0 0 {name=l26 lab=vstar}
C {lab_pin.sym} -530 130 0 1 {name=l27 lab=source2}
C {lab_pin.sym} -530 100 0 1 {name=l28 lab=vss}
T {half of M1's current at a sixth of its density
puts J at 43 uA/um (tt); M2 and its copies
M2B to M2H are eight 30 um devices} -660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -560 240 0 0 {name=RB1 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -560 210 0 1 {name=l500 lab=source2}
C {lab_pin.sym} -560 270 0 1 {name=l501 lab=rbmid}
C {sg13g2_pr/rppd.sym} -560 330 0 0 {name=RB2 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -560 300 0 1 {name=l502 lab=rbmid}
C {lab_pin.sym} -560 360 0 1 {name=l503 lab=rbmid2}
C {sg13g2_pr/rppd.sym} -560 420 0 0 {name=RB3 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -560 390 0 1 {name=l504 lab=rbmid2}
C {lab_pin.sym} -560 450 0 1 {name=l505 lab=vss}
C {sg13g2_pr/rppd.sym} -440 240 0 0 {name=RB4 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -440 210 0 1 {name=l506 lab=source2}
C {lab_pin.sym} -440 270 0 1 {name=l507 lab=rbmid}
C {sg13g2_pr/rppd.sym} -440 330 0 0 {name=RB5 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -440 300 0 1 {name=l508 lab=rbmid}
C {lab_pin.sym} -440 360 0 1 {name=l509 lab=rbmid2}
C {sg13g2_pr/rppd.sym} -440 420 0 0 {name=RB6 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -440 390 0 1 {name=l510 lab=rbmid2}
C {lab_pin.sym} -440 450 0 1 {name=l511 lab=vss}
T {R_B: the chain's 1 x 5 um rppd unit, three in series,
eleven strings in parallel (nine below), each m=4 for the
quarter that the fourfold M1 and M2 need;
9% over two-by-eight, so J is 16% lower and the replica
sink keeps a share at ss_hot_bcs} -700 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=P3 l=0.3u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -320 -200 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} -280 -170 0 1 {name=l39 lab=iservo}
C {lab_pin.sym} -280 -200 0 1 {name=l40 lab=vdd}
T {servo: 2 fingers, 20 uA} -340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=P4 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -120 -200 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} -80 -170 0 1 {name=l43 lab=nbias}
C {lab_pin.sym} -80 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l45 lab=nbias}
C {lab_pin.sym} -120 100 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} -80 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -80 100 0 1 {name=l48 lab=vss}
T {tail bias, 10 uA; wide and long,
so the tails need little V_DS} -160 150 0 0 0.2 0.2 {}

T {BAMP: symmetrical OTA, NMOS pair with a low tail (inputs at 0.64 to 0.73 V)} 120 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=BP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 130 -200 0 0 {name=l50 lab=bminus}
C {lab_pin.sym} 170 -170 0 1 {name=l51 lab=bminus}
C {lab_pin.sym} 170 -200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=BP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l54 lab=bplus}
C {lab_pin.sym} 420 -170 0 1 {name=l55 lab=bplus}
C {lab_pin.sym} 420 -200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -200 0 0 {name=BP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 630 -200 0 0 {name=l58 lab=bminus}
C {lab_pin.sym} 670 -170 0 1 {name=l59 lab=bmirror}
C {lab_pin.sym} 670 -200 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=BP4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l62 lab=bplus}
C {lab_pin.sym} 920 -170 0 1 {name=l63 lab=bout}
C {lab_pin.sym} 920 -200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=BN1 l=0.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l65 lab=bminus}
C {lab_pin.sym} 130 100 0 0 {name=l66 lab=vstar}
C {lab_pin.sym} 170 130 0 1 {name=l67 lab=btail}
C {lab_pin.sym} 170 100 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=BN2 l=0.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l69 lab=bplus}
C {lab_pin.sym} 380 100 0 0 {name=l70 lab=drain2}
C {lab_pin.sym} 420 130 0 1 {name=l71 lab=btail}
C {lab_pin.sym} 420 100 0 1 {name=l72 lab=vss}
T {pair in weak inversion, 2.5 uA a side;
V_GS of 0.28 to 0.38 V leaves the tail 0.3 V} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 260 0 0 {name=BN5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 230 0 1 {name=l73 lab=btail}
C {lab_pin.sym} 260 260 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 300 290 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 300 260 0 1 {name=l76 lab=vss}
T {tail 5 uA} 320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 100 0 0 {name=BN3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 70 0 1 {name=l77 lab=bmirror}
C {lab_pin.sym} 630 100 0 0 {name=l78 lab=bmirror}
C {lab_pin.sym} 670 130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 670 100 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=BN4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l81 lab=bout}
C {lab_pin.sym} 880 100 0 0 {name=l82 lab=bmirror}
C {lab_pin.sym} 920 130 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l84 lab=vss}
T {short loads: 1 um and 2 um ones cost
16 degrees of the beta loop at ff_cold} 620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -200 0 0 {name=CC model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -230 0 1 {name=l85 lab=bout}
C {lab_pin.sym} 1080 -170 0 1 {name=l86 lab=vdd}
T {4 pF, the beta loop's dominant pole;
on the amplifier's side of the break,
so a probe between bout and pgate sees the gates alone} 1100 -280 0 0 0.2 0.2 {}

T {replica stage: four halves of an 11 um chain slice, each half its own device, sink and loads} 1360 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 -380 0 0 {name=RR1 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -410 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1400 -350 0 1 {name=l90 lab=rload1}
C {sg13g2_pr/rppd.sym} 1400 -260 0 0 {name=RR2 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -290 0 1 {name=l91 lab=rload1}
C {lab_pin.sym} 1400 -230 0 1 {name=l92 lab=repdrain}
C {sg13g2_pr/rppd.sym} 1520 -380 0 0 {name=RR3 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -410 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1520 -350 0 1 {name=l94 lab=rload2}
C {sg13g2_pr/rppd.sym} 1520 -260 0 0 {name=RR4 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -290 0 1 {name=l95 lab=rload2}
C {lab_pin.sym} 1520 -230 0 1 {name=l96 lab=repdrain}
T {R1 = R2 = 2720 ohm a half, each two of
the chain's 1 x 5 um units in series;
the other halves' loads are below} 1580 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MR l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l97 lab=repdrain}
C {lab_pin.sym} 1380 100 0 0 {name=l98 lab=vstar}
C {lab_pin.sym} 1420 130 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l100 lab=vss}
T {gain device, 2 fingers of 2.75 um a half} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 100 0 0 {name=MS l=0.5u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 70 0 1 {name=l101 lab=repdrain}
C {lab_pin.sym} 1630 100 0 0 {name=l102 lab=vsink}
C {lab_pin.sym} 1670 130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1670 100 0 1 {name=l104 lab=vss}
T {sink, the chain's sink scaled, a half} 1590 150 0 0 0.2 0.2 {}

T {RAMP: symmetrical OTA, drives vsink from 0.4 to 0.7 V} 1920 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -200 0 0 {name=RP1 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -230 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1930 -200 0 0 {name=l108 lab=rminus}
C {lab_pin.sym} 1970 -170 0 1 {name=l109 lab=rminus}
C {lab_pin.sym} 1970 -200 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=RP2 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2180 -200 0 0 {name=l112 lab=rplus}
C {lab_pin.sym} 2220 -170 0 1 {name=l113 lab=rplus}
C {lab_pin.sym} 2220 -200 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -200 0 0 {name=RP3 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -230 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2430 -200 0 0 {name=l116 lab=rminus}
C {lab_pin.sym} 2470 -170 0 1 {name=l117 lab=rmirror}
C {lab_pin.sym} 2470 -200 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=RP4 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2680 -200 0 0 {name=l120 lab=rplus}
C {lab_pin.sym} 2720 -170 0 1 {name=l121 lab=vsink}
C {lab_pin.sym} 2720 -200 0 1 {name=l122 lab=vdd}
T {long loads: the output sits 0.3 V away
from the diodes, and shorter loads
left up to 8 mV at the replica drain} 2380 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 100 0 0 {name=RN1 l=0.5u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 70 0 1 {name=l123 lab=rminus}
C {lab_pin.sym} 1930 100 0 0 {name=l124 lab=vstar}
C {lab_pin.sym} 1970 130 0 1 {name=l125 lab=rtail}
C {lab_pin.sym} 1970 100 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=RN2 l=0.5u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l127 lab=rplus}
C {lab_pin.sym} 2180 100 0 0 {name=l128 lab=repsense}
C {lab_pin.sym} 2220 130 0 1 {name=l129 lab=rtail}
C {lab_pin.sym} 2220 100 0 1 {name=l130 lab=vss}
T {pair, 10 uA a side} 1880 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 260 0 0 {name=RN5 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l131 lab=rtail}
C {lab_pin.sym} 2060 260 0 0 {name=l132 lab=nbias}
C {lab_pin.sym} 2100 290 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2100 260 0 1 {name=l134 lab=vss}
T {tail 20 uA} 2120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 100 0 0 {name=RN3 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 70 0 1 {name=l135 lab=rmirror}
C {lab_pin.sym} 2430 100 0 0 {name=l136 lab=rmirror}
C {lab_pin.sym} 2470 130 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2470 100 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=RN4 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l139 lab=vsink}
C {lab_pin.sym} 2680 100 0 0 {name=l140 lab=rmirror}
C {lab_pin.sym} 2720 130 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2900 100 0 0 {name=CS model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 70 0 1 {name=l143 lab=vsink}
C {lab_pin.sym} 2900 130 0 1 {name=l144 lab=vss}
T {4 pF, the replica loop's dominant
pole with about 1.1 pF of sink gates} 2920 150 0 0 0.2 0.2 {}


T {matching copies: each its own instance, so each gets its own mismatch draw} -1360 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 800 0 0 {name=M1B l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 770 0 1 {name=l201 lab=vstar}
C {lab_pin.sym} -820 800 0 0 {name=l202 lab=vstar}
C {lab_pin.sym} -780 830 0 1 {name=l203 lab=vss}
C {lab_pin.sym} -780 800 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 950 0 0 {name=M1C l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 920 0 1 {name=l205 lab=vstar}
C {lab_pin.sym} -820 950 0 0 {name=l206 lab=vstar}
C {lab_pin.sym} -780 980 0 1 {name=l207 lab=vss}
C {lab_pin.sym} -780 950 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1100 0 0 {name=M1D l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 1070 0 1 {name=l209 lab=vstar}
C {lab_pin.sym} -820 1100 0 0 {name=l210 lab=vstar}
C {lab_pin.sym} -780 1130 0 1 {name=l211 lab=vss}
C {lab_pin.sym} -780 1100 0 1 {name=l212 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} -550 800 0 0 {name=M2B l=0.13u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -530 770 0 1 {name=l213 lab=drain2}
C {lab_pin.sym} -570 800 0 0 {name=l214 lab=vstar}
C {lab_pin.sym} -530 830 0 1 {name=l215 lab=source2}
C {lab_pin.sym} -530 800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 950 0 0 {name=M2C l=0.13u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -530 920 0 1 {name=l217 lab=drain2}
C {lab_pin.sym} -570 950 0 0 {name=l218 lab=vstar}
C {lab_pin.sym} -530 980 0 1 {name=l219 lab=source2}
C {lab_pin.sym} -530 950 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 1100 0 0 {name=M2D l=0.13u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -530 1070 0 1 {name=l221 lab=drain2}
C {lab_pin.sym} -570 1100 0 0 {name=l222 lab=vstar}
C {lab_pin.sym} -530 1130 0 1 {name=l223 lab=source2}
C {lab_pin.sym} -530 1100 0 1 {name=l224 lab=vss}


C {sg13g2_pr/rppd.sym} -400 800 0 0 {name=RB7 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -400 770 0 1 {name=l512 lab=source2}
C {lab_pin.sym} -400 830 0 1 {name=l513 lab=rbmid}
C {sg13g2_pr/rppd.sym} -400 920 0 0 {name=RB8 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -400 890 0 1 {name=l514 lab=rbmid}
C {lab_pin.sym} -400 950 0 1 {name=l515 lab=rbmid2}
C {sg13g2_pr/rppd.sym} -400 1040 0 0 {name=RB9 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -400 1010 0 1 {name=l516 lab=rbmid2}
C {lab_pin.sym} -400 1070 0 1 {name=l517 lab=vss}
C {sg13g2_pr/rppd.sym} -300 800 0 0 {name=RB10 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -300 770 0 1 {name=l518 lab=source2}
C {lab_pin.sym} -300 830 0 1 {name=l519 lab=rbmid}
C {sg13g2_pr/rppd.sym} -300 920 0 0 {name=RB11 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -300 890 0 1 {name=l520 lab=rbmid}
C {lab_pin.sym} -300 950 0 1 {name=l521 lab=rbmid2}
C {sg13g2_pr/rppd.sym} -300 1040 0 0 {name=RB12 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -300 1010 0 1 {name=l522 lab=rbmid2}
C {lab_pin.sym} -300 1070 0 1 {name=l523 lab=vss}
C {sg13g2_pr/rppd.sym} -200 800 0 0 {name=RB13 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -200 770 0 1 {name=l524 lab=source2}
C {lab_pin.sym} -200 830 0 1 {name=l525 lab=rbmid}
C {sg13g2_pr/rppd.sym} -200 920 0 0 {name=RB14 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -200 890 0 1 {name=l526 lab=rbmid}
C {lab_pin.sym} -200 950 0 1 {name=l527 lab=rbmid2}
C {sg13g2_pr/rppd.sym} -200 1040 0 0 {name=RB15 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -200 1010 0 1 {name=l528 lab=rbmid2}
C {lab_pin.sym} -200 1070 0 1 {name=l529 lab=vss}
C {sg13g2_pr/rppd.sym} -100 800 0 0 {name=RB16 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -100 770 0 1 {name=l530 lab=source2}
C {lab_pin.sym} -100 830 0 1 {name=l531 lab=rbmid}
C {sg13g2_pr/rppd.sym} -100 920 0 0 {name=RB17 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -100 890 0 1 {name=l532 lab=rbmid}
C {lab_pin.sym} -100 950 0 1 {name=l533 lab=rbmid2}
C {sg13g2_pr/rppd.sym} -100 1040 0 0 {name=RB18 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} -100 1010 0 1 {name=l534 lab=rbmid2}
C {lab_pin.sym} -100 1070 0 1 {name=l535 lab=vss}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RB19 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 770 0 1 {name=l536 lab=source2}
C {lab_pin.sym} 0 830 0 1 {name=l537 lab=rbmid}
C {sg13g2_pr/rppd.sym} 0 920 0 0 {name=RB20 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 890 0 1 {name=l538 lab=rbmid}
C {lab_pin.sym} 0 950 0 1 {name=l539 lab=rbmid2}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RB21 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 1010 0 1 {name=l540 lab=rbmid2}
C {lab_pin.sym} 0 1070 0 1 {name=l541 lab=vss}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=RB22 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 100 770 0 1 {name=l542 lab=source2}
C {lab_pin.sym} 100 830 0 1 {name=l543 lab=rbmid}
C {sg13g2_pr/rppd.sym} 100 920 0 0 {name=RB23 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 100 890 0 1 {name=l544 lab=rbmid}
C {lab_pin.sym} 100 950 0 1 {name=l545 lab=rbmid2}
C {sg13g2_pr/rppd.sym} 100 1040 0 0 {name=RB24 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 100 1010 0 1 {name=l546 lab=rbmid2}
C {lab_pin.sym} 100 1070 0 1 {name=l547 lab=vss}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RB25 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 200 770 0 1 {name=l548 lab=source2}
C {lab_pin.sym} 200 830 0 1 {name=l549 lab=rbmid}
C {sg13g2_pr/rppd.sym} 200 920 0 0 {name=RB26 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 200 890 0 1 {name=l550 lab=rbmid}
C {lab_pin.sym} 200 950 0 1 {name=l551 lab=rbmid2}
C {sg13g2_pr/rppd.sym} 200 1040 0 0 {name=RB27 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 200 1010 0 1 {name=l552 lab=rbmid2}
C {lab_pin.sym} 200 1070 0 1 {name=l553 lab=vss}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RB28 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 300 770 0 1 {name=l554 lab=source2}
C {lab_pin.sym} 300 830 0 1 {name=l555 lab=rbmid}
C {sg13g2_pr/rppd.sym} 300 920 0 0 {name=RB29 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 300 890 0 1 {name=l556 lab=rbmid}
C {lab_pin.sym} 300 950 0 1 {name=l557 lab=rbmid2}
C {sg13g2_pr/rppd.sym} 300 1040 0 0 {name=RB30 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 300 1010 0 1 {name=l558 lab=rbmid2}
C {lab_pin.sym} 300 1070 0 1 {name=l559 lab=vss}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RB31 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 400 770 0 1 {name=l560 lab=source2}
C {lab_pin.sym} 400 830 0 1 {name=l561 lab=rbmid}
C {sg13g2_pr/rppd.sym} 400 920 0 0 {name=RB32 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 400 890 0 1 {name=l562 lab=rbmid}
C {lab_pin.sym} 400 950 0 1 {name=l563 lab=rbmid2}
C {sg13g2_pr/rppd.sym} 400 1040 0 0 {name=RB33 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 400 1010 0 1 {name=l564 lab=rbmid2}
C {lab_pin.sym} 400 1070 0 1 {name=l565 lab=vss}

C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=RR5 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 770 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1400 830 0 1 {name=l250 lab=rload3}
C {sg13g2_pr/rppd.sym} 1400 920 0 0 {name=RR6 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 890 0 1 {name=l251 lab=rload3}
C {lab_pin.sym} 1400 950 0 1 {name=l252 lab=repdrain}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RR7 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1500 830 0 1 {name=l254 lab=rload4}
C {sg13g2_pr/rppd.sym} 1500 920 0 0 {name=RR8 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 890 0 1 {name=l255 lab=rload4}
C {lab_pin.sym} 1500 950 0 1 {name=l256 lab=repdrain}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RR9 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1600 830 0 1 {name=l258 lab=rload5}
C {sg13g2_pr/rppd.sym} 1600 920 0 0 {name=RR10 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 890 0 1 {name=l259 lab=rload5}
C {lab_pin.sym} 1600 950 0 1 {name=l260 lab=repdrain}
C {sg13g2_pr/rppd.sym} 1700 800 0 0 {name=RR11 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 770 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1700 830 0 1 {name=l262 lab=rload6}
C {sg13g2_pr/rppd.sym} 1700 920 0 0 {name=RR12 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 890 0 1 {name=l263 lab=rload6}
C {lab_pin.sym} 1700 950 0 1 {name=l264 lab=repdrain}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RR13 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 1800 830 0 1 {name=l266 lab=rload7}
C {sg13g2_pr/rppd.sym} 1800 920 0 0 {name=RR14 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 890 0 1 {name=l267 lab=rload7}
C {lab_pin.sym} 1800 950 0 1 {name=l268 lab=repdrain}
C {sg13g2_pr/rppd.sym} 1900 800 0 0 {name=RR15 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 770 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 1900 830 0 1 {name=l270 lab=rload8}
C {sg13g2_pr/rppd.sym} 1900 920 0 0 {name=RR16 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 890 0 1 {name=l271 lab=rload8}
C {lab_pin.sym} 1900 950 0 1 {name=l272 lab=repdrain}

C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MRB l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l273 lab=repdrain}
C {lab_pin.sym} 2080 800 0 0 {name=l274 lab=vstar}
C {lab_pin.sym} 2120 830 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 950 0 0 {name=MRC l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 920 0 1 {name=l277 lab=repdrain}
C {lab_pin.sym} 2080 950 0 0 {name=l278 lab=vstar}
C {lab_pin.sym} 2120 980 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2120 950 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MRD l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l281 lab=repdrain}
C {lab_pin.sym} 2080 1100 0 0 {name=l282 lab=vstar}
C {lab_pin.sym} 2120 1130 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 2120 1100 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 800 0 0 {name=MSB l=0.5u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 770 0 1 {name=l285 lab=repdrain}
C {lab_pin.sym} 2330 800 0 0 {name=l286 lab=vsink}
C {lab_pin.sym} 2370 830 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2370 800 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 950 0 0 {name=MSC l=0.5u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 920 0 1 {name=l289 lab=repdrain}
C {lab_pin.sym} 2330 950 0 0 {name=l290 lab=vsink}
C {lab_pin.sym} 2370 980 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 2370 950 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 1100 0 0 {name=MSD l=0.5u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 1070 0 1 {name=l293 lab=repdrain}
C {lab_pin.sym} 2330 1100 0 0 {name=l294 lab=vsink}
C {lab_pin.sym} 2370 1130 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2370 1100 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1250 0 0 {name=M1E l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 1220 0 1 {name=l601 lab=vstar}
C {lab_pin.sym} -820 1250 0 0 {name=l602 lab=vstar}
C {lab_pin.sym} -780 1280 0 1 {name=l603 lab=vss}
C {lab_pin.sym} -780 1250 0 1 {name=l604 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1400 0 0 {name=M1F l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 1370 0 1 {name=l605 lab=vstar}
C {lab_pin.sym} -820 1400 0 0 {name=l606 lab=vstar}
C {lab_pin.sym} -780 1430 0 1 {name=l607 lab=vss}
C {lab_pin.sym} -780 1400 0 1 {name=l608 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1550 0 0 {name=M1G l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 1520 0 1 {name=l609 lab=vstar}
C {lab_pin.sym} -820 1550 0 0 {name=l610 lab=vstar}
C {lab_pin.sym} -780 1580 0 1 {name=l611 lab=vss}
C {lab_pin.sym} -780 1550 0 1 {name=l612 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1700 0 0 {name=M1H l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 1670 0 1 {name=l613 lab=vstar}
C {lab_pin.sym} -820 1700 0 0 {name=l614 lab=vstar}
C {lab_pin.sym} -780 1730 0 1 {name=l615 lab=vss}
C {lab_pin.sym} -780 1700 0 1 {name=l616 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 800 0 0 {name=M1I l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 770 0 1 {name=l617 lab=vstar}
C {lab_pin.sym} -1070 800 0 0 {name=l618 lab=vstar}
C {lab_pin.sym} -1030 830 0 1 {name=l619 lab=vss}
C {lab_pin.sym} -1030 800 0 1 {name=l620 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 950 0 0 {name=M1J l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 920 0 1 {name=l621 lab=vstar}
C {lab_pin.sym} -1070 950 0 0 {name=l622 lab=vstar}
C {lab_pin.sym} -1030 980 0 1 {name=l623 lab=vss}
C {lab_pin.sym} -1030 950 0 1 {name=l624 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 1100 0 0 {name=M1K l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 1070 0 1 {name=l625 lab=vstar}
C {lab_pin.sym} -1070 1100 0 0 {name=l626 lab=vstar}
C {lab_pin.sym} -1030 1130 0 1 {name=l627 lab=vss}
C {lab_pin.sym} -1030 1100 0 1 {name=l628 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 1250 0 0 {name=M1L l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 1220 0 1 {name=l629 lab=vstar}
C {lab_pin.sym} -1070 1250 0 0 {name=l630 lab=vstar}
C {lab_pin.sym} -1030 1280 0 1 {name=l631 lab=vss}
C {lab_pin.sym} -1030 1250 0 1 {name=l632 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 1400 0 0 {name=M1M l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 1370 0 1 {name=l633 lab=vstar}
C {lab_pin.sym} -1070 1400 0 0 {name=l634 lab=vstar}
C {lab_pin.sym} -1030 1430 0 1 {name=l635 lab=vss}
C {lab_pin.sym} -1030 1400 0 1 {name=l636 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 1550 0 0 {name=M1N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 1520 0 1 {name=l637 lab=vstar}
C {lab_pin.sym} -1070 1550 0 0 {name=l638 lab=vstar}
C {lab_pin.sym} -1030 1580 0 1 {name=l639 lab=vss}
C {lab_pin.sym} -1030 1550 0 1 {name=l640 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 1700 0 0 {name=M1O l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 1670 0 1 {name=l641 lab=vstar}
C {lab_pin.sym} -1070 1700 0 0 {name=l642 lab=vstar}
C {lab_pin.sym} -1030 1730 0 1 {name=l643 lab=vss}
C {lab_pin.sym} -1030 1700 0 1 {name=l644 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 1850 0 0 {name=M1P l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 1820 0 1 {name=l645 lab=vstar}
C {lab_pin.sym} -1070 1850 0 0 {name=l646 lab=vstar}
C {lab_pin.sym} -1030 1880 0 1 {name=l647 lab=vss}
C {lab_pin.sym} -1030 1850 0 1 {name=l648 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 1250 0 0 {name=M2E l=0.13u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -530 1220 0 1 {name=l649 lab=drain2}
C {lab_pin.sym} -570 1250 0 0 {name=l650 lab=vstar}
C {lab_pin.sym} -530 1280 0 1 {name=l651 lab=source2}
C {lab_pin.sym} -530 1250 0 1 {name=l652 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 1400 0 0 {name=M2F l=0.13u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -530 1370 0 1 {name=l653 lab=drain2}
C {lab_pin.sym} -570 1400 0 0 {name=l654 lab=vstar}
C {lab_pin.sym} -530 1430 0 1 {name=l655 lab=source2}
C {lab_pin.sym} -530 1400 0 1 {name=l656 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 1550 0 0 {name=M2G l=0.13u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -530 1520 0 1 {name=l657 lab=drain2}
C {lab_pin.sym} -570 1550 0 0 {name=l658 lab=vstar}
C {lab_pin.sym} -530 1580 0 1 {name=l659 lab=source2}
C {lab_pin.sym} -530 1550 0 1 {name=l660 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 1700 0 0 {name=M2H l=0.13u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -530 1670 0 1 {name=l661 lab=drain2}
C {lab_pin.sym} -570 1700 0 0 {name=l662 lab=vstar}
C {lab_pin.sym} -530 1730 0 1 {name=l663 lab=source2}
C {lab_pin.sym} -530 1700 0 1 {name=l664 lab=vss}
