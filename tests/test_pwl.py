# ==============================================================================
# test_pwl.py - PWL steps and the offset SLEEP driver
# ==============================================================================

import re

import pytest

from hokrel.benches import EARLIEST_OFFSET_NS, offset_sleep_driver
from hokrel.stimulus import EDGE_NS, pwl


def points(text):
    """(time_ns, level) pairs of a PWL value list."""
    items = text.split()
    pairs = []
    for time, level in zip(items[0::2], items[1::2]):
        pairs.append((0.0 if time == "0" else float(time.rstrip("n")), level))
    return pairs


# ------------------------------------------------------------------------------
# pwl
# ------------------------------------------------------------------------------
def test_steps_become_edges():
    text = pwl([(0.0, "0"), (2.0, "{vdd}"), (5.5, "0")])

    assert points(text) == [(0.0, "0"), (2.0, "0"), (2.0 + EDGE_NS, "{vdd}"),
                            (5.5, "{vdd}"), (5.5 + EDGE_NS, "0")]


def test_repeated_level_adds_no_point():
    assert points(pwl([(0.0, "0"), (1.0, "0"), (3.0, "{vdd}")])) == [(0.0, "0"), (3.0, "0"), (3.0 + EDGE_NS, "{vdd}")]


def test_times_increase_strictly():
    times = [time for time, _ in points(pwl([(0.0, "0"), (1.0, "1"), (1.2, "0"), (4.0, "1")]))]

    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_negative_time_is_refused():
    with pytest.raises(ValueError, match="before the start"):
        pwl([(-2.0, "0"), (1.0, "{vdd}")])


def test_step_inside_the_last_edge_is_refused():
    with pytest.raises(ValueError, match="does not come after"):
        pwl([(0.0, "0"), (2.0, "{vdd}"), (2.0 + EDGE_NS / 2, "0")])


def test_step_at_the_same_time_is_refused():
    with pytest.raises(ValueError, match="does not come after"):
        pwl([(0.0, "0"), (2.0, "{vdd}"), (2.0 + EDGE_NS, "0")])


def test_decreasing_time_is_refused():
    with pytest.raises(ValueError, match="does not come after"):
        pwl([(0.0, "0"), (4.0, "{vdd}"), (3.0, "0")])


# ------------------------------------------------------------------------------
# SLEEP driver with a parameter offset
# ------------------------------------------------------------------------------
def test_offset_driver_rises_at_the_edge_plus_offset():
    source, driver = offset_sleep_driver(2.0, 14.0)

    rise = re.findall(r"\{\(([0-9.]+)\+offset\)\*1e-9\}", source)
    assert [float(time) for time in rise] == [14.0, pytest.approx(14.0 + EDGE_NS)]
    assert source.startswith("VS_SLEEP S_SLEEP 0 PWL(0 0 2.0000n 0 2.1000n {vdd} ")
    assert source.endswith(" {vdd} {(14.1+offset)*1e-9} 0)")
    assert driver.startswith("XB_SLEEP S_SLEEP SLEEP VB 0 hokrel_inv")


def test_offset_driver_refuses_a_rise_into_the_release():
    with pytest.raises(ValueError, match="before its release"):
        offset_sleep_driver(2.0, 2.0 - EARLIEST_OFFSET_NS)
