# gm/ID tables

The sizer reads the small-signal figures of nfet_01v8_lvt and pfet_01v8_lvt from tables that
`boma-sizer lut` builds by batch ngspice sweeps on the kit's models. There is one table per
device, process corner and temperature, in build/lut/ (never committed):

```
boma-sizer lut --vdd 1.2 --devices nfet_01v8_lvt pfet_01v8_lvt --corners tt ss ff --temps -40 27 85
```

`make lut` runs exactly this command, and `make luttt` builds only the tt, 27 C tables that the
tests read. Every figure below comes from these tables, built on 2026-12-23 with the code of
this document's commit, or from the commands named with it on the same day.

## Grid and quantities

| axis | values |
|---|---|
| L | 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0 um |
| finger width | 0.7, 2.0, 4.0 um, one in each width bin that the sizer draws |
| VGS | 0 to vdd in 25 mV steps (49 values at 1.2 V) |
| VDS | 0 to vdd in 25 mV steps |
| VSB | 0, 0.2, 0.4, 0.6 V |

Each table holds 8 x 3 x 49 x 49 x 4 = 230,496 points of twelve quantities, stored as
32-bit floats in a NumPy .npz file of 11.07 MB (18 tables, 199 MB).

| quantity | unit | note |
|---|---|---|
| id | A | drain current of one finger |
| gm, gds, gmb | S | |
| cgg, cgs, cgd | F | cgs and cgd as positive capacitances |
| cdd | F | the model's cdd plus the drain junction (capbd), as the starter kit's CDD |
| vth, vdsat | V | |
| sth | A^2/Hz | channel thermal noise of the drain current |
| sfl | A^2/Hz | flicker noise of the drain current at 1 Hz |

The models are binned by finger width, so the same total width drawn as 2 um or 10 um
fingers gives different currents (design review, finding 10). Finger width is therefore an
axis, and a lookup at a finger width that is not in the table is refused. The pfet table holds
magnitudes of VGS, VDS, VSB, ID, Vth and Vdsat, so both devices read the same way. With no
drain current (VDS = 0) BSIM4's flicker density can come out as 0/0 (seen at -40 C, VGS =
0), and the table keeps NaN there.

## How the sweep runs

Each device, corner and temperature is one ngspice process with signoff's start-up settings
(`set ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1`) and the corner's section of
the combined library written out as .include lines. The deck places all 96 devices of the grid
(every L, finger width and VSB) side by side on one gate and one drain source, each with its
own bulk source. A nested DC sweep of VGS and VDS reads the operating-point quantities of all of
them, and a control loop then runs a noise analysis at 1 Hz at each of the 2,401 bias points.
The drain current flows through a zero-volt source into a 1 ohm transresistance, so each
device's channel (`id`) and flicker (`1overf`) contributions to the output noise are its drain
noise densities. A pool of BOMA_JOBS workers (default: the core count) runs the processes, and
a line is printed as each one finishes. A table is written to a temporary file and renamed,
so a failed run leaves none behind, and the run folder keeps the deck and the log.

Two properties of ngspice set this structure. Thousands of instances per bias point are slower
per device than a hundred, because expanding and ordering the circuit grows faster than the
device count (in trial decks of 784 and 3,136 instances, which were not kept, one DC sweep
took 3.3 s and 36 s). And `wrdata` with
named vectors looks each one up at about a millisecond, so the loop writes the whole noise
plot and takes the column names from one first run.

## Lookup

`boma.gmid.load(folder, device, process, temp)` returns a `Table`, and
`table.look(figure, l, finger, vds, vsb, vgs=... or gm_id=...)` gives gm_id, id_w (A/um),
gm_gds, ft, vdsat, vth, vgs or any stored quantity. `table.point(...)` gives all of them, and

```
boma-sizer lookup build/lut/nfet_01v8_lvt_tt_27C.npz --l 1 --finger 2 --vds 0.6 --gm-id 12
```

prints them. The interpolation works inside the grid only. A query outside it in any axis,
a gm/ID above the device's peak at that bias or below its value at VGS = vdd, and a finger width
that is not in the table are errors, never extrapolations.

Ratios are formed on the grid and then interpolated, as the starter kit does. The default
interpolation is in the logarithm of a positive figure against log L, VGS, VDS and VSB, which
is exact for a power law in L and an exponential in VGS. Straight-line interpolation, the
starter kit's and pygmid's, overestimates ID/W between grid points because ID/W is convex
in both: at the six check points below it read up to 8.5 % high, against 1.69 % for the
logarithmic form. `Table.load(path, scheme="linear")` selects it. Where one of the
neighbouring values is zero or negative the interpolation falls back to a straight line. For a
gm/ID query the VGS is found on the branch above the gm/ID peak, between the two grid
points that bracket the target.

## Checks

**Direct operating points.** `python -m boma.gmid.check --tables build/lut` compares the tt,
27 C tables with a direct ngspice .op of one device at six points off the grid in L, VGS, VDS
and VSB, two of them at W = 20 um with nf = 10. The limit is 2 % on gm/ID, ID/W and gm/gds,
and we hold fT (from gm and cgg) to the same limit.

| point | VGS (V) | gm/ID | ID/W | gm/gds | fT |
|---|---|---|---|---|---|
| nfet L 1.2 W 20/10 um, VGS 0.6375 V, VDS 0.6125 V, VSB 0.1 V | 0.6375 | +0.22 % | -1.69 % | -0.56 % | -1.32 % |
| pfet L 1.2 W 20/10 um, VGS 0.6375 V, VDS 0.6125 V, VSB 0.1 V | 0.6375 | -0.06 % | -0.56 % | -1.17 % | -0.20 % |
| nfet L 0.6 W 8/2 um, gm/ID 12 /V, VDS 0.3125 V, VSB 0.3 V | 0.6970 | +0.27 % | -1.57 % | -1.32 % | -1.21 % |
| pfet L 3 W 2.8/4 um, gm/ID 15 /V, VDS 0.4125 V, VSB 0.5 V | 0.5910 | -0.72 % | -0.86 % | -1.50 % | -1.87 % |
| nfet L 2.4 W 2.1/3 um, VGS 0.5125 V, VDS 0.9125 V, VSB 0 V | 0.5125 | -0.19 % | -0.81 % | -0.49 % | -0.88 % |
| pfet L 0.42 W 16/4 um, VGS 0.8125 V, VDS 0.2125 V, VSB 0.2 V | 0.8125 | -1.35 % | +0.69 % | -1.43 % | -1.29 % |

The worst error of the three figures of the limit is 1.69 % (ID/W of the nfet at W = 20 um,
nf = 10), and with fT it is 1.87 % (the pfet at L = 3 um). On the grid itself (the nfet at
W = 20 um, nf = 10, the pfet at W = 2.8 um, nf = 4, and one single-finger device of each
kind) the table and the .op agree within 4e-8, so all of the error is interpolation. At the
single-finger points the command also compares gmb, cgs, cgd, cdd, Vth and Vdsat, which the
.op prints in the table's conventions (cdd with capbd added), and they agree within 5e-8. The same .op run without hsa mode disagrees at every point, by up to 38 % on
ID/W of the pfet at W = 20 um, nf = 10 (nfet there: -10.4 % on ID/W and -11.2 % on gm/gds),
which shows that the start-up settings decide the result. tests/test_lut.py runs both.

**Noise.** The same command compares the noise densities at L = 1 um, 2 um fingers, VGS =
VDS = 0.6 V and VSB = 0.2 V with a second noise simulation, in which a current-controlled
source copies the drain current into a noiseless load. At 1 Hz the table's sth + sfl match
the total within 0.001 %, and at 100 MHz, where flicker noise is a thousandth of the rest, sth
matches within 0.013 % (nfet) and 0.17 % (pfet). The remainder is the small noise of the
source, drain and body resistances, which the table leaves out.

**pygmid.** `boma.gmid.starter.write_mat` writes one finger width of a table as the starter
kit's MATLAB structure (L, W, VGS, VDS, VSB, ID, GM, GDS, CGG and the rest, arrays on L, VGS,
VDS and VSB), which pygmid's `Lookup` (pygmid 1.2.12 from PyPI) reads. At three points off
the grid in every axis, our straight-line lookup and pygmid's agree within 7e-16 on ID,
gm/ID, gm/gds and ID/W by VGS and on ID/W and gm/gds by gm/ID. Given the table in log
coordinates (ln L and the logarithm of each figure), pygmid's interpolation reproduces our
default lookup within 7e-15. pygmid's own sweep drives Spectre, which is not on our
machines, so it was not run.

## Benchmark

`make lutbench` (`python -m boma.gmid.benchmark -o build/benchmark/lut.json`) builds the whole
grid with `boma-sizer lut` and then the same grid the way the starter kit's techsweep and
pygmid's sweep are structured, one ngspice run per length and VSB point (576 runs, each a DC
sweep of VGS and VDS and a noise run per point for the three finger widths). The two agree
to 6e-8 in ID and gm at every point. Run of 2026-12-23 on this machine's 8 cores:

| workers | boma-sizer lut | one run per L and VSB | ratio (per-point over lut) |
|---|---|---|---|
| 8 | 95.0 s wall, 492 s CPU | 91.9 s wall, 703 s CPU | 0.97 in wall time, 1.43 in CPU time |
| 2 | 195.7 s wall, 385 s CPU | 332.6 s wall, 642 s CPU | 1.70 in wall time, 1.67 in CPU time |

Our structure takes 30 to 40 % less CPU time, and on 2 workers it finishes 1.70 times sooner.
On 8 cores its 18 processes fill the cores in three rounds, the last with two processes, so
the 576 short runs of the other structure catch up in wall time. The budget for the whole grid is 2 min on 8 cores, and the build took 95.0 s in
this run (89.7 s in an earlier run of the same day). CI builds only the tt, 27 C tables that
the tests read (`make luttt`, two processes), which took 20.0 s on 2 cores (BOMA_JOBS=2,
`taskset -c 0,1`, run of 2026-12-23).

## Spread over corners and temperatures

![fT against gm/ID per L](lut_gmid_ft.png)

![gm/gds against gm/ID per L](lut_gmid_gain.png)

![VGS at gm/ID = 12 over corners and temperatures](lut_vgs_spread.png)

The plots come from `make lutplots` (doc/figures/lut.py, doc extra). At gm/ID = 12 /V, VDS =
0.6 V, VSB = 0 and 2 um fingers, VGS spans these ranges over the three corners and
temperatures:

| device | L 0.5 um | L 1 um | L 2 um |
|---|---|---|---|
| nfet_01v8_lvt | 596 to 740 mV | 556 to 706 mV | 529 to 681 mV |
| pfet_01v8_lvt | 212 to 728 mV | 307 to 783 mV | 310 to 783 mV |

The pfet's spread is three times the nfet's, mostly from temperature. Its threshold falls
by about 2 mV/K in the model (Vth 561 mV at -40 C, 424 mV at 27 C and 305 mV at 85 C at tt,
L = 1 um), against 0.9 mV/K for the nfet, so a pfet bias that tracks gm/ID needs a
replica, not a fixed gate voltage.
