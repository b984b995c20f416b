# ==============================================================================
# write.py - write bench: the macro's pulse against the flip search
# ==============================================================================
"""Run by signoff as the command bench `write`, once a corner and sample.

The two circuits run as two ngspice processes. The slice's expansion takes
longer than the whole search, and alterparam with reset would expand both
again at every step of it."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .model import BenchError, run_deck

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"pulse": "write_pulse.sp", "flip": "write_flip.sp"}


def render(deck, header, netlist):
    """A bench deck with the corner's models and cells."""
    lines = deck.read_text().splitlines()
    body = [re.sub(r"^\.include spice/", f".include {ROOT}/spice/", line) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def ngspice(name, folder, environment):
    """Runs one deck and returns its log."""
    return run_deck(name, render(ROOT / "benches" / DECKS[name], environment["SIGNOFF_HEADER"],
                                 environment["SIGNOFF_NETLIST"]), folder)


def printed(text, name):
    """The last value printed under name; a missing or garbled one fails."""
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"{name} not printed")
    try:
        value = float(values[-1])
    except ValueError:
        raise BenchError(f"{name} printed as {values[-1]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} printed as {values[-1]!r}")
    return value


def verdict(pulse_log, flip_log):
    """(figures, reason): the figures, or none and the reason why."""
    pulse_ns, written = printed(pulse_log, "pulse_ns"), printed(pulse_log, "written")
    flip_ns, ends = printed(flip_log, "flip_ns"), printed(flip_log, "ends")
    if written != 1:
        cell = (printed(pulse_log, "cell_q"), printed(pulse_log, "cell_qb"))
        return {}, f"the macro's write left the cell at q {cell[0]:.3f} V, qb {cell[1]:.3f} V"
    if ends != 2:
        return {}, "the search's ends are not a non-flip and a flip"
    if pulse_ns <= 0 or flip_ns <= 0:
        raise BenchError(f"pulse {pulse_ns} ns and flip {flip_ns} ns are not both positive")
    return {"pulse_ns": pulse_ns, "flip_ns": flip_ns, "margin_pct": 100.0 * (pulse_ns / flip_ns - 1.0)}, None


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    pulse_log = ngspice("pulse", folder, environment)
    flip_log = ngspice("flip", folder, environment)
    for line in flip_log.splitlines():
        if line.startswith("search "):
            print(line)
    figures, reason = verdict(pulse_log, flip_log)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if reason:
        print(f"no margin: {reason}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, KeyError) as error:
        print(f"write bench failed: {error}", flush=True)
        sys.exit(1)
