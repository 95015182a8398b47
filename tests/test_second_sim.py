import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from boma.loop import LoopError, load, plan, write
from boma.loop.deck import deck, read_waves, second_simulation

ROOT = Path(__file__).resolve().parents[1]
AUDIO4 = ROOT / "plans/audio4.json"
PERIODS = 300
LIMIT = 0.02  # of the swing target


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second_sim")
    found = {}
    for shared_from in (2, 3, 4):
        if shared_from == 2:
            path = AUDIO4
        else:
            path = write(plan(order=4, osr=128, bw=20e3, shared_from=shared_from), folder / f"s{shared_from}.json")
        data, timing, coefficients = load(path)
        found[shared_from] = second_simulation(data, timing, coefficients, folder / f"run{shared_from}", PERIODS)
    return found


@pytest.mark.parametrize("shared_from", [2, 3, 4])
def test_numpy_loop_follows_the_ngspice_network_at_every_sample(runs, shared_from):
    result = runs[shared_from]
    assert result["step_worst_fraction"] < LIMIT
    assert min(result["largest_state_v"]) > 0.2
    assert 0.3 * PERIODS < result["bits_high"] < 0.7 * PERIODS


@pytest.mark.parametrize("shared_from", [2, 3, 4])
def test_bits_alone_keep_the_states_within_two_percent(runs, shared_from):
    assert runs[shared_from]["replay_worst_fraction"] < LIMIT


def test_committed_deck_is_what_the_generator_writes():
    data, timing, coefficients = load(AUDIO4)
    text, _ = deck(data, timing, coefficients, source="plans/audio4.json")
    assert (ROOT / "benches/loop/audio4.sp").read_text() == text


def test_deck_command_writes_the_committed_deck(tmp_path, capsys):
    from boma.loop import deck as deck_module
    output = tmp_path / "audio4.sp"
    assert deck_module.main([str(AUDIO4), "-o", str(output)]) == 0
    text, _ = deck(*load(AUDIO4), source=str(AUDIO4))
    assert output.read_text() == text
    assert deck_module.main([str(tmp_path / "none.json"), "-o", str(tmp_path / "none.sp")]) == 2
    assert "does not exist" in capsys.readouterr().err and not (tmp_path / "none.sp").exists()


def test_deck_follows_the_clock_plan_not_the_delay_table():
    # the network is built from switch windows only, so a delay table patched in the model cannot follow into it
    source = (ROOT / "src/boma/loop/deck.py").read_text()
    assert "forward_delay" not in source and "bit_delay" not in source and "resonator_delay" not in source


def test_waves_with_a_missing_column_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(LoopError, match="columns"):
        read_waves(path, 5)
    with pytest.raises(LoopError, match="cannot read"):
        read_waves(tmp_path / "none.txt", 5)


# PLANTED FAULT

def _cli(source, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(source))
    return subprocess.run([sys.executable, "-m", "boma.cli", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_stage_3_reading_the_previous_period_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/loop_delay.patch")], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    patched = _cli(copy / "src", "loop", "--second-sim", str(AUDIO4), "--folder", str(tmp_path / "patched"))
    assert patched.returncode == 1, patched.stdout + patched.stderr
    clean = _cli(ROOT / "src", "loop", "--second-sim", str(AUDIO4), "--folder", str(tmp_path / "clean"))
    assert clean.returncode == 0, clean.stdout + clean.stderr


@pytest.mark.parametrize("step, replay, passes", [
    (0.0199, 0.0199, True), (0.0201, 0.0001, False), (0.0001, 0.0201, False), (float("nan"), 0.0, False),
    (0.0, None, False)])
def test_second_sim_limit(step, replay, passes):
    from boma.cli import second_sim_passes
    assert second_sim_passes({"step_worst_fraction": step, "replay_worst_fraction": replay}) is passes
    assert not second_sim_passes({})
