# ==============================================================================
# test_waveform.py - wrdata reading and trace measurements
# ==============================================================================

import numpy as np
import pytest

from hokrel.waveform import WaveformError, Trace, crossing, level_at, maximum, read_wrdata, value_at

NS = 1e-9


def trace(points, name="v"):
    time, value = zip(*points)
    return Trace(name, np.array(time) * NS, np.array(value, dtype=float))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
@pytest.fixture
def pair(tmp_path, write_wrdata):
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    return tmp_path / "pair.txt", time, [[0.0, 1.8, 0.9, 0.0], [1.8, 1.7, 0.2, -0.1]]


def test_columns_become_named_traces(pair, write_wrdata):
    path, time, values = pair
    traces = read_wrdata(write_wrdata(path, time, values), ["a", "b"])

    assert list(traces) == ["a", "b"]
    assert traces["a"].time == pytest.approx(time, rel=1e-8)
    assert traces["a"].value == pytest.approx(values[0])
    assert traces["b"].value == pytest.approx(values[1])
    assert traces["b"].start == 0.0
    assert traces["b"].end == pytest.approx(3 * NS)


def test_header_line_is_skipped(pair, write_wrdata):
    path, time, values = pair
    write_wrdata(path, time, values, header=" time  v(a)  time  v(b)")

    traces = read_wrdata(path, ["a", "b"])
    assert len(traces["a"].time) == 4
    assert traces["b"].value[0] == pytest.approx(1.8)


def test_blank_lines_are_skipped(pair, write_wrdata):
    path, time, values = pair
    write_wrdata(path, time, values)
    path.write_text("\n" + path.read_text().replace("\n", "\n\n", 1))

    assert len(read_wrdata(path, ["a", "b"])["a"].time) == 4


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("text", ["", "\n\n", " time v(a) time v(b)\n"])
def test_file_without_data_fails(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(path, ["a", "b"])


@pytest.mark.parametrize("garble", [
    lambda rows: rows[:2] + [rows[2].rsplit(None, 1)[0]] + rows[3:],
    lambda rows: rows[:2] + [rows[2] + " 1.0"] + rows[3:],
    lambda rows: rows[:2] + [rows[2].replace("e-09", "e-09x", 1)] + rows[3:],
    lambda rows: rows[:2] + ["time v(a) time v(b)"] + rows[2:],
    lambda rows: [rows[0].replace(" 0.00000000e+00", " time", 1)] + rows[1:],
    lambda rows: rows[:1] + [rows[1].replace("1.80000000e+00", "nan", 1)] + rows[2:],
    lambda rows: rows[:3] + [rows[3][:20]],
])
def test_garbled_row_fails(pair, write_wrdata, garble):
    path, time, values = pair
    rows = write_wrdata(path, time, values).read_text().splitlines()
    path.write_text("\n".join(garble(rows)) + "\n")

    with pytest.raises(WaveformError, match="line"):
        read_wrdata(path, ["a", "b"])


def test_wrong_count_of_names_fails(pair, write_wrdata):
    path, time, values = pair
    write_wrdata(path, time, values)
    with pytest.raises(WaveformError, match="4 numbers where 6"):
        read_wrdata(path, ["a", "b", "c"])


def test_time_running_backwards_fails(tmp_path, write_wrdata):
    path = write_wrdata(tmp_path / "back.txt", np.array([0.0, 2.0, 1.0]) * NS, [[0.0, 1.0, 2.0]])
    with pytest.raises(WaveformError, match="backwards"):
        read_wrdata(path, ["a"])


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(path, ["a"])


# ------------------------------------------------------------------------------
# Value and level
# ------------------------------------------------------------------------------
RAMP = trace([(0.0, 0.0), (2.0, 0.0), (3.0, 1.8), (5.0, 1.8), (5.5, 0.3)])


@pytest.mark.parametrize("time_ns, volts", [
    (0.0, 0.0), (2.25, 0.45), (2.5, 0.9), (3.0, 1.8), (4.0, 1.8), (5.25, 1.05), (5.5, 0.3),
])
def test_value_is_interpolated(time_ns, volts):
    assert value_at(RAMP, time_ns * NS) == pytest.approx(volts, abs=1e-12)


@pytest.mark.parametrize("time_ns", [-0.01, 5.51])
def test_value_outside_trace_fails(time_ns):
    with pytest.raises(WaveformError, match="outside"):
        value_at(RAMP, time_ns * NS)


def test_print_rounding_at_the_end_is_tolerated():
    assert value_at(RAMP, 5.5 * NS * (1 + 5e-9)) == pytest.approx(0.3)


@pytest.mark.parametrize("time_ns, threshold, level", [
    (2.4, 0.9, False), (2.6, 0.9, True), (2.5, 0.9, False), (2.25, 0.4, True), (2.25, 0.5, False),
    (5.25, 0.9, True), (5.4, 0.9, False),
])
def test_level_is_above_threshold(time_ns, threshold, level):
    assert level_at(RAMP, time_ns * NS, threshold) is level


# ------------------------------------------------------------------------------
# Maximum
# ------------------------------------------------------------------------------
def bumps(first, second):
    return trace([(0, 0), (1, 0), (1.1, first), (1.2, 0), (3, 0), (3.1, second), (3.2, 0), (5, 0)])


@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_maximum_takes_the_larger_bump(first, second):
    assert maximum(bumps(first, second), 0.0, 5 * NS) == pytest.approx(0.7)


@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_maximum_sees_only_its_window(first, second):
    wave = bumps(first, second)
    assert maximum(wave, 0.0, 2 * NS) == pytest.approx(first)
    assert maximum(wave, 2 * NS, 5 * NS) == pytest.approx(second)


def test_maximum_includes_samples_on_the_window_edges():
    wave = bumps(0.4, 0.7)
    assert maximum(wave, 1.1 * NS, 1.15 * NS) == pytest.approx(0.4)
    assert maximum(wave, 0.5 * NS, 3.1 * NS) == pytest.approx(0.7)
    assert maximum(wave, 3.1 * NS * (1 + 5e-9), 4 * NS) == pytest.approx(0.7)


def test_maximum_ignores_interpolation_across_the_edge():
    assert maximum(bumps(0.4, 0.7), 1.15 * NS, 2 * NS) == 0.0


def test_maximum_keeps_negative_values():
    assert maximum(trace([(0, -0.3), (1, -0.1), (2, -0.2)]), 0.0, 2 * NS) == pytest.approx(-0.1)


def test_maximum_without_samples_fails():
    with pytest.raises(WaveformError, match="no sample"):
        maximum(bumps(0.4, 0.7), 1.3 * NS, 2.9 * NS)


@pytest.mark.parametrize("start_ns, end_ns", [(-1.0, 2.0), (4.0, 6.0)])
def test_maximum_outside_trace_fails(start_ns, end_ns):
    with pytest.raises(WaveformError, match="outside"):
        maximum(bumps(0.4, 0.7), start_ns * NS, end_ns * NS)


def test_reversed_window_fails():
    with pytest.raises(ValueError, match="before it starts"):
        maximum(bumps(0.4, 0.7), 3 * NS, 1 * NS)


# ------------------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------------------
PULSE = trace([(0, 0.0), (1, 0.0), (2, 1.6), (4, 1.6), (4.5, 0.0), (6, 0.0)])


def test_rising_and_falling_edges_are_told_apart():
    assert crossing(PULSE, 0.8, "rise") == pytest.approx(1.5 * NS)
    assert crossing(PULSE, 0.8, "fall") == pytest.approx(4.25 * NS)


def test_crossing_time_is_interpolated():
    assert crossing(PULSE, 0.4, "rise") == pytest.approx(1.25 * NS)
    assert crossing(PULSE, 1.2, "rise") == pytest.approx(1.75 * NS)
    assert crossing(PULSE, 1.2, "fall") == pytest.approx(4.125 * NS)
    assert crossing(PULSE, 0.4, "fall") == pytest.approx(4.375 * NS)


@pytest.mark.parametrize("first, second", [(1.0, 1.6), (1.6, 1.0)])
def test_first_of_two_crossings_is_taken(first, second):
    wave = trace([(0, 0), (1, 0), (2, first), (3, 0), (5, 0), (6, second), (7, 0)])
    assert crossing(wave, 0.5, "rise") == pytest.approx((1 + 0.5 / first) * NS)
    assert crossing(wave, 0.5, "fall") == pytest.approx((3 - 0.5 / first) * NS)
    assert crossing(wave, 0.5, "rise", after=3 * NS) == pytest.approx((5 + 0.5 / second) * NS)


def test_crossing_waits_for_a_trace_already_past_the_level():
    wave = trace([(0, 0), (1, 1.8), (2, 1.8), (3, 0), (4, 0), (5, 1.8)])
    assert crossing(wave, 0.9, "rise", after=1.5 * NS) == pytest.approx(4.5 * NS)
    assert crossing(wave, 0.9, "fall", after=1.5 * NS) == pytest.approx(2.5 * NS)


def test_crossing_from_inside_an_edge():
    assert crossing(PULSE, 0.8, "rise", after=1.25 * NS) == pytest.approx(1.5 * NS)
    assert crossing(PULSE, 0.8, "rise", after=1.75 * NS) is None


def test_missing_crossing_is_none():
    assert crossing(PULSE, 1.7, "rise") is None
    assert crossing(PULSE, -0.1, "fall") is None
    assert crossing(PULSE, 0.8, "fall", after=5 * NS) is None


def test_crossing_rejects_unknown_direction():
    with pytest.raises(ValueError, match="direction"):
        crossing(PULSE, 0.8, "up")


def test_crossing_after_the_trace_fails():
    with pytest.raises(WaveformError, match="outside"):
        crossing(PULSE, 0.8, "rise", after=7 * NS)
