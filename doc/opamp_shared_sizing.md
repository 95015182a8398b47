# Shared op-amp, sized design

The sized opamp_shared replaces the hand-sized first cut. `make opamp` (boma-sizer opamp --role shared) chooses its
sizes from the loop plan and the gm/ID tables at tt, ss and ff and -40, 27 and 85 C, writes
cells/opamp_shared.sizes.toml and cells/opamp_shared.sizing.json (the predictions), and redoes the plan on the
sized schematic's ports until no slot's beta or CL moves by 2 %. The schematic and the layout are generated from
the sizes file as before.

## Why the topology changed

The first cut's folded-cascode first stage cannot meet the sizer's rules within 350 uA. Its input-referred
white noise carries the folding sources and sinks beside the input pair, 2 (sth1 + sth2 + sth8)/gm1^2, which
the tables put at 5.47e-16 V^2/Hz for the first cut (6.76e-16 measured) against the plan's allowance of
2.70e-16. With the fold devices at gm/ID of about 7 the noise rule needs gm1 of about 530 uS, so the first
stage alone takes about 280 uA (both sides, input and fold branches), and the slew floor of eq. (4) at i2's
CL of 1.07 pF takes about 170 uA more in the second stage.

The sized design therefore uses an NMOS input pair with cascoded PMOS loads (no folding branch, so only the
loads add noise), an NMOS common-source second stage with PMOS current sources, and Miller compensation with a
nulling resistor. The NMOS second stage keeps the first stage's output near one NMOS gate voltage, whose
spread over the nine points is far smaller than that of pfet_01v8_lvt. Compensation returned to the load
cascode's source, as in the first cut, puts a left half-plane zero at gm of the cascode over Cc, close to
gm1/Cc, so the loop gain flattens near the crossover; this is also why the first cut's i2 margin collapsed.
The nulling resistor (res_high_po_0p35) moves the Miller zero into the left half-plane past the crossover.

The CMFB amplifier is the first cut's, now driving the tail. Its own tail mc5 is mirrored from a replica
(mbr, with mbrc holding its drain at the pair's source voltage), because the plain mirror from ibias ran 4.5 %
low at that drain voltage and left the common mode 7 to 11 mV off on the schematic.

## Sizing steps

- Bias and mirrors: every current is a whole number of 2.5 uA NMOS fingers or 5/6 uA PMOS fingers at L = 2 um,
  so the loads, the tail, the second-stage sources and the CMFB mirror follow ibias exactly in ratio.
- Input pair: L from the table's lengths (0.5, 0.7, 1.0, 1.4 um) and gm/ID 12 to 20 at tt 27 C give the finger
  count; the noise rule 2 (sth1 + sth3)/gm1^2 at tt 27 C must be within 0.9 of the plan's allowance.
- Cc: the largest square MIM that keeps gm1/(2 pi Cc) at or above the plan's GBW at ss 85 C and Itail/Cc at or
  above 1.1 times eq. (4) at the high-C corner; a larger Cc only lowers the crossover against the second pole.
- Second stage: current 20 to 150 uA, L 0.35 to 0.5 um, gm/ID 8 to 16; its sourcing slew 2 I6/(CL + Cc) must
  meet 1.1 times eq. (4) in every slot.
- Nulling resistor: 1.5 to 3 over gm6 at tt 27 C, at least 1.5 um long (npc.2 between the end contacts).
- Every candidate is solved at all nine points and in every slot with a four-node small-signal model (first-stage
  output, load cascode source, the node between Rz and Cc, output) built from the tables, with 20 fF of wiring
  on the first-stage output and the output. It must keep the second pole at 2.5 times the loop's crossover and
  60 deg of margin, A0 of 63.14 dB (the plan's 62.14 dB and 1 dB), and Vds >= Vdsat + 50 mV for the signal path
  with the outputs at 0.25 and 0.85 V. The least-current candidate that meets every rule wins, and among equal
  currents the one with the largest least margin.

The printed tables of the sizer give each rule's worst value per slot and the point where it falls.

## Predicted against measured

Run of 2026-12-24 (make opamp, then make prelayout, make gbwcheck and signoff run signoff/opamp_shared.toml).

| figure | predicted (worst point) | schematic | extracted |
|---|---|---|---|
| supply current | 290.0 uA | see make prelayout | see signoff |
| GBW at tt 27 C, i2 | 78.73 MHz | 75.01 MHz | |
| slew at tt 27 C, i2 / i3 / i4 | 78.4 / 83.5 / 83.5 V/us | 77.5 / 119.3 / 128.6 V/us | |

The GBW of every slot and the slew rate of i2 agree within 5 %. In i3 and i4 the step's slope is 1.43 and
1.54 times Itail/Cc, because the CMFB drives the tail and raises its current while the outputs slew apart; this
stays a listed miss of the GBW and slew check.

## Planted faults

The GBW formula without 2 pi (tests/faults/gbw_2pi.patch, applied to a copy of the source by
tests/test_faults.py) puts every predicted GBW 2 pi times high and fails the check's GBW rows. The second-stage
pair faults no longer reach the phase-margin row: two fingers give 61.7 deg and sixty give 83.2 deg at ff 85 C
on the schematic, because the nulling resistor's zero sets the margin; the shrunk pair still fails dc_gain.
