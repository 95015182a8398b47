# gm/ID tables

The sizer reads the small-signal figures of nfet_01v8_lvt and pfet_01v8_lvt from tables that
`boma-sizer lut` builds by batch ngspice sweeps on the kit's models. There is one table per
device, process corner and temperature, in build/lut/ (never committed):

```
boma-sizer lut --vdd 1.2 --devices nfet_01v8_lvt pfet_01v8_lvt --corners tt ss ff --temps -40 27 85
```

`make lut` runs exactly this command. `make lutci` builds only the slice that the tests read:
both devices at tt, 27 C, the pfet at ff, -40 C and the nfet at ss, 27 C. Every figure below
comes from tables built on 2026-12-24 with the code of this document's commit, or from the
commands named with it on the same day.

## Grid and quantities

| axis | values |
|---|---|
| L | 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.85, 1.0, 1.4, 2.0, 2.8, 4.0 um |
| finger width | 0.7, 2.0, 4.0 um, one in each width bin that the sizer draws |
| VGS | 0 to vdd in 25 mV steps (49 values at 1.2 V) |
| VDS | 0 to vdd in 25 mV steps |
| VSB | 0, 0.2, 0.4, 0.6 V |

The grid holds one finger of each length and width. Each table holds 12 x 3 x 49 x 49 x 4 =
345,744 points of fourteen quantities, stored as 32-bit floats in a NumPy .npz file of
19.63 MB (18 tables, 353.3 MB).

| quantity | unit | note |
|---|---|---|
| id | A | drain current of one finger |
| gm, gds, gmb | S | |
| cgg, cgs, cgd | F | cgs and cgd as positive capacitances |
| cdd_intrinsic | F | the model's cdd, without the drain junction |
| cjd, cjs | F | the drain and source junction capacitances (capbd, capbs) of one finger |
| vth, vdsat | V | |
| sth | A^2/Hz | channel thermal noise of the drain current |
| sfl | A^2/Hz | flicker noise of the drain current at 1 Hz |

Beside the grid, each table holds what a device of several fingers needs (next section):

| array | axes | note |
|---|---|---|
| counts | finger count | 1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64 |
| threshold | L, finger width, count | Vth at VGS = VDS = vdd/2, VSB = 0 |
| current | L, finger width, count, VGS | current of one finger of the device over that of a single finger at VGS less the threshold shift |
| junction | voltage | reverse bias from 0 to vdd + 0.6 V in 25 mV steps |
| junction_drain, junction_source | L, finger width, 1 or 3 fingers, voltage | drain and source junction capacitance per finger, with no current |

The models are binned by finger width, so the same total width drawn as 2 um or 10 um
fingers gives different currents (design review, finding 10). Finger width is therefore an
axis, and a lookup at a finger width that is not in the table is refused. The pfet table holds
magnitudes of VGS, VDS, VSB, ID, Vth and Vdsat, so both devices read the same way. With no
drain current (VDS = 0) BSIM4's flicker density can come out as 0/0 (seen at -40 C, VGS =
0), and the table keeps NaN there.

## Lengths

Length is discrete. A lookup takes L only from the table's lengths and refuses any other
with a message that lists them, because interpolating in L between lines at 0.35 and 0.5 um
missed fT by 6.0 % and ID/W by up to 8.6 %, and inside the model's 0.5 to 1.0 um bin by up to
5.7 % (design review, findings 18 and 21). The sizer therefore needs lines dense enough to
choose from. At gm/ID = 12 /V, VDS = 0.6 V, VSB = 0, 2 um fingers, tt, 27 C (doc/figures/lut.py,
run of 2026-12-24):

| L (um) | nfet fT (GHz) | nfet gm/gds | pfet fT (GHz) | pfet gm/gds |
|---|---|---|---|---|
| 0.35 | 9.46 | 57.8 | 1.31 | 13.3 |
| 0.4 | 7.20 | 64.7 | 1.09 | 15.9 |
| 0.45 | 5.67 | 71.2 | 0.924 | 19.2 |
| 0.5 | 4.58 | 77.2 | 0.794 | 23.6 |
| 0.6 | 3.10 | 79.6 | 0.570 | 29.6 |
| 0.7 | 2.25 | 80.6 | 0.428 | 36.5 |
| 0.85 | 1.51 | 80.9 | 0.296 | 48.9 |
| 1.0 | 1.08 | 80.7 | 0.216 | 64.8 |
| 1.4 | 0.535 | 97.3 | 0.0997 | 85.6 |
| 2.0 | 0.255 | 116.9 | 0.0468 | 125.3 |
| 2.8 | 0.132 | 137.3 | 0.0234 | 174.0 |
| 4.0 | 0.0625 | 155.9 | 0.0113 | 243.8 |

At the short end the signal devices trade fT against gain, and 0.05 um steps change fT by 14
to 24 % per step. With lines only at 0.5, 0.7 and 1.0 um, which an earlier grid had, each
step halved the nfet's fT and raised the pfet's gm/gds by 1.5 to 1.8 times, so a sizer that
needed a little more gain from a pfet had to give up half its speed. The lines at 0.6 and
0.85 um cut those steps to 1.4 to 1.5 in fT and 1.2 to 1.35 in pfet gain. Above 1 um the
devices are bias, mirror and cascode devices chosen for gain and matching, and the 1.4 ratio
steps (14 to 46 % in gm/gds) are as fine as the first cut's own choices (1 and 2 um). The
nfet's gm/gds stays near 80 from 0.5 to 1.0 um, all of it inside one model bin. A sizer
that needs other lengths builds tables with `boma-sizer lut --lengths`.

## Several fingers

One finger does not stand for many away from tt (design review, findings 17, 22 and 23). The
lvt models add a corner threshold shift, delvto, that is multiplied by factors such as
(0.017 x 7/w + 0.983) and (0.0007 x 56/(w l) + 0.9993) for the nfet, with w the total width
of the device. A device of many fingers therefore has a threshold a few millivolts away from
that of one finger at ss and ff, and up to 20 mV away at 0.7 um fingers. A width axis would
cost about twenty times the sweep, so each table holds the threshold against the finger count
for every length and finger width, from one gate sweep of all counts side by side, and a
lookup of nf fingers reads the one-finger grid at VGS less the shift. The counts are read
linearly in 1/nf, the way the shift grows with 1/w, and a count above 64 is refused.

The shift alone leaves a few per cent at narrow fingers, because the models' mobility follows
the threshold. The same sweep therefore gives the current of one finger of each count
against a single finger at the shifted gate voltage, over VGS, and the lookup scales the
currents (ID, gm, gds, gmb) and the thermal noise density sth by it. gm/ID and gm/gds do not
move with it, ID/W and fT do.

Fingers share their source and drain strips: a device of nf fingers has (nf + 1) // 2 drain
strips and (nf + 2) // 2 source strips, as kit.fet and the layout draw them. The junction
capacitances are therefore stored apart from the intrinsic ones. A bulk sweep of devices of
one and three fingers gives capbd and capbs per finger against the reverse bias, and since
each is linear in the share of fingers that own a strip (1 for one finger, 2/3 for three), it
gives the ratio of a finger of any count to a single finger, at VDS + VSB for the drain and at
VSB for the source. The lookup scales the grid's one-finger junctions by that ratio, so a
single finger reads exactly what the grid holds, with the small shift of the junction voltage
by the current through the source and drain resistances. Figures of the whole device (id,
gm, gds, gmb, the capacitances, cdd = cdd_intrinsic + cjd, cjd, cjs and the noise densities)
are nf times one finger. The flicker density sfl is nf times one finger at the shifted VGS,
without the factor, and misses by several per cent for narrow fingers at ff and ss (Checks,
Noise).

`python doc/figures/lut_fingers.py` compares three readings with a direct .op of the drawn
device: one finger at the same VGS, as the earlier tables read it, the shift alone, and the
shift with the current factor (run of 2026-12-24):

| device, corner, L, fingers | shift (mV) | ID/W: one finger, shift, both | fT: one finger, shift, both |
|---|---|---|---|
| pfet ff -40 C, 0.5 um, 7 x 4 um | +2.56 | +4.44, -0.40, +0.01 % | +3.58, -0.38, +0.03 % |
| pfet ff -40 C, 0.5 um, 32 x 4 um | +2.89 | +5.02, -0.45, +0.01 % | +4.05, -0.43, +0.02 % |
| nfet ss 27 C, 0.5 um, 8 x 4 um | -1.07 | -2.32, +0.02, +0.01 % | -1.92, +0.02, +0.01 % |
| nfet ss 27 C, 0.5 um, 32 x 4 um | -1.19 | -2.57, +0.02, +0.01 % | -2.12, +0.02, +0.01 % |
| pfet ss -40 C, 1.0 um, 7 x 4 um | -1.79 | -3.22, +0.01, -0.26 % | -2.32, +0.10, -0.18 % |
| pfet ss -40 C, 1.0 um, 32 x 4 um | -2.03 | -3.60, +0.05, -0.26 % | -2.60, +0.13, -0.18 % |
| pfet ff -40 C, 0.4 um, 7 x 0.7 um | +17.67 | +12.16, -2.83, -0.05 % | -0.49, -2.85, -0.07 % |
| pfet ff -40 C, 0.4 um, 20 x 0.7 um | +19.50 | +13.56, -3.12, -0.06 % | -0.55, -3.14, -0.08 % |

The first four rows are at the review's bias (VGS 0.428 V, VDS 0.971 V, VSB 0.221 V for the
pfet and 0.578, 0.910 and 0.343 V for the nfet); the pfet ss rows are at VGS 0.7 V, VDS 0.6 V,
VSB 0.1 V and the narrow-finger rows at 0.6, 1.1 and 0.4 V. gm/ID and gm/gds agree within
0.21 % with the shift at every row. At tt the shift and the factor are zero and one, and one
finger and many agree exactly. The drain capacitance of one finger times the count
overstates the direct .op's cdd + capbd by 50 to 75 % at every corner, and the table's
agrees within 0.01 %:

| device, corner, L, fingers | direct | one finger x nf | table |
|---|---|---|---|
| pfet ff -40 C, 0.5 um, 7 x 4 um | 6.20 fF | 9.56 fF (+54.1 %) | 6.20 fF (-0.00 %) |
| pfet ff -40 C, 0.5 um, 32 x 4 um | 25.80 fF | 43.71 fF (+69.4 %) | 25.80 fF (-0.00 %) |
| nfet ss 27 C, 0.5 um, 8 x 4 um | 7.42 fF | 12.94 fF (+74.4 %) | 7.42 fF (-0.00 %) |
| pfet tt 27 C, 0.5 um, 32 x 4 um, VGS = VDS = 0.6 V | 34.56 fF | 56.82 fF (+64.4 %) | 34.55 fF (-0.01 %) |

## How the sweep runs

Each device, corner and temperature takes four ngspice processes with signoff's start-up
settings (`set ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1`) and the corner's
section of the combined library written out as .include lines. Three decks place the 48
devices of four lengths each (every finger width and VSB) side by side on one gate and one
drain source, each with its own bulk source. A nested DC sweep of VGS and VDS reads the
operating-point quantities of all of them, and a control loop then runs a noise analysis at
1 Hz at each of the 2,401 bias points. The drain current flows through a zero-volt source
into a 1 ohm transresistance, so each device's channel (`id`) and flicker (`1overf`)
contributions to the output noise are its drain noise densities. The fourth deck holds the
finger-count devices (432 at 12 counts, their gate swept from -0.1 V to vdd + 0.1 V in 5 mV
steps) and the 72 junction devices (gate, drain and source on ground, the bulk swept). A pool
of BOMA_JOBS workers (default: the core count) runs the processes table by table, and a line
is printed as each table is written. A table is written to a temporary file and renamed with
the user's umask, so a failed run leaves none behind, and the run folders keep the decks and
the logs.

Two properties of ngspice set this structure. The time per device grows with the deck:
alone on one core, decks of the nfet at tt, 27 C with 3, 4 and 6 lengths took 6.1, 8.5 and
13.6 s, one deck of the earlier 8 lengths 26.4 s and the finger deck 2.7 s (trials of
2026-12-24, their scripts not kept). And `wrdata` with named vectors looks each one up at about a
millisecond, so the loop writes the whole noise plot and takes the column names from one
first run.

## Lookup

`boma.gmid.load(folder, device, process, temp)` returns a `Table`, and
`table.look(figure, l, finger, fingers, vds, vsb, vgs=... or gm_id=...)` gives gm_id, id_w
(A/um), gm_gds, ft, vdsat, vth, vgs, cdd, cjd, cjs or any stored quantity of a device of
`fingers` fingers. `table.point(...)` gives all of them, and

```
boma-sizer lookup build/lut/nfet_01v8_lvt_tt_27C.npz --l 1 --finger 2 --fingers 8 --vds 0.6 --gm-id 12
```

prints them, with ID, Vth and the drain and source capacitances. Every lookup names the
finger count. L must be one of the table's lengths. A query outside the grid in VDS, VSB or
VGS (after the shift), a gm/ID above the device's peak at that bias or below its value at
VGS = vdd, a finger width that is not in the table and a count above the threshold table are
errors, never extrapolations. A NaN or infinite VGS, gm/ID, VDS, VSB or L is refused
with a message that names it (`--gm-id nan is not a finite number`). `boma-sizer lut` refuses a
NaN or infinite temperature, length or supply, and the grid refuses such a finger width or
VSB, before any ngspice run starts.

Ratios are formed on the grid and then interpolated, as the starter kit does. The default
interpolation is a cubic through the four nearest grid points of the logarithm of a positive
figure, along VSB and VDS and then along VGS. It follows the exponential of weak inversion and
the square root of the body effect. In a trial of 2026-12-24 (its script was not kept) at 240
random one-finger points off the grid in VGS, VDS and VSB, on four tables (both devices at tt,
27 C, the pfet at ff, -40 C and the nfet at ss, 27 C), a straight line through the two nearest
points of the logarithm, the earlier scheme, missed by up to 5.9 % in gm/gds (at VDS below
0.1 V, where ID grows in proportion to VDS) and 3.7 % in fT (between the VSB lines), and the
cubic by at most 0.63 %. Where one of the four values is zero or negative the
interpolation falls back to a straight line between the two nearest points.
Straight-line interpolation of the figures themselves, the starter kit's and pygmid's, is
`Table.load(path, scheme="linear")`. For a gm/ID query the VGS is found on the branch above
the gm/ID peak, by bisection on the interpolated curve between the two grid points that
bracket the target.

A table that is not a NumPy archive, a header that is not a JSON object, names an unknown
device or corner, or holds a text temperature, a table that lacks a quantity or a finger
array, and a table with a negative drain current are refused with a message (exit 2 from
`boma-sizer lookup`).

## Checks

**Direct operating points.** `python -m boma.gmid.check --tables build/lut` compares the
tables with a direct ngspice .op of the drawn device. Its limit is 2 % on gm/ID, ID/W, gm/gds,
fT and the drain capacitance (cdd + capbd of the device). `make lutcheck` runs it over the 18
tables (run of 2026-12-24; every figure below is from that run, but for the noise figures,
whose run is named with them).

Six fixed points at tt, 27 C, on the table's lengths and off the grid in VGS, VDS, VSB and
finger count, two of them at W = 20 um with nf = 10:

| point | gm/ID | ID/W | gm/gds | fT | cdd |
|---|---|---|---|---|---|
| nfet L 1 um, 10 x 2 um, VGS 0.6375 V, VDS 0.6125 V, VSB 0.1 V | +0.01 % | +0.02 % | +0.02 % | +0.03 % | +0.00 % |
| pfet L 1.4 um, 10 x 2 um, VGS 0.6375 V, VDS 0.6125 V, VSB 0.1 V | -0.01 % | +0.03 % | +0.01 % | -0.02 % | +0.00 % |
| nfet L 0.7 um, 2 x 4 um, gm/ID 12 /V, VDS 0.3125 V, VSB 0.3 V | +0.01 % | -0.01 % | +0.00 % | +0.00 % | -0.00 % |
| pfet L 2.8 um, 4 x 0.7 um, gm/ID 15 /V, VDS 0.4125 V, VSB 0.5 V | +0.01 % | +0.07 % | +0.06 % | +0.07 % | +0.00 % |
| nfet L 2 um, 3 x 0.7 um, VGS 0.5125 V, VDS 0.9125 V, VSB 0 V | -0.00 % | -0.01 % | -0.01 % | -0.01 % | +0.00 % |
| pfet L 0.45 um, 4 x 4 um, VGS 0.8125 V, VDS 0.2125 V, VSB 0.2 V | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % |

The same .op run without hsa mode disagrees at every point, by up to 37 % on ID/W of the pfet
at W = 20 um, nf = 10, which shows that the start-up settings decide the result. On the grid
itself (the nfet at W = 20 um, nf = 10, the pfet at W = 2.8 um, nf = 4, and one single-finger
device of each kind) the table and the .op agree within 5.1e-8 on every quantity, but for the
junctions of the two multi-finger devices, which agree within 3.3e-5 (limit 1e-4). Their
ratios come from a sweep with no current, while in the device the drop across the source and
drain resistances differs from that of one finger by a fraction of a millivolt.

At every corner and temperature the command draws 12 points per table from a fixed seed
(4417): a table length and finger width, 2 to 40 fingers, VGS from 0.3 to 1.1 V, VDS from
0.05 to 1.15 V and VSB from 0 to 0.55 V, kept where gm/ID lies between 3 and 28 /V. Worst
error per corner and temperature over the 216 points:

| corner | gm/ID | ID/W | gm/gds | fT | cdd |
|---|---|---|---|---|---|
| ff -40 C | +0.47 % | -0.36 % | -0.64 % | -0.70 % | +0.09 % |
| ff 27 C | +0.59 % | +0.06 % | +0.65 % | +0.63 % | -0.07 % |
| ff 85 C | +0.34 % | +0.05 % | +0.44 % | +0.34 % | -0.06 % |
| ss -40 C | +0.22 % | +0.23 % | +0.24 % | +0.43 % | -0.06 % |
| ss 27 C | -0.14 % | +0.46 % | +0.46 % | +0.44 % | +0.04 % |
| ss 85 C | -0.50 % | +0.44 % | -0.54 % | -0.51 % | -0.04 % |
| tt -40 C | -0.20 % | +0.47 % | +0.46 % | +0.47 % | -0.04 % |
| tt 27 C | -0.09 % | +0.32 % | +0.22 % | +0.23 % | -0.04 % |
| tt 85 C | -0.07 % | +0.10 % | -0.16 % | -0.12 % | -0.03 % |

The worst of all is 0.70 % in fT (pfet ff -40 C, L 2 um, 13 x 4 um, VGS 0.4446 V, VDS
0.1854 V, VSB 0.0555 V). The worst of the others are 0.59 % in gm/ID and 0.65 % in gm/gds
(pfet ff 27 C, L 0.4 um, 17 x 0.7 um, VGS 0.95 V, VDS 1.104 V, VSB 0.5362 V), 0.47 % in ID/W
(nfet tt -40 C, L 0.5 um, 35 x 0.7 um, VGS 0.9599 V, VDS 0.0646 V, VSB 0.3905 V) and 0.09 % in
the drain capacitance (pfet ff -40 C, L 2.8 um, 30 x 4 um). tests/test_lut.py runs the fixed points, the grid points and 24
drawn points of its own seed on the CI slice.

**Review points.** The review of the landed tables measured three points off the grid with
an earlier lookup that interpolated in L and read one finger for many. tests/cases/lut_review.toml
keeps each at the table length nearest the review's, and the test checks that a lookup at the
review's length is refused:

| point (review L, table L) | review | now (run of 2026-12-24) |
|---|---|---|
| pfet ff -40 C, 7 x 4 um, VGS 0.428 V, VDS 0.971 V, VSB 0.221 V (0.411, 0.4 um) | ID/W +8.65 %, gm/ID -5.13 % | ID/W +0.00 %, gm/ID -0.00 % |
| nfet ss 27 C, 8 x 4 um, VGS 0.578 V, VDS 0.910 V, VSB 0.343 V (0.368, 0.35 um) | ID/W -4.43 %, fT -3.91 % | ID/W +0.01 %, fT +0.03 % |
| pfet tt 27 C, 6 x 2 um, VGS 0.540 V, VDS 0.094 V, VSB 0.161 V (3.508, 4.0 um) | fT -2.78 % | fT +0.20 % |

**Noise.** The same command compares the noise densities of the table with a second noise
simulation of the drawn device, in which a current-controlled source copies the drain current
into a noiseless load. At 1 Hz the table's sth + sfl are set against the total, and at 100
MHz sth alone. There is one finger of each device at tt, 27 C (L = 1 um, 2 um fingers, VGS =
VDS = 0.6 V, VSB = 0.2 V) and 10 and 37 fingers of 0.7 um of the pfet at ff, -40 C (L = 0.5
um, VGS 0.53 V, VDS 0.6 V, VSB 0.2 V), where the current factor is largest. The points are
held in tests/cases/lut_check_points.toml. Run on the tables of `make lutci` with
`BOMA_JOBS=3 python -m boma.gmid.check --tables build/lut --folder build/runs/lut_check_noise
--corners tt --temps 27 --points 3` (2026-12-24), table against direct:

| point | 1 Hz | 100 MHz | 100 MHz, sth without the factor |
|---|---|---|---|
| nfet tt 27 C, 1 x 2 um | -0.000 % | -0.013 % | -0.013 % |
| pfet tt 27 C, 1 x 2 um | -0.000 % | -0.168 % | -0.168 % |
| pfet ff -40 C, 10 x 0.7 um | -6.298 % (miss) | -0.693 % | -3.283 % |
| pfet ff -40 C, 37 x 0.7 um | -6.769 % (miss) | -0.708 % | -3.497 % |

The last column is the same command with sth left out of `table.CURRENTS`, as the lookup read it
before. At one finger the remainder at 100 MHz is the small noise of the source, drain and body
resistances, which the table leaves out. At the ff points it is mostly the flicker part,
which made up 0.7 % of the total there in the trial below.

The 1 Hz figure is almost all flicker noise, and for many narrow fingers the table misses it,
so the command fails at these two points. In BSIM4's flicker model (fnoimod = 1 in the kit) the
density grows with the drain current times the effective mobility, and the mobility of several
fingers presumably moves more than their current, which velocity saturation limits. ngspice
does not print the mobility, so this was not measured. In a trial of 2026-12-24 (its script was
not kept) the device's own channel (`id`) and flicker (`1overf`) contributions of direct noise
runs were set against the table at 20 points at ff and ss, -40 C, ss, 27 C and tt, 27 C, with 8
to 64 fingers of 0.7 to 4 um. sth with the current factor agreed within 1.5 % at every point.
sfl grew as the factor to a power of 2.0 to 2.8 that changed with the bias. Unscaled it missed
by up to -9.6 % (pfet ff -40 C, L 0.35 um, 64 x 0.7 um, VGS 0.45 V, VDS 1.1 V) and +6.4 % (pfet
ss -40 C, L 0.4 um, 40 x 0.7 um), and even the square of the factor left -2.9 % at the first of
these, so the table applies no power of it. A flicker ratio from the finger sweep, like the
current factor, would close the gap.

**Interpolation.** A test computes the default lookup a second way, by numpy's polynomial
fit of degree three through the same four points along each axis in turn, and the two agree
within 1e-9.

**pygmid.** `boma.gmid.starter.write_mat` writes one finger width of a table as the starter
kit's MATLAB structure of one finger (L, W, VGS, VDS, VSB, ID, GM, GDS, CGG, CDD with its
drain junction and the rest, arrays on L, VGS, VDS and VSB), which pygmid's `Lookup` (pygmid
1.2.12 from PyPI) reads. At three points on the table's lengths and off the grid in every
other axis, our straight-line lookup and pygmid's agree within 1e-9 on ID, gm/ID, gm/gds and
ID/W by VGS and on ID/W and gm/gds by gm/ID. pygmid's own sweep drives Spectre, which is not on
our machines, so it was not run.

## Budget

The budget for the whole grid is 2 min on 8 cores. Runs on this machine of `make lut`, and of
the same command with BOMA_JOBS=2 under `taskset -c 0,1`:

| grid | workers | wall | CPU | table |
|---|---|---|---|---|
| 8 lengths, one deck a table (a9d8353, 2026-12-24) | 8 | 80.8 s | 418 s | 11.07 MB |
| 8 lengths, one deck a table (a9d8353, 2026-12-24) | 2 | 206.3 s | 403 s | 11.07 MB |
| 12 lengths, three decks and the finger deck a table (2026-12-24) | 8 | 68.2 s | 493 s | 19.63 MB |
| 12 lengths, three decks and the finger deck a table (2026-12-24) | 2 | 231.3 s | 458 s | 19.63 MB |

The 8-worker build stays within the budget with 12 lengths because decks of four lengths
cost less per device than one deck of eight and spread the work evenly over the pool. An
earlier build of the same day with the same decks, before the junctions of one finger joined
the grid, took 89.1 s on 8 workers, so the wall time varies by a fifth from run to run. CI
builds only the slice that the tests read (`make lutci`, four tables), which took
63.2 s on 2 cores (BOMA_JOBS=2, `taskset -c 0,1`), against 20.0 s for the two tt tables
before.

`make lutbench` (`python -m boma.gmid.benchmark -o build/benchmark/lut.json`) builds the whole
grid with `boma-sizer lut` and then the same grid the way the starter kit's techsweep and
pygmid's sweep are structured, one ngspice run per length and VSB point (864 runs, each a DC
sweep of VGS and VDS and a noise run per point for the three finger widths, without the
finger deck). The two agree to 6e-8 in ID and gm at every point. Run of 2026-12-24 on 8
workers (`--workers 8`):

| workers | boma-sizer lut | one run per L and VSB | ratio (per-point over lut) |
|---|---|---|---|
| 8 | 74.4 s wall, 519 s CPU | 114.4 s wall, 881 s CPU | 1.54 in wall time, 1.70 in CPU time |

The 2-worker comparison was not rerun on this grid; on the earlier grid of 8 lengths in one
deck a table the per-point structure took 1.70 times as long on 2 workers (run of 2026-12-23).

## Spread over corners and temperatures

![fT against gm/ID per L](lut_gmid_ft.png)

![gm/gds against gm/ID per L](lut_gmid_gain.png)

![VGS at gm/ID = 12 over corners and temperatures](lut_vgs_spread.png)

The plots come from `make lutplots` (doc/figures/lut.py, doc extra). At gm/ID = 12 /V, VDS =
0.6 V, VSB = 0 and 2 um fingers, VGS spans these ranges over the three corners and
temperatures:

| device | L 0.5 um | L 1 um | L 2 um |
|---|---|---|---|
| nfet_01v8_lvt | 596 to 739 mV | 556 to 706 mV | 529 to 681 mV |
| pfet_01v8_lvt | 213 to 728 mV | 307 to 783 mV | 311 to 783 mV |

The pfet's spread is three times the nfet's, mostly from temperature. Its threshold falls
by about 2 mV/K in the model (Vth 561 mV at -40 C, 424 mV at 27 C and 305 mV at 85 C at tt,
L = 1 um, gm/ID = 12 /V), against 0.9 mV/K for the nfet, so a pfet bias that tracks gm/ID
needs a replica, not a fixed gate voltage.
