# ==============================================================================
# curves.py - datasheet curves from a sign-off run
# ==============================================================================
"""Run as `python3 -m hokrel.curves [--spec build/signoff/hokrel/spec] [--out doc]`.

Reads the run folders of the model, read and wake_stopped benches of one
`signoff run` and draws access_supply.png, read_ss.png and wake_ss.png.
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
SIZE = (6.4, 4.0)
DPI = 90

# the read bench's rising production read of row 15
READ_WINDOW_NS = (95.8, 100.5)


class CurveError(Exception):
    pass


def finish(figure, panels, name, out):
    for axes in panels:
        axes.legend(fontsize=8, ncol=5 if len(panels) > 1 else 1, loc="lower left" if len(panels) > 1 else "best")
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / name, dpi=DPI)
    plt.close(figure)


def waves(path, names):
    """wrdata columns (time, value pairs) as a dict of arrays, time in ns."""
    if not path.is_file():
        raise CurveError(f"no {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise CurveError(f"{path} has {data.shape} columns, not {2 * len(names)}")
    result = {"time": data[:, 0] * 1e9}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


# ------------------------------------------------------------------------------
# Access time against supply
# ------------------------------------------------------------------------------
def access_supply(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = spec / "model" / corner / "model.json"
        if not path.is_file():
            raise CurveError(f"no {path}")
        record = json.loads(path.read_text())
        model = sorted((read["vdd"], read["access_ns"]) for read in record["model"] if read["tm"] == 0)
        axes.plot(*zip(*model), color=COLOURS[corner], label=f"{corner}, {record['temp']:g} C, model")
        points = [(read["vdd"], read["access_ns"]) for read in record["slice"]]
        axes.plot(*zip(*points), "o", color=COLOURS[corner], markerfacecolor="none")
    axes.axhline(4.5, color="grey", linestyle=":", linewidth=1)
    axes.text(1.605, 4.4, "specification limit", color="grey", va="top", fontsize=8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_title("Read access: model lines, transistor reads as circles", fontsize=10)
    finish(figure, [axes], "access_supply.png", out)


# ------------------------------------------------------------------------------
# Read cycle at ss
# ------------------------------------------------------------------------------
READ_NAMES = ["CLK", "WL15", "SAE", "RBL", "BL", "BLB", "ST", "SC", "Q15"]


def read_cycle(spec, out):
    trace = waves(spec / "read" / "ss" / "read_waves.txt", READ_NAMES)
    window = (trace["time"] >= READ_WINDOW_NS[0]) & (trace["time"] <= READ_WINDOW_NS[1])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 5.2), sharex=True)
    time = trace["time"][window]
    for name in ("CLK", "WL15", "SAE", "Q15"):
        top.plot(time, trace[name][window], label=name)
    for name in ("RBL", "BL", "BLB", "ST", "SC"):
        bottom.plot(time, trace[name][window], label=name)
    top.set_ylabel("V")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    top.set_title("Read of row 15 at ss, 1.6 V, 85 C (read bench)", fontsize=10)
    finish(figure, [top, bottom], "read_ss.png", out)


# ------------------------------------------------------------------------------
# Wake-up at ss
# ------------------------------------------------------------------------------
WAKE_NAMES = ["SLEEP", "VVDD", "READY", "CLK", "Q0"]


def wake_ramp(spec, out):
    folders = sorted((spec / "wake_stopped").glob("ss*-40*"))
    if not folders:
        raise CurveError(f"no ss run at -40 C under {spec / 'wake_stopped'}")
    trace = waves(folders[0] / "wake_waves.txt", WAKE_NAMES)
    figure, axes = plt.subplots(figsize=SIZE)
    for name in WAKE_NAMES:
        axes.plot(trace["time"], trace[name], label=name)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Wake-up at ss, 1.6 V, -40 C, first read at t_WS (wake_stopped bench)", fontsize=10)
    finish(figure, [axes], "wake_ss.png", out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/hokrel/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    try:
        access_supply(arguments.spec, arguments.out)
        read_cycle(arguments.spec, arguments.out)
        wake_ramp(arguments.spec, arguments.out)
    except (CurveError, OSError, ValueError, KeyError) as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
