* coqpip front end: bias, signal path and offset servo
.include chain.spice

.subckt coqpip pd out vdd vss
xbias vdd vss vsink vstar iservo bias
xchain pd out vdd vss vsink chain
* hold stays low until the test sequencer drives it
xservo vdd vss out pd vss iservo servo
.ends
