* servo loop and servo amplifier stability, whole front end
.include $ROOT/spice/coqpip.spice

vsupply vdd 0 {vdd}
* test mode off: sequencer outputs low, no tester on its pins
xfront pd out vdd 0 iref_test 0 0 0 0 0 0 0 0 0 0 q
+ bout pgate repdrain repsense integ gate_in sum amp_in trim coqpip_open

* the loops joined through probes, and the trim current into pd
vprobe_bias bout pgate 0
vprobe_rep repdrain repsense 0
vprobe_loop integ gate_in 0
vprobe_amp sum amp_in 0
vtrim trim pd 0

* starting guesses for the operating point, which can otherwise fall back to a transient one
.nodeset v(xfront.vstar)=0.68 v(xfront.vsink)=0.55 v(pd)=0.68 v(out)=0.62

* photodiode and output load
cpd pd 0 300f
rload out vdd 50
cpad out 0 30f

.control
set num_threads=1

op
let trim_ua = i(vtrim) * 1e6
print trim_ua

* Middlebrook voltage injection at the trim gates, T = -v(integ)/v(gate_in)
alter @vprobe_loop[acmag] = 1
ac dec 40 10 1e10
let loop = -v(integ) / v(gate_in)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let fc = -1
meas ac fc when loop_db=0 fall=1
if fc > 0
  meas ac fc_last when loop_db=0 fall=last
  meas ac loop_phase_fc find loop_phase at=fc
  meas ac loop_phase_last find loop_phase at=fc_last
  let phase_dc = abs(loop_phase[0])
  if phase_dc < 90
    let pm_deg = 180 + min(loop_phase_fc, loop_phase_last)
    let fc_mhz = fc_last / 1e6
    * a phase that has turned past 0 or -360 at the crossing gives no margin
    if abs(pm_deg) > 180
      echo "Error: servo loop phase wraps before the crossing"
      quit 1
    end
    print pm_deg fc_mhz
  else
    echo "Error: servo loop gain is not negative feedback at low frequency"
    quit 1
  end
else
  echo "Error: servo loop gain has no unity crossing"
  quit 1
end

* the amplifier as an integrator, injected where C_I reaches its input gate
alter @vprobe_loop[acmag] = 0
alter @vprobe_amp[acmag] = 1
ac dec 40 10 1e10
let amp = -v(sum) / v(amp_in)
let amp_db = db(amp)
let amp_phase = 180 / pi * cph(amp)
let fca = -1
meas ac fca when amp_db=0 fall=1
if fca > 0
  meas ac fca_last when amp_db=0 fall=last
  meas ac amp_phase_fc find amp_phase at=fca
  meas ac amp_phase_last find amp_phase at=fca_last
  let phase_dc = abs(amp_phase[0])
  if phase_dc < 90
    let amp_pm_deg = 180 + min(amp_phase_fc, amp_phase_last)
    if abs(amp_pm_deg) > 180
      echo "Error: servo amplifier loop phase wraps before the crossing"
      quit 1
    end
    print amp_pm_deg
  else
    echo "Error: servo amplifier loop is not negative feedback at low frequency"
    quit 1
  end
else
  echo "Error: servo amplifier loop has no unity crossing"
  quit 1
end
.endc

.end
