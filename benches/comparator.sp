* comparator: decisions at 100 MHz over the common mode, then the offset at both thresholds

vsupply vdd 0 {vdd}

* tester clock through 50 ohm, 50 ps edges, rising at 5 ns + k x 10 ns
vclock clocksource 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclock clocksource clk 50

* en and sel from the sequencer's cells; en drops at 250 ns for the off check
ven enlevel 0 pwl(0 {vdd} 250n {vdd} 250.05n 0)
vshiften ensource enlevel 0
ren ensource en 200
rsel selsource sel 200

* out through 25 ohm and 30 fF of pad, thresholds from the tester through a 200 ohm
* pad resistor and 200 fF; each level is a waveform plus a DC shift for the bisection
rout outsource outpad 25
cout outpad 0 30f
vsense outpad out 0
rvtha vthasource vth_a 200
cvtha vth_a 0 200f
rvthb vthbsource vth_b 200
cvthb vth_b 0 200f
vshiftout outsource outlevel dc 0 ac 1
vshifta vthasource vthalevel 0
vshiftb vthbsource vthblevel 0
vshiftsel selsource sellevel 0

* Decisions 1 to 24 (edges at 15 to 245 ns) step the common mode from 0.55 to 0.80 V
* with out 3 mV above and then below the selected threshold, vth_a first and then
* vth_b; the other threshold sits 200 mV away. Levels change 2 ns after each edge.
vout outlevel 0 pwl(
+ 0n 0.5485 7n 0.5485 7.1n 0.5515 17n 0.5515 17.1n 0.5485 27n 0.5485 27.1n 0.6015
+ 37n 0.6015 37.1n 0.5985 47n 0.5985 47.1n 0.6515 57n 0.6515 57.1n 0.6485 67n 0.6485
+ 67.1n 0.7015 77n 0.7015 77.1n 0.6985 87n 0.6985 87.1n 0.7515 97n 0.7515 97.1n 0.7485
+ 107n 0.7485 107.1n 0.8015 117n 0.8015 117.1n 0.7985 127n 0.7985 127.1n 0.5515
+ 137n 0.5515 137.1n 0.5485 147n 0.5485 147.1n 0.6015 157n 0.6015 157.1n 0.5985
+ 167n 0.5985 167.1n 0.6515 177n 0.6515 177.1n 0.6485 187n 0.6485 187.1n 0.7015
+ 197n 0.7015 197.1n 0.6985 207n 0.6985 207.1n 0.7515 217n 0.7515 217.1n 0.7485
+ 227n 0.7485 227.1n 0.8015 237n 0.8015 237.1n 0.7985
+ )
vvtha vthalevel 0 pwl(
+ 0n 0.5515 7n 0.5515 7.1n 0.5485 17n 0.5485 17.1n 0.5515 27n 0.5515 27.1n 0.5985
+ 37n 0.5985 37.1n 0.6015 47n 0.6015 47.1n 0.6485 57n 0.6485 57.1n 0.6515 67n 0.6515
+ 67.1n 0.6985 77n 0.6985 77.1n 0.7015 87n 0.7015 87.1n 0.7485 97n 0.7485 97.1n 0.7515
+ 107n 0.7515 107.1n 0.7985 117n 0.7985 117.1n 0.8015 127n 0.8015 127.1n 0.75 147n 0.75
+ 147.1n 0.8 167n 0.8 167.1n 0.85 187n 0.85 187.1n 0.9 207n 0.9 207.1n 0.95 227n 0.95
+ 227.1n 1
+ )
vvthb vthblevel 0 pwl(
+ 0n 0.35 7n 0.35 7.1n 0.35 27n 0.35 27.1n 0.4 47n 0.4 47.1n 0.45 67n 0.45 67.1n 0.5
+ 87n 0.5 87.1n 0.55 107n 0.55 107.1n 0.6 127n 0.6 127.1n 0.5485 137n 0.5485 137.1n 0.5515
+ 147n 0.5515 147.1n 0.5985 157n 0.5985 157.1n 0.6015 167n 0.6015 167.1n 0.6485
+ 177n 0.6485 177.1n 0.6515 187n 0.6515 187.1n 0.6985 197n 0.6985 197.1n 0.7015
+ 207n 0.7015 207.1n 0.7485 217n 0.7485 217.1n 0.7515 227n 0.7515 227.1n 0.7985
+ 237n 0.7985 237.1n 0.8015
+ )
vsel sellevel 0 pwl(
+ 0n 0 127n 0 127.1n {vdd}
+ )

xcomparator vdd 0 out vth_a vth_b sel clk en q comparator

.options method=gear

.control
set num_threads=1
save v(vdd) v(q) v(clk) v(out) v(vth_a) v(vthasource) v(outsource) i(vsupply) i(vsense)
tran 0.1n 300n

let half = 0.5 * maximum(v(clk))
let high = 0.9 * maximum(v(clk))
let low = 0.1 * maximum(v(clk))
set half = "$&half"
let supply = v(vdd)[0]
set supply = "$&supply"

* common-mode sweep: q must follow the sign of each difference, and each
* decision time is taken from the clock edge at the pin to q at 90% of its swing
let cm_errors = 0
let decision_ps = 0
let found = 0
let m = 1
while m le 24
  let edge_start = 10n * m + 4n
  let sample = 10n * m + 9n
  let tq = -1
  let te = -1
  meas tran te when v(clk)=$&half rise=1 td=$&edge_start > /dev/null
  meas tran qs find v(q) at=$&sample > /dev/null
  if m % 2 = 1
    meas tran tq when v(q)=$&high rise=1 td=$&edge_start > /dev/null
    if qs lt half
      let cm_errors = cm_errors + 1
    end
  else
    meas tran tq when v(q)=$&low fall=1 td=$&edge_start > /dev/null
    if qs gt half
      let cm_errors = cm_errors + 1
    end
  end
  if (tq gt te) and (te gt 0) and (tq lt sample)
    let found = found + 1
    let delay = 1e12 * (tq - te)
    if delay gt decision_ps
      let decision_ps = delay
    end
  end
  let m = m + 1
end

* kickback: ripple on out and on the selected vth_a around the decision at 125 ns
let ripple_out = v(out) - v(outsource)
let ripple_a = v(vth_a) - v(vthasource)
meas tran out_max max ripple_out from=118n to=127n > /dev/null
meas tran out_min min ripple_out from=118n to=127n > /dev/null
meas tran a_max max ripple_a from=118n to=127n > /dev/null
meas tran a_min min ripple_a from=118n to=127n > /dev/null
let kickback_uv = 1e6 * max(out_max - out_min, a_max - a_min)

* supply current, clocked and with en low, and q with en low
meas tran supply_on avg i(vsupply) from=15n to=245n > /dev/null
meas tran supply_off avg i(vsupply) from=260n to=300n > /dev/null
meas tran q_off max v(q) from=256n to=300n > /dev/null
let supply_on_ua = -1e6 * supply_on
let supply_off_ua = -1e6 * supply_off
let off_errors = q_off gt half
let sweep_ok = found eq 24
set cm_errors = "$&cm_errors"
set decision = "$&decision_ps"
set kickback = "$&kickback_uv"
set supply_on = "$&supply_on_ua"
set supply_off = "$&supply_off_ua"
set off_errors = "$&off_errors"
set sweep_ok = "$&sweep_ok"

* offset by bisection, 7 steps over +-4 mV, from the first decision (5 ns) of
* short runs in which the waveforms sit at their start values; the shifts put
* vth_a at 0.75 V (sel low) and then vth_b at 0.55 V (sel high), 200 mV apart
alter vshifta dc = 0.1985
alter vshiftb dc = 0.2
set pass = 0
while $pass lt 2
  if $pass = 0
    alter vshiftsel dc = 0
    set base = 0.2015
  else
    alter vshiftsel dc = $supply
    set base = 0.0015
  end
  set lo = "-0.004"
  set hi = "0.004"
  set step = 0
  while $step lt 7
    let middle = ($lo + $hi) / 2
    set middle = "$&middle"
    let shift = $base + $middle
    alter vshiftout dc = $&shift
    tran 0.1n 10n
    meas tran decided find v(q) at=9.5n > /dev/null
    if decided gt $half
      set hi = "$middle"
    else
      set lo = "$middle"
    end
    let step = $step + 1
    set step = "$&step"
  end
  let result = 1e3 * ($lo + $hi) / 2
  let bracket_ok = ($lo gt -0.0039) and ($hi lt 0.0039)
  if $pass = 0
    set offset_a = "$&result"
    set bracket_a = "$&bracket_ok"
  else
    set offset_b = "$&result"
    set bracket_b = "$&bracket_ok"
  end
  let pass = $pass + 1
  set pass = "$&pass"
end
let offset_shift = $offset_b - $offset_a
set offset_shift = "$&offset_shift"

* capacitance added to out with en low, from the admittance at 1 GHz
alter vshiften dc = -$supply
ac lin 1 1g 1g
let cout_off_ff = 1e15 * imag(i(vsense) / v(out)) / (2 * pi * 1e9)
set cout_off = "$&cout_off_ff"

* Figures are printed only when all 24 decision times were found and both
* bisections ended inside their bracket.
if ($sweep_ok = 1) and ($bracket_a = 1) and ($bracket_b = 1)
  echo "offset_mv = $offset_a"
  echo "offset_b_mv = $offset_b"
  echo "offset_shift_mv = $offset_shift"
  echo "decision_ps = $decision"
  echo "cm_errors = $cm_errors"
  echo "kickback_uv = $kickback"
  echo "supply_on_ua = $supply_on"
  echo "supply_off_ua = $supply_off"
  echo "off_errors = $off_errors"
  echo "cout_off_ff = $cout_off"
else
  echo "comparator: a decision time or an offset bracket was not found, no figures"
end
.endc

.end
