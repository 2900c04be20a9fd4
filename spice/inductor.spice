* Lumped spiral inductor, Q = 10 at 5 GHz
* The kit has no inductor model for ngspice, so the coils stay outside the drawn core as this.
.subckt inductor a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*5e9*l/10}
.ends
