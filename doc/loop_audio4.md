# Loop plan of the audio modulator

The loop plan is what `boma-sizer loop` derives from the order, OSR, band and sharing of a
single-bit modulator: the clock plan's slot timing and difference equations, an NTF with
optimised zeros, the coefficients that realise it for exactly those delays, the capacitor
ratios, and swings scaled to the op-amp's output range. Given the shared op-amp's port
figures, it adds the capacitors, the noise budget, and for every amplifier and slot the
feedback factor, load, step, move, start distance, GBW, slew rate and gain that the op-amps
are sized to. The committed plan of the reference modulator is plans/audio4.json, written by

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

The sizer (`make opamp`, 2026-12-24) then redid the requirements on the sized op-amp's
ports: Cin 64.2 to 56.5 fF, Cout 129.1 to 116.0 fF and the white noise 6.76e-16 to
2.52e-16 V^2/Hz. The capacitors, the polarity, the scale and the start states stayed the
same; the slot figures moved by at most 1.3 % (i3's beta 0.6439 to 0.6524, the sizer's GBW
43.74 to 43.43 MHz, i2's slew floor 66.65 to 66.85 V/us), and the predicted SNR with the
measured shared op-amp rose from 90.9 to 91.1 dB. The committed plan is that one, and the
figures below are of the plan before it, made from the first cut's ports.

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

The first stage is sized for a peak SNR of 92 dB at the amplitude at which the swings are
scaled, -5 dBFS, so that the stretch row of 90 dB keeps 2 dB in hand (`--snr-db`). That
amplitude is 0.675 V peak differential, 0.2277 V^2, so the in-band noise may total
1.44e-10 V^2. The plans before this one took the budget at the largest stable amplitude,
-4.5 dBFS, where stage 4 of the record set peaks at 0.613 V, past the op-amp's 0.6 V range
(design review, finding 29), and the move to -5 dBFS makes every kT/C-sized capacitor
12 % larger (Cs1 from 3.711 to 4.164 pF). The ideal loop's quantization noise takes 1.2e-14 V^2 of it, and the rest is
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
the GBW of eq. (3), the shared op-amp taken at its largest GBW and largest load):

| stage 2's share | Ci1 | Ci2 | beta x CL in i2 | first op-amp | shared op-amp | sum |
|---|---|---|---|---|---|---|
| 10 % | 59.1 pF | 7.60 pF | 1445 fF | 124.8 | 59.6 | 184.4 |
| 15 % | 62.6 pF | 5.07 pF | 1031 fF | 124.4 | 42.7 | 167.1 |
| 20 % | 66.6 pF | 3.80 pF | 824 fF | 128.0 | 34.2 | 162.3 |
| 25 % | 71.2 pF | 3.04 pF | 699 fF | 134.0 | 29.1 | 163.1 |
| 30 % | 76.4 pF | 2.53 pF | 616 fF | 141.7 | 25.8 | 167.5 |
| 40 % | 89.6 pF | 1.90 pF | 511 fF | 162.9 | 21.5 | 184.4 |

The shared op-amp alone would prefer a larger share, so the sizer may move stage 2's share
up by 5 % for 0.5 % more integrator current.

Each side of a capacitor C leaves a charge noise of kT C in the sampling and again in the
integrating phase. A stage therefore adds 4 kT (Cs + Cdac + Cres) / Ci^2 of differential
noise to its state every period, white up to fs/2, of which 1/OSR falls in band. Referred
to the input of stage 1 (gain 1/b^2) this is the familiar

    N = 2 (sides) x 2 (phases) x kT / Cs1 x (1 + Cdac1/Cs1) / OSR = 8 kT / (Cs1 OSR)

for Cs1 = Cdac1, taken at 85 C, the hottest signed-off temperature. An op-amp's input
noise reaches the state multiplied by (Cs + Cdac + Cres + Cin) / Ci. Its white floor is
sampled over the closed loop's noise bandwidth, pi/2 beta GBW = alpha / 4T with the GBW of
eq. (3) (21.7 MHz for the first op-amp, 33.0 MHz for the shared one), and its flicker above
the floor counts in band directly. The sizer's GBW figure below is up to 1.5 times that of
eq. (3), so an op-amp built to it samples more of its white floor than this budget counts.

| stage | kT/C in band | op-amp allowance | op-amp white-floor limit | first cut's op-amp |
|---|---|---|---|---|
| 1 | 7.47e-11 V^2 | 3.73e-11 V^2 | 5.4e-17 V^2/Hz (7.3 nV/rtHz) | 1.33e-9 V^2 |
| 2 | 1.92e-11 V^2 | 9.58e-12 V^2 | 2.7e-16 V^2/Hz (16.4 nV/rtHz) | 5.28e-11 V^2 |
| 3 | 9.58e-13 V^2 | 4.8e-13 V^2 | 9.9e-16 V^2/Hz | 7.2e-13 V^2 |
| 4 | 3.8e-15 V^2 | 4.8e-13 V^2 | 2.3e-13 V^2/Hz | 3.1e-15 V^2 |

The plan predicts 92.03 dB with every op-amp at its allowance. The first cut of
opamp_shared (`make ports`: 26.0 nV/rtHz floor at 1.4 MHz and 105.6 nV/rtHz mean over the
band, at tt and 27 C) would add 5.5 times stage 2's allowance and leave 90.9 dB, so its
noise is a requirement of the shared op-amp's next sizing (design review, finding 35). The first op-amp is not drawn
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
| 1 | 4164 fF | 16 : 1 : 1 | 66.63 pF | 4.164 pF | 4.164 pF | +0.32 %, +0.32 % |
| 2 | 57.59 fF | 66 : 11 : 6 | 3.801 pF | 0.633 pF | 0.346 pF | -1.08 %, +1.28 % |
| 3 | 14.65 fF | 26 : 7 : 3 | 0.381 pF | 102.6 fF | 44.0 fF | -0.78 %, -0.46 % |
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
- eq. (3): GBW_k = alpha / (2 pi beta_k T), alpha = ln(2^12) = 8.318, T the switch window
- A0 >= 10 OSR = 1280 (62.14 dB) for both op-amps

Eq. (3) counts 12 bits of settling from a start one step away and leaves no time for
slewing, corners or extraction (design review, finding 25). The settle bench starts each
state from the previous slot's output, so the distance to settle is e0, the largest
distance from an exported start state (below) to the slot's final value, into a band of
2^-12 of the slot's largest step. The sizer therefore sizes to

- GBW_k = ln(e0/band) / (2 pi beta_k T_lin), with T_lin = 0.8 T - t_slew
- SR_k = 2 pi GBW_k beta_k dVo_k (eq. (4)), with dVo_k the larger of the step and the move
- t_slew = (kick / beta_k - dVo_k) / SR_k where the kick exceeds beta_k dVo_k, else 0

A fifth of the window (12.6 ns) is kept back for the passive corners, a second pole that
the picked slot does not set, and extraction, which cost the first cut 33 to 40 ns on the
plan's sets. At the slew floor of eq. (4) the input pair is linear up to beta dVo, so a
kick past that slews the output, and both times scale with the closed loop's time constant,
which makes GBW_k a closed form. The kick stays in the table as the first stage's
linear-range figure and sets no slew floor. Taken as a floor, 2 pi GBW times the kick
asked 102.2 V/us of i2 on the previous plan, which no input pair meets at 1.2 V (finding
24).

| amplifier | T | beta | CL | beta CL | dVo | move | e0 | ln(e0/band) | t_slew | eq. (3) GBW | GBW | SR | kick |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first | 95.66 ns | 0.888 | 8.22 pF | | 0.117 V | | | | | 15.58 MHz | | 10.19 V/us | |
| shared, i2 | 63.10 ns | 0.785 | 1050 fF | 824 fF | 0.194 V | 0.329 V | 0.329 V | 8.85 | 6.86 ns | 26.74 MHz | 41.13 MHz | 66.65 V/us | 0.617 V |
| shared, i3 | 63.10 ns | 0.644 | 404 fF | 260 fF | 0.221 V | 0.237 V | 0.237 V | 8.39 | 3.09 ns | 32.58 MHz | 43.74 MHz | 41.91 V/us | 0.236 V |
| shared, i4 | 63.10 ns | 0.658 | 337 fF | 222 fF | 0.212 V | 0.186 V | 0.186 V | 8.19 | 1.21 ns | 31.86 MHz | 40.18 MHz | 35.16 V/us | 0.167 V |

The first op-amp's row keeps eq. (3) and the slew of its step until it has start states of
its own. The worst slot of each requirement is picked by `boma.loop.budget.pick_worst`: the
eq. (3) floor at the least beta (i3, 32.58 MHz), the sizer's GBW at its largest figure (i3,
43.74 MHz), slew at the largest eq. (4) figure (i2, 66.65 V/us), phase margin at the
largest beta x CL (i2) and settling at the largest demand ln(e0/band) / beta (i3, 13.03).
The shared op-amp is therefore sized to 43.74 MHz and 66.65 V/us, 1.34 times the eq. (3)
floor, and its input pair must stay linear to 0.617 V in i2 or slew for 6.9 ns there.

The input kick is the op-amp's differential input just after the switches close, by charge
conservation on the summing node and the output node with the op-amp delivering no charge
yet: the output and Cout at the previous slot's output, Ci at the held state, Cs and Cdac
with their sampled charges, and the next stage's capacitor empty (in i4 the quantizer's
hold capacitor at its last sample of x4). In i2 the large Ci (3.80 pF) against 0.23 pF on the
output node lets the output jump with the input, so the kick is 2.4 times beta dVo. The
compensation capacitor is left out of the output node, which overstates the kick and the
jump of the output, so e0 is taken from the previous slot's output and never from the
kicked one.

### Start states of the settle bench

For every slot the plan scans all 390 records at -5 dBFS on the drawn loop and keeps, per
record, the sample of largest kick and the sample of largest e0. It exports three states
per slot (`make capsets` writes them to benches/opamp_shared/capsets.inc): the worst by
settling demand ln(e0/band) / beta, then the worst by kick and on down the kick ranking. A
state that lies within 5 % of an earlier one both in kick and in e0 is the same start and
is skipped, which also drops the mirror image of a kept state (design review, findings 26
and 31). Read literally, as differing by more than 5 % in both figures, the rule found no
third state in any slot, because every record's worst kick lies within 5 % of the largest
(`make plan` stopped with "only 2 start states"). The band of every state is 2^-12 of the
slot's largest step.

| state | ranked by | record, sample | kick | e0 | previous output | held | Cs input | DAC | final |
|---|---|---|---|---|---|---|---|---|---|
| i2_1 | demand | bin 17 from +1, 29,865 | -0.074 V | 0.329 V | 0.030 V | -0.344 V | -0.383 V | +1.2 V | -0.299 V |
| i2_2 | kick | bin 171 from +1, 878 | -0.617 V | 0.299 V | 0.201 V | 0.307 V | 0.506 V | +1.2 V | 0.500 V |
| i2_3 | kick | bin 17 from +1, 29,866 | +0.615 V | 0.320 V | -0.171 V | -0.299 V | -0.501 V | -1.2 V | -0.491 V |
| i3_1 | demand | bin 17 from +1, 29,860 | -0.079 V | 0.237 V | -0.277 V | -0.104 V | -0.277 V | +1.2 V | -0.040 V |
| i3_2 | kick | bin 17 from +1, 29,847 | +0.236 V | 0.083 V | -0.302 V | -0.165 V | -0.302 V | -1.2 V | -0.385 V |
| i3_3 | kick | bin 49 from +1, 52,525 | -0.234 V | 0.089 V | 0.290 V | 0.162 V | 0.290 V | +1.2 V | 0.378 V |
| i4_1 | demand | bin 75 from -1, 22,076 | -0.147 V | 0.186 V | 0.324 V | -0.055 V | 0.324 V | +1.2 V | 0.138 V |
| i4_2 | kick | bin 17 from +1, 29,847 | +0.167 V | 0.176 V | -0.385 V | 0.002 V | -0.385 V | -1.2 V | -0.209 V |
| i4_3 | kick | bin 123 from +1, 31,590 | -0.167 V | 0.167 V | 0.375 V | 0.000 V | 0.375 V | +1.2 V | 0.208 V |

The demand ranking adds i2_1, i3_1 and i4_1. The previous plan exported only the worst
kicks, whose i3 states moved 0.083 to 0.086 V against the slot's largest move of 0.237 V,
and whose three i2 states had kicks within 0.2 % of each other.

The settle bench runs all nine states in one ngspice run, so the demand states cost no
extra run. On the committed schematic at tt 27 C it took 7.29, 6.53 and 6.09 s in three
trials on the previous plan's sets and states, and 6.91, 7.78 and 6.23 s on these (timing
run of 2026-12-24 on a machine shared with other runs, whose script was not kept). The
slots settled in 88.48, 46.51 and 52.24 ns (i2, i3, i4) before and in 102.81, 50.22 and
52.24 ns after. The demand state is not the slowest of its slot there: i2_1 takes 102.8 ns
against 93.3 and 88.0 ns for i2_2 and i2_3, but i3_1 takes 45.35 ns against the slot's
50.22 ns and i4_1 49.70 ns against 52.24 ns. The kick states of i3 and i4 start past the
input pair's linear range, so slewing may cost the first cut more there than the larger e0
does; no run separated the two.

In i3 and i4 the previous output and the sampled input are the same voltage, because the
next stage samples the previous stage's result in that stage's own slot.

On these sets the first cut of opamp_shared, compensated for the provisional sets of beta
0.47, misses pm_i2 (26.22 deg) and settle_i2 (118.1 ns) on the schematic, and after
extraction the phase margin of every slot (pm_i2 10.14 deg), while the settle bench gives
no value at 6 of the 9 points (Shared op-amp, first cut: "On the plan of -5 dBFS", runs of
2026-12-24). The sized design that replaced it meets every one of these rows ("Shared
op-amp, sized design").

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
op-amp's 8.22 pF dominates, and `boma-sizer loop` prints a ratio of 1.019 by eq. (8) and
0.962 at one gm/ID: the shared op-amp is cheap beside a first stage sized for kT/C, and
the conventional modulator's later op-amps would be as cheap.

## Noise check

`make noisecheck` (`python -m boma.loop.noise --plan plans/audio4.json`) puts the first
integrator's noise into a static case: Cs1 (4.164 pF) charged through a 1 kOhm switch, with
the first op-amp's white-floor limit (5.38e-17 V^2/Hz) in series. An ngspice .noise run gives
each source's density and the integral over 38.2 kHz to 3.82 GHz (1/1000 to 100 times the
RC corner). The transient replaces each source by a trnoise source of amplitude
NA = sqrt(S / 2 NT), with NT = RC/20, and reads the capacitor's variance over 33.3 us (8000
independent samples, after 50 time constants).

| figure | value |
|---|---|
| .noise integral | 4.3852e-9 V^2 (4.3856e-9 by hand) |
| transient variance | 4.2434e-9 V^2 |
| ratio | 0.968, expected 0.984 (trnoise's sinc^4 roll-off and the band), sigma 0.016 |
| limit | 10 % in power, 5.3 sigma from the expected ratio |

Doubling the switch source's amplitude gives a ratio of 1.81 and doubling the op-amp's 3.16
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
about 11 s for the reference modulator's loop alone, and 32 s with `--ports`, whose six
candidate scalings, the drawn loop's survey, its scan of kicks and start distances and its
SQNR sweep add about 20 s (`make plan`, 2026-12-24, with other runs on the machine).
