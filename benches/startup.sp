* startup: bias cell from a dead supply, and the replica loop from either rail of vsink

* Three copies of the bias, each with the chain's sink load on vsink: the first
* from 0 V everywhere with vdd ramped over 10 us, the second and third with
* vsink held at vss or at vdd for 20 us and then let go.
vramp vdd1 0 pwl(0 0 10u {vdd})
vsupply2 vdd2 0 {vdd}
vsupply3 vdd3 0 {vdd}

xbias1 vdd1 0 vsink1 vstar1 iservo1 bias
xbias2 vdd2 0 vsink2 vstar2 iservo2 bias
xbias3 vdd3 0 vsink3 vstar3 iservo3 bias

* chain sinks, 250 um at 0.5 um, drains fed through the chain's load R_L
rload1 vdd1 sinkdrain1 27.2
xsinks1 sinkdrain1 vsink1 0 0 sg13_lv_nmos w=250u l=0.5u ng=100 m=1
rload2 vdd2 sinkdrain2 27.2
xsinks2 sinkdrain2 vsink2 0 0 sg13_lv_nmos w=250u l=0.5u ng=100 m=1
rload3 vdd3 sinkdrain3 27.2
xsinks3 sinkdrain3 vsink3 0 0 sg13_lv_nmos w=250u l=0.5u ng=100 m=1

* servo's input diodes
xservo1 iservo1 iservo1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xservo2 iservo2 iservo2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xservo3 iservo3 iservo3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* vsink clamps, open after 20 us
vclamp clamp 0 pwl(0 1 20u 1 20.1u 0)
sclamp2 vsink2 0 clamp 0 clampswitch
sclamp3 vsink3 vdd3 clamp 0 clampswitch
.model clampswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* copy of a quarter of R_B (two of its eight strings) that follows the first bias's
* degeneration voltage
ecopy rbcopy 0 vol='v(xbias1.source2)'
vrb rbcopy rbtop 0
xrb1 rbtop rbmid 0 rppd w=1u l=5u m=1 b=0
xrb2 rbmid 0 0 rppd w=1u l=5u m=1 b=0
xrb3 rbtop rbmid 0 rppd w=1u l=5u m=1 b=0
xrb4 rbmid 0 0 rppd w=1u l=5u m=1 b=0

.options method=gear

.control
set num_threads=1
save v(vdd1) v(vstar1) v(vsink1) v(xbias1.repdrain) i(vrb) v(vstar2) v(vsink2) v(xbias2.repdrain) v(vstar3) v(vsink3) v(xbias3.repdrain)
tran 10n 50u uic

* reference current of the ramped copy, all four quarters
let iref_ua = 4e6 * i(vrb)
meas tran bias_ua find iref_ua at=49u
meas tran bias_early_ua find iref_ua at=15u

* replica drains against vstar
let ramp_mv = 1e3 * (v(xbias1.repdrain) - v(vstar1))
let low_mv = 1e3 * (v(xbias2.repdrain) - v(vstar2))
let high_mv = 1e3 * (v(xbias3.repdrain) - v(vstar3))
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
meas tran vsink_ramp find v(vsink1) at=49u
meas tran vstar_ramp find v(vstar1) at=49u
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
