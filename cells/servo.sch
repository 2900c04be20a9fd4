v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset servo: out is sensed through a halving divider, integrated against vref/2 and fed back as a trim current into pd} -600 -760 0 0 0.4 0.4 {}
T {Each loop is broken at a pair of ports, which the front end joins: sum and amp_in where C_I reaches M1's gate
(T = -v(sum)/v(amp_in)), integ and gate_in where the integrator drives the trim gates (T = -v(integ)/v(gate_in)).
The trim current leaves at its own port, trim, which the front end ties to pd.} -600 -700 0 0 0.3 0.3 {}

C {iopin.sym} -600 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -480 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -440 0 0 {name=p4 lab=trim}
C {ipin.sym} -600 -400 0 0 {name=p5 lab=hold}
C {ipin.sym} -600 -360 0 0 {name=p6 lab=iservo}
C {opin.sym} -580 -320 0 0 {name=p7 lab=integ}
C {ipin.sym} -600 -280 0 0 {name=p8 lab=gate_in}
C {opin.sym} -580 -240 0 0 {name=p9 lab=sum}
C {ipin.sym} -600 -200 0 0 {name=p10 lab=amp_in}

T {bias} -440 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MN0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA from the bias block} -270 180 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 170 0 0 {name=l1 sig_type=std_logic lab=iservo}
C {lab_pin.sym} -320 200 0 0 {name=l2 sig_type=std_logic lab=iservo}
C {lab_pin.sym} -280 200 2 0 {name=l3 sig_type=std_logic lab=vss}
N -280 230 -280 270 {lab=s0}
C {lab_pin.sym} -280 250 2 0 {name=l88 sig_type=std_logic lab=s0}
C {sg13g2_pr/rppd.sym} -280 300 0 0 {name=R0 w=0.5u l=7.8u model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.1k} -260 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 330 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -400 140 0 0 {name=RF1 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -400 200 0 0 {name=RF2 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {107k with C_F, 0.37 MHz} -520 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 110 0 0 {name=l5 sig_type=std_logic lab=dnode}
C {lab_pin.sym} -400 170 2 0 {name=l350 sig_type=std_logic lab=rf_1}
N -400 230 -400 290 {lab=sinkg}
C {sg13g2_pr/cap_cmim.sym} -400 320 0 0 {name=CF model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
T {4 pF keeps the mirror's noise off pd} -560 330 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 260 0 0 {name=l6 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -400 350 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=MN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 200 0 0 {name=l8 sig_type=std_logic lab=iservo}
C {lab_pin.sym} -80 200 2 0 {name=l9 sig_type=std_logic lab=vss}
N -80 230 -80 270 {lab=s1}
C {lab_pin.sym} -80 250 2 0 {name=l89 sig_type=std_logic lab=s1}
C {sg13g2_pr/rppd.sym} -80 300 0 0 {name=R1 w=0.5u l=7.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 330 0 0 {name=l10 sig_type=std_logic lab=vss}
N -80 -170 -80 170 {lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MP0 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA reference for the amplifier} -60 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -200 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -230 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -200 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 0 2 0 {name=l14 sig_type=std_logic lab=pbias}

T {sense and reference} 60 -460 0 0 0.3 0.3 {}
T {Each long rhigh is drawn as series segments of one width, since a bent resistor reads longer in LVS} 60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 80 -350 0 0 {name=RT1 w=0.5u l=30.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 80 -290 0 0 {name=RT2 w=0.5u l=30.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 80 -230 0 0 {name=RT3 w=0.5u l=30.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 80 -170 0 0 {name=RT4 w=0.5u l=30.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 80 -110 0 0 {name=RT5 w=0.5u l=30.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 80 -50 0 0 {name=RT6 w=0.5u l=30.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -380 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -320 2 0 {name=l301 sig_type=std_logic lab=rt_1}
C {lab_pin.sym} 80 -260 2 0 {name=l302 sig_type=std_logic lab=rt_2}
C {lab_pin.sym} 80 -200 2 0 {name=l303 sig_type=std_logic lab=rt_3}
C {lab_pin.sym} 80 -140 2 0 {name=l304 sig_type=std_logic lab=rt_4}
C {lab_pin.sym} 80 -80 2 0 {name=l305 sig_type=std_logic lab=rt_5}
C {lab_pin.sym} 80 -20 0 0 {name=l306 sig_type=std_logic lab=vref}
C {sg13g2_pr/rhigh.sym} 160 -350 0 0 {name=RC1 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 160 -290 0 0 {name=RC2 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 160 -230 0 0 {name=RC3 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 160 -170 0 0 {name=RC4 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -380 0 0 {name=l310 sig_type=std_logic lab=vref}
C {lab_pin.sym} 160 -320 2 0 {name=l311 sig_type=std_logic lab=rc_1}
C {lab_pin.sym} 160 -260 2 0 {name=l312 sig_type=std_logic lab=rc_2}
C {lab_pin.sym} 160 -200 2 0 {name=l313 sig_type=std_logic lab=rc_3}
C {lab_pin.sym} 160 -140 0 0 {name=l314 sig_type=std_logic lab=vrefh}
C {sg13g2_pr/rhigh.sym} 160 -50 0 0 {name=RD1 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 160 10 0 0 {name=RD2 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 160 70 0 0 {name=RD3 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 160 130 0 0 {name=RD4 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -80 0 0 {name=l320 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 160 -20 2 0 {name=l321 sig_type=std_logic lab=rd_1}
C {lab_pin.sym} 160 40 2 0 {name=l322 sig_type=std_logic lab=rd_2}
C {lab_pin.sym} 160 100 2 0 {name=l323 sig_type=std_logic lab=rd_3}
C {lab_pin.sym} 160 160 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 240 -350 0 0 {name=RA1 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 -290 0 0 {name=RA2 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 -230 0 0 {name=RA3 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 -170 0 0 {name=RA4 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -380 0 0 {name=l330 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 -320 2 0 {name=l331 sig_type=std_logic lab=ra_1}
C {lab_pin.sym} 240 -260 2 0 {name=l332 sig_type=std_logic lab=ra_2}
C {lab_pin.sym} 240 -200 2 0 {name=l333 sig_type=std_logic lab=ra_3}
C {lab_pin.sym} 240 -140 0 0 {name=l334 sig_type=std_logic lab=sense}
C {sg13g2_pr/rhigh.sym} 240 -50 0 0 {name=RB1 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 10 0 0 {name=RB2 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 70 0 0 {name=RB3 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 130 0 0 {name=RB4 w=0.5u l=27.025u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -80 0 0 {name=l340 sig_type=std_logic lab=sense}
C {lab_pin.sym} 240 -20 2 0 {name=l341 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 240 40 2 0 {name=l342 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 240 100 2 0 {name=l343 sig_type=std_logic lab=rb_3}
C {lab_pin.sym} 240 160 0 0 {name=l344 sig_type=std_logic lab=vss}
T {R_T sets vref = 0.5417 vdd} 40 200 0 0 0.2 0.2 {}
T {R_C, R_D halve vref as R_A, R_B halve out} 40 220 0 0 0.2 0.2 {}
T {R_A 320k, R_A || R_B is R_I} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 330 40 0 0 {name=CR model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
T {4 pF, 0.17 MHz, and its kT/C stays small} 350 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 330 10 0 0 {name=l22 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 330 70 0 0 {name=l23 sig_type=std_logic lab=vss}

T {hold} 430 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -250 0 0 {name=MHP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -250 0 0 {name=l24 sig_type=std_logic lab=hold}
C {lab_pin.sym} 470 -280 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 -250 2 0 {name=l26 sig_type=std_logic lab=vdd}
N 470 -220 470 -130 {lab=hold_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 -100 0 0 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} 470 -100 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -70 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -180 2 0 {name=l30 sig_type=std_logic lab=hold_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum size, so the charge
held on C_I hardly moves} 640 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l31 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 100 0 0 {name=l32 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 620 100 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 130 0 0 {name=l34 sig_type=std_logic lab=sum}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l35 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 250 0 0 {name=l36 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 250 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 280 0 0 {name=l38 sig_type=std_logic lab=sum}

T {integrator} 760 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CI model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
T {5 pF, R_I C_I = 0.8 us puts the
crossover at 0.13 to 0.7 MHz} 820 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -230 0 0 {name=l39 sig_type=std_logic lab=sum}
C {lab_pin.sym} 800 -170 0 0 {name=l40 sig_type=std_logic lab=cimid}
C {sg13g2_pr/rhigh.sym} 800 -80 0 0 {name=RS w=0.5u l=10.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {32k puts a zero near 1 MHz, which wins back
the phase that the sink's filter takes} 820 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -110 0 0 {name=l160 sig_type=std_logic lab=cimid}
C {lab_pin.sym} 800 -50 0 0 {name=l161 sig_type=std_logic lab=integ}

T {amplifier} 960 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {40 uA tail} 1040 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -300 0 0 {name=l43 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 -330 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -300 2 0 {name=l45 sig_type=std_logic lab=vdd}
N 1020 -270 1020 -130 {lab=tail}
C {lab_pin.sym} 1020 -200 2 0 {name=l46 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS pair at vdd x 0.27 keeps its headroom
at 1.08 V; large for low flicker noise} 880 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -100 0 0 {name=l47 sig_type=std_logic lab=amp_in}
C {lab_pin.sym} 1020 -100 2 0 {name=l48 sig_type=std_logic lab=vdd}
N 1020 -70 1020 120 {lab=mirror}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l49 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 1220 -100 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -130 0 0 {name=l51 sig_type=std_logic lab=tail}
N 1220 -70 1220 120 {lab=stage1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l52 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 150 2 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 180 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 50 2 0 {name=l55 sig_type=std_logic lab=mirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l56 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 150 2 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 180 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 50 2 0 {name=l59 sig_type=std_logic lab=stage1}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF, amplifier crossover 5 to 10 MHz} 1310 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l60 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1300 30 0 0 {name=l61 sig_type=std_logic lab=stage1}
C {sg13g2_pr/rppd.sym} 1300 -180 0 0 {name=RZ w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.2k, near 1/g_m of M5} 1310 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -210 0 0 {name=l62 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1300 -150 0 0 {name=l63 sig_type=std_logic lab=comp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l64 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -330 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -300 2 0 {name=l66 sig_type=std_logic lab=vdd}
N 1420 -270 1420 120 {lab=integ}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {40 uA, M3's density} 1440 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 150 0 0 {name=l67 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1420 150 2 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 180 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -100 2 0 {name=l70 sig_type=std_logic lab=integ}

T {trim} 1580 -460 0 0 0.3 0.3 {}
T {The sink takes I_0 - 2 I_P, with I_0 = 130 times MP0's reference (1.9 mA at tt) and I_P the source's current as MPR copies it.
The trim is 3 I_P - I_0 until I_P = I_0 / 2, where the sink turns off, and both devices stand at I_0 / 3 when it is zero.} 1580 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -200 0 0 {name=MPR l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MPT at 1/10 with 10x its
degeneration, and MNB = 2x MNA} 2190 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2130 -200 0 0 {name=l92 sig_type=std_logic lab=trimg}
N 2170 -260 2170 -230 {lab=srcr}
C {lab_pin.sym} 2170 -245 2 0 {name=l200 sig_type=std_logic lab=srcr}
C {sg13g2_pr/rppd.sym} 2170 -290 0 0 {name=RSR w=0.5u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {750 ohm} 2190 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 2170 -320 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2170 -200 2 0 {name=l94 sig_type=std_logic lab=vdd}
N 2170 -170 2170 -30 {lab=ra}
C {lab_pin.sym} 2170 -100 2 0 {name=l95 sig_type=std_logic lab=ra}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 0 0 0 {name=MNA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 0 0 0 {name=l96 sig_type=std_logic lab=ra}
C {lab_pin.sym} 2170 0 2 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2170 30 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 0 0 0 {name=MNB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2330 0 0 0 {name=l99 sig_type=std_logic lab=ra}
C {lab_pin.sym} 2370 0 2 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 30 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -200 0 0 {name=MPQ l=1u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I_0 / 10, 13x MP0, since the beta multiplier's current fell with J} 2390 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2330 -200 0 0 {name=l143 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2370 -230 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2370 -200 2 0 {name=l145 sig_type=std_logic lab=vdd}
N 2370 -170 2370 -30 {lab=dnode}
C {lab_pin.sym} 2370 -100 2 0 {name=l146 sig_type=std_logic lab=dnode}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 0 0 0 {name=MND l=0.3u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one tenth of MNS} 2590 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2570 -30 0 0 {name=l147 sig_type=std_logic lab=dnode}
C {lab_pin.sym} 2530 0 0 0 {name=l148 sig_type=std_logic lab=dnode}
C {lab_pin.sym} 2570 0 2 0 {name=l149 sig_type=std_logic lab=vss}
N 2570 30 2570 70 {lab=sd}
C {lab_pin.sym} 2570 50 2 0 {name=l150 sig_type=std_logic lab=sd}
C {sg13g2_pr/rppd.sym} 2570 100 0 0 {name=RND w=0.6u l=0.9u model=rppd body=vss spiceprefix=X b=0 m=1}
T {500 ohm, 10x RSN} 2590 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2570 130 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1700 -100 0 0 {name=RG w=0.5u l=28.9u model=rppd body=vss spiceprefix=X b=0 m=1}
T {15k with C_G, 2.6 MHz} 1710 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -130 0 0 {name=l73 sig_type=std_logic lab=trimg}
C {lab_pin.sym} 1700 -70 0 0 {name=l74 sig_type=std_logic lab=gate_in}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=CG model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
T {4 pF, since its kT/C times the trim's g_m
lands on pd, as does the amplifier's noise above 2.6 MHz} 1620 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -330 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -270 0 0 {name=l76 sig_type=std_logic lab=trimg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MPT l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.7 mA at ss_hot_bcs through RST with the gate at 0 V;
short, since it runs near triode there anyway} 1960 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -200 0 0 {name=l77 sig_type=std_logic lab=trimg}
N 1920 -260 1920 -230 {lab=srct}
C {lab_pin.sym} 1920 -245 2 0 {name=l201 sig_type=std_logic lab=srct}
C {sg13g2_pr/rppd.sym} 1920 -290 0 0 {name=RST w=5u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {75 ohm. g_m R_S of about 0.3 at ss_hot
takes a quarter off MPT's noise, from the
headroom left above 1.6 mA at ss_hot_bcs} 1940 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -320 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -200 2 0 {name=l79 sig_type=std_logic lab=vdd}
N 1920 -170 1920 -90 {lab=trimp}
C {sg13g2_pr/rppd.sym} 1920 -60 0 0 {name=RIP w=6u l=0.9u model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 ohm, for headroom} 1940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -130 2 0 {name=l80 sig_type=std_logic lab=trimp}
C {lab_pin.sym} 1920 -30 0 0 {name=l81 sig_type=std_logic lab=trim}
C {sg13g2_pr/rsil.sym} 1920 130 0 0 {name=RIN w=1.5u l=20.3u model=rsil body=vss spiceprefix=X b=0 m=1}
T {100 ohm, so 1.7 mA still fits at pd = 0.61 V. rsil, since
only headroom asks for its value; its +3100 ppm/K lowers it
at the cold corners, where the sink is needed. 1.5 um wide
for the 1.1 mA that pd needs at most, since its width is on pd} 1940 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 100 0 0 {name=l82 sig_type=std_logic lab=trim}
N 1920 160 1920 220 {lab=sinkd}
C {lab_pin.sym} 1920 190 2 0 {name=l83 sig_type=std_logic lab=sinkd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=MNS l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10x MND, 1.5 to 2.3 mA over the corners} 1960 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 250 0 0 {name=l84 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} 1920 250 2 0 {name=l85 sig_type=std_logic lab=vss}
N 1920 280 1920 330 {lab=sinks}
C {sg13g2_pr/rppd.sym} 1920 360 0 0 {name=RSN w=6u l=0.9u model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 ohm} 1940 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 390 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 305 2 0 {name=l87 sig_type=std_logic lab=sinks}
