coqpip stage2: stage 2 alone, gain from g2 to g3 and its bandwidth, stage 3 as its load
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

* drive at V*_ref through stage 1's L3, from its R1 of 136 ohm
egate drive 0 vstar 0 1
vin drive src dc 0 ac 1
rsrc src d1 136
xl3s1 d1 g2 inductor l={l3_s1}

* stage 2 with its coils, as in the chain
x2 g2 d2 g3 l1s2 l2s2 0 vsink stage2
xl1s2 l1s2 vdd inductor l={l1_s2}
xl3s2 d2 g3 inductor l={l3_s2}
xl2s2 l2s2 vdd inductor l={l2_s2}

* load: stage 3 and its coils, its output on the gates of stage 4
x3 g3 d3 g4 l1s3 l2s3 0 vsink stage3
xl1s3 l1s3 vdd inductor l={l1_s3}
xl3s3 d3 g4 inductor l={l3_s3}
xl2s3 l2s3 vdd inductor l={l2_s3}
x4 g4 d4 g5 vdd vdd 0 vsink stage4

.control
set num_threads=1
op
let g2_v = v(g2)
let g3_v = v(g3)
print g2_v g3_v

ac dec 50 10e6 100e9
let gain = db(v(g3) / v(g2))
meas ac gain_db find gain at=100e6
let edge = gain_db - 3
meas ac bw_hz when gain=edge fall=1
let bw_ghz = bw_hz / 1e9
meas ac peak_db max gain from=100e6 to=100e9
let peaking_db = peak_db - gain_db
print gain_db bw_ghz peaking_db
.endc
.end
