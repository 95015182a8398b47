from dataclasses import dataclass
from numbers import Integral

import numpy as np

from .ntf import LoopError

HISTORIES = (1.0, -1.0, 0.0)  # start bit histories: all +1, all -1, empty
UNSTABLE = 100.0  # a state this many times the DAC level means the record has run away


def _whole(value):
    return isinstance(value, Integral) and not isinstance(value, bool)


@dataclass(frozen=True)
class Record:
    """One input of the set: a coherent sine in an odd bin, or DC of either sign (bin 0), from one bit history."""

    signal_bin: int
    sign: int
    history: float

    @property
    def name(self):
        source = f"bin {self.signal_bin}" if self.signal_bin else ("DC+" if self.sign > 0 else "DC-")
        return f"{source} from {self.history:+g}" if self.history else f"{source} from empty"


def record_set(first, last, histories=HISTORIES):
    """Every odd bin from first to last and DC of both signs, each from every start history."""
    if not _whole(first) or not _whole(last) or first < 1 or last < first:
        raise LoopError(f"the record set needs whole band bins with 1 <= first <= last, got {first!r} to {last!r}")
    if not histories or any(isinstance(x, bool) or x not in (-1, 0, 1) for x in histories):
        raise LoopError(f"start histories must be +1, -1 or 0, got {histories}")
    sources = [(0, 1), (0, -1)] + [(b, 1) for b in range(first | 1, last + 1, 2)]
    return [Record(b, sign, float(history)) for history in histories for b, sign in sources]


@dataclass
class Survey:
    """Figures of every record at every amplitude, in units of the DAC level; arrays are (amplitudes, records, ...).

    A record that ran away keeps runaway >= 0 (the sample at which a state left UNSTABLE) and figures of no meaning.
    moves[..., i] is the output change of the shared op-amp over the slot of shared[i]: from the previous slot's
    stage output to this stage's final value, with both stages of the same sign (moves) or of opposite signs
    (moves_inverted). *_at give the sample of each largest value.
    """

    amplitudes_dbfs: np.ndarray
    records: list
    shared: list
    runaway: np.ndarray
    peaks: np.ndarray
    steps: np.ndarray
    moves: np.ndarray
    moves_inverted: np.ndarray
    steps_at: np.ndarray
    moves_at: np.ndarray
    moves_inverted_at: np.ndarray

    @property
    def bounded(self):
        return self.runaway < 0

    def runaway_count(self):
        return np.sum(~self.bounded, axis=1)


def _largest(best, at, value, sample):
    if at is None:
        np.maximum(best, value, out=best)
        return
    larger = value > best
    np.copyto(best, value, where=larger)
    np.copyto(at, sample, where=larger)


def inputs(records, amplitudes_dbfs, points):
    """One column per record and amplitude, amplitude-major: sample n of a column is scale * table[n, pick]."""
    bins = sorted({r.signal_bin for r in records})
    column = {b: i for i, b in enumerate(bins)}
    phase = 2 * np.pi * np.outer(np.arange(points), bins) / points
    table = np.where(np.asarray(bins) == 0, 1.0, np.sin(phase))
    amplitudes = 10 ** (np.atleast_1d(np.asarray(amplitudes_dbfs, dtype=float)) / 20)
    pick = np.tile([column[r.signal_bin] for r in records], amplitudes.size)
    scale = np.outer(amplitudes, [r.sign for r in records]).ravel()
    return table, pick, scale


SURVEYS = {}  # one process's finished surveys, by loop and inputs; the sizer's plan iterations reuse them


def _survey_key(loop, records, amplitudes_dbfs, points, locate):
    matrices = tuple(np.asarray(matrix, dtype=float).tobytes() for matrix in (loop.X, loop.V, loop.U))
    inputs_key = tuple(records)
    return matrices, inputs_key, tuple(np.atleast_1d(np.asarray(amplitudes_dbfs, dtype=float)).tolist()), points, locate


def survey(loop, records, amplitudes_dbfs, points, locate=False):
    """Run every record at every amplitude at once and keep per-record figures, not the states; with locate, the
    sample of every largest step and move is kept too. A survey already run in this process is returned again."""
    try:
        key = _survey_key(loop, records, amplitudes_dbfs, points, locate)
    except (TypeError, ValueError):
        key = None
    if key is not None and key in SURVEYS:
        return SURVEYS[key]
    found = _survey(loop, records, amplitudes_dbfs, points, locate)
    if key is not None:
        SURVEYS[key] = found
    return found


def _survey(loop, records, amplitudes_dbfs, points, locate=False):
    try:
        amplitudes_dbfs = np.atleast_1d(np.asarray(amplitudes_dbfs, dtype=float))
    except (TypeError, ValueError):
        raise LoopError(f"the survey's amplitudes are not numbers: {amplitudes_dbfs!r}") from None
    if amplitudes_dbfs.ndim != 1 or amplitudes_dbfs.size == 0 or not np.all(np.isfinite(amplitudes_dbfs)):
        raise LoopError("the survey needs a finite list of amplitudes")
    if not records:
        raise LoopError("the survey needs at least one record")
    if not _whole(points) or points < 2:
        raise LoopError(f"the survey needs at least two samples, got {points!r}")
    points = int(points)
    timing, order, depth = loop.timing, loop.order, loop.depth
    shared = [stage - 1 for stage in timing.shared]
    first, final = shared[0], shared[-1]

    amplitudes = 10 ** (amplitudes_dbfs / 20)
    width = len(records)
    table, pick, scale = inputs(records, amplitudes_dbfs, points)
    total = pick.size

    # One product advances the loop: the state holds x, the bit history and this sample's input.
    state = np.zeros((order + depth + 1, total))
    state[order:order + depth] = np.tile([r.history for r in records], amplitudes.size)
    step = np.hstack([loop.X, loop.V, loop.U[:, None]])
    x, history, u = state[:order], state[order:order + depth], state[order + depth]
    new, work, move = np.empty((order, total)), np.empty((order, total)), np.empty((len(shared), total))

    def located(rows):
        return np.zeros((rows, total), dtype=int) if locate else None

    runaway = np.full(total, -1)
    peaks = np.zeros((order, total))
    steps, steps_at = np.zeros((order, total)), located(order)
    moves, moves_at = np.zeros((len(shared), total)), located(len(shared))
    inverted, inverted_at = np.zeros((len(shared), total)), located(len(shared))

    for n in range(points):
        np.multiply(scale, table[n, pick], out=u)
        np.matmul(step, state, out=new)
        np.subtract(new, x, out=work)
        np.abs(work, out=work)
        _largest(steps, steps_at, work, n)
        np.abs(new, out=work)
        np.maximum(peaks, work, out=peaks)

        # shared slot moves; the first shared slot follows the last one of the period before
        np.subtract(new[first], x[final], out=move[0])
        np.subtract(new[first + 1:final + 1], new[first:final], out=move[1:])
        np.abs(move, out=move)
        _largest(moves, moves_at, move, n)
        np.add(new[first], x[final], out=move[0])
        np.add(new[first + 1:final + 1], new[first:final], out=move[1:])
        np.abs(move, out=move)
        _largest(inverted, inverted_at, move, n)

        # A record that ran away runs on, because its states grow about as a power of n and stay far from
        # overflow within a record; its figures are void.
        lost = (work.max(axis=0) > UNSTABLE) & (runaway < 0)
        if lost.any():
            runaway[lost] = n
        history[1:] = history[:-1].copy()
        history[0] = np.where(new[order - 1] >= 0, 1.0, -1.0)
        x[:] = new

    def shaped(array):
        if array is None:
            return None
        return np.moveaxis(array.reshape(array.shape[0], amplitudes.size, width), 0, -1)

    return Survey(amplitudes_dbfs, list(records), list(timing.shared), runaway.reshape(amplitudes.size, width),
                  shaped(peaks), shaped(steps), shaped(moves), shaped(inverted),
                  shaped(steps_at), shaped(moves_at), shaped(inverted_at))


def largest(survey, figure, amplitude_index):
    """Largest value of a figure over the bounded records at one amplitude, per stage or slot, with its record."""
    values = getattr(survey, figure)[amplitude_index]
    bounded = survey.bounded[amplitude_index]
    if not bounded.any():
        raise LoopError(f"every record runs away at {survey.amplitudes_dbfs[amplitude_index]:g} dBFS")
    masked = np.where(bounded[:, None], values, -np.inf)
    where = np.argmax(masked, axis=0)
    return masked[where, np.arange(values.shape[1])], where


GRID_DB = 0.5  # amplitude step of the set
BACKOFF_DB = 1.0  # scaling amplitude below the first run-away amplitude
CHUNK = 6  # amplitudes run at once
MOST_AMPLITUDES = 40


def search(loop, records, ceiling_dbfs, points, run=survey):
    """Run the set on a grid through the ceiling until the grid reaches BACKOFF_DB below the lowest amplitude at
    which any record runs away; returns (survey, run-away index or None, scaling index), highest amplitude first.

    The ceiling is where the single-record sweep ran away (or 0 dBFS). The grid grows upward to full scale while no
    record runs away, and with no run-away up to 0 dBFS the loop is scaled BACKOFF_DB below full scale.
    """
    steps_down = round(BACKOFF_DB / GRID_DB)
    parts = [run(loop, records, [ceiling_dbfs - GRID_DB * i for i in range(CHUNK)], points)]
    while True:
        joined = _joined(parts)
        amplitudes = joined.amplitudes_dbfs
        lost = np.flatnonzero(joined.runaway_count())
        if lost.size or amplitudes[0] + GRID_DB > 0:
            lowest = int(lost[-1]) if lost.size else None
            scaling = (0 if lowest is None else lowest) + steps_down
            if scaling < amplitudes.size:
                return joined, lowest, scaling
            chunk = [amplitudes[-1] - GRID_DB * (i + 1) for i in range(CHUNK)]
        else:
            chunk = [x for x in (amplitudes[0] + GRID_DB * (i + 1) for i in range(CHUNK)) if x <= 0]
        if amplitudes.size + len(chunk) > MOST_AMPLITUDES:
            raise LoopError(f"the set finds no scaling amplitude within {MOST_AMPLITUDES} amplitudes of "
                            f"{GRID_DB:g} dB about {ceiling_dbfs:g} dBFS")
        parts.append(run(loop, records, chunk, points))


def _joined(parts):
    """The parts as one survey, highest amplitude first."""
    def stack(name):
        arrays = [getattr(part, name) for part in parts]
        return None if arrays[0] is None else np.concatenate(arrays)[order]
    amplitudes = np.concatenate([part.amplitudes_dbfs for part in parts])
    order = np.argsort(-amplitudes, kind="stable")
    first = parts[0]
    return Survey(amplitudes[order], first.records, first.shared, stack("runaway"),
                  stack("peaks"), stack("steps"), stack("moves"), stack("moves_inverted"),
                  stack("steps_at"), stack("moves_at"), stack("moves_inverted_at"))
