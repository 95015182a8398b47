import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

from boma import kit
from boma.bench import run_bench
from boma.bench.run import post_command
from boma.spice import ERROR, SpiceError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/opamp_shared"
CASES = ROOT / "tests/cases"
SCRIPT = BENCHES / "swing_edges.py"
TT = kit.Corner()

source = importlib.util.spec_from_file_location("swing_edges", SCRIPT)
swing_edges = importlib.util.module_from_spec(source)
source.loader.exec_module(swing_edges)
DataError = swing_edges.DataError


# CRAFTED RAMPS

TRAMP = 1e-3
POINTS = 400  # a ramp
G = 3000.0
EDGES = (0.60, 0.62, -0.58, -0.64)  # out high, back high, out low, back low


def target(x):
    """vod of the bench's ramp at x ramps: up to 1.1 V at 1, down to -1.1 V at 3, back to 0 at 4."""
    return 1.1 * (x if x <= 1 else 2 - x if x <= 3 else x - 4)


def quarter(x):
    return min(int(x), 3)


def ramp(gain_of):
    """time, vod, gain and the ramp time, with gain_of(x in ramps, vod)."""
    xs = [index / POINTS for index in range(4 * POINTS + 1)]
    time = [TRAMP * x for x in xs]
    vod = [target(x) for x in xs]
    gain = [gain_of(x, v) for x, v in zip(xs, vod)]
    return time, vod, gain, TRAMP


def falling(v, width, peak=G):
    """Half of peak exactly at |v| = width, steep either side of it."""
    return peak / (1 + (v / width) ** 8)


def distinct(x, v, scale=(1, 1, 1, 1)):
    return falling(v, abs(EDGES[quarter(x)]), G * scale[quarter(x)])


def high_to_the_turns(x, v):
    """Above half everywhere except just around each turn, beyond the marks 1 % of a ramp away."""
    return G / 10 if abs(x - 1) < 0.005 or abs(x - 3) < 0.005 else G


def write(folder, table):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" time  vod  gain  ramp"] + [" " + "  ".join(repr(value) for value in row) for row in table]
    (folder / swing_edges.DATA).write_text("\n".join(lines) + "\n")
    return folder


def rows(time, vod, gain, tramp):
    return [[t, v, g, tramp] for t, v, g in zip(time, vod, gain)]


def post(folder):
    """Run the script as signoff does, but without site-packages, so that any import beyond the standard library fails."""
    env = {"PATH": "/usr/bin:/bin"} | ({"SIGNOFF_DIR": str(folder)} if folder else {})
    return subprocess.run([sys.executable, "-S", str(SCRIPT)], env=env, capture_output=True, text=True)


# WALKS

def test_each_walk_finds_its_own_edge():
    _, found = swing_edges.edges(*ramp(distinct))
    assert found == pytest.approx(EDGES, abs=1e-3)


def test_walks_end_at_their_marks_and_not_past_them():
    _, found = swing_edges.edges(*ramp(high_to_the_turns))
    assert found == [None] * 4


def test_figures_average_the_two_directions():
    found = swing_edges.figures(*ramp(distinct))
    assert found["gain_peak_db"] == pytest.approx(20 * math.log10(G), abs=1e-6)
    assert found["vod_high"] == pytest.approx((EDGES[0] + EDGES[1]) / 2, abs=1e-3)
    assert found["vod_low"] == pytest.approx((EDGES[2] + EDGES[3]) / 2, abs=1e-3)
    assert found["vpp_diff"] == pytest.approx(found["vod_high"] - found["vod_low"], abs=1e-12)
    assert found["ramp_split_mv"] == pytest.approx(1000 * (0.02 + 0.06) / 2, abs=1)


@pytest.mark.parametrize("scale", [(1, 1, 1.5, 1), (1.5, 1, 1, 1)])
def test_peak_is_the_greatest_gain_in_either_order(scale):
    top, found = swing_edges.edges(*ramp(lambda x, v: distinct(x, v, scale)))
    assert top == pytest.approx(1.5 * G, rel=1e-9)

    # quarters at the lower peak fall through 0.75 of their own peak, at width / 3 ** (1 / 8)
    expected = [edge if scale[index] == 1.5 else edge / 3 ** (1 / 8) for index, edge in enumerate(EDGES)]
    assert found == pytest.approx(expected, abs=1e-3)


def test_peak_walk_stops_below_half_of_the_running_peak():
    def spiked(x, v):
        return 10 * G if 0.85 < x < 0.86 else distinct(x, v)

    top, found = swing_edges.edges(*ramp(spiked))
    assert top == pytest.approx(G, rel=1e-9)
    assert found == pytest.approx(EDGES, abs=1e-3)


@pytest.mark.parametrize("factor, stops", [(1.0, False), (1 - 1e-9, True)])
def test_gain_at_exactly_half_holds_and_just_below_stops(factor, stops):
    time, vod, gain, tramp = ramp(distinct)
    dip = 100  # x = 0.25, far inside walk 0
    gain[dip] = G / 2 * factor
    _, found = swing_edges.edges(time, vod, gain, tramp)
    if stops:
        assert vod[dip - 1] < found[0] <= vod[dip]
    else:
        assert found[0] == pytest.approx(EDGES[0], abs=1e-3)


def test_no_edge_fails():
    with pytest.raises(DataError, match="stays above half"):
        swing_edges.figures(*ramp(high_to_the_turns))


# POST SCRIPT

def test_script_prints_the_figures(tmp_path):
    done = post(write(tmp_path, rows(*ramp(distinct))))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {"gain_peak_db", "vod_high", "vod_low", "vpp_diff", "ramp_split_mv"}
    assert float(printed["vpp_diff"]) == pytest.approx(sum(map(abs, EDGES)) / 2, abs=1e-3)


def test_script_fails_when_no_edge_is_found(tmp_path):
    done = post(write(tmp_path, rows(*ramp(high_to_the_turns))))
    assert done.returncode == 1 and done.stdout == ""
    assert "error: the gain stays above half of its peak to an end of the ramp" in done.stderr


def damaged(data, damage):
    lines = data.splitlines()
    if damage == "empty":
        return ""
    if damage == "header only":
        return lines[0] + "\n"
    if damage == "wrong header":
        return data.replace("gain", "gain_db", 1)
    if damage == "truncated":
        return "\n".join(lines[: len(lines) // 2]) + "\n"
    if damage == "cut mid-line":
        return data[: len(data) - 12]
    if damage == "garbled number":
        return data.replace(lines[500].split()[2], "1.2.3e4", 1)
    if damage == "nan":
        return data.replace(lines[500].split()[2], "nan", 1)
    if damage == "missing column":
        return data.replace(lines[500], " ".join(lines[500].split()[:3]), 1)
    if damage == "binary":
        return data[:3000] + "\x00\xff\x00" + data[3000:]
    raise ValueError(damage)


@pytest.mark.parametrize("damage", ["empty", "header only", "wrong header", "truncated", "cut mid-line",
                                    "garbled number", "nan", "missing column", "binary"])
def test_script_fails_on_damaged_data(tmp_path, damage):
    good = write(tmp_path / "good", rows(*ramp(distinct)))
    data = (good / swing_edges.DATA).read_text()
    folder = tmp_path / "bad"
    folder.mkdir()
    (folder / swing_edges.DATA).write_text(damaged(data, damage))
    done = post(folder)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("error:")


def test_script_fails_without_its_file_or_folder(tmp_path):
    for folder in (tmp_path, None):
        done = post(folder)
        assert done.returncode == 1 and done.stdout == "" and done.stderr.startswith("error:")


@pytest.mark.parametrize("short, fails", [(0.5e-6, False), (2e-6, True)])
def test_data_must_reach_the_end_of_the_ramp(tmp_path, short, fails):
    time, vod, gain, tramp = ramp(distinct)
    time[-1] -= short * tramp
    write(tmp_path, rows(time, vod, gain, tramp))
    if fails:
        with pytest.raises(DataError, match="truncated"):
            swing_edges.read(tmp_path / swing_edges.DATA)
    else:
        assert swing_edges.read(tmp_path / swing_edges.DATA)[0][-1] == time[-1]


def test_data_read_back_exactly(tmp_path):
    data = ramp(distinct)
    write(tmp_path, rows(*data))
    assert swing_edges.read(tmp_path / swing_edges.DATA) == (*data[:3], TRAMP)


# RUNNER

PROBE_DECK = """post probe
V1 a 0 1.5
R1 a 0 1k
.control
op
let ia_ma = -i(v1)*1e3
print ia_ma
wrdata probe.txt ia_ma
.endc
.end
"""

PROBE_POST = """import os
from pathlib import Path

words = (Path(os.environ["SIGNOFF_DIR"]) / "probe.txt").read_text().split()
print(f"twice_ma = {2 * float(words[-1])}")
print(f"temp_c = {os.environ['SIGNOFF_TEMP']}")
print(f"vdd_v = {os.environ['SIGNOFF_VDD']}")
print(f"slow = {int(os.environ['SIGNOFF_PROCESS'] == 'ss' and os.environ['SIGNOFF_CORNER'] == 'ss_rhigh_chigh_85C')}")
print(f"seed = {os.environ['SIGNOFF_SEED'] or -1}")
print(f"in_root = {int(Path.cwd() == Path(__file__).resolve().parents[1])}")
"""


def project(tmp_path, post="python3 tools/probe.py", script=PROBE_POST, entries=None):
    """A small project with the probe deck, its post script and a signoff configuration."""
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "tools").mkdir()
    (root / "probe.sp").write_text(PROBE_DECK)
    (root / "tools/probe.py").write_text(script)
    if entries is None:
        entries = f'[[bench]]\nname = "probe"\ndeck = "probe.sp"\npost = "{post}"\n'
    config = root / "signoff/opamp_shared.toml"
    config.write_text(entries)
    return root, config


def test_post_runs_in_the_project_root_with_the_corner(tmp_path, monkeypatch):
    root, config = project(tmp_path)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    found = run_bench(root / "probe.sp", CASES / "opamp_clip.spice", kit.signoff_corner("ss", 85), folder="runs/probe",
                      figures=("twice_ma",), config=config)
    assert found["ia_ma"] == pytest.approx(1.5, rel=1e-6)
    assert found["twice_ma"] == pytest.approx(3.0, rel=1e-6)
    assert found["temp_c"] == 85 and found["vdd_v"] == 1.2 and found["slow"] == 1 and found["seed"] == -1
    assert found["in_root"] == 1
    assert (elsewhere / "runs/probe/post.log").is_file()


def test_post_is_found_without_being_told_the_configuration(tmp_path):
    root, config = project(tmp_path)
    assert post_command(root / "probe.sp") == ("python3 tools/probe.py", root.resolve())


def test_deck_without_a_post_keeps_its_own_figures(tmp_path):
    root, config = project(tmp_path, entries='[[bench]]\nname = "probe"\ndeck = "probe.sp"\n')
    found = run_bench(root / "probe.sp", CASES / "opamp_clip.spice", TT, folder=tmp_path / "run", figures=("ia_ma",), config=config)
    assert "twice_ma" not in found and not (tmp_path / "run/post.log").exists()


@pytest.mark.parametrize("script, message", [
    ("import sys\nprint('twice_ma = 1')\nsys.exit(3)\n", "exited 3"),
    ("import sys\nprint('error: no ramp data', file=sys.stderr)\nsys.exit(1)\n", "exited 1: error: no ramp data"),
    ("print('error: no edge')\nprint('twice_ma = 1')\n", "error: no edge"),
    ("print('twice_ma = nan')\n", "not a number"),
    ("print('other = 1')\n", "printed no twice_ma"),
    ("import no_such_module\n", "exited 1"),
])
def test_failing_post_raises_with_its_log(tmp_path, script, message):
    root, config = project(tmp_path, script=script)
    with pytest.raises(SpiceError, match=message) as raised:
        run_bench(root / "probe.sp", CASES / "opamp_clip.spice", TT, folder=tmp_path / "run", figures=("twice_ma",), config=config)
    assert str(tmp_path / "run/post.log") in str(raised.value)


@pytest.mark.parametrize("entries, message", [
    ('[[bench]]\nname = "a"\ndeck = "probe.sp"\npost = "python3 a.py"\n[[bench]]\nname = "b"\ndeck = "probe.sp"\npost = "python3 b.py"\n', "different post"),
    ('[[bench]]\nname = "a"\ndeck = "probe.sp"\npost = ""\n', "not a command"),
    ('[[bench]\nname = "a"\n', "cannot read"),
])
def test_bad_configuration_raises(tmp_path, entries, message):
    root, config = project(tmp_path, entries=entries)
    with pytest.raises(SpiceError, match=message):
        run_bench(root / "probe.sp", CASES / "opamp_clip.spice", TT, folder=tmp_path / "run", config=config)


def test_missing_configuration_raises(tmp_path):
    root, config = project(tmp_path)
    with pytest.raises(SpiceError, match="cannot read"):
        run_bench(root / "probe.sp", CASES / "opamp_clip.spice", TT, folder=tmp_path / "run", config=root / "absent.toml")


def test_project_configuration_gives_the_swing_bench_its_post():
    assert post_command(BENCHES / "swing.sp") == ("python3 benches/opamp_shared/swing_edges.py", ROOT)


# DC START

def swing_config(tmp_path, deck):
    config = tmp_path / "signoff/swing.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(f'[[bench]]\nname = "swing"\ndeck = "{deck}"\npost = "python3 {SCRIPT}"\n')
    return config


def starts_only(tmp_path, order):
    """The swing deck with only the given starts, beside its own configuration."""
    text = (BENCHES / "swing.sp").read_text()
    assert text.count("foreach nodeset 1 0") == 1 and text.count(".include bias.inc") == 1
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = tmp_path / "swing.sp"
    deck.write_text(text.replace("foreach nodeset 1 0", f"foreach nodeset {order}").replace(".include bias.inc", f".include {BENCHES / 'bias.inc'}"))
    return deck, swing_config(tmp_path, deck)


def test_swing_tries_the_nodeset_start_first(tmp_path):
    found = run_bench(BENCHES / "swing.sp", CASES / "swing_start.spice", TT, folder=tmp_path / "run", config=swing_config(tmp_path, BENCHES / "swing.sp"))
    assert found["vod_high"] == pytest.approx(0.95 / math.sqrt(2), abs=2e-3)
    assert found["vod_low"] == pytest.approx(-0.95 / math.sqrt(2), abs=2e-3)
    assert found["vpp_diff"] == pytest.approx(2 * 0.95 / math.sqrt(2), abs=3e-3)


def test_start_case_voids_the_zero_start_only(tmp_path):
    deck, config = starts_only(tmp_path / "zero", "0")
    with pytest.raises(SpiceError, match="out of range for ln"):
        run_bench(deck, CASES / "swing_start.spice", TT, folder=tmp_path / "zero/run", config=config)
    log = (tmp_path / "zero/run/swing.log").read_text()
    assert ERROR.search(log)

    deck, config = starts_only(tmp_path / "nodeset", "1")
    found = run_bench(deck, CASES / "swing_start.spice", TT, folder=tmp_path / "nodeset/run", config=config)
    assert found["vpp_diff"] == pytest.approx(2 * 0.95 / math.sqrt(2), abs=3e-3)
