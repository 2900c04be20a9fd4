v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {stage2: stage 2 of the chain, five gain_stage slices and RP} -400 -420 0 0 0.4 0.4 {}
T {Five 10 um slices in parallel, 50 um at J with R1 and R2 buses of 272 ohm.
Sizes follow the slice (cells/gain_stage.sch).} -400 -370 0 0 0.25 0.25 {}
T {L1, L2 and L3 are lumped models outside the cell, on l1, l2 and between d and gn.} -400 -300 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=g}
C {opin.sym} -400 200 0 0 {name=p2 lab=d}
C {opin.sym} -400 240 0 0 {name=p3 lab=gn}
C {iopin.sym} -400 80 2 0 {name=p4 lab=l1}
C {iopin.sym} -400 120 2 0 {name=p5 lab=l2}
C {iopin.sym} -400 160 2 0 {name=p6 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p7 lab=vsink}
C {gain_stage.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=lg1 lab=g}
C {lab_pin.sym} -100 40 0 0 {name=lv1 lab=vsink}
C {lab_pin.sym} 100 -20 0 1 {name=ld1 lab=d}
C {lab_pin.sym} 100 20 0 1 {name=ln1 lab=gn}
C {lab_pin.sym} -20 -100 3 0 {name=la1 lab=l1}
C {lab_pin.sym} 40 -100 3 0 {name=lb1 lab=l2}
C {lab_pin.sym} 0 100 1 0 {name=ls1 lab=vss}
C {gain_stage.sym} 320 0 0 0 {name=x2}
C {lab_pin.sym} 220 0 0 0 {name=lg2 lab=g}
C {lab_pin.sym} 220 40 0 0 {name=lv2 lab=vsink}
C {lab_pin.sym} 420 -20 0 1 {name=ld2 lab=d}
C {lab_pin.sym} 420 20 0 1 {name=ln2 lab=gn}
C {lab_pin.sym} 300 -100 3 0 {name=la2 lab=l1}
C {lab_pin.sym} 360 -100 3 0 {name=lb2 lab=l2}
C {lab_pin.sym} 320 100 1 0 {name=ls2 lab=vss}
C {gain_stage.sym} 640 0 0 0 {name=x3}
C {lab_pin.sym} 540 0 0 0 {name=lg3 lab=g}
C {lab_pin.sym} 540 40 0 0 {name=lv3 lab=vsink}
C {lab_pin.sym} 740 -20 0 1 {name=ld3 lab=d}
C {lab_pin.sym} 740 20 0 1 {name=ln3 lab=gn}
C {lab_pin.sym} 620 -100 3 0 {name=la3 lab=l1}
C {lab_pin.sym} 680 -100 3 0 {name=lb3 lab=l2}
C {lab_pin.sym} 640 100 1 0 {name=ls3 lab=vss}
C {gain_stage.sym} 960 0 0 0 {name=x4}
C {lab_pin.sym} 860 0 0 0 {name=lg4 lab=g}
C {lab_pin.sym} 860 40 0 0 {name=lv4 lab=vsink}
C {lab_pin.sym} 1060 -20 0 1 {name=ld4 lab=d}
C {lab_pin.sym} 1060 20 0 1 {name=ln4 lab=gn}
C {lab_pin.sym} 940 -100 3 0 {name=la4 lab=l1}
C {lab_pin.sym} 1000 -100 3 0 {name=lb4 lab=l2}
C {lab_pin.sym} 960 100 1 0 {name=ls4 lab=vss}
C {gain_stage.sym} 1280 0 0 0 {name=x5}
C {lab_pin.sym} 1180 0 0 0 {name=lg5 lab=g}
C {lab_pin.sym} 1180 40 0 0 {name=lv5 lab=vsink}
C {lab_pin.sym} 1380 -20 0 1 {name=ld5 lab=d}
C {lab_pin.sym} 1380 20 0 1 {name=ln5 lab=gn}
C {lab_pin.sym} 1260 -100 3 0 {name=la5 lab=l1}
C {lab_pin.sym} 1320 -100 3 0 {name=lb5 lab=l2}
C {lab_pin.sym} 1280 100 1 0 {name=ls5 lab=vss}
C {sg13g2_pr/rppd.sym} 1660 0 0 0 {name=RP w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 -30 0 0 {name=lp1 lab=l2}
C {lab_pin.sym} 1660 30 0 0 {name=lp2 lab=gn}
T {RP in parallel with the R2 bus, 3.48 kohm:
(272 || RP) + 19.7 ohm of L2 = 272 ohm, so the
next gate sits at V*_ref; w = 1 um, l follows L2} 1690 -60 0 0 0.2 0.2 {}
