"""python -m boma.gmid.benchmark: the table sweep against one ngspice run per length and VSB point."""
import argparse
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .. import kit, spice
from . import sweep
from .table import Table


def per_point_deck(job, grid, length, vsb):
    """The starter kit's and pygmid's structure: one run per L and VSB, with a DC sweep of VGS and VDS and a
    noise run per point."""
    sign = 1 if job.device.startswith("n") else -1
    model = kit.device(job.device)
    volts = grid.voltages
    lines = [kit.header(kit.Corner(job.process, job.temp, grid.vdd)).rstrip(),
             "vdrain d 0 0", "vsense d ds 0 ac 1", "hsense sense 0 vsense 1", "vgate g 0 0",
             f"vbulk b 0 {-sign * vsb:.6g}"]
    saved = []
    for index, finger in enumerate(grid.fingers):
        lines.append(kit.fet(f"x{index}", "ds", "g", "0", "b", model, length, finger))
        saved += [f"@m.x{index}.m{model}[{name}]" for name in sweep.PARAMETERS]
    sweep_values = " ".join(f"{sign * v:.6g}" for v in volts)
    lines += [".control", f"save {' '.join(saved)}",
              f"dc vgate 0 {sign * grid.vdd:.6g} {sign * grid.step:.6g} vdrain 0 {sign * grid.vdd:.6g} "
              f"{sign * grid.step:.6g}",
              "write dc.raw", "delete all", "set wr_singlescale", "set appendwrite",
              f"foreach vd {sweep_values}", "alter vdrain $vd", f"foreach vg {sweep_values}", "alter vgate $vg",
              "noise v(sense) vsense lin 1 1 1 1", "wrdata noise.txt all", "destroy all", "end", "end",
              "echo lut_done = 1", ".endc"]
    return "\n".join(lines) + "\n"


def _per_point(job, grid, folder):
    tasks = []
    for il, length in enumerate(grid.lengths):
        for ib, vsb in enumerate(grid.vsb):
            run_folder = Path(folder) / job.name / f"l{il}_vsb{ib}"
            for stale in run_folder.glob("noise.txt"):
                stale.unlink()
            tasks.append((per_point_deck(job, grid, length, vsb), run_folder, "point"))
    return tasks


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def per_point(todo, grid, folder, workers):
    """Wall and CPU seconds of the per-L-and-VSB structure over the jobs; the runs' own DC results are checked after."""
    tasks = [task for job in todo for task in _per_point(job, grid, folder)]
    start, cpu = time.monotonic(), _children_cpu()
    found = spice.run_many(tasks, workers)
    wall, cpu = time.monotonic() - start, _children_cpu() - cpu
    if any(result.get("lut_done") != 1 for result in found):
        raise spice.SpiceError("a per-point run did not finish its noise loop")
    return wall, cpu, len(tasks)


def agreement(job, grid, folder, table):
    """Largest relative difference of ID and gm between the per-point runs' DC sweeps and the table, over its grid."""
    worst = 0.0
    count = len(grid.voltages)
    model = kit.device(job.device)
    for il in range(len(grid.lengths)):
        for ib in range(len(grid.vsb)):
            dc = sweep.read_raw(Path(folder) / job.name / f"l{il}_vsb{ib}" / "dc.raw")
            for iw in range(len(grid.fingers)):
                for name, key in (("id", "id"), ("gm", "gm")):
                    theirs = np.abs(dc[f"@m.x{iw}.m{model}[{key}]"].reshape(count, count))  # VDS outer, VGS inner
                    ours = table.data[name][il, iw, :, :, ib].T
                    mask = np.abs(theirs) > 1e-12
                    worst = max(worst, float(np.max(np.abs(ours[mask] / theirs[mask] - 1))))
    return worst


def whole_grid():
    """Every device, corner and temperature of the specification."""
    return sweep.jobs(list(kit.DEVICES), list(kit.PROCESSES), list(sweep.TEMPS_C))


def lut_arguments(output, folder, extra=()):
    """Arguments of `boma-sizer lut` that build the tables of whole_grid()."""
    todo = whole_grid()
    devices = list(dict.fromkeys(job.device for job in todo))
    corners = list(dict.fromkeys(job.process for job in todo))
    temps = [f"{temp:g}" for temp in dict.fromkeys(job.temp for job in todo)]
    return ["lut", "--vdd", "1.2", "--devices", *devices, "--corners", *corners, "--temps", *temps,
            "-o", str(output), "--folder", str(folder), *extra]


def lut_command(workers, output, folder, extra=()):
    """Wall and CPU seconds of `boma-sizer lut` on the whole grid with BOMA_JOBS workers."""
    command = [sys.executable, "-m", "boma.cli", *lut_arguments(output, folder, extra)]
    start, cpu = time.monotonic(), _children_cpu()
    done = subprocess.run(command, env=dict(os.environ, BOMA_JOBS=str(workers)), capture_output=True, text=True)
    wall, cpu = time.monotonic() - start, _children_cpu() - cpu
    if done.returncode != 0:
        raise spice.SpiceError(f"boma-sizer lut failed: {done.stderr.strip()[-400:]}")
    return wall, cpu, " ".join(["BOMA_JOBS=" + str(workers), "boma-sizer", *command[3:]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boma.gmid.benchmark", description=__doc__)
    parser.add_argument("--folder", default="build/benchmark/lut")
    parser.add_argument("--workers", type=int, nargs="+", default=[os.cpu_count() or 1, 2])
    parser.add_argument("-o", "--output", help="JSON file of the results")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    grid = sweep.Grid()
    todo = whole_grid()
    results = {"machine_cores": os.cpu_count(), "runs": []}

    for workers in arguments.workers:
        tables = folder / f"tables_{workers}"
        wall, cpu, command = lut_command(workers, tables, folder / f"runs_{workers}")
        point_wall, point_cpu, count = per_point(todo, grid, folder / f"per_point_{workers}", workers)
        worst = max(agreement(job, grid, folder / f"per_point_{workers}", Table.load(tables / f"{job.name}.npz"))
                    for job in todo)
        results["runs"].append({"workers": workers, "command": command, "lut_wall_s": wall, "lut_cpu_s": cpu,
                                "per_point_runs": count, "per_point_wall_s": point_wall,
                                "per_point_cpu_s": point_cpu, "wall_ratio": point_wall / wall,
                                "cpu_ratio": point_cpu / cpu, "worst_dc_difference": worst})
        print(f"{workers} workers: {command}: {wall:.1f} s wall, {cpu:.1f} s CPU; {count} runs of one L and VSB "
              f"each: {point_wall:.1f} s wall, {point_cpu:.1f} s CPU; per-point over lut {point_wall / wall:.2f} "
              f"in wall time, {point_cpu / cpu:.2f} in CPU time; largest ID or gm difference {worst:.2e}",
              flush=True)
    if arguments.output:
        Path(arguments.output).write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
