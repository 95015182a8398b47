# Shared op-amp, first cut

opamp_shared is the fully differential two-stage op-amp with continuous-time CMFB that
integrates stages 2, 3 and 4 of the 4th-order audio modulator in turn, one third of the
sampling period each. This first cut was sized from a hand calculation, before the tool
that sizes it from the loop plan existed. The sized design replaced it on 2026-12-24
("Shared op-amp, sized design"); this note keeps the first cut's history. Its sizes are kept
in tests/cases/opamp_shared_first_cut.sizes.toml, which `python -m boma.opamp.firstcut`
reads; while it was the cell, the schematic and the layout were both generated from that
file (`make cells layout`).

Verdict of the signoff run on this design with the provisional capacitor sets: **SIGNOFF
OPEN**. DRC, LVS and extraction are clean; 11 of the 17 binding rows are met after
extraction at all nine points and over mismatch; the three settling rows (worst 68.6 and
71.5 ns against 63.1 ns) and the three mismatch rows of the common mode (worst 10.9 mV
against 10 mV, 1 or 2 of 40 samples out) are not. The figures below are of those sets. The
loop plan's own sets replaced them on 2026-12-24, and the first cut, compensated for the
provisional sets, then misses its phase-margin rows as well ("On the plan's capacitor
sets" below). Every row that it misses stands in signoff/pending with its figure.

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
| CMFB sense | rsa, rsb (10 segments each) from the outputs and rsu (10 segments) from vdd to cms; csa, csb (5 x 5 um) to the outputs and csu (3 x 3 um) to vdd | cms = (outp + outn)/3 + vdd/3 |
| CMFB reference | rra, rrb (10 segments each) from vcm and rru (10 segments) from vdd to cmr, a replica of the sense divider; cda (20 x 20 um) to vcm and cdu (14 x 14 um) to vdd | cmr = (2 vcm + vdd)/3 = 0.767 V; every segment carries the same voltages as its twin in the sense divider, and the capacitors, in the divider's ratio, hold cmr at high frequency |
| CMFB amplifier | mc1, mc2: nfet, L 1 um, 16 fingers; tail mc5 15 uA; PMOS loads mpa, mpb (15 uA, cascoded by mpac, mpbc); cascoded NMOS diodes mc7/mc7c, mc8/mc8c | the current left over in mc7 is mirrored 2:1 into m8a, m8b |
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
reference. The layout is 247.7 x 258.3 um (64 105 um², figure printed by the signoff run).
LVS in the same run matches 101 devices: 34 transistors, 60 resistor segments and 7
capacitors.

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
| tt_27C | 236 | 16.3 | 940 | 56 | 472 | 60 | 320 | 74 |
| ss_rhigh_chigh_27C | 233 | 16.2 | 967 | 56 | 460 | 60 | 318 | 63 |
| ff_rlow_clow_27C | 239 | 16.5 | 907 | 55 | 485 | 59 | 321 | 75 |

| corner | slot | beta | CL (pF) | GBW (MHz) | GBW needed (MHz) | p2 (MHz) | p2/(beta GBW) | PM (deg) | SR diff. (V/us) | SR needed (V/us) | slew of the move (ns) | tau (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C | i2 | 0.474 | 0.67 | 62.2 | 44.3 | 150 | 5.09 | 78.9 | 48 | 39.5 | 20.9 | 5.41 |
| tt_27C | i3 | 0.474 | 0.67 | 62.2 | 44.3 | 150 | 5.09 | 78.9 | 48 | 39.5 | 20.9 | 5.41 |
| tt_27C | i4 | 0.474 | 0.47 | 62.2 | 44.3 | 178 | 6.03 | 80.6 | 48 | 39.5 | 20.9 | 5.41 |
| ss_rhigh_chigh_27C | i2 | 0.474 | 0.67 | 61.3 | 44.3 | 158 | 5.45 | 79.6 | 48 | 39.5 | 21.0 | 5.48 |
| ss_rhigh_chigh_27C | i3 | 0.474 | 0.67 | 61.3 | 44.3 | 158 | 5.45 | 79.6 | 48 | 39.5 | 21.0 | 5.48 |
| ss_rhigh_chigh_27C | i4 | 0.474 | 0.47 | 61.3 | 44.3 | 188 | 6.46 | 81.2 | 48 | 39.5 | 21.0 | 5.48 |
| ff_rlow_clow_27C | i2 | 0.474 | 0.67 | 63.0 | 44.3 | 141 | 4.72 | 78.0 | 48 | 39.5 | 20.8 | 5.33 |
| ff_rlow_clow_27C | i3 | 0.474 | 0.67 | 63.0 | 44.3 | 141 | 4.72 | 78.0 | 48 | 39.5 | 20.8 | 5.33 |
| ff_rlow_clow_27C | i4 | 0.474 | 0.47 | 63.0 | 44.3 | 167 | 5.59 | 79.9 | 48 | 39.5 | 20.8 | 5.33 |

The worst phase-margin slot is the one with the largest beta x CL (design review,
finding 2): with the provisional sets beta is the same in every slot, so it is i2 and i3
(CL 0.67 pF), and the benches confirm it (pm_i2 = pm_i3 < pm_i4 at each of the nine
points of the schematic run below). p2 is at least 4.7 beta GBW in every slot, above the 2 beta GBW asked by finding 6. The predicted
settling is the slew of the 1.0 V move (about 21 ns) plus ln(4096) tau (about 45 ns),
so about 66 ns: already at the 63.1 ns window before any parasitic is added.

## Measured

Three runs measured the same benches (benches/opamp_shared/, the short forms):

- **hand**: the hand calculation above, 27 C only.
- **schematic**: `python -m boma.bench.sweep` (`make prelayout`) on cells/opamp_shared.spice
  at the nine points (tt, ss with high R and C, ff with low R and C; -40, 27 and 85 C),
  run of 2026-12-23, 54 bench runs in about 16 s on 8 cores.
- **extracted**: `signoff run signoff/opamp_shared.toml` on the Magic layout with
  extracted capacitances (parasitics = "c"), inside the 2-core CI run of "Bench time"
  (after), run of 2026-12-23. Its verdict line:
  `SIGNOFF OPEN opamp_shared (not signed off): 5 passed; open: spec, faults; not applicable: lef, goals`.
  The schematic column was run with the benches as they were before "Bench time"; the
  changed benches agree with them within the tolerances given there.

Worst figure over the nine points (over the 40 mismatch samples at tt, 27 C, for the _mc
rows), with where it fell and how many points miss:

| row | limit | hand (27 C) | schematic | extracted | extracted: points out |
|---|---|---|---|---|---|
| dc_gain | at least 62 dB | not predicted | 64.26 dB (ff 85 C) | 64.19 dB (ff 85 C) | 0 of 9 |
| settle_i2 | at most 63.1 ns | about 66 ns | 66.43 ns (ss 85 C) | 68.59 ns (ss 85 C) | 5 of 9 |
| settle_i3 | at most 63.1 ns | about 66 ns | 66.43 ns (ss 85 C) | 68.59 ns (ss 85 C) | 5 of 9 |
| settle_i4 | at most 63.1 ns | about 66 ns | 67.61 ns (ss 85 C) | 71.50 ns (ss 85 C) | 2 of 9 |
| pm_i2 | at least 55 deg | 78.0 deg (ff) | 65.92 deg (ff 85 C) | 60.06 deg (ff 85 C) | 0 of 9 |
| pm_i3 | at least 55 deg | 78.0 deg (ff) | 65.92 deg (ff 85 C) | 60.06 deg (ff 85 C) | 0 of 9 |
| pm_i4 | at least 55 deg | 79.9 deg (ff) | 69.55 deg (ff 85 C) | 63.88 deg (ff 85 C) | 0 of 9 |
| swing | at least 1.2 Vpp | not predicted | 1.246 Vpp (ff 85 C) | 1.245 Vpp (ff 85 C) | 0 of 9 |
| swing_mc | at least 1.2 Vpp | not predicted | not run | 1.325 Vpp (sample 35) | 0 of 40 |
| cm_i2 | at most 10 mV | not predicted | 5.57 mV (ff 85 C) | 5.20 mV (ff 85 C) | 0 of 9 |
| cm_i3 | at most 10 mV | not predicted | 4.79 mV (ff 85 C) | 5.70 mV (ff 85 C) | 0 of 9 |
| cm_i4 | at most 10 mV | not predicted | 5.48 mV (ff 85 C) | 5.56 mV (ff 85 C) | 0 of 9 |
| cm_i2_mc | at most 10 mV | not predicted | 9.77 mV (seeds 1 to 40) | 10.92 mV (sample 20) | 1 of 40 |
| cm_i3_mc | at most 10 mV | not predicted | 9.88 mV (seeds 1 to 40) | 10.57 mV (sample 15) | 2 of 40 |
| cm_i4_mc | at most 10 mV | not predicted | 9.79 mV (seeds 1 to 40) | 10.44 mV (sample 20) | 2 of 40 |
| supply_current | at most 350 uA | 321 uA (ff 27 C) | 322.7 uA (ff 85 C) | 323.41 uA (ff 85 C) | 0 of 9 |
| loop_sndr (stretch) | at least 90 dB | not predicted | not run | not measured: no loop bench yet | |

Other extracted ranges from the same signoff run: dc_gain 64.19 to 76.66 dB, settle_i2
55.4 to 68.6 ns, settle_i4 52.5 to 71.5 ns, pm_i2 60.1 to 73.8 deg, swing 1.245 to
1.463 Vpp, cm_i2 0.17 to 5.20 mV, supply current 314.5 to 323.4 uA. The schematic's
mismatch column is the cm bench over the project's seeds 1 to 40 at tt 27 C, run of
2026-12-23, not signoff's samples.

The hand calculation is optimistic about the phase margin (79 against 72 deg for the
schematic at tt 27 C): its second pole is the output pole only, while the fold nodes,
which carry the compensation current, add a third pole near the crossover. The first
stage's output is loaded almost only by the gate of the second-stage pair, so the pole
there follows that pair's gm over its gate capacitance, and the planted faults below move
it in both directions.

## Operating point

tests/test_oppoint.py runs one .op at each of the nine points and holds every transistor
at Vds >= Vdsat + 50 mV (design review, finding 3). All 34 transistors pass at all nine
points (a run of the same .op decks on 2026-12-23); the least margin is that of the
folding sources m2a, m2b, 52.2 mV at ff 85 C, then 53.2 mV at ss 85 C, so this row has
almost no room left.

## Planted faults

From the signoff run inside the 2-core CI run of "Bench time" below (after):

| fault | patch | must fail | result |
|---|---|---|---|
| cmfb_open | the two vias from the cms lane to the gate of mc1 left out of the layout | lvs | caught: 29 nets in the layout against 28 in the schematic, cms split from the mc1 gate |
| large_second_pair | m6a, m6b widened from 28 fingers to 168 | spec:pm_i2 | caught: 41.06 deg at ff 27 C, 9 of 9 points out (53.39 deg at best) |
| small_second_pair_gain | m6a, m6b cut from 28 fingers to 4 | spec:dc_gain | caught: 45.92 dB at ss -40 C, 4 of 9 points out |
| small_second_pair | the same patch | spec:pm_i2 | not caught: the worst pm_i2 rises from 60.06 to 71.71 deg (ff 85 C) |

The gate capacitance of m6a, m6b is almost the whole load of the first stage's output,
so a larger pair lowers the pole there and a smaller one raises it. A sweep on the
schematic at ff 85 C (the phases bench through boma.bench.run_bench, run of 2026-12-23)
gave pm_i2 of 55.4, 52.6, 50.4, 48.7 and 46.3 deg for 84, 112, 140, 168 and 224 fingers,
against 65.9 deg for the design's 28. The enlarged pair is planted at 168 fingers, six
times the design, so that the row misses by several degrees after extraction.
tests/test_faults.py runs each patched schematic once.

A sweep on the schematic of the first drawn version (below) at tt, ss and ff with m6a,
m6b at 28, 16, 12, 8, 6 and 4 fingers gave a phase margin that rises as the pair shrinks
(pm_i2 at tt 27 C: 72.2, 75.2, 76.4, 77.8, 78.5 and 78.0 deg), while the gain falls (73.0
to 61.9 dB at tt 27 C, 53.1 dB at ss 85 C with 4 fingers); the run of 2026-12-23. So no
shrink of this pair makes the pm rows fail, and the small_second_pair fault stays a
listed miss (signoff/pending, opamp_shared:faults:small_second_pair). The design is not
changed for the fault's sake.

## Common-mode loop

The cm bench runs the three slots in rotation for four periods. Besides the error at the
end of each slot, it reads in the fourth period the jump of the output common mode after
the switch closes and the recovery time, from the switch closing until the common mode
stays within 10 mV of vcm. A slot that ends outside 10 mV reports 1000 ns. The cmloop
bench measures the common-mode loop gain of each slot's network in AC. The sense divider
sits inside the cell, so the loop is read at the CMFB diode node cmn from two runs: vcm
drives the CMFB pair for the forward part, and equal currents into both outputs give the
return part. The ratio v(cms)/(v(cmr) - v(cms)) was tried first and read 15 deg too much
margin on the schematic, because the pair's tail and gate capacitance carry vcm to cms
directly.

The method was checked at the nine points against a copy of the schematic cut at the
gates of m8a, m8b with Middlebrook's double injection: the bench is within 0.11 deg of it
(63.75 against 63.77 deg for i2 at tt 27 C), and 0.14 to 0.85 deg below a cut at the mc1
gate. On the extracted netlist it reads 1.8 to 2.2 deg below the cut at m8, so the row
errs on the safe side there (runs of 2026-12-23 through boma.bench.run_bench).

These are rows of the project's own configuration, at the nine points:

| row | limit | schematic | extracted |
|---|---|---|---|
| pm_cm_i2, pm_cm_i3 | at least 45 deg | 56.35 deg (ff 85 C) | 52.85 deg (ff 85 C) |
| pm_cm_i4 | at least 45 deg | 57.94 deg (ff 85 C) | 54.14 deg (ff 85 C) |
| cm_recovery_i2 | at most 40 ns | 10.49 ns (ff 85 C) | 13.08 ns (ff 85 C) |
| cm_recovery_i3 | at most 40 ns | 27.40 ns (ss 85 C) | 18.75 ns (ff 85 C) |
| cm_recovery_i4 | at most 40 ns | 7.00 ns (ff 85 C) | 9.58 ns (ff 85 C) |

The schematic column is the run of 2026-12-23 through boma.bench.run_bench, and the
extracted column is the signoff run of "Bench time" (after). The crossover lies between
10 and 19 MHz. The jump is largest in slot i3 (101.6 mV on the schematic at ss -40 C,
73.5 mV at tt 27 C, and 32 to 35 mV after extraction at the four points run there). The 40 ns limit is 63 % of the 63.1 ns that a switch is closed,
which leaves the rest of the slot for the error to fall from 10 mV to the end-of-slot
reading.

## Start-up

The startup bench ramps vdd, iref, vcm and vcmi together from zero in 1 us, with every
node at 0 V and no nodeset (a transient with uic). The references ramp with the supply,
because on the chip they are derived from it. Ideal sources close integrator 2's
feedback factor around vcmi and each output carries that slot's load. The supply current
is judged against a separate operating point at full supply, solved from the intended
outputs, because the run's own end value would accept a second stable state. The 1 %
band is below the smallest branch from vdd (about 5 uA), so a bias branch left off fails.

| row | limit | schematic | extracted |
|---|---|---|---|
| startup_outputs (both outputs within 10 mV of vcm) | at most 5 us | 1.50 us (ss -40 C) | 1.71 us (ss -40 C) |
| startup_supply (supply current within 1 %) | at most 5 us | 1.07 us (ss 85 C) | 1.10 us (ss 85 C) |

The columns are from the same runs as above. Every point ends with no differential
output and the supply current at its operating point, so no second stable state was
found. The tail to 10 mV is the RC of the reference divider (about 1 us). The 5 us limit
is about three times the slowest start, so a start that hangs on a slower path fails.
The bench was not run over mismatch samples. The end error reaches 5.98 mV at ff 85 C
after extraction, and a sample with the common-mode spread of cm_i2_mc could end outside
10 mV.

## Second review, case 1: the move from the previous slot

The settle bench starts each slot with the op-amp holding the previous slot's output
(x_prev = +0.5 V differential) and the integrating capacitor holding this integrator's
own state (x_held = -0.2 V), so the output moves about 1.0 V before the 0.3 V step
settles. On the schematic the case holds: with x_prev equal to x_held (no move) the
settling time of i2 is 40.4 ns at tt 27 C and 49.3 ns at ss 85 C; with the move it is
53.0 and 66.4 ns (runs of 2026-12-23: the settle bench as committed, and the same bench
with x_prev set to x_held in a copy of benches/opamp_shared/capsets.inc). The move costs
12.6 ns at tt 27 C and 17.1 ns at ss 85 C, and turns a pass into a miss at ss 85 C.

## On the plan's capacitor sets

The loop plan now writes benches/opamp_shared/capsets.inc (Loop plan of the audio
modulator, "Capacitors and noise"), and the settle bench starts each slot from the plan's
three worst loop states. The sets are lighter in load but higher in beta than the
provisional ones, which were 0.25, 0.25 and 0.5 pF (Cs, Cdac, Ci) in every slot:

| slot | Cs, Cdac, Ci, next | beta | CL | beta x CL |
|---|---|---|---|---|
| provisional, i2 and i3 | 250, 250, 500, 350 fF | 0.47 | 744 fF | 350 fF |
| plan, i2 | 565, 308, 3388, 91 fF | 0.78 | 954 fF | 748 fF |
| plan, i3 | 91, 39, 340, 139 fF | 0.64 | 392 fF | 249 fF |
| plan, i4 | 139, 37, 462, 50 fF | 0.66 | 337 fF | 222 fF |

beta and CL here take the port figures of `make ports` (Cin 64 fF, Cout 129 fF). A higher
beta moves the loop's crossover up, towards the fold-node pole that already set the first
cut's margin, and i2 doubles beta x CL as well, because stage 2's capacitors are sized by
kT/C. The rows that moved, worst over the nine points (schematic: `make prelayout`;
extracted: `signoff run` with parasitics = "c"; both runs of 2026-12-24 on the same
schematic and layout):

| row | provisional, extracted | plan, schematic | plan, extracted | extracted: points out |
|---|---|---|---|---|
| settle_i2 | 68.59 ns (ss 85 C) | 98.84 ns (ff 27 C) | 190.9 ns (tt 27 C), no value at ff | 6 of 6 measured |
| settle_i3 | 68.59 ns (ss 85 C) | 49.83 ns (ss 85 C) | 83.1 ns (tt 27 C), no value at ff | 6 of 6 measured |
| settle_i4 | 71.50 ns (ss 85 C) | 53.56 ns (ss 85 C) | 93.1 ns (tt 27 C), no value at ff | 6 of 6 measured |
| pm_i2 | 60.06 deg (ff 85 C) | 28.31 deg (ff -40 C) | 10.82 deg (ff -40 C) | 9 of 9 |
| pm_i3 | 60.06 deg (ff 85 C) | 63.84 deg (ff 85 C) | 52.97 deg (ff 27 C) | 3 of 9 |
| pm_i4 | 63.88 deg (ff 85 C) | 64.29 deg (ff 85 C) | 51.98 deg (ff 27 C) | 3 of 9 |
| cm_i3 | 5.68 mV (ff 85 C) | 5.07 mV (ff 85 C) | 6.16 mV (ff 85 C) | 0 of 9 |
| cm_i3_mc | 10.57 mV | not run | 10.75 mV (sample 15) | 2 of 40 |
| cm_i4_mc | 10.44 mV, 2 out | not run | 10.43 mV (sample 20) | 3 of 40 |
| pm_cm_i2 | 52.85 deg (ff 85 C) | not run | 50.64 deg (ff 85 C) | 0 of 9 |
| cm_recovery_i3 | 18.75 ns (ff 85 C) | not run | 13.70 ns (ff 85 C) | 0 of 9 |

dc_gain, swing, swing_mc, cm_i2, cm_i4, cm_i2_mc, supply_current and the start-up rows did
not move beyond the last digit. At the three ff points the extracted op-amp rings in i2's
network, so integrator 3's second and third states, which start from a copy of that
network, never reach their start and the settle bench gives no value there. On the
schematic i3 and i4 now settle in 50 and 54 ns, 13 ns faster than on the provisional
sets, but extraction costs them 33 to 40 ns, where it cost the provisional sets 2 to 4 ns
at their worst point. i2 misses on both.

With pm_i2 failing without any patch, the two faults planted on it (the enlarged and the
shrunk second-stage pair) can catch nothing, and signoff lists both. The compensation for
the plan's betas, and the settling on its triples, are the second cut's and the sizer's
work; the first cut is left as drawn.

### On the plan of -5 dBFS

The plan now takes its noise budget at the amplitude at which it scales the swings, -5
dBFS, and exports per slot the worst start state by settling demand ahead of the two worst
by kick (Loop plan of the audio modulator, "Capacitors and noise" and "Start states of the
settle bench"). Every kT/C-sized capacitor grew 12 %, so i2's and i3's sets changed and
i4's did not:

| slot | Cs, Cdac, Ci, next | beta | CL | beta x CL |
|---|---|---|---|---|
| plan of -5 dBFS, i2 | 633, 346, 3801, 103 fF | 0.785 | 1050 fF | 824 fF |
| plan of -5 dBFS, i3 | 103, 44, 381, 139 fF | 0.644 | 404 fF | 260 fF |
| plan of -5 dBFS, i4 | 139, 37, 462, 50 fF | 0.658 | 337 fF | 222 fF |

The same schematic and layout, worst over the nine points (schematic: `make prelayout`, 30
s; extracted: `signoff run signoff/opamp_shared.toml` with parasitics = "c"; both runs of
2026-12-24 on the committed capsets.inc):

| row | previous plan, schematic | plan of -5 dBFS, schematic | previous plan, extracted | plan of -5 dBFS, extracted |
|---|---|---|---|---|
| settle_i2 | 98.84 ns (ff 27 C) | 118.1 ns (ff 27 C), 9 of 9 out | 190.9 ns (tt 27 C) | no value at 6 of 9 points; 163.6 to 194.4 ns at the other three |
| settle_i3 | 49.83 ns (ss 85 C) | 50.89 ns (ss 85 C), 0 of 9 out | 83.1 ns (tt 27 C) | no value at 6 of 9 points; 72.9 to 84.5 ns at the other three |
| settle_i4 | 53.56 ns (ss 85 C) | 53.58 ns (ss 85 C), 0 of 9 out | 93.1 ns (tt 27 C) | no value at 6 of 9 points; 76.4 to 93.0 ns at the other three |
| pm_i2 | 28.31 deg (ff -40 C) | 26.22 deg (ff -40 C), 9 of 9 out | 10.82 deg (ff -40 C) | 10.14 deg (ff -40 C), 9 of 9 out |
| pm_i3 | 63.84 deg (ff 85 C) | 63.00 deg (ff 85 C), 0 of 9 out | 52.97 deg (ff 27 C) | 51.24 deg (ff 27 C), 3 of 9 out |
| pm_i4 | 64.29 deg (ff 85 C) | 64.29 deg (ff 85 C), 0 of 9 out | 51.98 deg (ff 27 C) | 51.98 deg (ff 27 C), 3 of 9 out |

The other rows of signoff did not leave their limits; the common-mode rows over mismatch
read 10.94, 10.72 and 10.44 mV as before. With the demand state first, integrator 3's
second and third states are now the two worst by kick, which start from -0.302 and +0.290
V and reach them through a copy of i2's network, where the extracted op-amp rings. At tt -40
and 85 C, ff -40 and 27 C and ss 27 and 85 C one of them does not come within 10 mV of its
start, and the settle bench then gives no value for any slot at that point (the previous
plan failed so at the three ff points only). The values in the last column are those that
the run printed at ff 85 C, ss -40 C and tt 27 C, which signoff reads. On the schematic
every state starts, and the demand state is not the slowest of its slot: at tt 27 C i3_1
settles in 45.35 ns against 50.22 ns for the slot, and i4_1 in 49.70 against 52.24 ns (Loop
plan of the audio modulator, "Start states of the settle bench", timing run of
2026-12-24).

## What is not met, and why

**Settling (settle_i2, settle_i3, settle_i4).** The budget is tight by construction: the
1.0 V move slews for about 21 ns at 48 V/us, and 12-bit linear settling at
tau = 5.3 to 5.5 ns takes 44 to 46 ns more (both from the hand calculation above). The schematic already misses at ss 85 C
(66.4 and 67.6 ns), and extraction moves that worst point to 68.6 and 71.5 ns.

**Common mode over mismatch (cm_i2_mc, cm_i3_mc, cm_i4_mc).** The CMFB corrects a current
imbalance at the first stage's output through its transconductance only, so any
mismatch among the fold sources, the input pair's halves and the sinks, and any offset in
the CMFB itself, reaches the output common mode. Each transistor's gate was offset by
+1 mV in turn (a series source in a copy of the schematic) and the dcgain bench's output
common mode read at tt 27 C; that sensitivity times the standard deviation of the
device's threshold over 40 mismatch seeds of the operating-point deck gives its share
(run of 2026-12-23 with a script kept outside the repository). The 40-seed DC spread of
the same schematic is 5.19 mV (9.87 mV at worst), and the shares add to 5.41 mV:

| device | sensitivity (V/V) | sigma of Vth (mV) | share (mV) |
|---|---|---|---|
| mpa (CMFB PMOS load) | -2.34 | 1.32 | 3.1 |
| mc7 (CMFB diode) | -1.74 | 1.45 | 2.5 |
| mc5 (CMFB tail) | -1.70 | 1.12 | 1.9 |
| mc1 (CMFB pair) | -1.50 | 1.11 | 1.7 |
| m5 (main tail) | 1.62 | 0.92 | 1.5 |
| mc2 (CMFB pair) | 1.47 | 0.72 | 1.1 |
| m2a, m2b (fold sources) | 1.16 | 0.78, 0.90 | 0.9, 1.0 |
| m8a, m8b (fold sinks) | 0.89 | 1.04, 0.93 | 0.9, 0.8 |
| all transistors, root sum of squares | | | 5.4 |

The next cut has to take the CMFB load mpa, the diode mc7 and the CMFB tail mc5 down:
they are current sources whose error the CMFB pair's small transconductance turns into
output voltage.

## How this design was reached

The first drawn version had a CMFB pair of 4 fingers, a reference divider of 5 segments
from vcm and 5 from vdd (both dividers at 1/2), and no capacitors on cmr. Its signoff run
of 2026-12-23 (same configuration) met the same 11 rows, with settle_i2 at 73.15 ns
(tt 85 C, 4 of 9 out), settle_i4 at 68.91 ns (ff 85 C, 3 of 9 out), cm_i2 to cm_i4 at
8.17, 9.42 and 8.70 mV (ff 85 C), and cm_i2_mc to cm_i4_mc at 24.78, 22.30 and 24.61 mV
with 9 to 11 of 40 samples out. Two things were found in it:

- The DC common-mode spread over mismatch was 11.2 mV (40 seeds). By the method above,
  the CMFB pair gave 4.6 and 3.3 mV, mpa 4.9, mc7 3.9 and mc5 3.2 mV (shares add to
  9.9 mV); the rest, about 5 mV by difference, came from the dividers, whose reference
  side then had half the segments of the sense side and so other voltages across each
  segment.
- After extraction the step kicked the high-impedance reference node cmr (about 1 MOhm)
  by up to 9 mV through small couplings (fp to cmr 5.5 fF against 0.3 fF from fn, read
  from that run's extracted netlist); the output common mode followed it back with a
  time constant of about 25 ns, and a fraction of that tail showed up as a differential
  error of about one band at tt 85 C (waveforms of the settle bench on that extracted
  netlist at tt 85 C, run of 2026-12-23). Deleting from the extracted netlist only the small couplings (up to 5.5 fF
  each) of fn and fp to nodes other than the outputs, the rails, the cascode nodes and
  the bias lines brought tt 85 C from 73.1 to 58.2 ns (the settle bench through
  boma.bench.run_bench on an edited copy of the extracted netlist, run of 2026-12-23).

Tried on copies of the sizes file (python -m boma.bench.sweep for the nine points, the cm
bench over the project's seeds 1 to 40 at tt 27 C, runs of 2026-12-23). Each row changes
the first drawn version unless it says otherwise; the rows that start with "and" add to
the row above:

| try | settle_i2 worst | cm_i2 worst | cm over 40 seeds (worst, out) | dc_gain worst | pm_i2 worst | result |
|---|---|---|---|---|---|---|
| first drawn version | 66.4 ns | 7.97 mV | 30.0 mV, 19 of 40 | 64.24 dB | 65.9 deg | |
| Cc 16 x 16 um | 57.6 ns | 7.93 mV | | 64.24 dB | 61.4 deg | not taken: 5.5 ns to spare on the schematic, too little for what extraction adds |
| tail 35 uA, folds 35 uA, sinks 17.5 uA, second stage 90 uA, Cc 16 x 16 um | 50.3 ns | 11.67 mV | | 62.68 dB | 57.0 deg | not taken: cm_i2 to cm_i4 fail at ff 85 C, a larger fold current raises the imbalance the CMFB must absorb |
| the same with tail and folds at 40 uA and the second stage at 80 uA | 50.7 ns | 15.72 mV | | 61.07 dB | 57.9 deg | not taken: dc_gain and cm rows fail |
| fold sinks at 25 uA (folds 40 uA, CMFB loads 20 uA), second stage 90 uA, on top of the CMFB pair, replica and 2/3 dividers below | 64.4 ns | 11.79 mV | 19.1 mV, 8 of 40 | 60.54 dB | 66.5 deg | not taken: hardly faster; dc_gain and cm rows fail |
| both dividers at 2/3, reference not a replica | 66.4 ns | 9.78 mV | | 64.25 dB | | not taken: shifts the common mode by +2 to +7 mV |
| CMFB mirror 4:1 instead of 2:1, CMFB tail 22.5 uA | 65.2 ns | 16.8 mV | | 64.21 dB | | not taken: shifts the common mode by +9 to +11 mV |
| CMFB pair of 16 fingers instead of 4 | 66.3 ns | 4.85 mV | 24.5 mV, 9 of 40 | 64.25 dB | 65.9 deg | kept |
| and a replica reference (two 10-segment chains from vcm beside the sense divider's) | 66.3 ns | 4.88 mV | 15.6 mV, 5 of 40 | 64.25 dB | 65.9 deg | kept |
| and both dividers at 2/3 | 66.3 ns | 5.41 mV | 13.3 mV, 4 of 40 | 64.26 dB | 65.9 deg | kept, but drawn alone it failed after extraction: settle_i2 99.4 ns at all nine points, cm_i2 to cm_i4 up to 14.2 mV, cm_i4_mc 24 of 40 out (signoff run on a copy of the project); cmr was kicked by 10 mV |
| and capacitors from cmr to vcm and vdd in the divider's ratio | 66.4 ns | 5.57 mV | 9.9 mV, 0 of 40 | 64.26 dB | 65.9 deg | committed: the figures above |
| CMFB diodes and sinks at L 4 um | 67.5 ns | 5.80 mV | 15.3 mV, 13 of 40 (i3) | 64.17 dB | 65.9 deg | not taken: the slower common-mode loop leaves i3 off at the end of its slot |

The capacitors on cmr were first tried on the extracted netlists (added as devices to the
netlist, settle and cm benches at five points, runs of 2026-12-23): on the first drawn version they helped at tt 85 C and hurt cm_i3 at ff 85 C; on
the version with the replica reference at 2/3 they brought settle_i2 at tt 85 C from 95.7
to 67.0 ns and every cm figure of five points below 7.2 mV, and so were drawn.

## Bench time

We measured the benches as a benchmark, not as a timed test: .ci/run on a clean clone held
to 2 cores (`git clone`, then `taskset -c 0,1 env CI=true bash .ci/run`, so BOMA_JOBS=2
and signoff runs two simulations at a time), with every fault entry present. The serial
seconds of a bench are the sum over its runs of the time from signoff writing run.sp to
ngspice finishing run.log, read from build/signoff/opamp_shared after the run with

```
python3 -c "import pathlib, collections; s = collections.Counter(); n = collections.Counter()
for log in pathlib.Path('build/signoff/opamp_shared').glob('**/run.log'):
    deck = log.parent / 'run.sp'
    if deck.exists(): key = '/'.join(log.parent.parent.relative_to('build/signoff/opamp_shared').parts); s[key] += log.stat().st_mtime - deck.stat().st_mtime; n[key] += 1
print(*(f'{k} {n[k]} runs {s[k]:.0f} s' for k in sorted(s)), sep='\n')"
```

Before is commit 8b2668c, after is the commit that added this section, both run on
2026-12-23 on this machine while other work used its remaining six cores, so repeated
runs differ by about 5 %. The review's CI run, on another day, gave cm 1291 s, swing
1136 s, settle 440 s and phases 101 s.

| bench | runs | before (s) | after (s) | change to the bench |
|---|---|---|---|---|
| cm | 49 | 1606 | 502 | time-step limit 1 ns instead of 100 ps |
| swing | 49 | 1219 | 292 | edges read by a post script, 500 points a ramp instead of 1000 |
| settle | 9 | 701 | 327 | time-step limit 100 ps instead of 50 ps, final value three slots after the step instead of four |
| phases | 9 | 151 | 123 | none |
| cmloop | 9 | | 141 | new |
| startup | 9 | | 43 | new |
| dcgain, idd | 18 | 35 | 35 | none |
| faults (phases, dcgain) | 27 in the after run | 207 | 749 | new fault large_second_pair (508 s, its layout is larger) |
| spec check (wall) | | 1868 | 745 | |
| faults check (wall) | | 101 | 275 | |
| .ci/run (wall) | | 33 min | 17 min | |

A first run of the after state, with the settle bench still at four slots, took 721 s for
the spec check (settle 341 s) and 16 min in all. The spec check is at the 12 min aim, not
under it with room: without the two new benches it would take about 11 min. The changed
benches give the same figures within these tolerances, against the old decks on the
schematic at the nine points and on the extracted netlist (runs of 2026-12-23 through
boma.bench.run_bench):

| bench | figure | largest difference | tolerance |
|---|---|---|---|
| swing | vpp_diff | 0.76 mV on the schematic, 1.79 mV extracted (ss 85 C) | 2 mV |
| cm | cm_err_mv_iK | 0.007 mV on the schematic, 0.008 mV extracted | 0.1 mV |
| settle | t_settle_ns_iK | 0.06 ns on the schematic, 0.08 ns extracted (ff -40 C, i4) | 0.1 ns |

The swing figure itself carries about 1.5 mV of numerical noise, because near the edge
the gain falls only about 0.2 % of its peak per mV. A run with 2000 points a ramp and
reltol 1e-6 lies 1.1 to 1.2 mV from the old deck at the extracted points.

## Not built yet

The loop plan, the tool's sizing (`opamp`), the characterisation (`verify`), the views
(xschem symbol, LEF, Verilog-A model, datasheet) and the quantizer are not built; each is
a row of signoff/pending. Antenna and density rules are not run by the signoff
configuration (its notes say so). The gate resistance of the input pair's poly and
resistor dummies are not drawn; the input pair is interleaved ABBAAB with dummies, which
is not an exact common centroid for an odd number of units per side.
