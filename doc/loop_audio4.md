# Loop plan of the audio modulator

The loop plan is what `boma-sizer loop` derives from the order, OSR, band and sharing of a
single-bit modulator: the clock plan's slot timing and difference equations, an NTF with
optimised zeros, the coefficients that realise it for exactly those delays, the capacitor
ratios, and swings scaled to the op-amp's output range. The committed plan of the reference
modulator is plans/audio4.json, written by

```
boma-sizer loop --order 4 --osr 128 --bw 20e3 --shared-from 2 -o plans/audio4.json
```

Every figure below comes from that plan or from the commands named with it. The plan, its
scaling, the second simulation and the benchmark are runs of 2026-12-24, the rest of
2026-12-23. A test holds the committed plan to what the command writes.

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
0.1 V is kept as margin. The DAC level is 0.6 V differential, so full scale at the input is
the op-amp's peak output. The quantizer reads only the sign of x4, and the scaling of
stage 4 moves the linear model's quantizer gain to 1.767.

| stage | Cs/Ci | Cdac/Ci | Cres/Ci | swing at -5 dBFS (set) | swing at -6 dBFS (tone) |
|---|---|---|---|---|---|
| 1 | 0.1246 (b) | 0.1246 | 4.132e-4 (from x2) | 0.500 V | 0.436 V |
| 2 | 0.1685 | 0.1795 | | 0.500 V | 0.438 V |
| 3 | 0.3618 | 0.3092 | 9.780e-4 (from x4) | 0.500 V | 0.458 V |
| 4 | 0.4568 | 0.3144 | | 0.500 V | 0.404 V |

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
| 2 | 0.044 uV | 3.79 mV (0.76 %) | 0.415 V |
| 3 | 0.035 uV | 3.39 mV (0.68 %) | 0.419 V |
| 4 | 0.035 uV | 2.77 mV (0.55 %) | 0.408 V |

The planted fault tests/faults/loop_delay.patch makes stage 3 of the numpy loop take stage 2's
result of the previous period. On plans/audio4.json it moves stage 3 by 59.4 mV in one
period (12 % of full scale) and the bits-alone replay leaves the band at the first sample,
so the command exits 1.

## Benchmark

The plan's sweep of 20 amplitudes x 2^16 samples and its scaling on the record set, timed by
`python -m boma.loop.benchmark plans/audio4.json` on one core (taskset -c 6, 2026-12-24):

| run | time |
|---|---|
| sweep, all amplitudes at once | 0.84 s |
| sweep, one amplitude at a time | 16.05 s |
| record set, search over 6 amplitudes (2,340 records) | 7.20 s |
| record set at the scaling amplitude, with the sample of every largest step and move | 3.19 s |

Both sweeps give the same bits. The budget is 10 s for the sweep. `boma-sizer loop` takes
about 11 s in all for the reference modulator.
