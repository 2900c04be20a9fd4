coqpip eye: PRBS7 at 8 Gb/s, 200 uApp through 300 fF
.include $ROOT/spice/coqpip.spice
.include $ROOT/tests/cases/prbs7_8g.inc

vsup vdd 0 {vdd}
* test mode off: sequencer outputs low, no tester on its pins
xfe pd out vdd 0 iref_test 0 0 0 0 0 0 0 0 0 0 q coqpip

* starting guesses for the operating point, which can otherwise fall back to a transient one
.nodeset v(xfe.xopen.vstar)=0.68 v(xfe.xopen.vsink)=0.55 v(pd)=0.68 v(out)=0.62

* photodiode: 300 fF and the PRBS7 current, which starts at its mean of 100 uA
cpd pd 0 300f
xlight pd prbs7_photocurrent

* receiver: 50 ohm to its own supply, whose power is printed apart as load_mw
rload out term 50
vterm term 0 {vdd}
cout out 0 30f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(vdd) i(vsup) i(vterm)
tran 2p 48.3n
meas tran isup avg i(vsup) from=16.075n to=47.825n
meas tran iterm avg i(vterm) from=16.075n to=47.825n
let power_mw = -1000 * isup * mean(v(vdd))
let load_mw = -1000 * iterm * mean(v(vdd))
print power_mw load_mw
linearize v(out)
set wr_vecnames
set wr_singlescale
wrdata eye.txt v(out)
.endc
.end
