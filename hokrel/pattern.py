# ==============================================================================
# pattern.py - error count of the multi-cycle pattern bench
# ==============================================================================
"""Post script of benches/pattern.sp, started from the project root.

Figures are printed only once every input has been read and checked, so a
run that could not be measured never reports zero errors.
"""

import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from hokrel.waveform import level_at, maximum, read_wrdata

SCHEDULE        = Path("benches/pattern_schedule.json")
WAVEFORM        = "pattern.txt"
BITS            = 16
ROWS            = 16
WORD            = 0xFFFF
NS              = 1e-9
READ_SAMPLE_NS  = 0.2       # Q sampled this long before the next edge
WRITE_BEFORE_NS = 0.05      # Q reference this long before the write edge
GLITCH_FRACTION = 0.10      # of VDD, on an unselected wordline
KINDS           = ("write", "read", "idle")

TRACES = [f"q{bit}" for bit in range(BITS)] + [f"wl{row}" for row in range(ROWS)]


class PatternError(ValueError):
    """An input of the pattern bench that cannot be used."""


@dataclass(frozen=True)
class ScheduledCycle:
    index: int
    start_ns: float
    end_ns: float
    kind: str
    address: int = 0
    data: int = 0
    mask: int = 0


@dataclass(frozen=True)
class Settings:
    directory: Path
    vdd: float
    half: int


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_settings(environ):
    directory = environ.get("SIGNOFF_DIR", "")
    if not directory:
        raise PatternError("SIGNOFF_DIR is not set")

    text = environ.get("SIGNOFF_VDD")
    if text is None:
        raise PatternError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise PatternError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise PatternError(f"SIGNOFF_VDD is not a usable supply: {text!r}")

    text = environ.get("SIGNOFF_HALF", "").strip()
    half = {"0": 0, "0.0": 0, "1": 1, "1.0": 1}.get(text)
    if half is None:
        raise PatternError(f"SIGNOFF_HALF must be 0 or 1, not {text!r}")
    return Settings(Path(directory), vdd, half)


def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PatternError(f"{where}: {key} is not a number")
    return float(value)


def _integer(entry, key, where, largest):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= largest:
        raise PatternError(f"{where}: {key} is not an integer from 0 to {largest}")
    return value


def _cycle(path, index, entry):
    where = f"{path}, cycle {index}"
    if not isinstance(entry, dict):
        raise PatternError(f"{where} is not an object")
    kind = entry.get("kind")
    if kind not in KINDS:
        raise PatternError(f"{where}: kind {kind!r} is not one of {', '.join(KINDS)}")

    start_ns = _number(entry, "start_ns", where)
    end_ns = _number(entry, "end_ns", where)
    if end_ns <= start_ns:
        raise PatternError(f"{where} ends at {end_ns} ns, not after its start at {start_ns} ns")

    fields = {}
    if kind in ("read", "write"):
        fields["address"] = _integer(entry, "address", where, ROWS - 1)
    if kind == "read":
        fields["data"] = _integer(entry, "data", where, WORD)
        fields["mask"] = _integer(entry, "mask", where, WORD)
    return ScheduledCycle(index, start_ns, end_ns, kind, **fields)


def load_schedule(path=SCHEDULE):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not a text file"
        raise PatternError(f"cannot read {path}: {reason}") from None
    if not text.strip():
        raise PatternError(f"{path} is empty")
    try:
        schedule = json.loads(text)
    except json.JSONDecodeError as error:
        raise PatternError(f"{path}: {error}") from None

    cycles = schedule.get("cycles") if isinstance(schedule, dict) else None
    if not isinstance(cycles, list) or not cycles:
        raise PatternError(f"{path} lists no cycles")
    return [_cycle(path, index, entry) for index, entry in enumerate(cycles)]


def check_span(traces, cycles):
    """Every time a cycle is measured at must lie inside every trace."""
    for cycle in cycles:
        first_ns = cycle.start_ns - (WRITE_BEFORE_NS if cycle.kind == "write" else 0.0)
        for trace in traces.values():
            if not (trace.covers(first_ns * NS) and trace.covers(cycle.end_ns * NS)):
                raise PatternError(
                    f"cycle {cycle.index} ({cycle.kind}, {first_ns:g} to {cycle.end_ns:g} ns) lies outside "
                    f"the waveform, {trace.start / NS:g} to {trace.end / NS:g} ns")


# ------------------------------------------------------------------------------
# Error counts
# ------------------------------------------------------------------------------
def read_errors(traces, cycles, vdd, half):
    inverse = WORD if half else 0
    count = 0
    for cycle in cycles:
        if cycle.kind != "read":
            continue
        expected = cycle.data ^ inverse
        sample = (cycle.end_ns - READ_SAMPLE_NS) * NS
        for bit in range(BITS):
            if cycle.mask >> bit & 1:
                read = level_at(traces[f"q{bit}"], sample, vdd / 2)
                count += read != bool(expected >> bit & 1)
    return count


def write_disturbs(traces, cycles, vdd):
    count = 0
    for cycle in cycles:
        if cycle.kind != "write":
            continue
        before = (cycle.start_ns - WRITE_BEFORE_NS) * NS
        after = (cycle.end_ns - READ_SAMPLE_NS) * NS
        for bit in range(BITS):
            trace = traces[f"q{bit}"]
            count += level_at(trace, before, vdd / 2) != level_at(trace, after, vdd / 2)
    return count


def wordline_glitches(traces, cycles, vdd):
    count = 0
    for cycle in cycles:
        selected = cycle.address if cycle.kind in ("read", "write") else None
        for row in range(ROWS):
            if row == selected:
                continue
            peak = maximum(traces[f"wl{row}"], cycle.start_ns * NS, cycle.end_ns * NS)
            count += peak > GLITCH_FRACTION * vdd
    return count


def count_errors(traces, cycles, vdd, half):
    figures = {
        "read_errors": read_errors(traces, cycles, vdd, half),
        "write_disturbs": write_disturbs(traces, cycles, vdd),
        "wordline_glitches": wordline_glitches(traces, cycles, vdd),
    }
    return {"errors": sum(figures.values()), **figures}


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------
def main():
    try:
        settings = read_settings(os.environ)
        cycles = load_schedule(SCHEDULE)
        traces = read_wrdata(settings.directory / WAVEFORM, TRACES)
        check_span(traces, cycles)
        figures = count_errors(traces, cycles, settings.vdd, settings.half)
    except (ValueError, OSError) as error:
        print("pattern: " + " ".join(str(error).split()), file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
