* bias_dc: the bias cell alone, its loops joined, with the chain's sink load on vsink

vsupply vdd 0 {vdd}
xbias vdd 0 vsink vstar iservo pgate pgate repsense repsense bias

* chain sinks, 250 um at 0.5 um, drains fed through the chain's load R_L
rload vdd sinkdrain 27.2
xsinks sinkdrain vsink 0 0 sg13_lv_nmos w=250u l=0.5u ng=100 m=1

* servo's input diode
xservo iservo iservo 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* copy of one of R_B's 44 unit strings (eleven strings, each unit m=4) at the cell's degeneration voltage
ecopy rbcopy 0 vol='v(xbias.source2)'
vrb rbcopy rbtop 0
xrb1 rbtop rbmid 0 rppd w=1u l=5u m=1 b=0
xrb2 rbmid rbmid2 0 rppd w=1u l=5u m=1 b=0
xrb3 rbmid2 0 0 rppd w=1u l=5u m=1 b=0

.nodeset v(vstar)=0.68 v(vsink)=0.55

.control
set num_threads=1
op
let bias_ua = 44e6 * i(vrb)
let vstar_v = v(vstar)
let vsink_v = v(vsink)
let repdrain_mv = 1e3 * (v(repsense) - v(vstar))
print bias_ua vstar_v vsink_v repdrain_mv
.endc

.end
