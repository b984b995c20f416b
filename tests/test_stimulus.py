# ==============================================================================
# test_stimulus.py - launched and timed pin steps, capture and setup decks
# ==============================================================================

import pytest

from hokrel import benches
from hokrel.stimulus import (CLOCK_LAG_NS, EDGE_NS, LAUNCH_LEAD_NS, PINS, Cycle, clock_steps, driver_lines,
                             launch_steps, launched_stimulus, lead_steps, pin_group, rising_edges, stimulus,
                             timed_stimulus)

# ------------------------------------------------------------------------------
# Flip-flop launched pins
# ------------------------------------------------------------------------------
CYCLES = [Cycle(1, 4, enable=False),
          Cycle(10, 8, enable=False, address=5),
          Cycle(18, 8, address=15),
          Cycle(26, 8, address=0),
          Cycle(34, 8, enable=False, address=15)]


def test_launch_steps_known_answer():
    assert launch_steps(CYCLES, "CEN") == [(0.0, True), (10 - LAUNCH_LEAD_NS, False),
                                            (18 - LAUNCH_LEAD_NS, False), (26 - LAUNCH_LEAD_NS, True)]
    assert launch_steps(CYCLES, "A1") == [(0.0, False), (8.0, True), (16.0, False), (24.0, True)]


def test_launch_steps_load_one_edge_early():
    # the level sampled at an edge is the one of the cycle after it, never its own
    steps = launch_steps(CYCLES, "A0")
    for (time_ns, level), following in zip(steps[1:], CYCLES[2:]):
        assert level == following.levels()["A0"]
        assert following.start_ns - time_ns > 8 - LAUNCH_LEAD_NS


def test_launch_steps_refuse_short_lists_and_crowded_edges():
    with pytest.raises(ValueError):
        launch_steps(CYCLES[:2], "CEN")
    crowded = [Cycle(1, 4), Cycle(10, 2), Cycle(11, 2), Cycle(20, 8)]
    with pytest.raises(ValueError):
        launch_steps(crowded, "CEN")


def test_launched_stimulus_has_a_flop_on_every_pin_but_sleep():
    lines = launched_stimulus(CYCLES, [(0.0, True), (2.0, False)])
    flops = [line for line in lines if line.startswith("XFF_")]
    assert len(flops) == len(PINS) - 1
    assert "XFF_A0 CLK A0_F 0 0 VB VB A0 sky130_fd_sc_hd__dfxtp_1" in flops
    assert not any(line.startswith("XFF_SLEEP") for line in lines)
    clock = next(line for line in lines if line.startswith("VS_CLK"))
    assert "34.0000n" not in clock and "26.0000n" in clock


def test_driver_size():
    assert driver_lines("CLK", [(0.0, False)])[1].endswith("hokrel_inv wn=0.84 wp=1.68")
    assert driver_lines("CLK", [(0.0, False)], drive=4)[1].endswith("hokrel_inv wn=3.36 wp=6.72")


# ------------------------------------------------------------------------------
# Pin current probes
# ------------------------------------------------------------------------------
def test_probe_sits_between_driver_and_pin():
    # current into the positive node flows on into the pin, so charge into the macro is positive
    source, inverter, probe = driver_lines("CLK", [(0.0, False), (5.0, True)], drive=4, probe=True)
    assert source == "VS_CLK S_CLK 0 PWL(0 {vdd} 5.0000n {vdd} 5.1000n 0)"
    assert inverter == "XB_CLK S_CLK DRV_CLK VB 0 hokrel_inv wn=3.36 wp=6.72"
    assert probe == "VPIN_CLK DRV_CLK CLK 0"


def test_stimulus_probes_every_input_pin():
    lines = stimulus(CYCLES[1:], sleep_steps=[(0.0, True), (2.0, False)], probes=True)
    probes = [line.split() for line in lines if line.startswith("VPIN_")]
    assert len(probes) == len(PINS) + 1
    for name, driver, pin, value in probes:
        assert name == f"VPIN_{pin}" and driver == f"DRV_{pin}" and value == "0"
    assert not any(line.startswith("VPIN_") for line in stimulus(CYCLES[1:]))


def test_garbled_pin_name_is_refused():
    for name in ("CLK X", "A0)", "", "0A"):
        with pytest.raises(ValueError, match="not a node name"):
            driver_lines(name, [(0.0, False)], probe=True)


def test_rising_edges_known_answer():
    steps = [(0.0, False), (2.0, True), (5.0, False), (7.0, True), (9.0, True), (12.0, False)]
    assert rising_edges(steps, 0.0, 20.0) == 2
    assert rising_edges(steps, 2.0, 7.0) == 1
    assert rising_edges(steps, 3.0, 7.0) == 0
    # the falls of the inverted source are not rises at the pin
    assert rising_edges([(0.0, True), (2.0, False), (5.0, True)], 0.0, 10.0) == 1
    assert rising_edges(clock_steps(CYCLES), 10.0, 26.0) == 2


def test_rising_edges_refuse_garbled_input():
    with pytest.raises(ValueError, match="empty"):
        rising_edges([(0.0, False), (2.0, True)], 5.0, 5.0)
    with pytest.raises(ValueError, match="not a bit"):
        rising_edges([(0.0, "0"), (2.0, "{vdd}")], 0.0, 5.0)


# ------------------------------------------------------------------------------
# CLK low time
# ------------------------------------------------------------------------------
def test_clock_low_time_known_answer():
    steps = clock_steps(CYCLES[1:3], low_ns=1.5)
    assert steps == [(0.0, False), (10, True), (16.5, False), (18, True), (24.5, False)]
    assert clock_steps(CYCLES[1:3]) == [(0.0, False), (10, True), (14.0, False), (18, True), (22.0, False)]


def test_clock_low_time_refuses_a_missing_pulse():
    for low_ns in (8.0, 7.95, EDGE_NS, 0.0):
        with pytest.raises(ValueError, match="no clock pulse"):
            clock_steps(CYCLES[1:3], low_ns=low_ns)


def test_lead_steps_follow_the_clock_low_time():
    assert lead_steps(CYCLES, "CEN", 1.2, clock_low_ns=1.5)[2] == (pytest.approx(16.8), False)
    with pytest.raises(ValueError, match="still high"):
        lead_steps(CYCLES, "CEN", 1.2, clock_low_ns=1.0)


# ------------------------------------------------------------------------------
# Pins that change a set time before the edge
# ------------------------------------------------------------------------------
def test_lead_steps_known_answer():
    assert lead_steps(CYCLES, "CEN", 0.4) == [(0.0, True), (9.6, True), (17.6, False), (25.6, False), (33.6, True)]


def test_lead_steps_refuse_bad_leads():
    with pytest.raises(ValueError):
        lead_steps(CYCLES, "CEN", 0.0)
    with pytest.raises(ValueError):
        lead_steps(CYCLES, "CEN", -0.3)
    with pytest.raises(ValueError):
        lead_steps(CYCLES, "CEN", 5.0)


def test_timed_stimulus_uses_each_group_lead():
    leads = {"A": 0.3 + CLOCK_LAG_NS, "D": 0.2, "CEN": 0.4 + CLOCK_LAG_NS, "WEN": 0.7, "TM": 0.1}
    lines = timed_stimulus(CYCLES, leads, [(0.0, True), (2.0, False)])
    cen = next(line for line in lines if line.startswith("VS_CEN "))
    a1 = next(line for line in lines if line.startswith("VS_A1 "))
    assert "17.6000n" in cen and "17.7000n" in a1
    with pytest.raises(KeyError):
        timed_stimulus(CYCLES, {"A": 0.3}, [(0.0, True)])


def test_pin_group():
    assert [pin_group(pin) for pin in ("A3", "D15", "D0", "CEN", "WEN", "TM")] == ["A", "D", "D", "CEN", "WEN", "TM"]


# ------------------------------------------------------------------------------
# Setup paths
# ------------------------------------------------------------------------------
def test_setup_paths_first_write_waits_for_wen():
    previous = Cycle(26, 8, enable=False, address=0, data=0xAAAA, tm=True)
    cycle = Cycle(34, 8, write=True, address=15, data=0xAAAA)
    paths = benches.setup_paths(previous, cycle, held=0x5555)
    assert "D" not in paths
    pins, latch, decode, reference = paths["WEN"]
    assert pins == ["WEN"] and reference == "xdut.we"
    assert ("xdut.xctl.xlwe.s", True) in latch
    assert ("xdut.xctl.xld0.s", True) in latch and ("xdut.xctl.xld1.s", False) in latch
    assert len(latch) == 17
    assert ("xdut.dn0", True) in decode and ("xdut.dn15", False) in decode and len(decode) == 16
    pins, latch, decode, reference = paths["A"]
    assert set(pins) == {"A0", "A1", "A2", "A3"} and reference == "xdut.wlen"
    assert ("xdut.xctl.xla0.s", False) in latch
    assert ("xdut.pl0", False) in decode and ("xdut.pl3", True) in decode
    assert ("xdut.a3q", True) in decode and ("xdut.a3n", False) in decode
    assert paths["CEN"][1:] == ([("xdut.xctl.xlce.s", True)], [("xdut.xctl.goen", True)], "xdut.xctl.clki")


def test_setup_paths_data_after_a_write():
    previous = Cycle(34, 8, write=True, address=15, data=0xAAAA)
    cycle = Cycle(42, 8, write=True, address=0, data=0x5555, tm=True)
    paths = benches.setup_paths(previous, cycle, held=0xAAAA)
    assert "WEN" not in paths
    pins, latch, decode, reference = paths["D"]
    assert len(pins) == 16 and reference == "xdut.we"
    assert ("xdut.xctl.xld0.s", False) in latch and ("xdut.dn1", True) in decode


def test_setup_paths_read_tap_select():
    previous = Cycle(50, 8, address=15, data=0xAAAA)
    cycle = Cycle(58, 8, address=0, data=0x5555, tm=True)
    paths = benches.setup_paths(previous, cycle, held=0x5555)
    assert "D" not in paths and "WEN" not in paths
    assert paths["TM"][1] == [("xdut.xctl.xltm.s", False)]
    assert sorted(paths["TM"][2]) == [("xdut.xtim.prd", False), ("xdut.xtim.scr", True)]
    assert paths["TM"][3] == "xdut.trip"


def test_setup_paths_noop_has_no_decode():
    previous = Cycle(58, 8, address=0, data=0x5555, tm=True)
    cycle = Cycle(66, 8, enable=False, write=True, address=5, data=0xAAAA)
    paths = benches.setup_paths(previous, cycle, held=0x5555)
    assert paths["A"][2] == [] and paths["A"][3] is None
    assert paths["WEN"][1] == [("xdut.xctl.xlwe.s", True)] and paths["WEN"][2] == []
    assert paths["CEN"][2] == [("xdut.xctl.goen", False)]


# ------------------------------------------------------------------------------
# Generated decks
# ------------------------------------------------------------------------------
def test_capture_deck_checks_both_words():
    deck = "\n".join(benches.capture_bench())
    assert deck.startswith("Hokrel capture bench\n")
    lines = deck.splitlines()
    ones = lines.index("foreach bit 1 3 5 7 9 11 13 15")
    assert lines[ones + 1:ones + 3] == ["  meas tran q0_$bit find v(Q$bit) at=41.8n", "  if q0_$bit < half"]
    zeros = lines.index("foreach bit 0 2 4 6 8 10 12 14")
    assert lines[zeros + 2] == "  if q0_$bit > half"
    read = lines.index("foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15")
    assert lines[read + 1:read + 3] == ["  meas tran q1_$bit find v(Q$bit) at=49.8n", "  if q1_$bit > half"]
    assert "let hold_margin_ns = c2q_ns - hold_ns" in deck
    assert ".lib" not in deck and ".temp" not in deck and "setseed" not in deck


def test_read_deck_adds_every_pin_charge():
    deck = benches.read_bench()
    probes = [line.split()[0] for line in deck if line.startswith("VPIN_")]
    assert probes == [f"VPIN_{pin}" for pin in ["CLK"] + PINS]
    pins = " ".join(pin.lower() for pin in ["CLK"] + PINS)
    loop = deck.index(f"foreach pin {pins}")
    assert deck[loop + 1] == "  let into_$pin = (i(vpin_$pin) + abs(i(vpin_$pin))) / 2"
    for pattern, starts, reads in (("solid", "76 96", 2), ("checker", "16", 1)):
        loop = deck.index(f"  foreach pin {pins}", deck.index(f"foreach read {starts}"))
        assert deck[loop + 1:loop + 3] == [f"    meas tran pin_{pattern}{{$read}}_$pin integ into_$pin "
                                           "from=$&start to=$&stop",
                                           f"    let pins_{pattern} = pins_{pattern} + pin_{pattern}{{$read}}_$pin"]
        assert f"  meas tran supply_{pattern}{{$read}} integ i(VDDS) from=$&start to=$&stop" in deck
        assert f"  let energy_core_{pattern}_pj = charge_{pattern} * vsup * 1e12 / {reads}" in deck
    loop = deck.index("foreach read 76 96")
    assert deck[loop + 1:loop + 4] == ["  let start = $read * 1e-9", "  let clock_from = start - 1e-9",
                                       "  let stop = start + 20e-9"]
    # CLK rises twice and each address pin once in the solid reads; TM is low
    # through every measured read, so it gives no capacitance
    assert "  let cap_clk_ff = (pin_solid76_clk + pin_solid96_clk) / (2 * vsup) * 1e15" in deck
    assert "  let cap_address_ff = (pin_solid76_a0 + pin_solid96_a0) / (1 * vsup) * 1e15" in deck
    assert not any(line.startswith("  let cap_tm_ff") for line in deck)
    assert not any(line.startswith("  let cap_data_ff") for line in deck)
    saved = " ".join(line for line in deck if line.startswith(".save"))
    assert all(f"i(VPIN_{pin})" in saved for pin in ["CLK"] + PINS) and "v(xdut.rbl)" in saved


def test_read_words_follow_reads_only():
    schedule = benches.read_schedule()
    words = benches.read_words(schedule)
    assert words == [0x5555, 0x5555, 0x5555, 0x5555, 0xFFFF, 0x0000, 0xFFFF, 0x0000]
    assert benches.read_words(schedule[:1], stored=0x1234) == [0x1234]
    assert benches.read_words(schedule[3:4], q_start=0x00F0) == [0x00F0]
    with pytest.raises(ValueError):
        benches.read_words([(Cycle(16, 10, write=True, address=3, data=1), None, None)])


def test_measured_reads_toggle_every_bit_and_keep_wen_still():
    schedule = benches.read_schedule()
    assert [cycle.start_ns for cycle in benches.measured_reads(schedule, "solid")] == [76, 96]
    assert [cycle.start_ns for cycle in benches.measured_reads(schedule, "checker")] == [16]
    # a measured read followed by a write, one followed by a TM edge, and one
    # that repeats the last word
    followed = schedule[:1] + [(Cycle(36, 10, write=True, address=15, data=0xFFFF), None, None)]
    with pytest.raises(ValueError):
        benches.measured_reads(followed, "checker")
    with pytest.raises(ValueError):
        benches.measured_reads(schedule[:1] + schedule[2:3], "checker")
    repeated = schedule[:2] + [(Cycle(46, 20, address=15), "checker", "measured")]
    with pytest.raises(ValueError):
        benches.measured_reads(repeated, "checker")


def test_read_deck_screen_and_production_of_the_same_word():
    deck = benches.read_bench()
    # solid reads a 1 in column 15, so BL is the high line; the checkerboard word
    # reads a 0 there, so BLB is
    assert ("meas tran high_screen_solid find v(xdut.xcol15.bl) when v(xdut.sae)=$&half rise=1 td=66n"
            in deck)
    assert ("meas tran high_production_checker find v(xdut.xcol15.blb) when v(xdut.sae)=$&half rise=1 td=16n"
            in deck)
    assert "meas tran low_sa_screen_checker find v(xdut.st15) when v(xdut.sae)=$&half rise=1 td=46n" in deck
    assert "  let ratio_checker_pct = 100 * split_screen_checker / split_production_checker" in deck
    worse = deck.index("  let ratio_pct = ratio_solid_pct")
    assert deck[worse + 1] == "  if abs(ratio_checker_pct - 60) > abs(ratio_solid_pct - 60)"
    assert deck[deck.index("  let split_mv = split_solid_mv") + 1] == "  if split_checker_mv < split_solid_mv"
    assert deck[deck.index("  let energy_pj = energy_solid_pj") + 1] == "  if energy_checker_pj > energy_solid_pj"
    assert "compose check_at values 35.5e-9 45.5e-9 55.5e-9 65.5e-9 75.5e-9 95.5e-9 115.5e-9" in deck
    assert "compose check_even values 1 1 1 1 1 0 1" in deck
    assert "compose check_odd values 0 0 0 0 1 0 1" in deck
    assert ".tran 20p 116.2n" in deck


def test_capture_start_state_is_the_inverse_of_the_writes():
    for row, column, _ in benches.simulated_cells():
        stored = benches.capture_stored(row, column)
        expected = benches.capture_expected(row, column)
        if row in (benches.CRITICAL_ROW, benches.CAPTURE_OTHER_ROW):
            assert stored == ("0" if expected else "{vdd}")
        else:
            assert stored == "0" and expected == 0


def test_clock_low_time_before_every_edge_after_the_first():
    capture = benches.capture_cycles()[1:-1]
    for deck, cycles in ((benches.capture_bench(), capture), (benches.setup_bench(), benches.setup_cycles())):
        clock = next(line for line in deck if line.startswith("VS_CLK "))
        for cycle in cycles[1:]:
            fall = cycle.start_ns - benches.CLOCK_LOW_NS
            assert f" {fall:.4f}n 0 {fall + EDGE_NS:.4f}n {{vdd}} {cycle.start_ns:.4f}n {{vdd}} " in clock
        assert "print clock_low_ns" in deck


def test_setup_deck_applies_stated_leads():
    deck = "\n".join(benches.setup_bench())
    cen = next(line for line in deck.splitlines() if line.startswith("VS_CEN "))
    lead = benches.SETUP_NS["CEN"] - CLOCK_LAG_NS
    assert f"{34 - lead:.4f}n" in cen
    assert "print setup_margin_ns" in deck and "print errors" in deck
