coqpip driver_ac: driver alone, gain from its gate into the split back-termination and 50 ohm
vsup vdd 0 {vdd}
* bias as the bias cell sets it: V*_ref is a corner parameter taken from a schematic run of
* the bias, and an ideal loop drives vsink so that a replica slice's drain sits at V*_ref
vref vstar 0 {vstar}
xrep vstar drep drep vdd vdd 0 vsink gain_stage
gloop 0 vsink drep vstar 1
rloop vsink 0 1e6
cloop vsink 0 1
.nodeset v(vsink)=0.55

* gate at V*_ref, as stage 4 leaves it
egate drive 0 vstar 0 1
vin drive g dc 0 ac 1
xdrv g out vdd 0 driver

* receiver: 50 ohm to its own supply, pad
rload out term 50
vterm term 0 {vdd}
cout out 0 30f

.control
set num_threads=1
op
let out_v = v(out)
print out_v

ac dec 50 10e6 100e9
let gain = db(v(out) / v(g))
meas ac gain_db find gain at=100e6
let edge = gain_db - 3
meas ac bw_hz when gain=edge fall=1
let bw_ghz = bw_hz / 1e9
print gain_db bw_ghz
.endc
.end
