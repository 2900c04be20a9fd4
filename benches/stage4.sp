coqpip stage4: stage 4 alone, gain from g4 to g5 and its bandwidth, the driver as its load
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

* drive at V*_ref through stage 3's L3, from its R1 of 227 ohm
egate drive 0 vstar 0 1
vin drive src dc 0 ac 1
rsrc src d3 227
xl3s3 d3 g4 inductor l={l3_s3}

* stage 4 with its coils, as in the chain
x4 g4 d4 g5 l1s4 l2s4 0 vsink stage4
xl1s4 l1s4 vdd inductor l={l1_s4}
xl3s4 d4 g5 inductor l={l3_s4}
xl2s4 l2s4 vdd inductor l={l2_s4}

* load: the driver, its output into 50 ohm to vdd and the pad
xdrv g5 out vdd 0 driver
rload out term 50
vterm term 0 {vdd}
cout out 0 30f

.control
set num_threads=1
op
let g4_v = v(g4)
let g5_v = v(g5)
print g4_v g5_v

ac dec 50 10e6 100e9
let gain = db(v(g5) / v(g4))
meas ac gain_db find gain at=100e6
let edge = gain_db - 3
meas ac bw_hz when gain=edge fall=1
let bw_ghz = bw_hz / 1e9
meas ac peak_db max gain from=100e6 to=100e9
let peaking_db = peak_db - gain_db
print gain_db bw_ghz peaking_db
.endc
.end
