import argparse
import importlib
import sys
from pathlib import Path

from . import __version__, kit

SIZES = "cells/opamp_shared.sizes.toml"

# command: (help, pending row)
PENDING = {
    "verify": ("predicted against simulated figures over corners and mismatch", "boma:verify"),
}


def _parser():
    parser = argparse.ArgumentParser(
        prog="boma-sizer", description="Sizes the op-amps of a switched-capacitor delta-sigma modulator.")
    parser.add_argument("--version", action="version", version=f"%(prog)s {__version__}")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")

    netlist = commands.add_parser("netlist", help="write the shared op-amp's schematic from its sizes file")
    netlist.add_argument("sizes", nargs="?", default=SIZES)
    netlist.add_argument("-o", "--output", default="cells/opamp_shared.spice")

    layout = commands.add_parser("layout", help="draw the shared op-amp through Magic")
    layout.add_argument("--sizes", default=SIZES)
    layout.add_argument("--tcl", default="build/layout/opamp_shared.tcl")
    layout.add_argument("--gds", default="build/gds/opamp_shared.gds")

    loop = commands.add_parser("loop", help="loop plan: NTF, coefficients, capacitor ratios, scaled swings and slot timing")
    loop.add_argument("--order", type=int, default=4)
    loop.add_argument("--osr", type=int, default=128)
    loop.add_argument("--bw", type=float, default=20e3, help="band edge in Hz")
    loop.add_argument("--shared-from", type=int, default=2, help="first stage on the shared op-amp")
    loop.add_argument("--hinf", type=float, default=1.5, help="out-of-band gain of the NTF")
    loop.add_argument("-o", "--output", help="plan file to write")
    loop.add_argument("--second-sim", metavar="PLAN",
                      help="run a plan's ideal switched-capacitor network in ngspice and compare it with the numpy loop")
    loop.add_argument("--periods", type=int, default=300)
    loop.add_argument("--folder", help="run folder of the second simulation")
    loop.add_argument("--ports", metavar="JSON",
                      help="the op-amp's input and output capacitance and input noise; adds capacitors and per-slot "
                           "requirements to the plan")
    loop.add_argument("--snr-db", type=float, default=92.0, help="peak SNR that the noise budget is sized for")
    loop.add_argument("--plan", metavar="PLAN", help="a plan with requirements, to write --capsets from")
    loop.add_argument("--capsets", metavar="INC", help="write the settle bench's capacitor sets and start states")

    lut = commands.add_parser("lut", help="gm/ID tables from batch ngspice sweeps")
    lut.add_argument("--vdd", type=float, default=1.2)
    lut.add_argument("--devices", nargs="+", default=list(kit.DEVICES))
    lut.add_argument("--corners", nargs="+", default=list(kit.PROCESSES))
    lut.add_argument("--temps", nargs="+", type=float, help="temperatures in C (default: those of the specification)")
    lut.add_argument("--lengths", nargs="+", type=float,
                     help="L values in um, the only ones a lookup accepts (default: 12 from 0.35 to 4)")
    lut.add_argument("-o", "--output", default="build/lut", help="folder of the tables")
    lut.add_argument("--folder", default="build/runs/lut", help="folder of the ngspice runs")

    lookup = commands.add_parser("lookup", help="figures of a gm/ID table at one point")
    lookup.add_argument("table")
    lookup.add_argument("--l", type=float, required=True, help="um, one of the table's lengths")
    lookup.add_argument("--finger", type=float, required=True, help="finger width in um")
    lookup.add_argument("--fingers", type=int, required=True, help="finger count of the drawn device")
    lookup.add_argument("--vds", type=float, required=True)
    lookup.add_argument("--vsb", type=float, default=0.0)
    bias = lookup.add_mutually_exclusive_group(required=True)
    bias.add_argument("--vgs", type=float)
    bias.add_argument("--gm-id", type=float)

    opamp = commands.add_parser("opamp", help="size an op-amp from the loop plan and the gm/ID tables")
    opamp.add_argument("--role", required=True, choices=["shared"])
    opamp.add_argument("--plan", default="plans/audio4.json")
    opamp.add_argument("--tables", default="build/lut", help="folder of the gm/ID tables at the nine points")
    opamp.add_argument("-o", "--output", default=SIZES)
    opamp.add_argument("--report", default="cells/opamp_shared.sizing.json")
    opamp.add_argument("--ports", default="plans/opamp_shared_ports.json")
    opamp.add_argument("--capsets", default="benches/opamp_shared/capsets.inc")
    opamp.add_argument("--folder", default="build/runs/sizer")

    for name, (summary, _) in PENDING.items():
        commands.add_parser(name, help=f"{summary} (not built yet)")
    return parser


def _netlist(arguments):
    from .opamp import netlist
    try:
        return netlist.main(["-o", arguments.output, "--", arguments.sizes])
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def _layout(arguments):
    try:
        generator = importlib.import_module("boma.layout.opamp_shared")
    except ModuleNotFoundError as error:
        if not (error.name or "").startswith("boma.layout"):
            raise
        print("error: the layout generator boma.layout.opamp_shared is not installed", file=sys.stderr)
        return 2
    return generator.main(["--sizes", arguments.sizes, "--tcl", arguments.tcl, "--gds", arguments.gds]) or 0


def _lut(arguments):
    from .gmid import TableError, sweep
    from .spice import SpiceError, jobs

    try:
        grid = sweep.Grid(arguments.vdd, **({"lengths": tuple(arguments.lengths)} if arguments.lengths else {}))
        grid.check()
        temps = sweep.TEMPS_C if arguments.temps is None else arguments.temps
        todo = sweep.jobs(arguments.devices, arguments.corners, temps)
    except (TableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"lut: {len(todo)} runs of {len(grid.lengths)} L x {len(grid.fingers)} finger widths x "
          f"{len(grid.voltages)} VGS x {len(grid.voltages)} VDS x {len(grid.vsb)} VSB on {jobs()} workers",
          flush=True)
    try:
        sweep.build_all(todo, grid, arguments.output, arguments.folder, arguments.command_line,
                        report=lambda line: print(line, flush=True))
    except (TableError, SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def _lookup(arguments):
    import math

    from .gmid import Table, TableError

    for name in ("l", "finger", "vds", "vsb", "vgs", "gm_id"):
        value = getattr(arguments, name)
        if value is not None and not math.isfinite(value):
            print(f"error: --{name.replace('_', '-')} {value:g} is not a finite number", file=sys.stderr)
            return 2

    try:
        table = Table.load(arguments.table)
        point = table.point(arguments.l, arguments.finger, arguments.fingers, arguments.vds, arguments.vsb,
                            vgs=arguments.vgs, gm_id=arguments.gm_id)
        current = table.look("id", arguments.l, arguments.finger, arguments.fingers, arguments.vds, arguments.vsb,
                             vgs=point["vgs"])
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{table.name} at L {arguments.l:g} um, {arguments.fingers} fingers of {arguments.finger:g} um, "
          f"VDS {arguments.vds:g} V, VSB {arguments.vsb:g} V")
    print(f"gm/ID {point['gm_id']:.3f} /V, ID/W {point['id_w'] * 1e6:.4g} uA/um, ID {current * 1e6:.4g} uA, "
          f"gm/gds {point['gm_gds']:.1f}, fT {point['ft'] / 1e9:.3f} GHz")
    print(f"VGS {point['vgs'] * 1e3:.1f} mV, Vth {point['vth'] * 1e3:.1f} mV, Vdsat {point['vdsat'] * 1e3:.1f} mV, "
          f"Cdd {point['cdd'] * 1e15:.2f} fF (junction {point['cjd'] * 1e15:.2f} fF), "
          f"Cjs {point['cjs'] * 1e15:.2f} fF")
    return 0


def _loop(arguments):
    from .loop import LoopError, capsets, load, load_ports, plan, requirements, write
    from .loop.deck import second_simulation
    from .spice import SpiceError

    try:
        if arguments.second_sim:
            data, timing, coefficients = load(arguments.second_sim)
            folder = arguments.folder or f"build/runs/loop_second_sim/{Path(arguments.second_sim).stem}"
            if arguments.periods < 3:
                raise LoopError(f"--periods must be at least 3, got {arguments.periods}")
            result = second_simulation(data, timing, coefficients, folder, arguments.periods, arguments.second_sim)
            print(_second_sim_report(result))
            return 0 if second_sim_passes(result) else 1
        if arguments.plan:
            if not arguments.capsets:
                raise LoopError("--plan needs --capsets, the file to write from it")
            data, _, _ = load(arguments.plan)
            capsets.write(data, arguments.capsets, arguments.plan)
            print(f"wrote {arguments.capsets} from {arguments.plan}")
            return 0
        ports = load_ports(arguments.ports) if arguments.ports else None
        result = plan(order=arguments.order, osr=arguments.osr, bw=arguments.bw,
                      shared_from=arguments.shared_from, hinf=arguments.hinf)
        if ports is not None:
            result.update(requirements(result, ports, snr_db=arguments.snr_db))
        elif arguments.capsets:
            raise LoopError("--capsets needs --ports, because the capacitors come from the op-amp's figures")
        # everything is computed before the first file is written
        sets = capsets.text(result, arguments.output or "the plan", arguments.capsets) if arguments.capsets else None
    except (LoopError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        if arguments.output:
            command = "boma-sizer loop " + " ".join(sys.argv[2:]) if arguments.command_line is None else arguments.command_line
            write(result, arguments.output, command)
        if sets is not None:
            from .files import write_atomic
            write_atomic(Path(arguments.capsets), sets)
    except OSError as error:
        print(f"error: cannot write {arguments.output or arguments.capsets}: {error}", file=sys.stderr)
        return 2
    print(_plan_report(result))
    return 0


SECOND_SIM_TOLERANCE = 0.02  # of the swing target, at every sample


def second_sim_passes(result):
    fractions = [result.get("step_worst_fraction"), result.get("replay_worst_fraction")]
    return all(isinstance(x, float) and 0 <= x <= SECOND_SIM_TOLERANCE for x in fractions)


def _plan_report(data):
    clock, sweep, ntf = data["clock"], data["sweep"], data["ntf"]
    lines = [f"order {data['order']}, OSR {data['osr']}, fs {clock['fs_hz'] / 1e6:g} MHz, "
             f"shared op-amp for stages {clock['shared_stages']} with a {clock['slot_ns']:.3f} ns slot, "
             f"own op-amps for stages {clock['own_op_amp_stages']}",
             f"NTF poles radius {ntf['largest_pole_radius']:.4f}, out-of-band gain {ntf['out_of_band_gain']:.3f}",
             "stage  Cs/Ci     Cdac/Ci   Cres/Ci   swing_v"]
    for stage in data["stages"]:
        resonator = "-" if stage["cres_over_ci"] is None else f"{stage['cres_over_ci']:.3e}"
        lines.append(f"{stage['stage']:>5}  {stage['cs_over_ci']:.4f}    {stage['cdac_over_ci']:.4f}    "
                     f"{resonator:<9} {stage['swing_v']:.3f}")
    scaling = data["scaling"]
    runaway = "no record runs away up to 0 dBFS" if scaling["runaway_dbfs"] is None else \
        f"first run-away at {scaling['runaway_dbfs']:g} dBFS"
    lines.append(f"{scaling['set']['records']} records: {runaway}, every record bounded up to "
                 f"{sweep['max_stable_dbfs']:g} dBFS, scaled at {scaling['scaled_at_dbfs']:g} dBFS")
    lines.append(f"peak SQNR {sweep['peak_sqnr_db']:.1f} dB at {sweep['peak_at_dbfs']} dBFS "
                 f"(-6 dBFS: {sweep['sqnr_db_at_minus6dbfs']:.1f} dB)")
    if "amplifiers" in data:
        lines += _requirements_report(data)
    return "\n".join(lines)


def _requirements_report(data):
    noise, chosen = data["noise"], data["polarity_scale"]["chosen"]
    lines = [f"noise budget {noise['snr_db']:g} dB at {noise['amplitude_dbfs']:g} dBFS: "
             f"{noise['total_v2']:.3g} V2 in band, predicted SNR {noise['predicted_snr_db']:.2f} dB",
             f"last two stages scaled {chosen['scale'][0]:g} and {chosen['scale'][1]:g}, polarity "
             + " ".join(f"x{k}{'+' if v > 0 else '-'}" for k, v in chosen["polarity"].items())
             + f", settling demand {chosen['demand']:.3f} of the natural plan's",
             "stage  unit_fF   Ci  Cs  Cdac  Cres   Ci_pF    Cs_pF"]
    for row in data["capacitors"]["stages"]:
        lines.append(f"{row['stage']:>5}  {row['unit_f'] * 1e15:8.2f} {row['ci']:>4} {row['cs']:>3} {row['cdac']:>5} "
                     f"{row['cres']:>5} {row['ci_f'] * 1e12:7.3f} {row['cs_f'] * 1e12:8.4f}")
    lines.append("amp      window_ns  beta    CL_fF   dVo_V   move_V  e0_V    ln(e0/band) t_slew_ns t_lin_ns "
                 "GBW_eq3 GBW (MHz) SR (V/us)  kick_V")
    for row in data["amplifiers"]["own"]:
        lines.append(f"own {row['stage']}    {row['window_ns']:8.2f}  {row['beta']:.4f} "
                     f"{(row['cl_f'] or 0) * 1e15:8.1f}  {row['dvo_v']:.4f}     -       -          -          -"
                     f"        -  {row['gbw_eq3_hz'] / 1e6:7.2f}      -    {row['slew_step_v_per_s'] / 1e6:7.2f}       -")
    shared = data["amplifiers"]["shared"]
    for slot, row in shared["slots"].items():
        lines.append(f"shared {slot} {row['window_ns']:8.2f}  {row['beta']:.4f} {row['cl_f'] * 1e15:8.1f}  "
                     f"{row['dvo_v']:.4f}  {row['move_v']:.4f}  {row['e0_v']:.4f}  {row['ln_e0_band']:9.3f}  "
                     f"{row['t_slew_ns']:8.2f} {row['t_lin_ns']:8.2f}  {row['gbw_eq3_hz'] / 1e6:7.2f} "
                     f"{row['gbw_hz'] / 1e6:7.2f}    {row['slew_v_per_s'] / 1e6:7.2f}    {row['kick_v']:.4f}")
    worst = shared["worst"]
    lines.append(f"T_lin keeps {100 * shared['allowance']:g} % of the window back for corners and extraction; "
                 f"the kick is the first stage's linear-range figure and sets no slew floor")
    lines.append(f"worst slots: sizer's GBW {worst['gbw']} ({shared['gbw_hz'] / 1e6:.2f} MHz), eq. (3) floor "
                 f"{worst['gbw_eq3']} ({shared['gbw_eq3_hz'] / 1e6:.2f} MHz), slew {worst['slew']} "
                 f"({shared['slew_v_per_s'] / 1e6:.2f} V/us), phase margin {worst['phase_margin']}, settling "
                 f"{worst['settling']}; A0 at least {shared['a0_min_db']:.2f} dB for both op-amps")
    for law, row in data["current_model"].items():
        lines.append(f"current model ({law}): {row['ours']:.3f} against {row['conventional']:.3f} first op-amp "
                     f"units for one op-amp per stage, ratio {row['ratio']:.3f}")
    return lines


def _second_sim_report(result):
    step = ", ".join(f"{x * 1e3:.2e}" for x in result["step_worst_v"])
    replay = ", ".join(f"{x * 1e3:.3f}" for x in result["replay_worst_v"])
    return (f"{result['periods']} periods, full scale {result['full_scale_v']:g} V\n"
            f"one period from ngspice's states, worst per stage (mV): {step}; "
            f"{100 * result['step_worst_fraction']:.2e} % of full scale (limit {100 * SECOND_SIM_TOLERANCE:g} %)\n"
            f"bits alone, worst per stage (mV): {replay}; "
            f"{100 * result['replay_worst_fraction']:.3f} % of full scale, within 2 % for the first "
            f"{result['replay_periods_within_2pct']} periods")


def main(argv=None):
    parser = _parser()
    arguments, extra = parser.parse_known_args(argv)

    # later commands take their future options silently, so the answer is always the pending row
    if arguments.command in PENDING:
        row = PENDING[arguments.command][1]
        print(f"boma-sizer {arguments.command} is not built yet (pending row {row})", file=sys.stderr)
        return 2

    if extra:
        parser.error(f"unrecognized arguments: {' '.join(extra)}")
    if arguments.command == "netlist":
        return _netlist(arguments)
    if arguments.command == "lut":
        arguments.command_line = "boma-sizer " + " ".join(sys.argv[1:] if argv is None else argv)
        return _lut(arguments)
    if arguments.command == "lookup":
        return _lookup(arguments)
    if arguments.command == "opamp":
        from .opamp import sizing
        return sizing.main(["--role", arguments.role, "--plan", arguments.plan, "--tables", arguments.tables,
                            "-o", arguments.output, "--report", arguments.report, "--ports", arguments.ports,
                            "--capsets", arguments.capsets, "--folder", arguments.folder])
    if arguments.command == "loop":
        arguments.command_line = None if argv is None else "boma-sizer " + " ".join(argv)
        return _loop(arguments)
    return _layout(arguments)


if __name__ == "__main__":
    sys.exit(main())
