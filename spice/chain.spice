* coqpip signal path: input pi, four PIP stages, driver
*
* Inductors start from the Jin and Hsu values (the 75-dB.ohm 10-Gb/s TIA paper, Section II),
* L1 = 0.8 R^2 C1, L2 = 1.5 R^2 C1, L3 = 0.86 R^2 C1, with R = R1 = R2 and C1 the drain node.
* The formulas assume a next gate of about 3 C1. Stages 1 and 2 drive a gate smaller than their
* own drain and peaked 4 to 6 dB near 10 GHz at full value, while stage 4 drives the driver's
* gate. The coils were then set together on the ac bench at the four corners with the drawn cells
* extracted, keeping ss_cold's dip above -2.5 dB out to 6.5 GHz and ff_cold's peaking near 2.5 dB,
* since rppd's corners move R^2 C1 by about 20% against the fixed coils. Against the formula,
* stage 1 sits at 0.59 to 0.62, stage 2 at 0.66 to 0.70, stage 3 at 0.63 to 0.84 and stage 4 at
* 1.26 to 1.46, with L_M at 0.78 nH. The C1 figures below are the schematic's estimates.
.include inductor.spice

.subckt chain pd out vdd vss vsink

* termination and input pi
xterm pd vdd vss input_term
* bond pad at pd, which the drawn termination leaves out
cpad pd vss 30f
xlm pd g1 inductor l=0.8912n

* stage 1: 100 um, R = 136 ohm, C1 = 138 fF
x1 g1 d1 g2 l1s1 l2s1 vss vsink first_stage
xl1s1 l1s1 vdd inductor l=1.386n
xl3s1 d1 g2 inductor l=1.463n
xl2s1 l2s1 vdd inductor l=2.497n

* stage 2: 5 slices, 50 um, R = 272 ohm, C1 = 74 fF
x2a g2 d2 g3 l1s2 l2s2 vss vsink gain_stage
x2b g2 d2 g3 l1s2 l2s2 vss vsink gain_stage
x2c g2 d2 g3 l1s2 l2s2 vss vsink gain_stage
x2d g2 d2 g3 l1s2 l2s2 vss vsink gain_stage
x2e g2 d2 g3 l1s2 l2s2 vss vsink gain_stage
xl1s2 l1s2 vdd inductor l=3.322n
xl3s2 d2 g3 inductor l=3.619n
xl2s2 l2s2 vdd inductor l=5.973n

* stage 3: 6 slices, 60 um, R = 227 ohm, C1 = 88 fF
x3a g3 d3 g4 l1s3 l2s3 vss vsink gain_stage
x3b g3 d3 g4 l1s3 l2s3 vss vsink gain_stage
x3c g3 d3 g4 l1s3 l2s3 vss vsink gain_stage
x3d g3 d3 g4 l1s3 l2s3 vss vsink gain_stage
x3e g3 d3 g4 l1s3 l2s3 vss vsink gain_stage
x3f g3 d3 g4 l1s3 l2s3 vss vsink gain_stage
xl1s3 l1s3 vdd inductor l=2.519n
xl3s3 d3 g4 inductor l=3.608n
xl2s3 l2s3 vdd inductor l=6.281n

* stage 4: 12 slices, 120 um, R = 113 ohm, C1 = 175 fF
x4a g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
x4b g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
x4c g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
x4d g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
x4e g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
x4f g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
x4g g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
x4h g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
x4i g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
x4j g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
x4k g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
x4l g4 d4 g5 l1s4 l2s4 vss vsink gain_stage
xl1s4 l1s4 vdd inductor l=2.44n
xl3s4 d4 g5 inductor l=2.506n
xl2s4 l2s4 vdd inductor l=4.664n

* output
xdrv g5 out vdd vss driver

.ends
