v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {driver: back-terminated output stage, gate at V*_ref} -200 -420 0 0 0.4 0.4 {}
T {The 50 ohm back-termination is split, 91 ohm to vdd and 111 ohm to vss. With the 50 ohm load
out's open-circuit level is 0.775 vdd, so at 0.65 V x vdd / 1.2 V the device carries about
11 mA into 25 ohm and the gain is about 2.2.} -200 -380 0 0 0.25 0.25 {}
N -160 0 -20 0 {lab=g}
N 20 30 20 60 {lab=vss}
N 20 0 60 0 {lab=vss}
N 20 -30 20 -60 {lab=out}
N 20 -60 300 -60 {lab=out}
N 200 -120 200 -60 {lab=out}
N 200 -240 200 -180 {lab=vdd}
N 420 -60 420 0 {lab=out}
N 420 60 420 100 {lab=vss}
N 300 -60 420 -60 {lab=out}
C {ipin.sym} -160 0 0 0 {name=p1 lab=g}
C {opin.sym} 300 -60 0 0 {name=p2 lab=out}
C {iopin.sym} 200 -240 3 0 {name=p3 lab=vdd}
C {iopin.sym} -160 160 2 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=269.5u ng=98 m=1 model=sg13_lv_nmos spiceprefix=X}
T {269.5 um, 98 fingers of 2.75 um like the stages;
at J it carries about 11 mA;
g_m of about 90 mS into 25 ohm} -120 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 60 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=RUP w=10u l=3.23u model=rppd body=vss spiceprefix=X b=0 m=1}
T {91 ohm to vdd, 10 um wide for 6 mA} 230 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 30 0 0 {name=RDN w=10u l=4.0u model=rppd body=vss spiceprefix=X b=0 m=1}
T {111 ohm to vss, 10 um wide for 6 mA} 450 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 100 0 0 {name=l3 lab=vss}
