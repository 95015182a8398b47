import argparse
import sys
from datetime import date

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from boma.gmid import GridError, load
from boma.gmid.sweep import TEMPS_C

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff")
FINGER_UM = 2.0
VDS_V = 0.6
GM_ID = 12.0
SPREAD_L_UM = (0.5, 1.0, 2.0)


def _curves(table, l):
    """gm/ID, fT and gm/gds over the VGS grid at the plots' bias, from the gm/ID peak up to 2 /V."""
    peak = int(np.argmax(table.curve("gm_id", l, FINGER_UM, VDS_V, 0.0)))
    rows = [table.point(l, FINGER_UM, 1, VDS_V, 0.0, vgs=vgs) for vgs in table.vgs[peak:]]
    rows = [row for row in rows if row["gm_id"] > 2]
    return (np.array([row["gm_id"] for row in rows]), np.array([row["ft"] for row in rows]),
            np.array([row["gm_gds"] for row in rows]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the gm/ID tables for doc/lut.md")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--ft", default="doc/lut_gmid_ft.png")
    parser.add_argument("--gain", default="doc/lut_gmid_gain.png")
    parser.add_argument("--spread", default="doc/lut_vgs_spread.png")
    arguments = parser.parse_args(argv)
    run = f"python doc/figures/lut.py --tables {arguments.tables}, run of {date.today().isoformat()}"
    typical = {device: load(arguments.tables, device, "tt", 27) for device in DEVICES}
    bias = f"tt, 27 C, {FINGER_UM:g} um fingers, VDS {VDS_V:g} V, VSB 0"

    # FT AND INTRINSIC GAIN AGAINST GM/ID
    for target, ylabel, column, log in ((arguments.ft, "fT (GHz)", 1, True),
                                        (arguments.gain, "gm/gds", 2, False)):
        figure, axes = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
        for axis, device in zip(axes, DEVICES):
            table = typical[device]
            for l in table.l:
                curves = _curves(table, l)
                values = curves[column] / (1e9 if column == 1 else 1)
                axis.plot(curves[0], values, label=f"L {l:g} um", linewidth=1)
            axis.set_xlabel("gm/ID (1/V)")
            axis.set_title(device, fontsize=9)
            axis.grid(True, linewidth=0.3)
            if log:
                axis.set_yscale("log")
                axis.set_ylim(1e-3, 50)
        axes[0].set_ylabel(ylabel)
        axes[1].legend(fontsize=7)
        figure.suptitle(bias, fontsize=9)
        figure.text(0.01, 0.01, run, fontsize=7)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        figure.savefig(target, dpi=110)

    # STEPS BETWEEN THE TABLE'S LENGTHS
    print(f"| L (um) | " + " | ".join(f"{device} fT (GHz) | gm/gds" for device in DEVICES) + " |")
    print("|---|" + "---|---|" * len(DEVICES))
    for l in typical[DEVICES[0]].l:
        points = [typical[device].point(l, FINGER_UM, 1, VDS_V, 0.0, gm_id=GM_ID) for device in DEVICES]
        print(f"| {l:g} | " + " | ".join(f"{point['ft'] / 1e9:.3g} | {point['gm_gds']:.1f}" for point in points) + " |")

    # VGS AT GM/ID = 12 OVER CORNERS AND TEMPERATURES
    figure, axes = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    for axis, device in zip(axes, DEVICES):
        tables = {(corner, temp): load(arguments.tables, device, corner, temp) for corner in CORNERS
                  for temp in TEMPS_C}
        for l, marker in zip(SPREAD_L_UM, "osd"):
            for corner, color in zip(CORNERS, ("C0", "C3", "C2")):
                values = []
                for temp in TEMPS_C:
                    try:
                        values.append(tables[corner, temp].vgs_at(GM_ID, l, FINGER_UM, 1, VDS_V, 0.0) * 1e3)
                    except GridError:
                        values.append(np.nan)
                axis.plot(TEMPS_C, values, marker=marker, color=color, linewidth=0.8,
                          label=f"{corner}, L {l:g} um")
            spread = [tables[key].vgs_at(GM_ID, l, FINGER_UM, 1, VDS_V, 0.0) for key in tables]
            print(f"{device} L {l:g} um: VGS at gm/ID {GM_ID:g} from {1e3 * min(spread):.1f} to "
                  f"{1e3 * max(spread):.1f} mV ({1e3 * (max(spread) - min(spread)):.1f} mV)")
        axis.set_xlabel("temperature (C)")
        axis.set_title(device, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel(f"VGS at gm/ID = {GM_ID:g} /V (mV)")
    axes[1].legend(fontsize=6, ncol=3)
    figure.suptitle(f"{FINGER_UM:g} um fingers, VDS {VDS_V:g} V, VSB 0", fontsize=9)
    figure.text(0.01, 0.01, run, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.spread, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
