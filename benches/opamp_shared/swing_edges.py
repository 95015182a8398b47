import math
import os
import sys
from pathlib import Path

DATA = "swing_ramp.txt"
COLUMNS = ["time", "vod", "gain", "ramp"]
END_TOLERANCE = 1e-6  # of a ramp

# WALKS
# Each edge is read twice, once while the output moves out and once while it comes back, and the
# two are averaged because the lag behind the dominant pole shifts them in opposite directions.
# Every walk starts near vod = 0, steps outward and ends 1 % of a ramp short of a turn, where the
# ratio of slopes means nothing.
MARKS = (0.01, 0.99, 1.01, 2, 2.99, 3.01, 3.99)  # in ramps: turns at 1 and 3
WALKS = ((0, 1, 1), (3, 2, -1), (3, 4, 1), (6, 5, -1))  # start mark, stop mark, step


class DataError(Exception):
    pass


def read(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, and the ramp time."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no ramp data {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise DataError(f"{path} is empty")
    if lines[0].split() != COLUMNS:
        raise DataError(f"{path}: header '{lines[0].strip()}' is not '{' '.join(COLUMNS)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(COLUMNS) or not all(map(math.isfinite, row)):
            raise DataError(f"{path}, line {number}: cannot read '{line.strip()[:80]}'")
        rows.append(row)
    if not rows:
        raise DataError(f"{path} holds no data")
    time, vod, gain, ramp = (list(column) for column in zip(*rows))

    tramp = ramp[0]
    if tramp <= 0 or any(value != tramp for value in ramp):
        raise DataError(f"{path}: the ramp column is not one positive value")
    if time[0] != 0 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise DataError(f"{path}: time does not rise from 0")
    if abs(time[-1] - 4 * tramp) > END_TOLERANCE * tramp:
        raise DataError(f"{path}: data ends at {time[-1]:.6g} s, not at the end of the ramp ({4 * tramp:.6g} s); truncated?")
    return time, vod, gain, tramp


def marks(time, tramp):
    """Index of the first point at or after each mark."""
    found, index = [], 0
    for mark in MARKS:
        while index < len(time) and time[index] < mark * tramp:
            index += 1
        if index == len(time):
            raise DataError(f"no point at or after {mark} ramps")
        found.append(index)
    return found


def walk(gain, start, stop, step, level):
    """Step from start towards stop while the gain holds at or above level; return the last index reached."""
    index = start
    while (stop - index) * step > 0 and gain[index] >= level:
        index += step
    return index


def peak(gain, at):
    """Largest gain met by the walks, each stopping below half of the largest so far."""
    top = gain[at[WALKS[0][0]]]
    for start, stop, step in WALKS:
        index = at[start]
        while (at[stop] - index) * step > 0 and gain[index] >= top / 2:
            top = max(top, gain[index])
            index += step
    return top


def edges(time, vod, gain, tramp):
    """The peak gain and the vod of each walk's fall through half of it (None where a walk finds none)."""
    at = marks(time, tramp)
    top = peak(gain, at)
    if top <= 0:
        raise DataError(f"the peak gain is {top:g}")
    half = top / 2
    found = []
    for start, stop, step in WALKS:
        index = walk(gain, at[start], at[stop], step, half)
        if gain[index] >= half:
            found.append(None)
            continue
        before = index - step
        if not 0 <= before < len(gain) or gain[index] == gain[before]:
            raise DataError(f"the gain is below half of its peak at the start of a walk (t = {time[index]:.6g} s)")
        found.append(vod[before] + (vod[index] - vod[before]) * (half - gain[before]) / (gain[index] - gain[before]))
    return top, found


def figures(time, vod, gain, tramp):
    top, found = edges(time, vod, gain, tramp)
    if None in found:
        raise DataError("the gain stays above half of its peak to an end of the ramp")

    out_high, back_high, out_low, back_low = found
    vod_high = (out_high + back_high) / 2
    vod_low = (out_low + back_low) / 2
    return {
        "gain_peak_db": 20 * math.log10(top),
        "vod_high": vod_high,
        "vod_low": vod_low,
        "vpp_diff": vod_high - vod_low,
        "ramp_split_mv": 1000 * (abs(out_high - back_high) + abs(out_low - back_low)) / 2,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise DataError("SIGNOFF_DIR is not set")
        found = figures(*read(Path(folder) / DATA))
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.10e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
