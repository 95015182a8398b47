import json
from pathlib import Path

import numpy as np
import pytest

from boma.loop import LoopError
from boma.loop import records
from boma.loop.records import Record, Survey, largest, record_set, search, survey
from boma.loop.sim import Loop
from boma.loop.topology import Timing, realise

ROOT = Path(__file__).resolve().parents[1]
AUDIO4 = ROOT / "plans/audio4.json"


@pytest.fixture(scope="module")
def raw_loop():
    timing = Timing(4, 2)
    coefficients, _, _ = realise(timing, 128, 1.5)
    return Loop(timing, coefficients)


# SET

def test_audio_set_holds_every_odd_bin_and_dc_from_three_histories():
    found = record_set(1, 256)
    assert len(found) == 390
    assert {r.history for r in found} == {1.0, -1.0, 0.0}
    tones = sorted({r.signal_bin for r in found if r.signal_bin})
    assert tones == list(range(1, 256, 2))
    assert sum(1 for r in found if r.signal_bin == 0) == 6
    assert Record(0, -1, 0.0).name == "DC- from empty" and Record(117, 1, -1.0).name == "bin 117 from -1"


@pytest.mark.parametrize("first, last, histories", [
    (0, 10, (1,)), (5, 4, (1,)), (1.5, 10, (1,)), (True, 10, (1,)), ("1", 10, (1,)), (1, 10, ()),
    (1, 10, (0.5,)), (1, 10, ("x",))])
def test_bad_set_is_refused(first, last, histories):
    with pytest.raises(LoopError):
        record_set(first, last, histories)


# SURVEY AGAINST THE TIME LOOP

def _direct(loop, record, dbfs, points):
    """Peaks, steps and moves of one record, from the states that Loop.run keeps."""
    n = np.arange(points)
    u = 10 ** (dbfs / 20) * record.sign * (np.sin(2 * np.pi * record.signal_bin * n / points) if record.signal_bin
                                           else np.ones(points))
    _, x = loop.run(u, initial_bit=record.history)
    before = np.vstack([np.zeros(loop.order), x[:-1]])
    moves = np.column_stack([x[:, 1] - before[:, 3], x[:, 2] - x[:, 1], x[:, 3] - x[:, 2]])
    inverted = np.column_stack([x[:, 1] + before[:, 3], x[:, 2] + x[:, 1], x[:, 3] + x[:, 2]])
    return (np.max(np.abs(x), axis=0), np.max(np.abs(x - before), axis=0), np.max(np.abs(moves), axis=0),
            np.max(np.abs(inverted), axis=0), np.argmax(np.abs(moves), axis=0))


def test_survey_matches_the_time_loop(raw_loop):
    chosen = [Record(77, 1, 1.0), Record(0, -1, 0.0), Record(13, 1, -1.0)]
    found = survey(raw_loop, chosen, [-6.0, -12.0], 1024, locate=True)
    assert found.runaway_count().tolist() == [0, 0]
    for a, dbfs in enumerate((-6.0, -12.0)):
        for r, record in enumerate(chosen):
            peaks, steps, moves, inverted, moves_at = _direct(raw_loop, record, dbfs, 1024)
            assert found.peaks[a, r] == pytest.approx(peaks, rel=1e-9)
            assert found.steps[a, r] == pytest.approx(steps, rel=1e-9)
            assert found.moves[a, r] == pytest.approx(moves, rel=1e-9)
            assert found.moves_inverted[a, r] == pytest.approx(inverted, rel=1e-9)
            assert found.moves_at[a, r].tolist() == moves_at.tolist()


def test_survey_marks_a_record_that_runs_away(raw_loop):
    found = survey(raw_loop, [Record(0, 1, 1.0), Record(0, 1, 0.0)], [6.0, -20.0], 4096)
    assert (found.runaway[0] >= 0).all() and (found.runaway[1] < 0).all()
    assert np.all(np.isfinite(found.peaks))
    with pytest.raises(LoopError, match="every record runs away"):
        largest(found, "peaks", 0)


@pytest.mark.parametrize("amplitudes, chosen, points", [
    ([], [Record(1, 1, 1.0)], 64), ([float("nan")], [Record(1, 1, 1.0)], 64), ([-6.0], [], 64),
    ([-6.0], [Record(1, 1, 1.0)], 1), ([-6.0], [Record(1, 1, 1.0)], 64.5), ([-6.0], [Record(1, 1, 1.0)], "64"),
    (["x"], [Record(1, 1, 1.0)], 64)])
def test_survey_with_bad_input_fails(raw_loop, amplitudes, chosen, points):
    with pytest.raises(LoopError):
        survey(raw_loop, chosen, amplitudes, points)


# PICKS

def _survey(amplitudes, runaway, peaks):
    amplitudes = np.asarray(amplitudes, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    shape = peaks.shape
    zeros = np.zeros(shape[:2] + (3,))
    return Survey(amplitudes, [Record(1, 1, h) for h in range(shape[1])], [2, 3, 4], np.asarray(runaway),
                  peaks, zeros, zeros, zeros, None, None, None)


@pytest.mark.parametrize("swap", [False, True])
def test_a_record_other_than_the_first_sets_the_peak(swap):
    rows = [[0.2, 0.9, 0.1, 0.3], [0.7, 0.4, 0.2, 0.3], [0.1, 0.3, 0.8, 0.3]]
    if swap:
        rows = rows[::-1]
    values, where = largest(_survey([-5.0], [[-1, -1, -1]], [rows]), "peaks", 0)
    assert values.tolist() == [0.7, 0.9, 0.8, 0.3]
    expected = [1, 0, 2, 0] if not swap else [1, 2, 0, 0]
    assert where.tolist() == expected


def test_a_record_that_ran_away_sets_no_peak():
    values, where = largest(_survey([-5.0], [[-1, 7, -1]], [[[0.2] * 4, [50.0] * 4, [0.3] * 4]]), "peaks", 0)
    assert values.tolist() == [0.3] * 4 and where.tolist() == [2] * 4


def _fake(limits):
    """A survey function whose record r runs away at and above limits[r] dBFS; peaks grow with the amplitude."""
    calls = []

    def run(loop, chosen, amplitudes, points):
        calls.append(list(amplitudes))
        amplitudes = np.asarray(amplitudes, dtype=float)
        runaway = np.where(amplitudes[:, None] >= np.asarray(limits)[None, :], 100, -1)
        peaks = np.repeat((10 ** (amplitudes / 20))[:, None, None], len(limits), axis=1).repeat(4, axis=2)
        return _survey(amplitudes, runaway, peaks)
    return run, calls


def _search(limits, ceiling):
    run, calls = _fake(limits)
    found, lost, scaling = search(None, [None] * len(limits), ceiling, 64, run=run)
    return (None if lost is None else found.amplitudes_dbfs[lost]), found.amplitudes_dbfs[scaling], calls


def test_search_scales_one_db_below_the_first_runaway():
    assert _search([-4.0, -3.0, -3.0], -3.0)[:2] == (-4.0, -5.0)


@pytest.mark.parametrize("order", [[-4.0, -4.5, -3.0], [-4.5, -3.0, -4.0]])
def test_a_single_record_running_away_lowers_the_amplitude(order):
    assert _search(order, -3.0)[:2] == (-4.5, -5.5)


def test_search_walks_down_past_the_first_chunk():
    runaway, scaling, calls = _search([-6.0, -2.0], -3.0)
    assert (runaway, scaling) == (-6.0, -7.0)
    assert len(calls) == 2 and calls[1][0] == -6.0


def test_search_walks_up_when_nothing_runs_away_at_the_ceiling():
    runaway, scaling, calls = _search([-1.5, 0.0], -3.0)
    assert (runaway, scaling) == (-1.5, -2.5)
    assert calls[1] == [-2.5, -2.0, -1.5, -1.0, -0.5, 0.0]


def test_search_without_a_runaway_scales_below_full_scale():
    assert _search([5.0, 5.0], -1.0)[:2] == (None, -1.0)


def test_search_that_runs_away_everywhere_fails():
    with pytest.raises(LoopError, match="no scaling amplitude"):
        _search([-100.0], -3.0)


# PLAN

def test_committed_plan_records_the_set_and_the_backoff():
    scaling = json.loads(AUDIO4.read_text())["scaling"]
    found = scaling["set"]
    amplitudes, counts = found["amplitude_dbfs"], found["runaway_records"]
    assert found["records"] == 390 and found["points"] == 2 ** 16
    lost = amplitudes.index(scaling["runaway_dbfs"])
    assert counts[lost] > 0 and not any(counts[lost + 1:])
    assert scaling["runaway_dbfs"] - scaling["scaled_at_dbfs"] >= records.BACKOFF_DB
    assert len(found["first_runaways"]) == counts[lost]
