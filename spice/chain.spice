* coqpip signal path: input pi, four PIP stages, driver
*
* Inductors start from the Jin and Hsu values (the 75-dB.ohm 10-Gb/s TIA paper, Section II),
* L1 = 0.8 R^2 C1, L2 = 1.5 R^2 C1, L3 = 0.86 R^2 C1, with R = R1 = R2 and C1 the drain node.
* The formulas assume a next gate of about 3 C1. Stages 1 and 2 drive a gate smaller than their
* own drain and peaked 4 to 6 dB near 10 GHz at full value, while stage 4 drives the driver's
* gate. The coils are set together on the ac bench with the drawn cells extracted, at the five
* corners and the crossings ss_cold_hv, ff_hot_lv and ff_cold_wcs. rppd's corners move R^2 C1 by
* about 20% against the fixed coils, so the response tilts up at bcs and droops at wcs below a
* steep edge near 7 GHz. They were searched for 5 GHz or more at every crossing first, then the
* 7 GHz stretch at the first four corners. Peaking at ss_hot_bcs stays near 6 dB whatever the
* coils, since it comes from R against L rather than from one coil. The values are in coils.spice
* and the C1 figures below are the schematic's estimates.
.include inductor.spice
.include coils.spice

.subckt chain pd out vdd vss vsink

* termination and input pi
xterm pd vdd vss input_term
* bond pad at pd, which the drawn termination leaves out
cpad pd vss 30f
xlm pd g1 inductor l={l_m}

* stage 1: 110 um, R = 136 ohm, C1 = 138 fF
x1 g1 d1 g2 l1s1 l2s1 vss vsink first_stage
xl1s1 l1s1 vdd inductor l={l1_s1}
xl3s1 d1 g2 inductor l={l3_s1}
xl2s1 l2s1 vdd inductor l={l2_s1}

* stage 2: 5 slices, 55 um, R = 272 ohm, C1 = 74 fF
x2 g2 d2 g3 l1s2 l2s2 vss vsink stage2
xl1s2 l1s2 vdd inductor l={l1_s2}
xl3s2 d2 g3 inductor l={l3_s2}
xl2s2 l2s2 vdd inductor l={l2_s2}

* stage 3: 6 slices, 66 um, R = 227 ohm, C1 = 88 fF
x3 g3 d3 g4 l1s3 l2s3 vss vsink stage3
xl1s3 l1s3 vdd inductor l={l1_s3}
xl3s3 d3 g4 inductor l={l3_s3}
xl2s3 l2s3 vdd inductor l={l2_s3}

* stage 4: 12 slices, 132 um, R = 113 ohm, C1 = 175 fF
x4 g4 d4 g5 l1s4 l2s4 vss vsink stage4
xl1s4 l1s4 vdd inductor l={l1_s4}
xl3s4 d4 g5 inductor l={l3_s4}
xl2s4 l2s4 vdd inductor l={l2_s4}

* output
xdrv g5 out vdd vss driver

.ends
