# ==============================================================================
# model.py - model bench: block runs, fit, model against the slice
# ==============================================================================
"""Run by signoff as the command bench `model`, once a corner.

The read path blocks run at 1.6, 1.8 and 1.95 V at the corner's temperature
and at the corner's supply at the other end of the temperature range. Their
stage delays fit the model, which is then compared with transistor reads of
the whole slice at the corner's supply and at 1.7 V, a supply the fit never
saw."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

from . import fit

ROOT = Path(__file__).resolve().parent.parent
FIT_SUPPLIES = [1.6, 1.8, 1.95]
CHECK_SUPPLY = 1.7
# the model alone, for the datasheet's curve of access against supply
CURVE_SUPPLIES = [1.6, 1.65, 1.7, 1.75, 1.8, 1.85, 1.9, 1.95]
COLD, HOT = -40.0, 85.0


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
# the settings that signoff gives its own ngspice runs
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def render(deck, conditions, header, netlist):
    """A bench deck with the corner's models and cells, run at each (supply,
    temperature) of conditions in turn."""
    lines = deck.read_text().splitlines()
    supplies = " ".join(f"{vdd:g}" for vdd, _ in conditions)
    temperatures = " ".join(f"({temp:g})" if temp < 0 else f"{temp:g}" for _, temp in conditions)
    body = []
    for line in lines[1:]:
        line = re.sub(r"^\.include spice/", f".include {ROOT}/spice/", line)
        line = re.sub(r"^compose supplies values .*", f"compose supplies values {supplies}", line)
        line = re.sub(r"^compose temperatures values .*", f"compose temperatures values {temperatures}", line)
        body.append(line)
    if not any(line.startswith("compose supplies") for line in body):
        raise BenchError(f"{deck.name} has no supply list")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run_deck(name, text, folder):
    """Writes a rendered deck into folder, runs it, and returns its log. A
    non-zero exit or any error line in the log fails."""
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{path.name} failed (exit {result.returncode}): " + "; ".join(errors[:3]))
    return text


def ngspice(name, deck, conditions, folder, environment):
    """Runs a deck at its conditions; returns each condition's log section."""
    text = run_deck(name, render(ROOT / "benches" / deck, conditions, environment["SIGNOFF_HEADER"],
                                 environment["SIGNOFF_NETLIST"]), folder)
    sections = re.split(r"^run at (\S+) V (\S+) C$", text, flags=re.MULTILINE)
    found = {(float(vdd), float(temp)): section for vdd, temp, section in zip(sections[1::3], sections[2::3], sections[3::3])}
    missing = [condition for condition in conditions if condition not in found]
    if missing:
        raise BenchError(f"{path.name} has no run at {missing}")
    return found


def printed(text, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{name} not printed")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------
def model_reads(parameters, corner_index, supplies, temp, folder):
    """(vdd, screen) to (access ns, split mV) from the model in Icarus."""
    fit.write_svh({fit.CORNERS[corner_index]: parameters}, folder / "hokrel_fit.svh")
    program = folder / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pmodel_tb.CORNER={corner_index}", "-I", str(folder),
                    "-I", str(ROOT / "benches"), "-o",
                    str(program), str(ROOT / "model" / "hokrel.sv"), str(ROOT / "benches" / "model_tb.sv")],
                   check=True)
    reads = {}
    for vdd in supplies:
        output = subprocess.run(["vvp", "-n", str(program), f"+vdd={vdd}", f"+temp={temp}"], check=True,
                                capture_output=True, text=True).stdout
        for line in output.splitlines():
            words = line.split()
            if words and words[0] == "read":
                reads[(float(words[1]), int(words[2]))] = (float(words[3]), float(words[4]))
        for screen in (0, 1):
            if (vdd, screen) not in reads:
                raise BenchError(f"model printed no read at {vdd} V, TM {screen}")
    return reads


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    process = environment["SIGNOFF_PROCESS"]
    vdd = float(environment["SIGNOFF_VDD"])
    temp = float(environment["SIGNOFF_TEMP"])
    corner_index = fit.CORNERS.index(process)
    other_temp = COLD if temp > 0 else HOT

    # block runs and fit
    conditions = [(supply, temp) for supply in FIT_SUPPLIES] + [(vdd, other_temp)]
    sections = ngspice("path", "model_path.sp", conditions, folder, environment)
    runs = [fit.parse_run(sections[condition], *condition) for condition in conditions]
    parameters = fit.fit(runs, temp, strict=False)
    delay_errors, split_errors = fit.residuals(runs, parameters)
    (folder / "fit.json").write_text(json.dumps({"runs": [run.__dict__ for run in runs], "parameters": parameters},
                                                indent=1))

    # model against the slice at the corner's supply and at one the fit never saw
    supplies = [vdd, CHECK_SUPPLY]
    model = model_reads(parameters, corner_index, sorted(set(CURVE_SUPPLIES + supplies)), temp, folder)
    sections = ngspice("slice", "model_read.sp", [(supply, temp) for supply in supplies], folder, environment)
    errors, slice_access = [], {}
    for supply in supplies:
        slice_access[supply] = printed(sections[(supply, temp)], "access_ns")
        model_ns = model[(supply, 0)][0]
        errors.append(100.0 * abs(model_ns / slice_access[supply] - 1.0))
        print(f"access at {supply:g} V: slice {slice_access[supply]:.4f} ns, model {model_ns:.4f} ns")
    (folder / "model.json").write_text(json.dumps({
        "corner": environment["SIGNOFF_CORNER"], "temp": temp,
        "model": [{"vdd": key[0], "tm": key[1], "access_ns": value[0], "split_mv": value[1]}
                  for key, value in sorted(model.items())],
        "slice": [{"vdd": supply, "access_ns": access} for supply, access in slice_access.items()]}, indent=1))

    production, screen = model[(vdd, 0)], model[(vdd, 1)]
    print(f"access_error_pct = {max(errors):.3f}")
    print(f"access_error_own_pct = {errors[0]:.3f}")
    print(f"access_error_check_pct = {errors[1]:.3f}")
    print(f"fit_delay_error_pct = {100.0 * max(delay_errors):.3f}")
    print(f"fit_split_error_pct = {100.0 * max(split_errors):.3f}")
    print(f"access_ns = {production[0]:.4f}")
    print(f"split_mv = {production[1]:.2f}")
    print(f"screen_ratio_pct = {100.0 * screen[1] / production[1]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, subprocess.CalledProcessError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", flush=True)
        sys.exit(1)
