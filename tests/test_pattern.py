# ==============================================================================
# test_pattern.py - pattern bench error counts on synthetic runs
# ==============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hokrel import pattern

ROOT = Path(__file__).resolve().parents[1]
NS   = 1e-9
EDGE = 0.02     # ns, every synthetic transition

# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------
SCHEDULE = [
    {"start_ns": 10.0, "end_ns": 20.0, "kind": "idle", "address": 0, "data": 0, "mask": 0},
    {"start_ns": 20.0, "end_ns": 30.0, "kind": "write", "address": 3, "data": 0x5AA5, "mask": 0x00FF},
    {"start_ns": 30.0, "end_ns": 40.0, "kind": "read", "address": 3, "data": 0x5AA5, "mask": 0x0F0F},
    {"start_ns": 40.0, "end_ns": 50.0, "kind": "write", "address": 12, "data": 0x1234, "mask": 0xFFFF},
    {"start_ns": 50.0, "end_ns": 60.0, "kind": "read", "address": 12, "data": 0x1234, "mask": 0xFFFF},
    {"start_ns": 60.0, "end_ns": 70.0, "kind": "idle", "address": 12, "data": 0, "mask": 0},
]


class Run:
    """An ideal slice whose Q settles 2 ns after a read edge and whose addressed wordline
    is high from 1 to 5 ns after a read or write edge."""

    def __init__(self, half=0, vdd=1.8, schedule=SCHEDULE, stop_ns=None):
        self.vdd = vdd
        self.schedule = schedule
        self.stop_ns = stop_ns or max(cycle["end_ns"] for cycle in schedule) + 5.0
        self.q = {bit: [] for bit in range(16)}
        self.wl = {row: [] for row in range(16)}
        inverse = 0xFFFF if half else 0
        for cycle in schedule:
            if cycle["kind"] == "idle":
                continue
            start = cycle["start_ns"]
            self.pulse(cycle["address"], start + 1.0, start + 5.0, vdd)
            if cycle["kind"] == "read":
                for bit in range(16):
                    self.set(bit, start + 2.0, vdd * ((cycle["data"] ^ inverse) >> bit & 1))

    def set(self, bit, time_ns, volts):
        self.q[bit].append((time_ns, volts))

    def move(self, bit, old_ns, new_ns):
        self.q[bit] = [(new_ns if time == old_ns else time, volts) for time, volts in self.q[bit]]

    def pulse(self, row, start_ns, end_ns, volts):
        self.wl[row].append((start_ns, end_ns, volts))

    def q_points(self, bit):
        points, level = [(0.0, 0.0)], 0.0
        for time, volts in sorted(self.q[bit]):
            points += [(time, level), (time + EDGE, volts)]
            level = volts
        return points + [(self.stop_ns, level)]

    def wl_points(self, row):
        points = [(0.0, 0.0)]
        for start, end, volts in sorted(self.wl[row]):
            points += [(start, 0.0), (start + EDGE, volts), (end, volts), (end + EDGE, 0.0)]
        return points + [(self.stop_ns, 0.0)]

    def write(self, directory, write_wrdata, header=None):
        shapes = [self.q_points(bit) for bit in range(16)] + [self.wl_points(row) for row in range(16)]
        breakpoints = {time for shape in shapes for time, _ in shape}
        time = np.array(sorted(breakpoints | set(np.arange(0.0, self.stop_ns, 0.5))))
        values = [np.interp(time, *zip(*shape)) for shape in shapes]
        write_wrdata(directory / "pattern.txt", time * NS, values, header)
        schedule = directory / "benches" / "pattern_schedule.json"
        schedule.parent.mkdir(exist_ok=True)
        schedule.write_text(json.dumps({"period_ns": 10.0, "cycles": list(self.schedule)}))


@pytest.fixture
def measure(tmp_path, monkeypatch, capsys, write_wrdata):
    """Writes a run, runs the post script in its folder and returns (code, figures, stderr)."""

    def post(bench, half="0", header=None, write=True):
        if write:
            bench.write(tmp_path, write_wrdata, header)
        monkeypatch.chdir(tmp_path)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", str(bench.vdd))
        monkeypatch.setenv("SIGNOFF_HALF", half)
        monkeypatch.setenv("SIGNOFF_CORNER", "tt")
        code = pattern.main()
        out, err = capsys.readouterr()
        return code, parse(out), err

    return post


def parse(out):
    figures = dict(line.split(" = ") for line in out.splitlines())
    return {name: int(value) for name, value in figures.items()}


def counts(errors=0, read=0, disturbs=0, glitches=0):
    return {"errors": errors, "read_errors": read, "write_disturbs": disturbs, "wordline_glitches": glitches}


# ------------------------------------------------------------------------------
# Clean runs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("half", ["0", "1"])
def test_clean_run_has_no_errors(measure, half):
    code, figures, err = measure(Run(half=int(half)), half=half)
    assert (code, figures, err) == (0, counts(), "")


def test_figures_are_printed_in_order(measure):
    code, figures, _ = measure(Run())
    assert list(figures) == ["errors", "read_errors", "write_disturbs", "wordline_glitches"]


def test_header_line_is_accepted(measure):
    assert measure(Run(), header=" ".join(f"time v({name})" for name in pattern.TRACES))[1] == counts()


@pytest.mark.parametrize("written, measured, wrong", [("1", "0", 24), ("0", "1", 24)])
def test_half_inverts_expected_data(measure, written, measured, wrong):
    code, figures, _ = measure(Run(half=int(written)), half=measured)
    assert figures == counts(wrong, read=wrong)


# ------------------------------------------------------------------------------
# Read data
# ------------------------------------------------------------------------------
def test_wrong_masked_bit_is_an_error(measure):
    run = Run()
    run.set(2, 33.0, 0.0)
    assert measure(run)[1] == counts(1, read=1)


def test_wrong_unmasked_bit_is_ignored(measure):
    run = Run()
    run.set(4, 33.0, 1.8)
    assert measure(run)[1] == counts()


def test_every_wrong_bit_counts(measure):
    run = Run()
    for bit in (0, 2, 8, 11):
        run.set(bit, 33.0, 1.8 - 1.8 * (0x5AA5 >> bit & 1))
    run.set(15, 55.0, 1.8)
    assert measure(run)[1] == counts(5, read=5)


@pytest.mark.parametrize("settle_ns, wrong", [(59.7, 0), (59.85, 1)])
def test_read_is_sampled_before_the_next_edge(measure, settle_ns, wrong):
    run = Run()
    run.move(0, 52.0, settle_ns)
    assert measure(run)[1] == counts(wrong, read=wrong)


def test_change_after_the_sample_is_ignored(measure):
    run = Run()
    run.set(0, 59.85, 1.8)
    assert measure(run)[1] == counts()


@pytest.mark.parametrize("vdd, wrong", [(1.6, 0), (1.8, 1)])
def test_level_threshold_is_half_the_supply(measure, vdd, wrong):
    run = Run(vdd=vdd)
    run.set(0, 33.0, 0.85)
    assert measure(run)[1] == counts(wrong, read=wrong)


# ------------------------------------------------------------------------------
# Write disturb
# ------------------------------------------------------------------------------
def test_q_change_during_a_write_is_a_disturb(measure):
    run = Run()
    run.set(9, 45.0, 0.0)
    run.set(10, 45.0, 1.8)
    assert measure(run)[1] == counts(2, disturbs=2)


def test_unmasked_bit_disturb_counts(measure):
    run = Run()
    run.set(12, 25.0, 1.8)
    assert measure(run)[1] == counts(1, disturbs=1)


def test_q_glitch_that_recovers_is_no_disturb(measure):
    run = Run()
    run.set(9, 45.0, 0.0)
    run.set(9, 47.0, 1.8)
    assert measure(run)[1] == counts()


@pytest.mark.parametrize("flip_ns, disturbs", [(39.91, 0), (39.955, 1), (49.7, 1), (49.85, 0)])
def test_disturb_reference_times(measure, flip_ns, disturbs):
    run = Run()
    run.set(9, flip_ns, 0.0)
    assert measure(run)[1] == counts(disturbs, disturbs=disturbs)


# ------------------------------------------------------------------------------
# Wordline glitches
# ------------------------------------------------------------------------------
def test_unselected_wordline_glitch(measure):
    run = Run()
    run.pulse(7, 33.0, 33.2, 0.3)
    assert measure(run)[1] == counts(1, glitches=1)


def test_glitches_count_once_per_cycle_and_wordline(measure):
    run = Run()
    run.pulse(7, 33.0, 33.2, 0.3)
    run.pulse(7, 36.0, 36.2, 0.6)
    run.pulse(8, 36.0, 36.2, 0.3)
    run.pulse(7, 44.0, 44.2, 0.3)
    assert measure(run)[1] == counts(3, glitches=3)


@pytest.mark.parametrize("vdd, volts, glitches", [(1.6, 0.17, 1), (1.6, 0.15, 0), (1.8, 0.17, 0), (1.8, 0.19, 1)])
def test_glitch_threshold_is_a_tenth_of_the_supply(measure, vdd, volts, glitches):
    run = Run(vdd=vdd)
    run.pulse(7, 33.0, 33.2, volts)
    assert measure(run)[1] == counts(glitches, glitches=glitches)


def test_every_wordline_is_unselected_when_idle(measure):
    run = Run()
    run.pulse(12, 63.0, 64.0, 1.8)
    run.pulse(0, 13.0, 14.0, 1.8)
    assert measure(run)[1] == counts(2, glitches=2)


def test_glitch_between_cycles_is_ignored(measure):
    run = Run()
    run.pulse(7, 5.0, 9.9, 1.8)
    run.pulse(7, 71.0, 72.0, 1.8)
    assert measure(run)[1] == counts()


@pytest.mark.parametrize("fall_ns, glitches", [(39.9, 0), (40.05, 1)])
def test_wordline_left_high_into_the_next_cycle(measure, fall_ns, glitches):
    run = Run()
    run.pulse(3, 38.0, fall_ns, 1.8)
    assert measure(run)[1] == counts(glitches, glitches=glitches)


def test_all_three_kinds_add_up(measure):
    run = Run()
    run.set(2, 33.0, 0.0)
    run.set(9, 45.0, 0.0)
    run.pulse(7, 33.0, 33.2, 0.3)
    run.pulse(8, 53.0, 53.2, 0.3)
    assert measure(run)[1] == counts(4, read=1, disturbs=1, glitches=2)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def assert_fails(result, text):
    code, figures, err = result
    assert code != 0
    assert figures == {}
    assert len(err.strip().splitlines()) == 1
    assert text in err


def test_missing_waveform_fails(measure, tmp_path):
    Run().write(tmp_path, lambda *args: None)
    assert_fails(measure(Run(), write=False), "cannot read")


@pytest.mark.parametrize("text", ["", "\n", " ".join(f"time v({name})" for name in pattern.TRACES) + "\n"])
def test_empty_waveform_fails(measure, tmp_path, text):
    run = Run()
    run.write(tmp_path, lambda *args: (tmp_path / "pattern.txt").write_text(text))
    assert_fails(measure(run, write=False), "no data")


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.rsplit(None, 1)[0], "63 numbers"),
    (lambda line: line + " 0.0", "65 numbers"),
    (lambda line: line.replace("e+00", "e+0O", 1), "not a row of numbers"),
    (lambda line: line[: len(line) // 2], "numbers where 64"),
])
def test_garbled_row_fails(measure, tmp_path, write_wrdata, garble, message):
    run = Run()
    run.write(tmp_path, write_wrdata)
    path = tmp_path / "pattern.txt"
    lines = path.read_text().splitlines()
    lines[40] = garble(lines[40])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(measure(run, write=False), message)


@pytest.mark.parametrize("change", [
    {"end_ns": 80.0},
    {"start_ns": -1.0},
])
def test_cycle_outside_the_waveform_fails(measure, change):
    schedule = [dict(cycle) for cycle in SCHEDULE]
    schedule[-1 if "end_ns" in change else 0].update(change)
    assert_fails(measure(Run(schedule=schedule, stop_ns=75.0)), "outside the waveform")


def test_write_reference_before_the_waveform_fails(measure):
    schedule = [{"start_ns": 0.02, "end_ns": 10.0, "kind": "write", "address": 1, "data": 1, "mask": 1}]
    assert_fails(measure(Run(schedule=schedule)), "outside the waveform")


def test_cycle_at_the_waveform_end_is_measured(measure):
    assert measure(Run(stop_ns=SCHEDULE[-1]["end_ns"]))[1] == counts()


@pytest.mark.parametrize("half", ["0", "1"])
def test_project_schedule_passes_an_ideal_run(measure, half):
    schedule = pattern.load_schedule(ROOT / pattern.SCHEDULE)
    cycles = [{"start_ns": cycle.start_ns, "end_ns": cycle.end_ns, "kind": cycle.kind, "address": cycle.address,
               "data": cycle.data, "mask": cycle.mask} for cycle in schedule]
    run = Run(half=int(half), schedule=cycles, stop_ns=cycles[-1]["end_ns"])
    assert measure(run, half=half)[1] == counts()


@pytest.mark.parametrize("variable, value, message", [
    ("SIGNOFF_VDD", None, "SIGNOFF_VDD is not set"),
    ("SIGNOFF_VDD", "", "not a number"),
    ("SIGNOFF_VDD", "1.8V", "not a number"),
    ("SIGNOFF_VDD", "nan", "not a usable supply"),
    ("SIGNOFF_VDD", "0", "not a usable supply"),
    ("SIGNOFF_HALF", None, "SIGNOFF_HALF must be 0 or 1"),
    ("SIGNOFF_HALF", "2", "SIGNOFF_HALF must be 0 or 1"),
    ("SIGNOFF_HALF", "yes", "SIGNOFF_HALF must be 0 or 1"),
    ("SIGNOFF_DIR", None, "SIGNOFF_DIR is not set"),
])
def test_bad_environment_fails(tmp_path, monkeypatch, capsys, write_wrdata, variable, value, message):
    Run().write(tmp_path, write_wrdata)
    monkeypatch.chdir(tmp_path)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_HALF": "0", variable: value}
    for name, setting in environment.items():
        if setting is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, setting)

    code = pattern.main()
    out, err = capsys.readouterr()
    assert_fails((code, parse(out), err), message)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "is empty"),
    ("{\"cycles\": [", "pattern_schedule.json"),
    ("{\"period_ns\": 10.0, \"cycles\": []}", "lists no cycles"),
    ("[]", "lists no cycles"),
    ("{\"cycles\": [{\"start_ns\": 20, \"end_ns\": 30, \"kind\": \"refresh\"}]}", "kind"),
    ("{\"cycles\": [{\"start_ns\": 30, \"end_ns\": 20, \"kind\": \"idle\"}]}", "not after its start"),
    ("{\"cycles\": [{\"start_ns\": \"20\", \"end_ns\": 30, \"kind\": \"idle\"}]}", "start_ns is not a number"),
    ("{\"cycles\": [{\"start_ns\": 20, \"end_ns\": 30, \"kind\": \"read\", \"address\": 16,"
     " \"data\": 0, \"mask\": 0}]}", "address"),
    ("{\"cycles\": [{\"start_ns\": 20, \"end_ns\": 30, \"kind\": \"read\", \"address\": 1,"
     " \"data\": 65536, \"mask\": 0}]}", "data"),
    ("{\"cycles\": [{\"start_ns\": 20, \"end_ns\": 30, \"kind\": \"read\", \"address\": 1,"
     " \"data\": 0}]}", "mask"),
    ("{\"cycles\": [{\"start_ns\": 20, \"end_ns\": 30, \"kind\": \"write\", \"address\": true}]}", "address"),
])
def test_bad_schedule_fails(measure, tmp_path, write_wrdata, text, message):
    Run().write(tmp_path, write_wrdata)
    path = tmp_path / "benches" / "pattern_schedule.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert_fails(measure(Run(), write=False), message)


# ------------------------------------------------------------------------------
# As started by the sign-off tool
# ------------------------------------------------------------------------------
def test_module_runs_from_the_command_line(tmp_path, write_wrdata):
    run = Run(vdd=1.6)
    run.set(2, 33.0, 0.0)
    run.pulse(7, 33.0, 33.2, 0.3)
    run.write(tmp_path, write_wrdata)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.6", SIGNOFF_HALF="0",
                       SIGNOFF_CORNER="ss", PYTHONPATH=str(ROOT))

    result = subprocess.run([sys.executable, "-m", "hokrel.pattern"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["errors = 2", "read_errors = 1", "write_disturbs = 0",
                                          "wordline_glitches = 1"]


def test_module_failure_prints_no_figure(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_HALF="0",
                       PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "hokrel.pattern"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_project_reads_follow_their_inverse():
    reads = [cycle for cycle in pattern.load_schedule(ROOT / pattern.SCHEDULE) if cycle.kind == "read"]
    assert len(reads) == 17
    for before, after in zip(reads, reads[1:]):
        assert (before.data ^ after.data) & after.mask == after.mask, f"read {after.index} can keep Q unchanged"
