coqpip ac: transimpedance, bandwidth, input match and output level
.include $ROOT/spice/coqpip.spice

vsup vdd 0 {vdd}
* test mode off: sequencer outputs low, no tester on its pins
xfe pd out vdd 0 iref_test 0 0 0 0 0 0 0 0 0 0 q coqpip

* starting guesses for the operating point, which can otherwise fall back to a transient one
.nodeset v(xfe.xopen.vstar)=0.68 v(xfe.xopen.vsink)=0.55 v(pd)=0.68 v(out)=0.62

* photodiode model and test current
cpd pd 0 300f
iin 0 pd dc 0 ac 1

* receiver: 50 ohm to its own supply, pad
rload out term 50
vterm term 0 {vdd}
cout out 0 30f

* one finger of each gain device, copied at its gate and drain voltages, for V_GS - Vth;
* the extracted cells renumber their devices, so theirs can't be probed by name
eg1 cg1 0 vol='v(xfe.xopen.xchain.g1)'
ed1 cd1 0 vol='v(xfe.xopen.xchain.d1)'
xc1 cd1 cg1 0 0 sg13_lv_nmos w=2.75u l=0.13u ng=1 m=1
eg2 cg2 0 vol='v(xfe.xopen.xchain.g2)'
ed2 cd2 0 vol='v(xfe.xopen.xchain.d2)'
xc2 cd2 cg2 0 0 sg13_lv_nmos w=2.75u l=0.13u ng=1 m=1
eg3 cg3 0 vol='v(xfe.xopen.xchain.g3)'
ed3 cd3 0 vol='v(xfe.xopen.xchain.d3)'
xc3 cd3 cg3 0 0 sg13_lv_nmos w=2.75u l=0.13u ng=1 m=1
eg4 cg4 0 vol='v(xfe.xopen.xchain.g4)'
ed4 cd4 0 vol='v(xfe.xopen.xchain.d4)'
xc4 cd4 cg4 0 0 sg13_lv_nmos w=2.75u l=0.13u ng=1 m=1
egdrv cgdrv 0 vol='v(xfe.xopen.xchain.g5)'
eddrv cddrv 0 vol='v(out)'
xcdrv cddrv cgdrv 0 0 sg13_lv_nmos w=2.75u l=0.13u ng=1 m=1

.options method=gear
.control
set num_threads=1
op
let target = 0.65 * v(vdd) / 1.2
let dc_error_mv = 1000 * abs(v(out) - target)
let vstar_v = v(xfe.xopen.vstar)
let pd_v = v(pd)
let out_v = v(out)
let vsink_v = v(xfe.xopen.vsink)
print dc_error_mv out_v pd_v vstar_v vsink_v

* each gain stage's gate against V*_ref, the chain's own nets
let g1_vstar_mv = 1e3 * (v(xfe.xopen.xchain.g1) - v(xfe.xopen.vstar))
let g2_vstar_mv = 1e3 * (v(xfe.xopen.xchain.g2) - v(xfe.xopen.vstar))
let g3_vstar_mv = 1e3 * (v(xfe.xopen.xchain.g3) - v(xfe.xopen.vstar))
let g4_vstar_mv = 1e3 * (v(xfe.xopen.xchain.g4) - v(xfe.xopen.vstar))
let g5_vstar_mv = 1e3 * (v(xfe.xopen.xchain.g5) - v(xfe.xopen.vstar))
print g1_vstar_mv g2_vstar_mv g3_vstar_mv g4_vstar_mv g5_vstar_mv

* overdrive of each gain device
let ov1 = @n.xc1.nsg13_lv_nmos[vgs] - @n.xc1.nsg13_lv_nmos[vth]
let ov2 = @n.xc2.nsg13_lv_nmos[vgs] - @n.xc2.nsg13_lv_nmos[vth]
let ov3 = @n.xc3.nsg13_lv_nmos[vgs] - @n.xc3.nsg13_lv_nmos[vth]
let ov4 = @n.xc4.nsg13_lv_nmos[vgs] - @n.xc4.nsg13_lv_nmos[vth]
let ov_drv = @n.xcdrv.nsg13_lv_nmos[vgs] - @n.xcdrv.nsg13_lv_nmos[vth]
print ov1 ov2 ov3 ov4 ov_drv

ac dec 50 10e6 40e9
let zt = db(v(out))
* the curve for the datasheet's plot, in the run's own folder
wrdata zt_curve.txt zt
meas ac zt_db find zt at=100e6
let edge = zt_db - 3
meas ac bw_hz when zt=edge fall=1
let bw_ghz = bw_hz / 1e9
meas ac peak_db max zt from=100e6 to=40e9
let peaking_db = peak_db - zt_db
print zt_db bw_ghz peaking_db

* stage gains at 100 MHz
let stage_in = db(v(xfe.xopen.xchain.g1))
let stage1 = db(v(xfe.xopen.xchain.g2) / v(xfe.xopen.xchain.g1))
let stage2 = db(v(xfe.xopen.xchain.g3) / v(xfe.xopen.xchain.g2))
let stage3 = db(v(xfe.xopen.xchain.g4) / v(xfe.xopen.xchain.g3))
let stage4 = db(v(xfe.xopen.xchain.g5) / v(xfe.xopen.xchain.g4))
let stage_drv = db(v(out) / v(xfe.xopen.xchain.g5))
meas ac gain_in_db find stage_in at=100e6
meas ac gain1_db find stage1 at=100e6
meas ac gain2_db find stage2 at=100e6
meas ac gain3_db find stage3 at=100e6
meas ac gain4_db find stage4 at=100e6
meas ac gain_drv_db find stage_drv at=100e6

* supply rejection: out over vdd with the receiver's own supply held
alter iin acmag=0
alter vsup acmag=1
ac lin 10 100e6 1e9
meas ac psr_100mhz_db find vdb(out) at=100e6
meas ac psr_1ghz_db find vdb(out) at=1e9
alter vsup acmag=0
alter iin acmag=1

* input match with the photodiode removed
alter cpd capacitance = 1e-18
ac dec 50 100e6 5e9
let s11 = db((v(pd) - 50) / (v(pd) + 50))
meas ac s11_db max s11
.endc
.end
