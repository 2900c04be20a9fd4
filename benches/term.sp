coqpip term: input termination alone, its impedance at pd
vsup vdd 0 {vdd}
xterm pd vdd 0 input_term
iin 0 pd dc 0 ac 1

.control
set num_threads=1
op
let pd_v = v(pd)
print pd_v

ac dec 20 100e6 10e9
let zin = mag(v(pd))
meas ac term_ohm find zin at=100e6
meas ac term_5g_ohm find zin at=5e9
print term_ohm term_5g_ohm
.endc
.end
