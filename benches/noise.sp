coqpip noise: input-referred noise current to 7.5 GHz
.include $ROOT/spice/coqpip.spice

vsup vdd 0 {vdd}
* test mode off: sequencer outputs low, no tester on its pins
xfe pd out vdd 0 iref_test 0 0 0 0 0 0 0 0 0 0 q coqpip

* starting guesses for the operating point, which can otherwise fall back to a transient one
.nodeset v(xfe.xopen.vstar)=0.68 v(xfe.xopen.vsink)=0.55 v(pd)=0.68 v(out)=0.62

cpd pd 0 300f
iin 0 pd dc 0 ac 1

rload out term 50
vterm term 0 {vdd}
cout out 0 30f

.control
set num_threads=1
op

ac lin 1 100e6 100e6
let zt_ohm = abs(v(out))
print zt_ohm
set zt_value = "$&zt_ohm"

* output noise from 1 MHz, below which the servo holds the output
noise v(out) iin dec 50 1e6 7.5e9 1
setplot noise2
let irn_ua = 1e6 * onoise_total / $zt_value
print irn_ua

* contributions, ranked by scripts/noise_contributions.py
let zt_ref = $zt_value
set filetype=ascii
write noise.raw

* output density over the 100 MHz transimpedance, for the datasheet's plot
setplot noise1
let input_density = onoise_spectrum / $zt_value
wrdata noise_density.txt input_density
.endc
.end
