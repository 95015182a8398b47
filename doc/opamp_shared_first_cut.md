# Shared op-amp, first cut

opamp_shared is the fully differential two-stage op-amp with continuous-time CMFB that
integrates stages 2, 3 and 4 of the 4th-order audio modulator in turn, one third of the
sampling period each. This first cut is sized by hand, before the tool that will size it
from the loop plan exists. Its sizes are in cells/opamp_shared.sizes.toml; the schematic
cells/opamp_shared.spice and the layout are both generated from that file
(`make cells layout`).

Verdict of the signoff run on this design: **SIGNOFF OPEN**. DRC, LVS and extraction are
clean; 11 of the 17 binding rows are met after extraction at all nine points; the three
settling rows and the three mismatch rows of the common mode are not, and stand in
signoff/pending with their best figures.

## Circuit

| part | devices | what it does |
|---|---|---|
| input pair | m1a, m1b: nfet_01v8_lvt, L 1 um, 6 fingers of 2 um | NMOS pair with its common mode at vcmi = 0.9 V (design review, finding 3) |
| tail | m5: L 2 um, 12 fingers, 30 uA | mirrored from ibias (10 uA into mb) |
| folding sources | m2a, m2b: pfet_01v8_lvt, L 2 um, 36 fingers, 30 uA each | gate vbp from a cascoded PMOS diode (mbp, mbpc) |
| PMOS cascodes | m4a, m4b: L 0.35 um, 18 fingers, gate vbpc | fold nodes fn, fp to the first-stage outputs s1n, s1p |
| NMOS sinks | m8a, m8b: L 2 um, 6 fingers, 15 uA each, gate cmn from the CMFB; cascodes m9a, m9b (L 0.5 um, gate vbnc) | the CMFB sets the first stage's output common mode through these |
| second stage | m6a, m6b: pfet, L 1 um, 28 fingers of 4 um; m7a, m7b: nfet, L 2 um, 40 fingers, 100 uA each | class-A common-source stage |
| compensation | cca, ccb: cap_mim_m3_1 17 x 17 um (about 0.60 pF) from each output to the fold node of the same signal path | indirect (cascode) compensation: the cascode passes the capacitor's current, so there is no feed-forward zero and no nulling resistor is needed |
| CMFB sense | rsa, rsb (10 segments each) from the outputs and rsu (5 segments) from vdd to cms; csa, csb (5 x 5 um) and csu (3 x 3 um) in parallel | cms = (outp + outn)/4 + vdd/2; the capacitors keep the divider's ratio at high frequency |
| CMFB reference | rra (5 segments) from vcm and rru (5 segments) from vdd to cmr | cmr = (vcm + vdd)/2, the same ratio as the sense divider |
| CMFB amplifier | mc1, mc2: nfet, L 1 um, 4 fingers; tail mc5 15 uA; PMOS loads mpa, mpb (15 uA, cascoded by mpac, mpbc); cascoded NMOS diodes mc7/mc7c, mc8/mc8c | the current left over in mc7 is mirrored 2:1 into m8a, m8b |
| bias | mb, mbn, mbc (vbpc), mbn2, mbp, mbpc (vbp), mpbn, mbnc (vbnc) | all from the one ibias reference |

Every resistor segment is sky130_fd_pr__res_high_po_0p35, 75 um long. An earlier
version used res_xhigh_po; its voltage coefficient gave the DC solver false solutions
with internal nodes hundreds of volts outside the rails, so the divider moved to
res_high_po. The CMFB is continuous-time: the op-amp serves a different integrator in each
slot with no reset phase of its own, so a switched-capacitor CMFB would need its own clock
phases inside every slot; the resistive divider needs none, and its 0.55 V target comes
straight from vcm.

Ports: inp inn outp outn vcm ibias vdd vss. vcm is 0.55 V in every bench, ibias 10 uA
from the testbench, and the input common mode vcmi 0.9 V comes from the benches' own
reference. The layout is 247.7 x 241.3 um (59 890 um², figure printed by the signoff run).

## Hand calculation

The table below is generated: `python -m boma.opamp.firstcut` (module
src/boma/opamp/firstcut.py) runs one ngspice .op of the schematic at tt, ss and ff, 27 C,
reads gm, gm/ID, the device capacitances and the supply current, and predicts the rest by
hand formulas: GBW = gm1/(2 pi Cc), the GBW that 12-bit settling in 63.1 ns needs at each
slot's beta, the second pole, the differential slew rate min(Itail/2, Isink)/Cc against
the output's own limit, the time to slew the 1.0 V move of the second review (case 1) and
the closed-loop time constant. The formulas are pinned by tests/test_firstcut.py with the
hand values 41.96 MHz and 39.5 V/us of the architecture. The run of 2026-12-23 printed:

| corner | gm1 (uS) | gm1/ID | gm6 (uS) | Cin (fF) | C1 (fF) | Cout (fF) | idd (uA) | worst Vds-Vdsat (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27C | 236 | 16.3 | 939 | 56 | 472 | 60 | 320 | 74 |
| ss_rhigh_chigh_27C | 233 | 16.2 | 966 | 56 | 460 | 60 | 319 | 63 |
| ff_rlow_clow_27C | 239 | 16.5 | 907 | 55 | 485 | 59 | 321 | 75 |

| corner | slot | beta | CL (pF) | GBW (MHz) | GBW needed (MHz) | p2 (MHz) | p2/(beta GBW) | PM (deg) | SR diff. (V/us) | SR needed (V/us) | slew of the move (ns) | tau (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C | i2 | 0.474 | 0.67 | 62.2 | 44.3 | 150 | 5.09 | 78.9 | 48 | 39.5 | 20.9 | 5.41 |
| tt_27C | i3 | 0.474 | 0.67 | 62.2 | 44.3 | 150 | 5.09 | 78.9 | 48 | 39.5 | 20.9 | 5.41 |
| tt_27C | i4 | 0.474 | 0.47 | 62.2 | 44.3 | 178 | 6.03 | 80.6 | 48 | 39.5 | 20.9 | 5.41 |
| ss_rhigh_chigh_27C | i2 | 0.474 | 0.67 | 61.3 | 44.3 | 158 | 5.45 | 79.6 | 48 | 39.5 | 21.0 | 5.48 |
| ss_rhigh_chigh_27C | i3 | 0.474 | 0.67 | 61.3 | 44.3 | 158 | 5.45 | 79.6 | 48 | 39.5 | 21.0 | 5.48 |
| ss_rhigh_chigh_27C | i4 | 0.474 | 0.47 | 61.3 | 44.3 | 187 | 6.46 | 81.2 | 48 | 39.5 | 21.0 | 5.48 |
| ff_rlow_clow_27C | i2 | 0.474 | 0.67 | 63.0 | 44.3 | 141 | 4.71 | 78.0 | 48 | 39.5 | 20.8 | 5.33 |
| ff_rlow_clow_27C | i3 | 0.474 | 0.67 | 63.0 | 44.3 | 141 | 4.71 | 78.0 | 48 | 39.5 | 20.8 | 5.33 |
| ff_rlow_clow_27C | i4 | 0.474 | 0.47 | 63.0 | 44.3 | 167 | 5.59 | 79.9 | 48 | 39.5 | 20.8 | 5.33 |

The worst phase-margin slot is the one with the largest beta x CL (design review,
finding 2): with the provisional sets beta is the same in every slot, so it is i2 and i3
(CL 0.67 pF), and the benches confirm it (pm_i2 = pm_i3 < pm_i4 at each of the nine points of
the schematic run below). p2 is at
least 4.7 beta GBW in every slot, above the 2 beta GBW asked by finding 6. The predicted
settling is the slew of the 1.0 V move (about 21 ns) plus ln(4096) tau (about 45 ns),
so about 66 ns: already at the 63.1 ns window before any parasitic is added.

## Measured

Three runs measured the same benches (benches/opamp_shared/, the short forms):

- **hand**: the hand calculation above, 27 C only.
- **schematic**: `python -m boma.bench.sweep` on cells/opamp_shared.spice at the nine
  points (tt, ss with high R and C, ff with low R and C; -40, 27 and 85 C), run of
  2026-12-23, 54 bench runs in 16 s on 8 cores.
- **extracted**: `signoff run signoff/opamp_shared.toml` on the Magic layout with
  extracted capacitances (parasitics = "c"), run of 2026-12-23 in 7 min on 8 cores, same
  sizes and layout generator as this document's commit. Its verdict line:
  `SIGNOFF OPEN opamp_shared (not signed off): 4 passed; open: spec, faults; not applicable: lef, rebuilt, goals`.

Worst figure over the nine points (over the 40 mismatch samples at tt, 27 C, for the _mc
rows), with where it fell and how many points miss:

| row | limit | hand (27 C) | schematic | extracted | extracted: points out |
|---|---|---|---|---|---|
| dc_gain | at least 62 dB | not predicted | 64.24 dB (ff 85 C) | 64.17 dB (ff 85 C) | 0 of 9 |
| settle_i2 | at most 63.1 ns | about 66 ns | 66.38 ns (ss 85 C) | 73.15 ns (tt 85 C) | 4 of 9 |
| settle_i3 | at most 63.1 ns | about 66 ns | 66.38 ns (ss 85 C) | 73.15 ns (tt 85 C) | 4 of 9 |
| settle_i4 | at most 63.1 ns | about 66 ns | 67.52 ns (ss 85 C) | 68.91 ns (ff 85 C) | 3 of 9 |
| pm_i2 | at least 55 deg | 78.0 deg (ff) | 65.91 deg (ff 85 C) | 60.12 deg (ff 85 C) | 0 of 9 |
| pm_i3 | at least 55 deg | 78.0 deg (ff) | 65.91 deg (ff 85 C) | 60.12 deg (ff 85 C) | 0 of 9 |
| pm_i4 | at least 55 deg | 79.9 deg (ff) | 69.54 deg (ff 85 C) | 63.94 deg (ff 85 C) | 0 of 9 |
| swing | at least 1.2 Vpp | not predicted | 1.245 Vpp (ff 85 C) | 1.245 Vpp (ff 85 C) | 0 of 9 |
| swing_mc | at least 1.2 Vpp | not predicted | not run | 1.314 Vpp (sample 11) | 0 of 40 |
| cm_i2 | at most 10 mV | not predicted | 7.97 mV (ff 85 C) | 8.17 mV (ff 85 C) | 0 of 9 |
| cm_i3 | at most 10 mV | not predicted | 8.23 mV (ff 85 C) | 9.42 mV (ff 85 C) | 0 of 9 |
| cm_i4 | at most 10 mV | not predicted | 8.03 mV (ff 85 C) | 8.70 mV (ff 85 C) | 0 of 9 |
| cm_i2_mc | at most 10 mV | not predicted | not run | 24.78 mV (sample 11) | 11 of 40 |
| cm_i3_mc | at most 10 mV | not predicted | not run | 22.30 mV (sample 11) | 9 of 40 |
| cm_i4_mc | at most 10 mV | not predicted | not run | 24.61 mV (sample 11) | 11 of 40 |
| supply_current | at most 350 uA | 321 uA (ff 27 C) | 323.1 uA (ff 85 C) | 323.78 uA (ff 85 C) | 0 of 9 |
| loop_sndr (stretch) | at least 90 dB | not predicted | not run | not measured: no loop bench yet | |

Other extracted ranges from the same signoff run: dc_gain 64.17 to 76.66 dB, settle_i2
56.5 to 73.1 ns, settle_i4 50.6 to 68.9 ns, pm_i2 60.1 to 73.8 deg, swing 1.245 to
1.460 Vpp, supply current 314.6 to 323.8 uA.

The hand calculation is optimistic about the phase margin (79 against 72 deg for the
schematic at tt 27 C in the same run's phases bench): its second pole is the output pole
only, while the fold nodes, which carry the compensation current, add a third pole near
the crossover. That is also why shrinking the second-stage pair does not lower the phase
margin here (see the planted faults below).

## Operating point

tests/test_oppoint.py runs one .op at each of the nine points and holds every transistor
at Vds >= Vdsat + 50 mV (design review, finding 3). All 34 transistors pass at all nine
points (a run of the same .op decks on 2026-12-23); the least margin is that of the folding
sources m2a, m2b, 52.1 mV at ff 85 C, then 53.2 mV at ss 85 C, so this row has almost no
room left.

## Planted faults

From the same signoff run:

| fault | patch | must fail | result |
|---|---|---|---|
| cmfb_open | the wire from the divider to the CMFB pair's gate cut in the layout | lvs | caught: 29 nets in the layout against 28 in the schematic, cms split from the mc1 gate |
| small_second_pair_gain | m6a, m6b cut from 28 fingers to 4 | spec:dc_gain | caught: 46.19 dB at ss -40 C, 4 of 9 points out |
| small_second_pair | the same patch | spec:pm_i2 | not caught: pm_i2 rises from 60.1 to 71.7 deg (worst, ff 85 C) |

The second-stage pair's fault is a listed miss (signoff/pending,
opamp_shared:faults:small_second_pair). A sweep on the schematic at tt, ss and ff (27 C,
85 C, -40 C) with m6a, m6b at 28, 16, 12, 8, 6 and 4 fingers gave a phase margin that
rises as the pair shrinks (pm_i2 at tt 27 C: 72.2, 75.2, 76.4, 77.8, 78.5 and 78.0 deg),
while the gain falls (73.0 to 61.9 dB at tt 27 C, 53.1 dB at ss 85 C with 4 fingers). With
the compensation capacitor on the fold node the pair's gate capacitance loads the first
stage's output, not the compensation loop, so no size of this pair makes the pm rows fail.
The design is not changed for the fault's sake.

## Second review, case 1: the move from the previous slot

The settle bench starts each slot with the op-amp holding the previous slot's output
(x_prev = +0.5 V differential) and the integrating capacitor holding this integrator's
own state (x_held = -0.2 V), so the output moves about 1.0 V before the 0.3 V step
settles. On the schematic the case holds: with x_prev equal to x_held (no move) the
settling time is 40.4 ns at tt 27 C and 49.2 ns at ss 85 C; with the move it is 53.0 and
66.4 ns (runs of 2026-12-23: the settle bench as committed, and the same bench with
x_prev set to x_held in a copy of benches/opamp_shared/capsets.inc). The move costs
12.6 ns at tt 27 C and 17.2 ns at ss 85 C, and turns a pass into a miss at ss 85 C.

## What is not met, and why

**Settling (settle_i2, settle_i3, settle_i4).** The budget is tight by construction: the
1.0 V move slews for about 21 ns at 48 V/us, and 12-bit linear settling at
tau = 5.1 to 5.5 ns takes 42 to 46 ns more. The schematic already misses at ss 85 C. After
extraction a second effect adds 5 to 15 ns: the step kicks the output common mode by about
12 mV, the common-mode loop brings it back with a time constant of about 25 ns, and the
layout's small asymmetries (outp carries 65 fF to ground against 46 fF on outn, and the
fold node fp couples 5.5 fF to the high-impedance reference node cmr against 0.3 fF from
fn) turn about 0.5 % of it into a differential error. That tail hovers at one band
(73 uV) from 56 to 76 ns at tt 85 C, so the crossing comes late. Deleting from the extracted
netlist only the small couplings (up to 5.5 fF each) of fn and fp to nodes other than the
outputs, the rails, the cascode nodes and the bias lines brings tt 85 C from 73.1 to 58.2 ns.

**Common mode over mismatch (cm_i2_mc, cm_i3_mc, cm_i4_mc).** The CMFB corrects a current
imbalance at the first stage's output through its transconductance G_cm of about 75 uS
only, so a mismatch of 1 uA among the fold source (30 uA), the pair's half (15 uA) and
the sink (15 uA) leaves about 13 mV of output common-mode error. Offsets of the CMFB pair
(about 7.7 mV sigma at the output), the m8/mc7 mirror (about 5.9 mV) and the PMOS mirrors
(about 5 mV) add to about 10 mV sigma, and the worst of 40 samples is 24.8 mV.

Tried on the schematic (python -m boma.bench.sweep on copies of the sizes file,
2026-12-23), none of them committed:

| try | settle_i2 worst | cm_i2 worst | dc_gain worst | pm_i2 worst | why not taken |
|---|---|---|---|---|---|
| committed design | 66.4 ns | 7.97 mV | 64.24 dB | 65.9 deg | |
| Cc 16 x 16 um | 57.6 ns | 7.93 mV | 64.24 dB | 61.4 deg | settles on the schematic with 5.5 ns to spare, too little for the 7 to 15 ns that extraction adds |
| tail 35 uA, folds 35 uA, sinks 17.5 uA, second stage 90 uA, Cc 16 x 16 um | 50.3 ns | 11.67 mV | 62.68 dB | 57.0 deg | cm_i2 to cm_i4 fail at ff 85 C: a larger fold current raises the imbalance that the CMFB must absorb |
| the same with tail and folds at 40 uA and the second stage at 80 uA | 50.7 ns | 15.72 mV | 61.07 dB | 57.9 deg | dc_gain and cm rows fail |
| sense and reference dividers at 2/3 instead of 1/2 | 66.4 ns | 9.78 mV | 64.25 dB | | shifts the common mode by +2 to +7 mV: the two dividers' segments then carry different voltages |
| CMFB mirror 4:1 instead of 2:1, CMFB tail 22.5 uA | 65.2 ns | 16.8 mV | 64.21 dB | | shifts the common mode by +9 to +11 mV: the narrower diode does not mirror 4:1 exactly |
| decoupling capacitors from cmr to vdd and vcm (added to the extracted netlist, tt 85 C and ff 85 C only) | 65.2 ns (tt 85 C), 60.4 ns (ff 85 C) | 11.4 mV (ff 85 C, cm_i3) | | | helps at tt 85 C and hurts cm_i3 at ff 85 C |

The direction for the next cut is a CMFB with several times the transconductance at the
same current, a replica reference divider so that both dividers' segments see the same
voltages, a symmetric output routing, and then the larger first-stage current with
Cc 16 x 16 um.

## Not built yet

The loop plan, the tool's sizing (`opamp`), the characterisation (`verify`), the views
(xschem symbol, LEF, Verilog-A model, datasheet) and the quantizer are not built; each is
a row of signoff/pending. Antenna and density rules are not run by the signoff
configuration (its notes say so). The gate resistance of the input pair's poly and
resistor dummies are not drawn; the input pair is interleaved ABBAAB with dummies, which
is not an exact common centroid for an odd number of units per side.
