* coqpip front end: bias, signal path, offset servo and test blocks
.include chain.spice

* dac_en, hold, sel and code come from the test sequencer, and iref_test, clk, vth_a and vth_b
* from the tester. In normal operation the sequencer holds its outputs low.
.subckt coqpip pd out vdd vss iref_test dac_en hold sel clk code3 code2 code1 code0 vth_a vth_b q
xbias vdd vss vsink vstar iservo bias
xchain pd out vdd vss vsink chain
xservo vdd vss out pd hold iservo servo

* test mode
xdac vdd vss pd iref_test dac_en code3 code2 code1 code0 test_dac
xcomp vdd vss out vth_a vth_b sel clk dac_en q comparator
.ends
