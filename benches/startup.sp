* startup: the front end from a dead supply, and the replica loop from either rail of vsink
.include $ROOT/spice/coqpip.spice

* The first copy is the whole front end as delivered, its loops closed inside, from 0 V
* everywhere with vdd ramped over 10 us. The second and third are the bias alone with the
* chain's sink load on vsink, held at vss or at vdd for 20 us and then let go.
vramp vdd1 0 pwl(0 0 10u {vdd})
vsupply2 vdd2 0 {vdd}
vsupply3 vdd3 0 {vdd}

xfe1 pd1 out1 vdd1 0 iref1 0 0 0 0 0 0 0 0 0 0 q1 coqpip
cpd1 pd1 0 300f
rload1 out1 vdd1 50
xbias2 vdd2 0 vsink2 vstar2 iservo2 pgate2 pgate2 repsense2 repsense2 bias
xbias3 vdd3 0 vsink3 vstar3 iservo3 pgate3 pgate3 repsense3 repsense3 bias

* chain sinks, 250 um at 0.5 um, drains fed through the chain's load R_L
rload2 vdd2 sinkdrain2 27.2
xsinks2 sinkdrain2 vsink2 0 0 sg13_lv_nmos w=250u l=0.5u ng=100 m=1
rload3 vdd3 sinkdrain3 27.2
xsinks3 sinkdrain3 vsink3 0 0 sg13_lv_nmos w=250u l=0.5u ng=100 m=1

* servo's input diodes
xservo2 iservo2 iservo2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xservo3 iservo3 iservo3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* vsink clamps, open after 20 us
vclamp clamp 0 pwl(0 1 20u 1 20.1u 0)
sclamp2 vsink2 0 clamp 0 clampswitch
sclamp3 vsink3 vdd3 clamp 0 clampswitch
.model clampswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* copy of one of R_B's 44 unit strings (eleven strings, each unit m=4) that follows the first bias's degeneration voltage
ecopy rbcopy 0 vol='v(xfe1.xopen.xbias.source2)'
vrb rbcopy rbtop 0
xrb1 rbtop rbmid 0 rppd w=1u l=5u m=1 b=0
xrb2 rbmid rbmid2 0 rppd w=1u l=5u m=1 b=0
xrb3 rbmid2 0 0 rppd w=1u l=5u m=1 b=0

.options method=gear

.control
set num_threads=1
save v(vdd1) v(xfe1.xopen.vstar) v(xfe1.xopen.vsink) v(xfe1.repsense) i(vrb) v(vstar2) v(vsink2) v(repsense2) v(vstar3) v(vsink3) v(repsense3)
tran 10n 50u uic

* reference current of the ramped copy, all 44 unit strings
let iref_ua = 44e6 * i(vrb)
meas tran bias_ua find iref_ua at=49u
meas tran bias_early_ua find iref_ua at=15u

* replica drains against vstar
let ramp_mv = 1e3 * (v(xfe1.repsense) - v(xfe1.xopen.vstar))
let low_mv = 1e3 * (v(repsense2) - v(vstar2))
let high_mv = 1e3 * (v(repsense3) - v(vstar3))
meas tran ramp_rep_mv find ramp_mv at=49u
meas tran low_rep_mv find low_mv at=49u
meas tran high_rep_mv find high_mv at=49u
meas tran low_held_mv find low_mv at=19.9u
meas tran high_held_mv find high_mv at=19.9u

* time from release until the replica drain is within 10 mV of vstar; a bias that never
* starts has no such time, and its bias_ua must still be printed
let low_abs = abs(low_mv)
let high_abs = abs(high_mv)
let low_settle = -1
let high_settle = -1
meas tran low_settle when low_abs=10 fall=last
meas tran high_settle when high_abs=10 fall=last
meas tran vsink_ramp find v(xfe1.xopen.vsink) at=49u
meas tran vstar_ramp find v(xfe1.xopen.vstar) at=49u
if low_settle > 0
  let low_settle_us = 1e6 * (low_settle - 20.1e-6)
  print low_settle_us
else
  echo low clamp: replica drain never within 10 mV of vstar
end
if high_settle > 0
  let high_settle_us = 1e6 * (high_settle - 20.1e-6)
  print high_settle_us
else
  echo high clamp: replica drain never within 10 mV of vstar
end
.endc

.end
