* dac: test DAC alone, pd held near V*_ref through 50 ohm, LSB mirrored from a forced 16 uA

vsupply vdd 0 {vdd}
vreference reference 0 {vdd}
iref reference iref_test 16u

* pd node: a 0.68 V source behind the 50 ohm termination
vpd pdsource 0 dc 0.68 ac 1
rpd pdsource pd 50

* code from one swept source, split into bits at the logic level
vcode code 0 0
bcode3 code3 0 v = {vdd} * floor((floor(v(code) + 0.5)) / 8)
bcode2 code2 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
bcode1 code1 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
bcode0 code0 0 v = {vdd} * ((floor(v(code) + 0.5)) - 2 * floor((floor(v(code) + 0.5)) / 2))
ven dac_en 0 {vdd}

xdac vdd 0 pd iref_test dac_en code3 code2 code1 code0 test_dac

.control
set num_threads=1
save i(vpd) v(pd) v(iref_test) i(vsupply)

* on: net current drawn from pd at every code
dc vcode 0 15 1
let sink = -1e6 * i(vpd)
let points = length(sink)
let lsb_ua = (sink[15] - sink[0]) / 15
let midscale_ua = sink[8]
let step = vector(15)
let inl = vector(16)
let index = 0
while index lt 15
  let step[index] = (sink[index + 1] - sink[index]) / lsb_ua - 1
  let index = index + 1
end
let index = 0
while index lt 16
  let inl[index] = (sink[index] - sink[0] - index * lsb_ua) / lsb_ua
  let index = index + 1
end
let dnl_lsb = maximum(abs(step))
let inl_lsb = maximum(abs(inl))
let gate_v = v(iref_test)[8]
let supply_on_ua = -1e6 * i(vsupply)[8]
let on_ok = (points eq 16) and (gate_v gt 0.3) and (gate_v lt 0.95)
set lsb = "$&lsb_ua"
set dnl = "$&dnl_lsb"
set inl = "$&inl_lsb"
set midscale = "$&midscale_ua"
set supply_on = "$&supply_on_ua"
set on_ok = "$&on_ok"

* off: dac_en low, every code
alter ven dc = 0
dc vcode 0 15 1
let leak = 1e6 * i(vpd)
let off_points = length(leak)
let off_ua = maximum(abs(leak))
let supply_off_ua = -1e6 * i(vsupply)[15]
let off_ok = off_points eq 16
set off = "$&off_ua"
set supply_off = "$&supply_off_ua"
set off_ok = "$&off_ok"

* off: capacitance added to pd, from the admittance at 1 GHz
ac lin 1 1g 1g
let cpd_off_ff = 1e15 * imag(-i(vpd) / v(pd)) / (2 * pi * 1e9)
set cpd = "$&cpd_off_ff"

* Figures are printed only when both sweeps reached all 16 codes and the gate
* line sat at a plausible level, so a failed sweep leaves them missing.
if ($on_ok = 1) and ($off_ok = 1)
  echo "lsb_ua = $lsb"
  echo "dnl_lsb = $dnl"
  echo "inl_lsb = $inl"
  echo "midscale_ua = $midscale"
  echo "off_ua = $off"
  echo "cpd_off_ff = $cpd"
  echo "supply_on_ua = $supply_on"
  echo "supply_off_ua = $supply_off"
else
  echo "dac: sweep incomplete or gate line off, no figures"
end
.endc

.end
