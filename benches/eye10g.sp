coqpip eye at 10 Gb/s: PRBS7, 200 uApp through 300 fF, 100 ps bits with 20 ps edges
.include $ROOT/spice/coqpip.spice
.include $ROOT/tests/cases/prbs7_10g.inc

vsup vdd 0 {vdd}
* test mode off: sequencer outputs low, no tester on its pins
xfe pd out vdd 0 iref_test 0 0 0 0 0 0 0 0 0 0 q coqpip

* starting guesses for the operating point, which can otherwise fall back to a transient one
.nodeset v(xfe.xopen.vstar)=0.68 v(xfe.xopen.vsink)=0.55 v(pd)=0.68 v(out)=0.62

* photodiode: 300 fF and the PRBS7 current, which starts at its mean of 100 uA
cpd pd 0 300f
xlight pd prbs7_photocurrent

* receiver: 50 ohm to its own supply, pad
rload out term 50
vterm term 0 {vdd}
cout out 0 30f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out)
tran 2p 38.8n
linearize v(out)
set wr_vecnames
set wr_singlescale
wrdata eye.txt v(out)
.endc
.end
