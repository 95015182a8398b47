# boma-sizer

boma-sizer sizes the op-amps of a switched-capacitor delta-sigma modulator from the loop
that they serve. The reference design is the 4th-order audio modulator of the
shared-amplifier paper, ported to SKY130 at 1.2 V. Integrator 1 has its own op-amp, and the
last three integrators share one op-amp, each for a third of the sampling period. The
shared op-amp sees a different set of capacitors in each slot, so the worst slot sets its
GBW, slew rate and phase margin.

## Status

The shared op-amp (opamp_shared) is sized by the tool (`boma-sizer opamp --role shared`,
`make opamp`, or `boma.gmid.size(...)` from Python): an NMOS input pair with cascoded PMOS
loads, an NMOS common-source second stage, Miller compensation with a nulling resistor, and
a continuous-time CMFB with a resistive divider that drives the tail. Its output common mode
follows vcm (0.55 V in every bench); the input common mode vcmi (0.9 V) comes from the
benches' own reference. The sizer chooses every device group from the loop plan and the
gm/ID tables at the nine corner and temperature points, repeats size, ports and plan until
the plan settles, and prints per slot the worst predicted GBW, second pole, phase margin,
slew rate, gain, swing and current, and the settling of a two-stage macro-model. "Shared
op-amp, sized design" (doc/) gives the steps, the reason for the topology and the predicted
against measured figures with their runs; "Shared op-amp, first cut" (doc/) keeps the
hand-sized design that this one replaced. We have:

- its sizes in cells/opamp_shared.sizes.toml, written by the sizer with its predictions in
  cells/opamp_shared.sizing.json, and the generator that writes the schematic
  cells/opamp_shared.spice from them (`make schematic`; signoff's rebuilt check holds it
  equal to the one that `make cells` builds),
- ngspice testbenches for the binding rows in benches/opamp_shared/, each a plain deck
  that also runs directly in ngspice (the swing bench reads its edges in a post script,
  swing_edges.py, which signoff runs after the deck), with tests on analytic macro-models
  in tests/cases/,
- benches and rows of the project's own for the common-mode loop (its phase margin and
  its recovery after the jump at the start of a slot) and for start-up from a supply ramp,
- a layout generator that writes Magic Tcl and, through Magic, the GDS (`boma-sizer layout`),
- the signoff configuration signoff/opamp_shared.toml with its planted faults in tests/faults/,
- the sizer's own check of its GBW and slew rate against ngspice at tt 27 C (`make gbwcheck`).

signoff ends this design in SIGNOFF OPEN: DRC, LVS and extraction are clean, every binding
row is met after extraction at the nine points, and the rows not met yet (the common mode
over mismatch, and the enlarged second-stage pair fault, which this design's margin leaves
uncaught) stand in signoff/pending with their best figures.

The loop plan (`boma-sizer loop`, or `boma.loop.plan(order=4, osr=128, bw=20e3,
shared_from=2)` from Python) synthesises the NTF with optimised zeros, realises it for the
clock plan's delays at any sharing, scales the swings to the op-amp's range 1 dB below the
first amplitude at which any record of a 390-record set runs away, reads each stage's
largest step and each shared slot's largest move from the same set, and measures the SQNR
with coherent FFTs. plans/audio4.json is the reference modulator's plan, and
"Loop plan of the audio modulator" (doc/) gives its figures. Its own checks are the SQNR
slope against OSR and a second simulation of the same ideal switched-capacitor network in
ngspice (`boma-sizer loop --second-sim PLAN`), whose deck for plans/audio4.json is
benches/loop/audio4.sp.

Given the shared op-amp's input and output capacitance and input noise (`--ports`, from an
.op and a .noise run of the committed schematic), the plan adds the capacitors: stage 1's
from kT/C for a 92 dB peak SNR budget, the later stages' from their noise shares, each a
whole number of its stage's unit of cap_mim_m3_1. It chooses the output polarity and the
scale of the last two stages for the least settling demand, and gives every amplifier and
slot its feedback factor, load, step, move, input kick, GBW, slew rates and gain floor, with
the worst slot of each requirement and the settle bench's three worst start states per
slot (benches/opamp_shared/capsets.inc, `make capsets`). Its own checks add the current
model of the shared-amplifier paper (`boma.loop.current`) and the first integrator's noise
as trnoise sources against .noise (`make noisecheck`).

The gm/ID tables (`boma-sizer lut`) hold ID, gm, gds, gmb, the capacitances, Vth, Vdsat
and the thermal and flicker noise densities of one finger of nfet_01v8_lvt and
pfet_01v8_lvt on a grid of L, finger width, VGS, VDS and VSB, one table per corner and
temperature in build/lut/, made by batch ngspice sweeps on the kit's models with signoff's
start-up settings. Finger width is an axis because the models are binned by it, and L is
discrete: a lookup takes only the table's twelve lengths. Each table also holds the
threshold and current of devices of several fingers and their junction capacitances, so a
lookup of a drawn device (length, finger width and finger count) holds at ss and ff as well
as at tt. `boma.gmid` looks up gm/ID, ID/W, gm/gds, fT, Vth, Vdsat, VGS and the drain
capacitance at a point given by VGS or by gm/ID, only inside the grid, and
`boma-sizer lookup TABLE` prints them. The tables are checked against direct operating
points at every corner and temperature and against pygmid's Lookup, which reads our
starter-kit export. "gm/ID tables" (doc/) describes the format, the checks and the budget.

The before-and-after report (`verify`), the views and the quantizer are not built yet. Those
commands exist and exit with status 2. signoff/pending lists every
part that is still open, one row each, and `make pending` prints it.

## Tools

The project needs Python 3.11, ngspice 45, Magic, Netgen, KLayout, the sky130A PDK at
`$PDK_ROOT` and `signoff`. The test extra installs pygmid and scipy from PyPI, for the
comparison of our table lookup with pygmid's. pygmid's own sweep drives Spectre, which is
not on our machines, so only its Lookup is used. The `signoff` tool must be on PATH and is not part of this
repository. It judges what the project has built, and only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Getting started

On a fresh machine:

```
make demo
make test
```

`make demo` runs the tool's main job on the reference modulator: the gm/ID tables at all nine
points, the loop plan, the sizer with its iterations, the schematic, the layout and signoff,
with a line per step.
`make test` runs the test suite. Each of the two commands does the whole set-up that it needs
on its own. When .venv is missing, or older than pyproject.toml, it is created with python3
(`BASE_PYTHON` picks another) and the package is installed in it with its test extra, which
takes about a minute and needs PyPI. `make test` then builds the table slice of `make lutci`
in build/lut/ when a table of it is missing, about 50 s on 4 workers. Every target runs .venv/bin/python unless `PYTHON` names another interpreter, in which
case nothing is installed.

| target | what it does |
|---|---|
| install | creates .venv and installs the package with its test extra, even when it is there already |
| opamp | sizes the shared op-amp from the plan and the tables (needs make lut) and rewrites its sizes, predictions, ports file, plan, capsets and schematic |
| sizecheck | runs the sizer again into build/sizecheck/ and fails unless it gives the committed sizes file |
| gbwcheck | compares the sizer's GBW and slew rate with ngspice .ac and .tran at tt 27 C |
| cells | writes build/cells/opamp_shared.spice from its sizes file, the schematic that signoff uses |
| schematic | writes the committed cells/opamp_shared.spice from the same sizes file |
| layout | writes build/layout/opamp_shared.tcl and build/gds/opamp_shared.gds |
| lut | builds the gm/ID tables of both devices at tt, ss and ff and -40, 27 and 85 C in build/lut/ |
| lutci | builds only the tables that the tests read: tt, 27 C, the pfet at ff, -40 C, the nfet at ss, 27 C and both at ss, 85 C |
| lutcheck | compares the tables in build/lut/ with direct operating points at every corner and temperature |
| lutplots | redraws the three PNG plots of the table document from build/lut/ (doc extra) |
| lutbench | times the whole grid against one run per L and VSB point, at the core count and at 2 workers |
| ports | writes plans/opamp_shared_ports.json, the op-amp's Cin, Cout and input noise from the committed schematic |
| plan | writes the committed loop plan plans/audio4.json, with its capacitors and requirements |
| capsets | writes benches/opamp_shared/capsets.inc, the settle bench's capacitor sets and start states, from the plan |
| noisecheck | runs the first integrator's noise as trnoise sources against .noise on the plan's Cs1 |
| loopdeck | writes the committed second-simulation deck benches/loop/audio4.sp from the plan |
| secondsim | runs the second simulation of plans/audio4.json in ngspice and compares it with the numpy loop |
| plots | redraws the three PNG plots of the loop document (needs the doc extra, `pip install -e '.[doc]'`) |
| prelayout | runs every bench on the schematic at the nine corner and temperature points and prints the worst figure of each row |
| signoff | runs `signoff run signoff/opamp_shared.toml` |
| pending | prints signoff/pending |
| test | runs pytest on tests/ |
| demo | lut, plan, opamp, cells, layout and signoff |
| ci | lut, test, sizecheck, cells, layout, signoff and pending |

The committed schematic must be exactly what `make cells` builds, so edit the sizes file
and run `make schematic`, never edit the schematic. signoff's rebuilt check compares the
two files on every run. CI runs .ci/run, which installs the project in a
fresh virtual environment and then follows the ci target. It fails when signoff ends in
FAIL or ERROR.
