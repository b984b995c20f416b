# ==============================================================================
# waveform.py - ngspice wrdata traces and their measurements
# ==============================================================================
"""Traces keep the simulator's units, seconds and volts.

ngspice prints wrdata values with nine significant digits, so a time read
back from the file can differ from the same time computed in the bench by a
few parts in 1e9. Span checks and windows allow for that with TIME_TOLERANCE.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TIME_TOLERANCE = 1e-8       # relative to the last time of a trace
DIRECTIONS     = ("rise", "fall")


class WaveformError(ValueError):
    """A waveform file that cannot be read, or a time the trace does not hold."""


@dataclass(frozen=True)
class Trace:
    name: str
    time: np.ndarray
    value: np.ndarray

    @property
    def start(self):
        return float(self.time[0])

    @property
    def end(self):
        return float(self.time[-1])

    @property
    def slack(self):
        return TIME_TOLERANCE * max(abs(self.start), abs(self.end))

    def covers(self, time):
        return self.start - self.slack <= time <= self.end + self.slack


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Traces from a wrdata file holding a (time, value) column pair per name.

    A first line without a single number is taken as the wr_vecnames header.
    Blank lines are skipped. Every other line must hold exactly two numbers
    per name, all finite.
    """
    path = Path(path)
    width = 2 * len(names)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not a text file"
        raise WaveformError(f"cannot read {path}: {reason}") from None

    rows = []
    first = True
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if first and not any(_is_number(field) for field in fields):
            first = False
            continue
        first = False
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a row of numbers") from None
        if len(row) != width:
            raise WaveformError(f"{path}, line {number}: {len(row)} numbers where {width} are expected")
        if not all(math.isfinite(item) for item in row):
            raise WaveformError(f"{path}, line {number}: value not finite")
        rows.append(row)

    if not rows:
        raise WaveformError(f"{path} holds no data")

    data = np.array(rows)
    traces = {}
    for column, name in enumerate(names):
        time = data[:, 2 * column]
        backwards = np.flatnonzero(np.diff(time) < 0)
        if backwards.size:
            raise WaveformError(f"{path}: time of {name} runs backwards after data row {backwards[0] + 1}")
        traces[name] = Trace(name, time, data[:, 2 * column + 1])
    return traces


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def _require(trace, time):
    if not trace.covers(time):
        raise WaveformError(f"{trace.name}: {time:.6g} s lies outside {trace.start:.6g} to {trace.end:.6g} s")


def value_at(trace, time):
    """Value at a time, linearly interpolated between samples."""
    _require(trace, time)
    return float(np.interp(time, trace.time, trace.value))


def level_at(trace, time, threshold):
    """True when the value at a time lies above the threshold."""
    return value_at(trace, time) > threshold


def maximum(trace, start, end):
    """Largest sample from start to end, both included.

    Only samples count, because a measurement on a window must not see an edge
    that lies outside it through interpolation.
    """
    if end < start:
        raise ValueError(f"window ends at {end:.6g} s before it starts at {start:.6g} s")
    _require(trace, start)
    _require(trace, end)
    inside = (trace.time >= start - trace.slack) & (trace.time <= end + trace.slack)
    if not inside.any():
        raise WaveformError(f"{trace.name}: no sample from {start:.6g} to {end:.6g} s")
    return float(trace.value[inside].max())


def crossing(trace, level, direction="rise", after=None):
    """Time of the first crossing of a level in a direction, or None.

    The search begins at the interpolated value at after (the trace start if
    None), so a trace that is already past the level there has to come back
    before it can cross. The time is interpolated between the two samples.
    """
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, not {direction!r}")
    time, value = trace.time, trace.value
    if after is not None:
        later = time > after
        time = np.concatenate(([after], time[later]))
        value = np.concatenate(([value_at(trace, after)], value[later]))

    before, next_value = value[:-1], value[1:]
    if direction == "rise":
        hits = np.flatnonzero((before < level) & (next_value >= level))
    else:
        hits = np.flatnonzero((before > level) & (next_value <= level))
    if not hits.size:
        return None

    index = hits[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))
