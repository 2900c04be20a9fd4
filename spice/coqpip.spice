* coqpip front end: chain, bias, servo, test DAC and comparator

.subckt coqpip pd out vdd vss iref_test dac_en hold code3 code2 code1 code0 clk sel vth_a vth_b q
xbias vdd vss nbias pbias bias
xchain pd out vdd vss chain
xservo out pd hold vdd vss nbias pbias servo
xdac pd iref_test dac_en code3 code2 code1 code0 vdd vss test_dac
xcomp out vth_a vth_b sel clk dac_en q vdd vss comparator
.ends
