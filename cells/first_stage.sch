v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {first_stage: the noise-sized PIP stage at density J} -200 -420 0 0 0.4 0.4 {}
T {L1, L2 and L3 are lumped models outside the cell, on l1, l2 and between d and gn.} -200 -320 0 0 0.25 0.25 {}
N -160 0 -20 0 {lab=g}
N 20 -60 20 -30 {lab=d}
N 20 -30 140 -30 {lab=d}
N 140 -30 260 -30 {lab=d}
N 260 -30 260 70 {lab=d}
N 20 30 20 60 {lab=vss}
N 20 0 60 0 {lab=vss}
N 260 130 260 160 {lab=vss}
N 260 100 300 100 {lab=vss}
N 180 100 220 100 {lab=vsink}
N 20 -150 20 -120 {lab=l1}
N 480 -60 480 -30 {lab=gn}
N 480 -150 480 -120 {lab=l2}
C {ipin.sym} -160 0 0 0 {name=p1 lab=g}
C {opin.sym} 140 -30 3 0 {name=p2 lab=d}
C {opin.sym} 480 -30 1 0 {name=p3 lab=gn}
C {iopin.sym} 20 -150 3 0 {name=p4 lab=l1}
C {iopin.sym} 480 -150 3 0 {name=p5 lab=l2}
C {iopin.sym} -160 200 2 0 {name=p6 lab=vss}
C {ipin.sym} 180 100 0 0 {name=p7 lab=vsink}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=110u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain device: 110 um (2.75 um fingers) at J, about 4 mA, for g_m of 30 mS or more at ss_hot;
its noise sets the input-referred floor with the termination} -120 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 60 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -90 0 0 {name=R1 w=10u l=4.96u model=rppd body=vss spiceprefix=X b=0 m=1}
T {R1 = 2 R_L = 136 ohm for 110 um;
10 um wide for 3.8 mA} 50 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=MX l=0.5u w=110u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink: takes the load current the device must not carry;
0.5 um for output resistance and low noise g_m} 280 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 160 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 300 100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 480 -90 0 0 {name=R2 w=10u l=4.96u model=rppd body=vss spiceprefix=X b=0 m=1}
T {R2 = R1, at the next gate; DC load R_L = R1 || R2} 510 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -90 0 0 {name=RP w=1u l=7.94u model=rppd body=vss spiceprefix=X b=0 m=1}
N 480 -150 620 -150 {lab=l2}
N 620 -150 620 -120 {lab=l2}
N 480 -30 620 -30 {lab=gn}
N 620 -60 620 -30 {lab=gn}
T {RP in parallel with R2, 2.11 kohm:
(136 || RP) + 8.2 ohm of L2 = 136 ohm, so the
next gate sits at V*_ref; w = 1 um, l follows L2} 650 -60 0 0 0.2 0.2 {}
