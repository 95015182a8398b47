# Shared op-amp, sized design

opamp_shared is now sized by the tool. `make opamp` (boma-sizer opamp --role shared) reads the
loop plan and the gm/ID tables at tt, ss and ff and -40, 27 and 85 C, chooses every device
group, the compensation capacitor and the nulling resistor, and writes
cells/opamp_shared.sizes.toml with its predictions in cells/opamp_shared.sizing.json. It then
reads the sized schematic's ports (.op and .noise), redoes the plan's requirements and sizes
again, until the design sized on a plan is the one whose ports made it. The schematic and
the layout are generated from the sizes file as before, and `make sizecheck` (in CI) holds
the committed sizes equal to a fresh run.

## Circuit

| part | devices | what it does |
|---|---|---|
| input pair | m1a, m1b: nfet, L 1 um, 5 fingers of 2 um, 30 uA each | NMOS pair at vcmi = 0.9 V |
| tail | m5: nfet, L 1 um, 24 fingers, 60 uA | the CMFB's output branch, mirrored 4 to 1 from the diode mc7 |
| loads | m3a, m3b: pfet, L 2 um, 36 fingers; cascodes m3ca, m3cb: L 0.35 um, 18 fingers of 4 um | gate vbp and vbpc from the bias network |
| second stage | m6a, m6b: nfet, L 0.35 um, 10 fingers; m7a, m7b: pfet, L 2 um, 87 fingers, 72.5 uA each | class-A common-source stage |
| compensation | cca, ccb: cap_mim_m3_1 18.7 x 18.7 um; rza, rzb: res_high_po_0p35, 1.5 um | Miller capacitors from each output to its first-stage output through the nulling resistor |
| CMFB | the first cut's divider and amplifier, now at 10 uA a side with 25 uA loads; tail mc5 mirrored from the replica mbr, mbrc | drives the tail through cmn |
| bias | mb, mbn, mbc (vbpc), mbn2, mbp, mbpc (vbp), mpbn, mbnc (vbnc), mpr, mprc (replica reference) | all from the one ibias reference |

The ports, vcm, vcmi and ibias are those of the first cut ("Shared op-amp, first cut").

## Why the topology changed

The first cut's folded-cascode first stage cannot meet the sizer's rules within 350 uA. The
figures of this section come from table lookups, operating points and a signoff run made
while the design was chosen on 2026-12-24, whose scripts were not kept, and the currents
from a hand calculation on them.
Its input-referred white noise carries the folding sources and sinks beside the input pair,
2 (sth1 + sth2 + sth8)/gm1^2, which the tables give as 5.47e-16 V^2/Hz for the first cut
(6.76e-16 measured by the ports run) against the allowance of 2.70e-16 on the plan of the
first cut's ports (2.74e-16 on the converged plan, where the sized design reads 2.52e-16). With the
fold devices at a gm/ID of about 7, the noise rule needs gm1 of about 530 uS, so the first
stage alone takes about 280 uA (input and fold branches, both sides), and the slew floor of
eq. (4) at i2's load of 1.07 pF takes about 170 uA more in the second stage (both by hand).

The sized design therefore has an NMOS input pair with cascoded PMOS loads, so only the
loads add noise, and an NMOS common-source second stage. The NMOS second stage holds the
first stage's output at one nfet gate voltage, whose spread over the nine points is far
smaller than that of pfet_01v8_lvt (0.32 to 0.80 V at gm/ID 10 and L 0.5 um), so the
cascoded loads keep their headroom. Compensation returned to the load cascode's source, as
the first cut returned it to the fold node, puts a left half-plane zero at gm of the
cascode over Cc, close to gm1/Cc, so the loop gain flattens near the crossover. This is also
why the first cut's i2 margin collapsed on the plan's capacitor sets. The nulling resistor
moves the Miller zero into the left half-plane past the crossover instead.

The CMFB amplifier is the first cut's, now driving the tail. Its own tail mc5 is mirrored
from a replica (mbr, whose drain mbrc holds at the pair's source voltage), because the plain
mirror from ibias ran 4.5 % low at that drain voltage and left the output common mode 7 to
11 mV off on the schematic (operating point at tt 27 C and the cm bench at the nine points).
The tail mirrors the diode 4 to 1: at 8 to 1 the common-mode loop crossed over near the pole
at cmn, and its margin after extraction was 36.7 deg at ff 85 C (the first signoff run of the
sized design).

## Sizing steps

- Mirrors: every current is a whole number of 2.5 uA NMOS fingers or 5/6 uA PMOS fingers at
  L = 2 um (1 um for the tail and its diode), so the loads, the tail, the second-stage sources
  and the CMFB follow ibias in ratio.
- Input pair: L from the table's lengths (0.5, 0.7, 1.0, 1.4 um) and gm/ID from 12 to 20 at
  tt 27 C give the finger count. The noise rule 2 (sth1 + sth3)/gm1^2 at tt 27 C must stay
  within 0.9 of the plan's allowance, which the ports run reads back (finding 35).
- Cc: the largest square MIM that keeps gm1/(2 pi Cc) at the plan's GBW or above at ss 85 C,
  with the MIM 13.6 % larger there, and Itail/Cc at 1.1 times eq. (4) or above. A larger Cc
  only lowers the crossover against the second pole.
- Second stage: 20 to 150 uA, L 0.35 to 0.5 um, gm/ID 8 to 16. Its sourcing slew rate
  2 I6/(CL + Cout + Cc) must meet 1.1 times eq. (4) in every slot.
- Nulling resistor: 1.5 to 3 times 1/gm6 at tt 27 C, at least 1.5 um long, because shorter
  bodies bring the end contacts' nitride cuts closer than npc.2 allows. Its resistance per
  um and at its ends comes from an ngspice run at each of the nine points.
- Every candidate is solved at all nine points and in every slot with a four-node
  small-signal model (first-stage output, load cascode source, the node between Rz and Cc,
  output) built from the tables, with the overlap capacitances of the kit's models and
  20 fF of wiring on the first-stage output and the output. It must keep the second pole at
  2.5 times the loop's crossover or more and 60 deg of margin, an A0 of 63.14 dB (the plan's
  62.14 dB and 1 dB) and Vds >= Vdsat + 50 mV for the signal path with the outputs at 0.25
  and 0.85 V. The least-current candidate that meets every rule wins, and among equal
  currents the one with the largest least margin.
- Iteration: size, ports and plan repeat until the design sized on a plan is the one whose
  ports made it. Here the designs of 290 and 295 uA each give the other's plan (the second
  stage's 2.5 uA step moves Cout and so i4's CL by 0.66 %), so the sizer keeps the 295 uA
  design, the least-current one of the two that meets every rule on both plans. The record
  surveys are run once per process and reused.

## Predicted against measured

Runs of 2026-12-24: the sizer (`make opamp`), the schematic at the nine points
(`make prelayout`), the GBW and slew check (`make gbwcheck`) and `signoff run
signoff/opamp_shared.toml` on the extracted layout (parasitics = "c"; the clean-clone CI run of
the same day printed the same figures). The extracted
column is the worst over the nine points, with the point.

| row | limit | sizer (worst point) | schematic | extracted |
|---|---|---|---|---|
| dc_gain | at least 62 dB | 63.68 dB (ss 85 C) | 63.83 dB (ff 85 C) | 63.66 dB (ff 85 C) |
| pm_i2 | at least 55 deg | 81.0 deg (ff 85 C) | 83.70 deg (ff 85 C) | 76.90 deg (ff 85 C) |
| pm_i3 | at least 55 deg | 94.2 deg (ff 85 C) | 95.88 deg (ff 85 C) | 89.61 deg (ff 85 C) |
| pm_i4 | at least 55 deg | 95.7 deg (ff 85 C) | 97.26 deg (ff 85 C) | 90.81 deg (ff 85 C) |
| settle_i2 | at most 63.1 ns | 35.03 ns (macro-model, ss 85 C) | 36.62 ns (ss 27 C) | 35.16 ns (ss 85 C) |
| settle_i3 | at most 63.1 ns | 42.36 ns (macro-model, ss 85 C) | 41.97 ns (ss 85 C) | 42.10 ns (ss 85 C) |
| settle_i4 | at most 63.1 ns | 41.60 ns (macro-model, ss 85 C) | 41.22 ns (ss 85 C) | 41.50 ns (ss 85 C) |
| swing | at least 1.2 Vpp | 1.539 Vpp (ff 85 C) | 1.313 Vpp (ff 85 C) | 1.314 Vpp (ff 85 C) |
| cm_i2, i3, i4 | at most 10 mV | not predicted | 4.56 mV (ff -40 C) | 5.54 mV (ff -40 C) |
| cm_i2_mc, i3, i4 | at most 10 mV | not predicted | not run | 22.1 mV (sample 27), listed in signoff/pending |
| supply_current | at most 350 uA | 295.0 uA | 314.8 uA (ff 85 C) | 314.4 uA (ff 85 C) |

Margins after extraction: settling 44 % (i2), 33 % (i3) and 34 % (i4) below 63.1 ns, phase
margin 21.9 deg above 55 deg in i2, gain 1.66 dB, swing 0.114 Vpp and supply current
35.6 uA. The project's own rows hold too: pm_cm_i2 51.5 deg against 45 deg, cm_recovery_i2
35.6 ns against 40 ns, start-up 1.99 us against 5 us. The sizer predicts the supply current
6 % low, because m7a and m7b sit at a source-drain voltage of 0.65 V against 0.3 V in their
reference and carry that much more; its swing is the headroom bound and not the 6 dB
gain-loss figure of the swing bench.

The macro-model is a two-stage transient of each slot from the exported start states, with
the sizer's figures at ss 85 C: a tanh pair into the Miller node, the nulling resistor and
Cc, and a second stage that sinks freely but sources at most its PMOS current. Beside it the
sizer runs the settle bench on the sized schematic at the same point.

| slot | macro-model | share of the slot spent slewing | settle bench, sized schematic |
|---|---|---|---|
| i2 | 35.03 ns | 3.3 % | 36.38 ns |
| i3 | 42.36 ns | 0.0 % | 41.97 ns |
| i4 | 41.60 ns | 0.0 % | 41.22 ns |

The lightest feedback factor is i3's (0.653), which is also the slot of the largest
settling demand, so a picker taking the lightest factor sizes to the same 43.43 MHz and the
same design (35.03, 42.36 and 41.60 ns). The lightest-beta fault therefore cannot fire on
this plan.

GBW and slew rate at tt 27 C, predicted by the sizer against ngspice on the sized schematic
(GBW as the open-loop gain times frequency a decade below the loop's crossover in the slot's
network, slew rate as the slope of a 2.4 V step between 20 and 60 % of the output's move):

| slot | GBW predicted | GBW measured | slew predicted | slew measured |
|---|---|---|---|---|
| i2 | 79.56 MHz | 75.83 MHz (0.953) | 81.41 V/us | 80.28 V/us (0.986) |
| i3 | 79.56 MHz | 76.27 MHz (0.959) | 84.43 V/us | 123.59 V/us (1.464) |
| i4 | 79.56 MHz | 76.30 MHz (0.959) | 84.43 V/us | 135.03 V/us (1.599) |

The GBW of every slot and the slew rate of i2 agree within 5 %. In i3 and i4 the step's
slope is 1.46 and 1.60 times Itail/Cc, because the CMFB drives the tail and raises its
current while the outputs slew apart. This stays a listed miss of the check
(tests/test_sizer.py) and in signoff/pending.

## Plan to netlist

`make opamp` took 81 s on a shared machine (run of 2026-12-24): 35.6 s for the first
iteration (with the seven record surveys), 22.6 s for the second, about 6 s for the third,
which finds the two-design cycle, and the rest for the macro-model, the settle bench and the
schematic. The architecture's budget is 60 s, so this benchmark is over it by about a third.

## Planted faults

From the signoff run inside the clean-clone CI run of 2026-12-24 on the sized design (and the unit tests for gbw_2pi):

| fault | must fail | result |
|---|---|---|
| cmfb_open | lvs | caught: cms split from the mc1 gate |
| small_second_pair_gain (m6a, m6b cut from 10 fingers to 1) | dc_gain | caught: 47.29 dB at ss 85 C, 9 of 9 points out |
| small_second_pair (the same patch) | pm_i2 | caught: 39.01 deg at ff 85 C, 9 of 9 points out (at 2 fingers it was caught by only 0.06 deg, so the patch takes 1) |
| large_second_pair (10 fingers to 60) | pm_i2 | not caught, listed: 83.7 deg at ff 85 C on the schematic (make prelayout on the patched schematic, 2026-12-24; dc_gain 53.2 dB there), because the nulling resistor's zero and not the pair's gate sets the margin |
| gbw_2pi (the sizer's GBW without 2 pi) | the GBW and slew check | caught by tests/test_faults.py: every GBW row at about 1/(2 pi) of the prediction |
