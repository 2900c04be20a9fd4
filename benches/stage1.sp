coqpip stage1: first stage alone, gain from g1 to g2 and its bandwidth, stage 2 as its load
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/coils.spice

vsup vdd 0 {vdd}
* bias as the bias cell sets it: V*_ref is a corner parameter taken from a schematic run of
* the bias, and an ideal loop drives vsink so that a replica slice's drain sits at V*_ref
vref vstar 0 {vstar}
xrep vstar drep drep vdd vdd 0 vsink gain_stage
gloop 0 vsink drep vstar 1
rloop vsink 0 1e6
cloop vsink 0 1
.nodeset v(vsink)=0.55

* drive at V*_ref through the input pi: photodiode side, then L_M
egate drive 0 vstar 0 1
vin drive src dc 0 ac 1
rsrc src pd 50
cpd pd 0 300f
xlm pd g1 inductor l={l_m}

* stage 1 with its coils, as in the chain
x1 g1 d1 g2 l1s1 l2s1 0 vsink first_stage
xl1s1 l1s1 vdd inductor l={l1_s1}
xl3s1 d1 g2 inductor l={l3_s1}
xl2s1 l2s1 vdd inductor l={l2_s1}

* load: stage 2 and its coils, its output on the gates of stage 3
x2 g2 d2 g3 l1s2 l2s2 0 vsink stage2
xl1s2 l1s2 vdd inductor l={l1_s2}
xl3s2 d2 g3 inductor l={l3_s2}
xl2s2 l2s2 vdd inductor l={l2_s2}
x3 g3 d3 g4 vdd vdd 0 vsink stage3

.control
set num_threads=1
op
let g1_v = v(g1)
let g2_v = v(g2)
print g1_v g2_v

ac dec 50 10e6 100e9
let gain = db(v(g2) / v(g1))
meas ac gain_db find gain at=100e6
let edge = gain_db - 3
meas ac bw_hz when gain=edge fall=1
let bw_ghz = bw_hz / 1e9
meas ac peak_db max gain from=100e6 to=100e9
let peaking_db = peak_db - gain_db
print gain_db bw_ghz peaking_db
.endc
.end
