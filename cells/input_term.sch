v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input_term: 50 ohm termination at pd that sits near V*_ref} -200 -420 0 0 0.4 0.4 {}
T {The lower leg (R_MB and the diode MREP, 2.5 um fingers like the gain devices) is the
low-impedance side, so pd follows V_GS over process and temperature. R_MT from vdd
carries about 2.5 mA and sets the supply slope of pd.} -200 -380 0 0 0.25 0.25 {}
N -160 0 100 0 {lab=pd}
N 100 -60 100 0 {lab=pd}
N 100 -180 100 -120 {lab=vdd}
N 100 0 100 40 {lab=pd}
N 100 100 100 140 {lab=nrep}
N 100 140 100 170 {lab=nrep}
N 100 230 100 260 {lab=vss}
N 100 200 140 200 {lab=vss}
N 60 200 40 200 {lab=nrep}
N 40 140 40 200 {lab=nrep}
N 40 140 100 140 {lab=nrep}
C {iopin.sym} -160 0 2 0 {name=p1 lab=pd}
C {iopin.sym} 100 -180 3 0 {name=p2 lab=vdd}
C {iopin.sym} -160 260 2 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -90 0 0 {name=RMT w=6u l=5.15u model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_MT = 235 ohm: (vdd - V*_ref) / 2.3 mA} 130 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 70 0 0 {name=RMB w=10u l=0.86u model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_MB = 29 ohm: with 1/g_m of MREP the leg is 75 ohm,
and 75 || 235 = 57 ohm; 13% over 50 ohm buys 1.1 dB
of Zt for ss_hot_bcs, where rppd takes it to 47 ohm} 130 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 200 0 0 {name=MREP l=0.13u w=104.5u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
T {121 um diode (44 fingers of 2.75 um) at about half of J, so V_GS plus the drop
in R_MB lands on V*_ref} 130 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 260 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 140 200 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 40 140 0 0 {name=l7 lab=nrep}
