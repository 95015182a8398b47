import argparse
import sys
import time

import numpy as np

from . import records
from .plan import POINTS, SWEEP_DBFS, load
from .scale import tone
from .sim import Loop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boma.loop.benchmark",
                                     description="time the peak-SNDR sweep, all amplitudes at once against one at a time, "
                                                 "and the scaling search on the record set")
    parser.add_argument("plan")
    parser.add_argument("--points", type=int, default=POINTS)
    arguments = parser.parse_args(argv)
    data, timing, coefficients = load(arguments.plan)
    loop = Loop(timing, coefficients)
    inputs = tone(10 ** (np.asarray(SWEEP_DBFS) / 20), data["sweep"]["signal_bin"], arguments.points)

    start = time.perf_counter()
    together, _ = loop.run(inputs)
    vectorised = time.perf_counter() - start

    start = time.perf_counter()
    alone = np.column_stack([loop.run(inputs[:, i])[0] for i in range(inputs.shape[1])])
    one_at_a_time = time.perf_counter() - start

    print(f"{inputs.shape[1]} amplitudes x {arguments.points} samples")
    print(f"all at once     {vectorised:.2f} s")
    print(f"one at a time   {one_at_a_time:.2f} s")
    print(f"same bits       {bool(np.array_equal(together, alone))}")

    # The set's bits do not depend on the scaling, so the search runs on the plan's own coefficients.
    found = data["scaling"]["set"]
    chosen = records.record_set(*data["sweep"]["band_bins"], found["histories"])
    start = time.perf_counter()
    _, lost, at = records.search(loop, chosen, found["ceiling_dbfs"], arguments.points)
    searched = time.perf_counter() - start
    start = time.perf_counter()
    records.survey(loop, chosen, [data["scaling"]["scaled_at_dbfs"]], arguments.points, locate=True)
    located = time.perf_counter() - start
    print(f"{len(chosen)} records x {arguments.points} samples")
    print(f"search          {searched:.2f} s")
    print(f"scaled record set {located:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
