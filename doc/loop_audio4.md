# Loop plan of the audio modulator

The loop plan is what `boma-sizer loop` derives from the order, OSR, band and sharing of a
single-bit modulator: the clock plan's slot timing and difference equations, an NTF with
optimised zeros, the coefficients that realise it for exactly those delays, the capacitor
ratios, and swings scaled to the op-amp's output range. Given the shared op-amp's port
figures, it adds the capacitors, the noise budget, and for every amplifier and slot the
feedback factor, load, step, move, input kick, GBW, slew rate and gain that the op-amps are
sized to. The committed plan of the reference modulator is plans/audio4.json, written by

```
make ports     # python -m boma.opamp.ports cells/opamp_shared.spice -o plans/opamp_shared_ports.json
make plan      # boma-sizer loop --order 4 --osr 128 --bw 20e3 --shared-from 2 --ports plans/opamp_shared_ports.json -o plans/audio4.json
make capsets   # boma-sizer loop --plan plans/audio4.json --capsets benches/opamp_shared/capsets.inc
```

Every figure below comes from that plan or from the commands named with it, run on
2026-12-24 unless a section names another run. The window study (2026-12-23) and the
benchmark (earlier on 2026-12-24) ran on earlier plans, which had the same bits and states
and half of today's DAC level. Tests hold the committed plan and the settle bench's include
to what the commands write.

## Clock plan and difference equations

Integrator 1 has its own op-amp and integrates in phi2, the second half of the period.
Integrators 2, 3 and 4 share one op-amp, one slot of Ts/3 each, in that order. The
quantizer samples stage 4 at the end of its slot, regenerates in phi1c (the first slot of
the next period) and latches the bit at the end of phi1c. For sharing from stage s the slot
is Ts/max(2, L-s+1), stages 1 to s-1 keep their own op-amps in phi2, and the shared stages
take the slots in order, so stage L always ends the period (or, with one shared stage,
the first half of it).

The delays are read off these windows and never written by hand:

- a stage integrates its predecessor's result of the same period when that result is final
  before its own window opens, otherwise the previous period's,
- a bit is used in the first window that opens after the end of phi1c,
- a resonator feeds a stage's successor back under the same rule.

| stage | op-amp | window (Ts) | input | bit | resonator feedback |
|---|---|---|---|---|---|
| 1 | own | 1/2 to 1 | u[n] | v[n-1] | x2[n] |
| 2 | shared | 0 to 1/3 | x1[n-1] | v[n-2] | |
| 3 | shared | 1/3 to 2/3 | x2[n] | v[n-1] | x4[n-1] |
| 4 | shared | 2/3 to 1 | x3[n] | v[n-1] | |

This is the architecture's set of equations with a resonator added to each pair of stages.
Both resonator loops hold exactly one period of delay, so their zeros sit on the unit
circle. With later sharing the own stages take each other's results one period late, and a
resonator between two own stages holds two periods of delay. Its zeros then lie at
1 ± j tan(theta), outside the unit circle by 2e-4 at most, and the NTF is synthesised with
those zeros.

| --shared-from | slot | stage delays (input, bit, resonator) | peak SQNR |
|---|---|---|---|
| 2 | 65.104 ns | 1: -, 1, 0; 2: 1, 2, -; 3: 0, 1, 1; 4: 0, 1, - | 131.9 dB at -6 dBFS |
| 3 | 97.656 ns | 1: -, 1, 1; 2: 1, 1, -; 3: 1, 2, 1; 4: 0, 1, - | 132.9 dB at -6 dBFS |
| 4 | 97.656 ns | 1: -, 1, 1; 2: 1, 1, -; 3: 1, 1, 0; 4: 1, 1, - | 132.4 dB at -5 dBFS |

The figures for s = 3 and 4 come from `boma.loop.plan(shared_from=3)` and `(shared_from=4)`
in the same runs as the second simulation below.

## NTF

The zeros are the optimal ones for order 4 (the roots of the Legendre polynomial, at 0.340
and 0.861 of the band edge) and the poles give an out-of-band gain of 1.5 at z = -1.

| | value |
|---|---|
| zeros | exp(±j 2 pi 6.800 kHz / fs) and exp(±j 2 pi 17.223 kHz / fs), on the unit circle |
| poles | 0.7462 ± j0.0881 (radius 0.7514), 0.8509 ± j0.2509 (radius 0.8871) |
| out-of-band gain | 1.500 |

The coefficients are found by matching 1 - 1/NTF to the loop filter at eight points off
the unit circle. The realised NTF then equals the synthesised one within 1e-7 at 200 points
on the circle, for every sharing at order 4 and for orders 2, 3 and 5. A realisation whose
NTF has a pole at |z| >= 1 is refused. Without DAC capacitors into stages 3 and 4 none of
16 choices of the other two coefficients, from 1e-3 to 1, passes (design review, finding 8).

## Coefficients, capacitor ratios and swings

The states are scaled so that every stage peaks at 0.5 V differential at the largest input
that the plan takes. The op-amp's range is 0.6 V peak differential (1.2 Vpp at 1.2 V), so
0.1 V is kept as margin. The DAC level is 1.2 V differential, because each DAC capacitor
pair is switched between the rails, and full scale at the input is the same 1.2 V peak
differential (2.4 Vpp), the largest that the supply allows. The quantizer reads only the
sign of x4, and the scaling of stage 4 moves the linear model's quantizer gain to 3.535.
These are the ideal ratios. The drawn capacitors, with the last two stages scaled for the
least settling demand, follow under Capacitors.

| stage | Cs/Ci | Cdac/Ci | Cres/Ci | swing at -5 dBFS (set) | swing at -6 dBFS (tone) |
|---|---|---|---|---|---|
| 1 | 0.0623 (b) | 0.0623 | 4.132e-4 (from x2) | 0.500 V | 0.436 V |
| 2 | 0.1685 | 0.0898 | | 0.500 V | 0.438 V |
| 3 | 0.3618 | 0.1546 | 9.780e-4 (from x4) | 0.500 V | 0.458 V |
| 4 | 0.4568 | 0.1572 | | 0.500 V | 0.404 V |

Every DAC coefficient is positive, so each DAC subtracts the bit. The last column is the
plan's test tone alone (6.016 kHz, bin 77 of 2^16), which sets no swing.

### Scaling on a record set

A 1-bit fourth-order loop near its largest input is chaotic, so the peak of one record is
one draw (design review, findings 19 and 20). The plan therefore scales on a set of 390
records of 2^16 samples: DC of both signs and a coherent sine in every odd bin from 1 to
255, each started from a bit history of all +1, all -1 and an empty one. A record has run
away once any state exceeds 100 times the DAC level. The set is run on a 0.5 dB grid that
starts where the tone alone runs away (-3 dBFS) and walks down until it reaches 1 dB below
the lowest amplitude at which any record runs away. Every stage is then scaled to the
largest peak of the set at that amplitude, and the set is run again on the scaled loop to
read the steps and moves below. The plan keeps the grid, the count of records lost at each
amplitude, the records lost first and the back-off (`scaling.set`).

| amplitude | -3.0 | -3.5 | -4.0 | -4.5 | -5.0 | -5.5 dBFS |
|---|---|---|---|---|---|---|
| records that run away | 383 | 180 | 4 | 0 | 0 | 0 |

The first run-away amplitude is -4 dBFS (DC of both signs from an empty history, bin 3 from
+1 at sample 49,589 and bin 117 from -1 at sample 3,588), so the loop is scaled at -5 dBFS
and every record stays bounded up to -4.5 dBFS. The earlier plan scaled at -4 dBFS on the
tone alone from a history of +1.

### Steps and moves

The step of a stage is its output change over its own integration, |x_k[n] - x_k[n-1]|. The
move of a shared slot is the shared op-amp's output change over that slot, from the
previous slot's stage output to this stage's final value: |x2[n] - x4[n-1]|,
|x3[n] - x2[n]| and |x4[n] - x3[n]| when the two stages have the same output polarity, and
the magnitude of the sum when they are of opposite polarity. The largest of each over the
bounded records, in V differential:

| figure | this plan, set at -5 dBFS | earlier plan, its record at -4 dBFS | earlier plan, set at -4 dBFS |
|---|---|---|---|
| peak, stages 1 to 4 | 0.500, 0.500, 0.500, 0.500 | 0.500, 0.500, 0.500, 0.500 | 0.590, 0.556, 0.607, 0.868 |
| step, stages 1 to 4 | 0.117, 0.192, 0.297, 0.417 | 0.112, 0.185, 0.285, 0.322 | 0.112, 0.200, 0.305, 0.357 |
| move, slots of stages 2, 3, 4 | 0.394, 0.249, 0.258 | 0.363, 0.293, 0.220 | 0.699, 0.414, 0.603 |
| move, opposite polarity | 0.923, 0.995, 0.962 | 0.865, 0.996, 0.946 | 1.145, 1.129, 1.361 |

The earlier plan's coefficients reach 0.868 V on stage 4 over the set at its own -4 dBFS,
0.37 V more than its one record showed. The moves of this plan come from
records other than the one that sets each peak (bin 103 from +1, DC from +1 and bin 165
from an empty history), and each one's record and sample are kept in the plan, so a bench
can rebuild the slot's start state. The earlier columns come from a one-off run of
`boma.loop.records.survey` with the earlier plan's coefficients (run of 2026-12-24).

## Capacitors and noise

The first stage is sized for a peak SNR of 92 dB at the loop's largest stable amplitude,
-4.5 dBFS, so that the stretch row of 90 dB keeps 2 dB in hand (`--snr-db`). That
amplitude is 0.713 V peak differential, 0.2555 V^2, so the in-band noise may total
1.61e-10 V^2. The ideal loop's quantization noise takes 1.2e-14 V^2 of it, and the rest is
shared out per stage.

| stage | share of the in-band noise | mean power gain from the state to the input |
|---|---|---|
| 1 | the rest, 78 % | 257.7 (1/b^2) |
| 2 | 20 % | 1.83 |
| 3 | 1 % | 0.0061 |
| 4 | 1 % | 3.0e-5 |

The gain is the band's mean of |transfer from a charge added to the stage's state to the
output over the signal transfer|^2, from the loop's own matrices, so the loop denominator
and the quantizer gain drop out. Stage 2 is barely shaped: its noise reaches the input
through b c1 = 0.0105 and one integrator, whose gain at 20 kHz is only 40.7. It therefore
takes a fifth of the budget, while stages 3 and 4 take 1 % each. Two thirds of every share
go to kT/C and one third to that stage's op-amp.

A fifth is close to the least integrator current. At one gm/ID an op-amp's current goes as
GBW x load, and a larger share for stage 2 lightens the shared op-amp while the first stage
grows (`python doc/figures/noise_share.py plans/audio4.json`, GBW in MHz times load in pF,
the shared op-amp taken at its largest GBW and largest load):

| stage 2's share | Ci1 | Ci2 | beta x CL in i2 | first op-amp | shared op-amp | sum |
|---|---|---|---|---|---|---|
| 10 % | 52.6 pF | 6.78 pF | 1301 fF | 111.6 | 54.4 | 166.0 |
| 15 % | 55.8 pF | 4.52 pF | 932 fF | 111.2 | 39.2 | 150.3 |
| 20 % | 59.4 pF | 3.39 pF | 748 fF | 114.4 | 31.5 | 145.9 |
| 25 % | 63.5 pF | 2.71 pF | 636 fF | 119.7 | 26.9 | 146.6 |
| 30 % | 68.1 pF | 2.26 pF | 562 fF | 126.6 | 23.9 | 150.5 |
| 40 % | 79.9 pF | 1.69 pF | 468 fF | 145.5 | 20.0 | 165.5 |

The shared op-amp alone would prefer a larger share, so the sizer may move stage 2's share
up by 5 to 10 % for 1 % more integrator current.

Each side of a capacitor C leaves a charge noise of kT C in the sampling and again in the
integrating phase. A stage therefore adds 4 kT (Cs + Cdac + Cres) / Ci^2 of differential
noise to its state every period, white up to fs/2, of which 1/OSR falls in band. Referred
to the input of stage 1 (gain 1/b^2) this is the familiar

    N = 2 (sides) x 2 (phases) x kT / Cs1 x (1 + Cdac1/Cs1) / OSR = 8 kT / (Cs1 OSR)

for Cs1 = Cdac1, taken at 85 C, the hottest signed-off temperature. An op-amp's input
noise reaches the state multiplied by (Cs + Cdac + Cres + Cin) / Ci. Its white floor is
sampled over the closed loop's noise bandwidth, pi/2 beta GBW = alpha / 4T (21.7 MHz for the
first op-amp, 33.0 MHz for the shared one), and its flicker above the floor counts in band
directly.

| stage | kT/C in band | op-amp allowance | op-amp white-floor limit | first cut's op-amp |
|---|---|---|---|---|
| 1 | 8.38e-11 V^2 | 4.19e-11 V^2 | 6.0e-17 V^2/Hz (7.8 nV/rtHz) | 1.33e-9 V^2 |
| 2 | 2.15e-11 V^2 | 1.07e-11 V^2 | 3.0e-16 V^2/Hz (17.3 nV/rtHz) | 5.36e-11 V^2 |
| 3 | 1.07e-12 V^2 | 5.4e-13 V^2 | 1.0e-15 V^2/Hz | 7.7e-13 V^2 |
| 4 | 3.8e-15 V^2 | 5.4e-13 V^2 | 2.6e-13 V^2/Hz | 3.1e-15 V^2 |

The plan predicts 92.03 dB with every op-amp at its allowance. The first cut of
opamp_shared (`make ports`: 26.0 nV/rtHz floor at 1.4 MHz and 105.6 nV/rtHz mean over the
band, at tt and 27 C) would add five times stage 2's allowance and leave 91.0 dB, so its
noise is a requirement of the shared op-amp's next sizing. The first op-amp is not drawn
yet, and its floor limit is what the noise check below uses. opamp_shared's own figures
would fill the first stage's budget thirty times over, so they are no stand-in for it.

### Drawn capacitors

Every capacitor is a whole number of its stage's unit. The matching unit is a 2 um square
of cap_mim_m3_1 (9.245 fF, as the kit widens each side by 0.15 um at 2 fF/um^2), whose
mismatch sigma of 0.22 % (0.47 % um over the root of the area) is a tenth of the 2 %
coefficient tolerance. For each stage the plan takes the smallest count of Ci at which every
branch rounds to at least one unit within 2 % of its ratio, and the stage's unit is the
larger of the matching unit and kT/C's smallest Ci over that count. A capacitor above
100 pF is refused.

| stage | unit | Ci : Cs : Cdac | Ci | Cs | Cdac | ratio errors (Cs, Cdac) |
|---|---|---|---|---|---|---|
| 1 | 3711 fF | 16 : 1 : 1 | 59.38 pF | 3.711 pF | 3.711 pF | +0.32 %, +0.32 % |
| 2 | 51.33 fF | 66 : 11 : 6 | 3.388 pF | 0.565 pF | 0.308 pF | -1.08 %, +1.28 % |
| 3 | 13.06 fF | 26 : 7 : 3 | 0.340 pF | 91.4 fF | 39.2 fF | -0.78 %, -0.46 % |
| 4 | 9.245 fF | 50 : 15 : 4 | 0.462 pF | 138.7 fF | 37.0 fF | -1.48 %, +1.78 % |

Stages 1 and 2 are sized by kT/C, stage 3 by kT/C just above the matching unit, and stage 4
by matching. The errors are against the ratios after the scaling below. The resonator
capacitors would be 4.1e-4 and 9.8e-4 of Ci, more than 256 units of Ci for one unit of
Cres, so they are left out and both zero pairs fall back to DC. The drawn loop then has its
largest pole at 0.8965 (0.8871 ideal), swings 0.508, 0.500, 0.385 and 0.246 V over the
record set, and peaks at 120.7 dB SQNR at -5 dBFS (131.9 dB ideal), still 29 dB above the
thermal budget. The quantizer's hold capacitor is taken as 50 fF per side until the
quantizer is sized.

### Polarity and scale

A fully differential stage can be wired with its output crossed, and the quantizer reads
only the sign of x4, so the plan chooses the output polarity of the shared stages and the
scale of stages 3 and 4 for the least settling demand. The demand of a candidate is the
larger of two growths against the natural, unscaled plan: the GBW of the least beta (GBW
goes as 1/beta) and the slew that the largest move needs (2 pi GBW beta move = alpha move /
T, which beta leaves out). A candidate must lower the demand by more than 1 % to displace a
larger scale. Each scaling runs the record set again at -5 dBFS.

| scale of x3, x4 | least beta | largest moves, natural polarity (i2, i3, i4) | demand |
|---|---|---|---|
| 1, 1 | 0.565 | 0.394, 0.249, 0.258 V | 1.000 |
| 1, 0.75 | 0.580 | 0.361, 0.249, 0.227 V | 0.974 |
| 1, 0.5 | 0.580 | 0.329, 0.249, 0.300 V | 0.974 |
| 0.75, 1 | 0.491 | 0.394, 0.236, 0.225 V | 1.150 |
| 0.75, 0.75 | 0.576 | 0.361, 0.236, 0.194 V | 0.980 |
| 0.75, 0.5 | 0.635 | 0.329, 0.236, 0.182 V | 0.888 |

The plan takes x3 at 0.75 and x4 at 0.5 of the swing target, in natural polarity. Every
crossed pattern is at least twice as demanding, at every scale. At the chosen scale the
largest moves per pattern (signs of x2, x3, x4) are:

| polarity | i2 | i3 | i4 | demand |
|---|---|---|---|---|
| + + + | 0.329 V | 0.236 V | 0.182 V | 0.888 |
| + + - | 0.708 V | 0.236 V | 0.601 V | 1.796 |
| + - + | 0.329 V | 0.871 V | 0.601 V | 2.211 |
| + - - | 0.708 V | 0.871 V | 0.182 V | 2.211 |

## Requirements per amplifier and slot

For every slot the plan takes the drawn capacitors and the op-amp's port figures
(plans/opamp_shared_ports.json: Cin 64.2 fF and Cout 129.1 fF per side, from an .op of the
committed opamp_shared at tt and 27 C). The first op-amp is not drawn yet and takes the same
Cin and Cout.

- beta_k = Ci / (Ci + Cs + Cdac + Cres + Cin)
- CL_k = Cnext + Cout + (1 - beta_k) Ci, with Cnext the next stage's Cs (the quantizer's
  hold capacitor in i4, Cs2 for the first op-amp)
- GBW_k = alpha / (2 pi beta_k T), alpha = ln(2^12) = 8.318, T the switch window
- SR_k = 2 pi GBW_k beta_k dVo_k for the step, the same with the move, and 2 pi GBW_k times
  the input kick
- A0 >= 10 OSR = 1280 (62.14 dB) for both op-amps

| amplifier | T | beta | CL | beta CL | CL / beta | dVo | move | kick | GBW | SR step | SR move | SR kick |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first | 95.66 ns | 0.888 | 7.34 pF | | | 0.117 V | | | 15.58 MHz | 10.19 V/us | | |
| shared, i2 | 63.10 ns | 0.783 | 954 fF | 748 fF | 1218 fF | 0.194 V | 0.329 V | 0.607 V | 26.78 MHz | 25.54 V/us | 43.33 V/us | 102.2 V/us |
| shared, i3 | 63.10 ns | 0.636 | 392 fF | 249 fF | 616 fF | 0.221 V | 0.237 V | 0.225 V | 33.01 MHz | 29.14 V/us | 31.21 V/us | 46.70 V/us |
| shared, i4 | 63.10 ns | 0.658 | 337 fF | 222 fF | 512 fF | 0.212 V | 0.186 V | 0.167 V | 31.86 MHz | 27.88 V/us | 24.54 V/us | 33.50 V/us |

The worst slot of each requirement is picked by `boma.loop.budget.pick_worst`: GBW at the
least beta (i3, 33.0 MHz), slew at the largest kick (i2, 102.2 V/us), phase margin at the
largest beta x CL (i2) and settling at the heaviest set, the largest CL / beta, which is the
time constant of a fixed transconductance (i2). The shared op-amp's GBW floor is therefore
33.0 MHz and its slew floor 102.2 V/us.

The input kick is the op-amp's differential input just after the switches close, by charge
conservation on the summing node and the output node with the op-amp delivering no charge
yet: the output and Cout at the previous slot's output, Ci at the held state, Cs and Cdac
with their sampled charges, and the next stage's capacitor empty (in i4 the quantizer's
hold capacitor at its last sample of x4). In i2 the large Ci (3.39 pF) against 0.22 pF on the
output node lets the output jump with the input, so the kick is 4.0 times beta dVo. The
compensation capacitor is left out of the output node, which overstates the kick, so the
slew figure is a bound for the sizer to weigh against the slew that the move alone needs.

### Start states of the settle bench

For every slot the plan scans all 390 records at -5 dBFS on the drawn loop, keeps each
record's largest kick, and exports the three largest, leaving out a state that is the
mirror image of one already kept (`make capsets` writes them to
benches/opamp_shared/capsets.inc). The band of every state is 2^-12 of the slot's largest
step.

| slot | record, sample | kick | previous output | held | Cs input | DAC | final |
|---|---|---|---|---|---|---|---|
| i2 | bin 171 from +1, 878 | -0.607 V | 0.201 V | 0.307 V | 0.506 V | +1.2 V | 0.500 V |
| i2 | bin 23 from -1, 46,383 | -0.607 V | 0.178 V | 0.298 V | 0.504 V | +1.2 V | 0.491 V |
| i2 | bin 17 from +1, 29,866 | +0.606 V | -0.171 V | -0.299 V | -0.501 V | -1.2 V | -0.491 V |
| i3 | bin 17 from +1, 29,847 | +0.225 V | -0.302 V | -0.165 V | -0.302 V | -1.2 V | -0.385 V |
| i3 | bin 21 from +1, 3,940 | -0.224 V | 0.298 V | 0.162 V | 0.298 V | +1.2 V | 0.381 V |
| i3 | bin 203 from -1, 63,522 | +0.223 V | -0.294 V | -0.162 V | -0.294 V | -1.2 V | -0.379 V |
| i4 | bin 17 from +1, 29,847 | +0.167 V | -0.385 V | 0.002 V | -0.385 V | -1.2 V | -0.209 V |
| i4 | bin 21 from +1, 3,940 | -0.167 V | 0.381 V | 0.000 V | 0.381 V | +1.2 V | 0.210 V |
| i4 | bin 203 from -1, 63,522 | +0.167 V | -0.379 V | 0.000 V | -0.379 V | -1.2 V | -0.210 V |

In i3 and i4 the previous output and the sampled input are the same voltage, because the
next stage samples the previous stage's result in that stage's own slot.

On these sets the first cut of opamp_shared, compensated for the provisional sets of beta
0.47, misses pm_i2 and settle_i2 on the schematic, and after extraction the phase margin
of every slot and all three settling rows (Shared op-amp, first cut: "On the plan's
capacitor sets"). The rows stand in signoff/pending with their figures.

## Current model

The shared-amplifier paper, section II.C, sizes the current of an op-amp by eq. (8), GBW =
(1/C) sqrt(2k W/L Id) at fixed W/L, so the shared op-amp, (L-1)/2 times faster, takes
(L-1)^2/4 times the first op-amp's current, and the total is 1 + (L-1)^2/4 against L for one
op-amp per stage. `boma.loop.current` builds the same total from the clock plan's windows
(`python doc/figures/current_model.py plans/audio4.json`, in units of the first op-amp's
current, with equal beta and load):

| L | paper | eq. (8), ideal windows | eq. (8), switch windows | one gm/ID, ideal windows | one op-amp per stage |
|---|---|---|---|---|---|
| 2 | 1.25 | 2.00 | 2.00 | 2.00 | 2 |
| 3 | 2.00 | 2.00 | 2.00 | 2.00 | 3 |
| 4 | 3.25 | 3.25 | 3.30 | 2.50 | 4 |
| 5 | 5.00 | 5.00 | 5.17 | 3.00 | 5 |
| 6 | 7.25 | 7.25 | 7.66 | 3.50 | 6 |
| 7 | 10.00 | 10.00 | 10.80 | 4.00 | 7 |
| 8 | 13.25 | 13.25 | 14.64 | 4.50 | 8 |

On the ideal windows the plan reproduces the paper from L = 3 to 8. At L = 2 eq. (7)
leaves the shared stage Ts/2, so it needs the first op-amp's GBW and the total is 2, not
1.25, a listed miss of the test. The switch windows lose 2 ns each and drift above the
paper as the slot shrinks (+1.5 % at L = 4, +10.5 % at L = 8). At one gm/ID the current
follows GBW x load and the total 1 + (L-1)/2, shown beside it.

![Integrator current against order](loop_audio4_current.png)

For L = 4 our timing needs 0.824 of the conventional current by eq. (8) on the switch
windows (0.8125 ideal, 0.629 at one gm/ID). With the plan's own betas and loads the first
op-amp's 7.34 pF dominates, and `boma-sizer loop` prints a ratio of 1.018 by eq. (8) and
0.953 at one gm/ID: the shared op-amp is cheap beside a first stage sized for kT/C, and
the conventional modulator's later op-amps would be as cheap.

## Noise check

`make noisecheck` (`python -m boma.loop.noise --plan plans/audio4.json`) puts the first
integrator's noise into a static case: Cs1 (3.711 pF) charged through a 1 kOhm switch, with
the first op-amp's white-floor limit (6.02e-17 V^2/Hz) in series. An ngspice .noise run gives
each source's density and the integral over 42.9 kHz to 4.29 GHz (1/1000 to 100 times the
RC corner). The transient replaces each source by a trnoise source of amplitude
NA = sqrt(S / 2 NT), with NT = RC/20, and reads the capacitor's variance over 29.7 us (8000
independent samples, after 50 time constants).

| figure | value |
|---|---|
| .noise integral | 5.3518e-9 V^2 (5.3523e-9 by hand) |
| transient variance | 5.2225e-9 V^2 |
| ratio | 0.976, expected 0.984 (trnoise's sinc^4 roll-off and the band), sigma 0.016 |
| limit | 10 % in power, 5.3 sigma from the expected ratio |

Doubling the switch source's amplitude gives a ratio of 1.69 and doubling the op-amp's 3.22
(`make noisecheck` with `--double switch` and `--double opamp`), and both fail, as
tests/test_noise.py requires. ngspice 45 fills trnoise's random pool from
its process id at start-up, and neither `set rndseed`, `setseed` nor `.option seed` fixes it,
so the record differs from run to run. The tolerance is therefore statistical: a correct
run fails about 6 times in 1e8. The test that two runs with one seed match stays in as a
listed miss, and a trrandom source, which does take `setseed`, gives the same check on a
fixed record (ratio 1.022).

## SQNR

The output is analysed with a coherent FFT of 2^16 points and a 7-term Blackman-Harris
window. The signal is the tone's main lobe (±7 bins) and the noise is every other bin from
20 Hz to 20 kHz, leaving out the main lobes of harmonics 2 to 5. The sweep in the plan runs
20 amplitudes from -100 to -1 dBFS at once, and the peak is taken up to the scaling
amplitude. It peaks at 131.9 dB at -6 dBFS, as before, because scaling does not change
the bits.

![Output spectrum at -6 dBFS](loop_audio4_spectrum.png)

The SQNR against OSR at -6 dBFS, each OSR with its own NTF (`boma.loop.checks.sqnr_against_osr`,
plotted by `python doc/figures/loop_audio4.py plans/audio4.json`):

| OSR | 32 | 64 | 128 | 256 |
|---|---|---|---|---|
| SQNR | 75.3 dB | 103.5 dB | 131.9 dB | 159.5 dB |

A straight-line fit gives 28.1 dB per octave against (2L+1) x 3.01 = 27.1 dB, within the
check's 3 dB.

![SQNR against OSR](loop_audio4_sqnr_osr.png)

The OSR 128 value misses its second check. The NTF's in-band noise integral with an error
power of 1/3 predicts 123.8 dB, and the loop reads 8.1 dB more (limit 3 dB). The 1-bit
quantizer settles at an effective gain of 1.71 on the unscaled x4 (the mean of v x4 over
the mean of x4 squared, from the script named under Window), which alone lowers the in-band noise by 4.7 dB against the
unity-gain estimate. The miss stays listed in the pending row of the SQNR check.

### Window

The window figures and the effective gain come from a one-off Python script of 2026-12-23 that runs the
unscaled loop at -6 dBFS on the plan's tone and reads the record with `boma.loop.spectrum.analyse` (numpy's
`hanning` by hand). tests/test_loop_checks.py makes the same comparison at an amplitude of 0.5. The windows
read:

| window | SQNR |
|---|---|
| 7-term Blackman-Harris | 131.9 dB |
| Hann, periodic | 131.0 dB |
| Hann, symmetric (numpy's `hanning`) | 111.3 dB |
| rectangular | 54.2 dB |

The design review's 111 dB for Hann is the symmetric form, whose far sidelobes stay high
because it is not periodic in the record. The periodic Hann reads within 1 dB of the
7-term window here, so only the rectangular and the symmetric Hann fail on this record.
Tests hold both of those far below the 7-term window, and the periodic Hann case stays in
as a listed miss.

## Second simulation

`boma.loop.deck` writes the plan's ideal switched-capacitor network as an ngspice deck:
VCVS op-amps of gain 1e8, switches of 100 ohm and 1e12 ohm, 1 pF integrating capacitors,
the shared op-amp with every Ci_k switched in for its own slot and floating otherwise, a
hold capacitor and a sign source as the comparator, and a latch that changes the bit only
in the non-overlap gap after phi1c. The network is built from the switch windows alone and
never reads the model's delay table. A branch of negative sign samples an inverted copy of
its source, because an open switch between a source and the virtual ground leaks about
1e-7 V into the integrator every period. The input is held at its value at the end of phi1
for each period.

`boma-sizer loop --second-sim plans/audio4.json` runs 300 periods at -6 dBFS and 20 kHz,
reads the bits, and compares the four states two ways: one period of the numpy loop from
ngspice's previous states and bits at every sample, and the whole record replayed from the
bits alone. Both must stay within 2 % of the 0.5 V swing target at every sample. The
committed deck benches/loop/audio4.sp is the generator's output for plans/audio4.json.

| --shared-from | one period, worst | bits alone, worst (stage 4) | largest state |
|---|---|---|---|
| 2 | 0.106 uV | 7.07 mV (1.41 %) | 0.415 V |
| 3 | 0.035 uV | 3.39 mV (0.68 %) | 0.419 V |
| 4 | 0.035 uV | 2.77 mV (0.55 %) | 0.408 V |

The rows for sharing from stages 3 and 4 are runs of the earlier plans of 2026-12-24, whose
DAC level was 0.6 V. Doubling the DAC level halves the DAC coefficients, and the replay of
stage 4 on today's plan drifts twice as far (3.79 mV before), still inside the 2 %.

The planted fault tests/faults/loop_delay.patch makes stage 3 of the numpy loop take stage 2's
result of the previous period. On plans/audio4.json it moves stage 3 by 59.4 mV in one
period (12 % of full scale) and the bits-alone replay leaves the band at the first sample,
so the command exits 1.

## Benchmark

The plan's sweep of 20 amplitudes x 2^16 samples and its scaling on the record set, timed by
`python -m boma.loop.benchmark plans/audio4.json` on one core (taskset -c 6, the earlier plan of 2026-12-24):

| run | time |
|---|---|
| sweep, all amplitudes at once | 0.84 s |
| sweep, one amplitude at a time | 16.05 s |
| record set, search over 6 amplitudes (2,340 records) | 7.20 s |
| record set at the scaling amplitude, with the sample of every largest step and move | 3.19 s |

Both sweeps give the same bits. The budget is 10 s for the sweep. `boma-sizer loop` takes
about 11 s for the reference modulator's loop alone, and 41 s with `--ports`, whose six
candidate scalings, the drawn loop's survey, its kick scan and its SQNR sweep add about 30 s
(`make plan`, 2026-12-24).
