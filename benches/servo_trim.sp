* servo trim range: the trim current with the trim gate at either end

vsupply vdd 0 {vdd}

* Two copies of the servo, out held at its target (vref = 0.5417 vdd) and pd at V*_ref through
* a 0 V probe. The amplifier's loop is joined at sum and amp_in, and integ is left to it. The
* source copy has gate_in at 0 V, the sink copy at vdd.
vout out 0 {0.5417 * vdd}
vpd pd 0 {vstar}
vhold hold 0 0

* 16.8 uA into iservo, as the bias cell gives it in the front end at tt
isource vdd iservo_source 16.8u
isink vdd iservo_sink 16.8u

xsource vdd 0 out trim_source hold iservo_source integ_source 0 sum_source sum_source servo
vprobe_source trim_source pd 0
xsink vdd 0 out trim_sink hold iservo_sink integ_sink vdd sum_sink sum_sink servo
vprobe_sink trim_sink pd 0

.control
set num_threads=1
op
* both as magnitudes, the source into pd and the sink out of it
let trim_source_ma = i(vprobe_source) * 1e3
let trim_sink_ma = -i(vprobe_sink) * 1e3
print trim_source_ma trim_sink_ma
.endc

.end
