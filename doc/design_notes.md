# Design notes

Each entry is a design failure met while building the front end, with its cause and the fix. Runs
named here are hand runs of the scratch chain (ideal current density and an ideal replica
amplifier, before the bias cell existed) or `signoff sim` runs of the committed benches.

## Signal path

**Formula inductors peaked 5.6 dB.** With every coil at the Jin and Hsu values (L1 = 0.8 R²C1,
L2 = 1.5 R²C1, L3 = 0.86 R²C1) the scratch chain at tt reached 10.6 GHz but peaked 5.6 dB near
8 GHz. The formulas assume a next gate of about three times the drain node (C2 ≈ 3 C1). Stages 1
and 2 drive a gate smaller than their own drain (C2/C1 near 0.5), so they over-peak, while stage
4, which drives the 220 um driver, sits near the assumed ratio and was the slowest stage. The
coils of stages 1 and 2 were taken to 0.6 of the formula and those of stage 3 to 0.7, with stage
4 at full value and L_M at 0.8 nH. The same chain then gave 63.2 dB ohm, 9.5 GHz and 0.1 dB of
peaking at tt.

**Replica noise reached the whole chain through vsink.** With an ideal amplifier of wide
bandwidth on vsink, the replica's devices added 7.5 uA of input-referred noise at tt, against 2.5
uA for the chain itself. vsink drives every sink gate in phase, so its noise enters each stage
drain. The bias cell gives vsink a cap_cmim as the replica loop's dominant pole, so the line is
quiet above the loop's corner, and the noise bench ranks the bias devices with the rest.

**Stage 4 limited the bandwidth to 4.7 GHz at ss_cold.** With stages 3 and 4 at 40 and 80 um,
the first `signoff sim` of the ac bench with the bias and servo cells gave 8.6 GHz at tt but 4.7
GHz at ss_cold, where stage 4 alone was down 2.7 dB at 6 GHz. Stage 4's load (85 ohm) sees its
own 113 fF of drain and the driver's 290 fF of gate, and at ss_cold R_L rises with rppd while g_m
at J falls. Stages 3 and 4 were widened to 60 and 120 um (6 and 12 slices), which halves stage 4's
load resistance for a 30% larger node. The ac bench then gave 9.8 GHz at ss_cold, 10.4 GHz at tt
and 10.0 GHz at ss_hot, for 4.6 mA more supply current.
