import argparse
import json
import sys
from datetime import date

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from boma.loop.current import integrator_current
from boma.loop.topology import Timing

ORDERS = list(range(2, 9))


def main(argv=None):
    parser = argparse.ArgumentParser(description="integrator current against order for doc/loop_audio4.md")
    parser.add_argument("plan")
    parser.add_argument("-o", "--output", default="doc/loop_audio4_current.png")
    arguments = parser.parse_args(argv)
    with open(arguments.plan) as handle:
        fs = json.load(handle)["clock"]["fs_hz"]
    run = f"python doc/figures/current_model.py {arguments.plan}, fs {fs / 1e6:g} MHz, run of {date.today().isoformat()}"

    # FIGURES PER ORDER
    rows = {}
    for law in ("square", "gmid"):
        for window in ("ideal", "switch_closed"):
            rows[law, window] = [integrator_current(Timing(order, 2), fs, law, window) for order in ORDERS]
    print("L  paper  square ideal  square closed  gmid trend  gmid ideal  gmid closed  conventional")
    for i, order in enumerate(ORDERS):
        print(f"{order}  {1 + (order - 1) ** 2 / 4:5.2f}  {rows['square', 'ideal'][i].ours:12.4f}"
              f"  {rows['square', 'switch_closed'][i].ours:13.4f}  {1 + (order - 1) / 2:10.2f}"
              f"  {rows['gmid', 'ideal'][i].ours:10.4f}  {rows['gmid', 'switch_closed'][i].ours:11.4f}"
              f"  {rows['square', 'ideal'][i].conventional:12.0f}")

    # PLOT
    dense = np.linspace(ORDERS[0], ORDERS[-1], 100)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    panels = (("square", "eq. (8), fixed W/L", "1 + (L-1)$^2$/4", 1 + (dense - 1) ** 2 / 4),
              ("gmid", "one gm/ID", "1 + (L-1)/2", 1 + (dense - 1) / 2))
    for axis, (law, title, formula, paper) in zip(axes, panels):
        axis.plot(dense, paper, "-", color="grey", linewidth=1, label=f"paper, {formula}")
        axis.plot(ORDERS, [r.ours for r in rows[law, "ideal"]], "o", markersize=5, mfc="none",
                  label="our plan, ideal windows")
        axis.plot(ORDERS, [r.ours for r in rows[law, "switch_closed"]], "x", markersize=5,
                  label="our plan, switches closed")
        axis.plot(ORDERS, ORDERS, "--", color="black", linewidth=0.8, label="one op-amp per stage")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("order L")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("integrator current (first op-amp units)")
    figure.text(0.01, 0.01, run, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(arguments.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
