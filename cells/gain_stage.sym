v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -20 -100 -20 -80 {}
L 4 40 -100 40 -80 {}
L 4 0 80 0 100 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=g dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=d dir=out}
B 5 97.5 17.5 102.5 22.5 {name=gn dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=l1 dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=l2 dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vsink dir=in}
T {g} -75 -6 0 0 0.2 0.2 {}
T {vsink} -75 34 0 0 0.2 0.2 {}
T {d} 65 -26 0 0 0.2 0.2 {}
T {gn} 58 14 0 0 0.2 0.2 {}
T {l1} -26 -75 0 0 0.2 0.2 {}
T {l2} 34 -75 0 0 0.2 0.2 {}
T {vss} -10 62 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
