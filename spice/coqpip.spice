* coqpip front end: bias, signal path, offset servo and test blocks
.include chain.spice

* dac_en, hold, sel and code come from the test sequencer, and iref_test, clk, vth_a and vth_b
* from the tester. In normal operation the sequencer holds its outputs low.
.subckt coqpip pd out vdd vss iref_test dac_en hold sel clk code3 code2 code1 code0 vth_a vth_b q
xopen pd out vdd vss iref_test dac_en hold sel clk code3 code2 code1 code0 vth_a vth_b q
+ pgate pgate repsense repsense gate_in gate_in amp_in amp_in pd coqpip_open
.ends

* The front end with its loops broken at pin pairs and the trim current at its own pin, for the
* loop testbenches, which join each pair through a probe of their own.
.subckt coqpip_open pd out vdd vss iref_test dac_en hold sel clk code3 code2 code1 code0 vth_a vth_b q
+ bout pgate repdrain repsense integ gate_in sum amp_in trim
xbias vdd vss vsink vstar iservo bout pgate repdrain repsense bias
xchain pd out vdd vss vsink chain
xservo vdd vss out trim hold iservo integ gate_in sum amp_in servo

* test mode
xdac vdd vss pd iref_test dac_en code3 code2 code1 code0 test_dac
xcomp vdd vss out vth_a vth_b sel clk dac_en q comparator
.ends
