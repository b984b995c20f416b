# ==============================================================================
# benches.py - writes the slice benches and the pattern schedule
# ==============================================================================
"""Run as `python3 -m hokrel.benches` from the project root."""

import json
import re
from pathlib import Path

from .stimulus import (EDGE_NS, PINS, Cycle, launched_stimulus, pin_group, pwl, rising_edges, stimulus,
                       stimulus_steps, timed_stimulus)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEVELS = ["hokrel_dout", "hokrel_row_driver", "hokrel_predecode", "hokrel_replica",
          "hokrel_sense_timing", "hokrel_control", "hokrel_header", "hokrel_slice"]
CRITICAL_ROW = 15
CRITICAL_COLUMN = 15
T_WS_NS = 12.0
RELEASE_NS = 2.0


def checkerboard(row):
    return sum(((row + column) & 1) << column for column in range(16))


def simulated_cells():
    """(row, column, node) of every cell with storage in the slice."""
    cells = [(row, CRITICAL_COLUMN, f"xdut.xcol{CRITICAL_COLUMN}.xc{row}") for row in range(16)]
    cells += [(CRITICAL_ROW, column, f"xdut.xcol{column}.xc{CRITICAL_ROW}") for column in range(15)]
    return cells


def head(title, purpose):
    lines = [title, f"* {purpose}", "* Written by hokrel/benches.py; edit the generator, not this file.", ""]
    lines += ["* levels above the leaf cells"] + [f".include spice/{name}.spice" for name in LEVELS]
    pins = ("CLK CEN WEN " + " ".join(f"A{i}" for i in range(4)) + " " + " ".join(f"D{i}" for i in range(16))
            + " " + " ".join(f"Q{i}" for i in range(16)) + " TM SLEEP VDD 0")
    lines += ["", "* supplies, the macro's through bond wire and package, the bench's own drivers on VB",
              "VDDS   VDDP 0 {vdd}", "RPKG   VDDP VDD 0.5", "VBENCH VB  0 {vdd}",
              "", "* macro", f"XDUT {pins} hokrel_slice", "",
              "* Q loads, the D-input stage of a kit sky130_fd_sc_hd__dfxtp_1 and 10 fF of wire"]
    for bit in range(16):
        lines += [f"XQLP{bit} QX{bit} Q{bit} VB VB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36",
                  f"XQLN{bit} QX{bit} Q{bit} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36",
                  f"CQ{bit} Q{bit} 0 10f"]
    return lines + [""]


def opposite(level):
    return {"0": "{vdd}", "{vdd}": "0"}.get(level, level.replace("half", "(1-half)"))


def start_conditions(comment, conditions, stored, q_level):
    """.ic lines: the given latch and supply nodes, the output latches holding
    Q at q_level(bit) and the simulated cells as stored."""
    conditions = list(conditions)
    for bit in range(16):
        conditions += [f"v(xdut.xdo{bit}.qt)={q_level(bit)}", f"v(xdut.xdo{bit}.qb)={opposite(q_level(bit))}"]
    for row, column, node in simulated_cells():
        level = stored(row, column)
        conditions += [f"v({node}_q)={level}", f"v({node}_qb)={opposite(level)}"]
    lines = [f"* {comment}"]
    for start in range(0, len(conditions), 6):
        lines.append((".ic " if start == 0 else "+ ") + " ".join(conditions[start:start + 6]))
    return lines + [""]


def deep_sleep(stored, q_level=lambda bit: "0"):
    """Initial conditions of deep sleep: VVDD off, cells as stored, always-on
    latches set, and the output latches holding Q at q_level(bit)."""
    return start_conditions("deep sleep start", ["v(xdut.vvdd)=0", "v(xdut.xhdr.slq)={vdd}", "v(xdut.xhdr.slqb)=0",
                                                 "v(xdut.xhdr.rdq)=0", "v(xdut.xhdr.rdqn)={vdd}"], stored, q_level)


def level_of(word, row, column):
    return "{vdd}" if word(row) >> column & 1 else "0"


def saved(nodes):
    """Only the traces that a bench measures are kept, which holds a slice run
    near 100 MB instead of about 2 GB."""
    lines = []
    for start in range(0, len(nodes), 8):
        lines.append(".save " + " ".join(nodes[start:start + 8]))
    return lines + [""]


Q_TRACES = [f"v(Q{bit})" for bit in range(16)]


def control(lines):
    """Measurements run as control commands, since .meas results are not
    vectors in the control block under the kit's compatibility mode. quit
    keeps batch mode from running the transient a second time."""
    return [".control", "set num_threads=1", "run", "meas tran vsup find v(VDD) at=1n", "let half = vsup/2",
            *lines, "quit", ".endc", ".end"]


def numbers(values):
    return " ".join(str(value) for value in values)


def level_loop(variable, indices, name, node, wrong, at_ns, counter):
    """Control loop that counts nodes on the wrong side of VDD/2 at a time."""
    return [f"foreach {variable} {numbers(indices)}",
            f"  meas tran {name} find v({node}) at={at_ns:g}n",
            f"  if {name} {wrong} half", f"    let {counter} = {counter} + 1", "  end",
            "end"]


def word_loops(name, word, at_ns, counter="bad"):
    """Control loops that count Q bits differing from word at a time."""
    lines = []
    for value, wrong in ((1, "<"), (0, ">")):
        bits = [bit for bit in range(16) if (word >> bit & 1) == value]
        if bits:
            lines += level_loop("bit", bits, f"{name}_$bit", "Q$bit", wrong, at_ns, counter)
    return lines


def cell_loops(at_ns, expected, counter="flipped"):
    """Control loops that count simulated cells differing from expected, the
    critical column first, then the rest of the critical row."""
    row, column = CRITICAL_ROW, CRITICAL_COLUMN
    groups = [("row", range(16), lambda r: (r, column), f"xdut.xcol{column}.xc{{$row}}_q", "cell_column_$row"),
              ("column", range(column), lambda c: (row, c), f"xdut.xcol{{$column}}.xc{row}_q", "cell_row_$column")]
    lines = []
    for variable, indices, cell, node, name in groups:
        for value, wrong in ((1, "<"), (0, ">")):
            chosen = [index for index in indices if expected(*cell(index)) == value]
            if chosen:
                lines += level_loop(variable, chosen, name, node, wrong, at_ns, counter)
    return lines


# ------------------------------------------------------------------------------
# read bench
# ------------------------------------------------------------------------------
def worst_of(names, result="worst"):
    lines = [f"let {result} = {names[0]}"]
    for name in names[1:]:
        lines += [f"if {name} > {result}", f"  let {result} = {name}", "end"]
    return lines


def least_of(names, result):
    lines = [f"let {result} = {names[0]}"]
    for name in names[1:]:
        lines += [f"if {name} < {result}", f"  let {result} = {name}", "end"]
    return lines


PROBED_PINS = ["CLK"] + PINS
CAPACITANCE_NAMES = {"CLK": "clk", "A": "address", "D": "data", "CEN": "cen", "WEN": "wen", "TM": "tm",
                     "SLEEP": "sleep"}
READ_PATTERNS = ["solid", "checker"]
SOLID_WORD = 0xFFFF
CHECKER_WORD, CHECKER_INVERSE = 0x5555, 0xAAAA
# worst of the two patterns: the screen ratio farthest from this
RATIO_CENTRE_PCT = 60


def read_schedule():
    """(cycle, pattern, role) of every read bench cycle. A role is screen,
    measured or production (a measured read of the screen read's word), None
    for writes and fillers, or lead-out for the last edge, which only moves
    the address inside the last measured read, as any next read would.

    Row 15 starts with the checkerboard word and Q with its inverse, so the
    first read toggles every Q bit with eight rising and eight falling and is
    measured alone. Only row 15 has real cells in every column, so the solid
    word is written there after the checkerboard screen read, and the solid
    reads then alternate with row 0, which reads 0 in every column. Every
    measured read is followed by a read, so no write's WEN or TM edge falls in
    a measured cycle. D is low except around the write, which loads the CLK
    pin most through the data latches' input stacks."""
    row, other = CRITICAL_ROW, 0
    return [(Cycle(16, 20, address=row), "checker", "production"),
            (Cycle(36, 10, address=row), None, None),
            (Cycle(46, 10, address=row, tm=True), "checker", "screen"),
            (Cycle(56, 10, write=True, address=row, data=SOLID_WORD, tm=True), None, None),
            (Cycle(66, 10, address=row, tm=True), "solid", "screen"),
            (Cycle(76, 20, address=other), "solid", "measured"),
            (Cycle(96, 20, address=row), "solid", "production"),
            (Cycle(116, 10, address=other), None, "lead-out")]


def read_words(schedule, stored=CHECKER_WORD, q_start=CHECKER_INVERSE):
    """The word on Q after every cycle of the schedule. Row 15 holds stored at
    the start and row 0 reads 0; Q starts at q_start and changes only on
    reads."""
    words, row_word, q_word = [], {CRITICAL_ROW: stored}, q_start
    for cycle, _, _ in schedule:
        if cycle.write:
            if cycle.address != CRITICAL_ROW:
                raise ValueError(f"write to row {cycle.address}, which has no real cells in the load columns")
            row_word[CRITICAL_ROW] = cycle.data
        elif cycle.enable:
            q_word = row_word.get(cycle.address, 0)
        words.append(q_word)
    return words


def measured_reads(schedule, pattern):
    """The measured cycles of a pattern. Each toggles every Q bit, and the
    cycle after it is a read with the same TM."""
    words = read_words(schedule)
    reads = []
    for index, (cycle, name, role) in enumerate(schedule):
        if name == pattern and role in ("measured", "production"):
            previous = words[index - 1] if index else CHECKER_INVERSE
            if words[index] ^ previous != 0xFFFF:
                raise ValueError(f"the {pattern} read at {cycle.start_ns} ns does not toggle every Q bit")
            following = schedule[index + 1][0] if index + 1 < len(schedule) else None
            if following is not None and (following.write or following.tm != cycle.tm):
                raise ValueError(f"the cycle after the {pattern} read at {cycle.start_ns} ns changes WEN or TM")
            reads.append(cycle)
    return reads


def split_lines(pattern, role, cycle, word):
    """Splits of the critical column at SAE half, signed by the bit read."""
    column = f"xdut.xcol{CRITICAL_COLUMN}"
    pairs = {"": (f"{column}.bl", f"{column}.blb"),
             "_sa": (f"xdut.st{CRITICAL_COLUMN}", f"xdut.sc{CRITICAL_COLUMN}")}
    lines = []
    for suffix, (high, low) in pairs.items():
        if not word >> CRITICAL_COLUMN & 1:
            high, low = low, high
        for end, node in (("high", high), ("low", low)):
            lines.append(f"meas tran {end}{suffix}_{role}_{pattern} find v({node}) "
                         f"when v(xdut.sae)=$&half rise=1 td={cycle.start_ns:g}n")
        name = f"{suffix}_{role}_{pattern}"
        lines.append(f"let split{name} = high{name} - low{name}")
    return lines


def read_bench():
    """Solid and checkerboard words, each with a screen read and a production
    read of the same word in row 15. The locked figures take the worse
    pattern, the screen ratios the one farther from RATIO_CENTRE_PCT."""
    schedule = read_schedule()
    cycles = [cycle for cycle, _, _ in schedule]
    words = read_words(schedule)
    if schedule[-1][2] != "lead-out":
        raise ValueError("the read schedule ends without its lead-out edge")
    end_ns = cycles[-1].start_ns + 0.2
    measured = {pattern: measured_reads(schedule, pattern) for pattern in READ_PATTERNS}
    column = f"xdut.xcol{CRITICAL_COLUMN}"
    sleep_steps = [(0.0, True), (RELEASE_NS, False)]
    lines = head("Hokrel read bench", "access, splits, screen ratios and energy on solid and checkerboard words")
    lines += stimulus(cycles, sleep_steps=sleep_steps, probes=True) + [""]
    lines += deep_sleep(lambda r, c: level_of(lambda row: CHECKER_WORD if row == CRITICAL_ROW else 0, r, c),
                        lambda bit: "{vdd}" if CHECKER_INVERSE >> bit & 1 else "0")
    waves = ["v(CLK)", f"v(xdut.wl{CRITICAL_ROW})", "v(xdut.sae)", "v(xdut.rbl)", f"v({column}.bl)", f"v({column}.blb)",
             f"v(xdut.st{CRITICAL_COLUMN})", f"v(xdut.sc{CRITICAL_COLUMN})", f"v(Q{CRITICAL_COLUMN})"]
    lines += saved(["v(VDD)", "i(VDDS)"] + [wave for wave in waves if wave != f"v(Q{CRITICAL_COLUMN})"]
                   + Q_TRACES + [f"i(VPIN_{pin})" for pin in PROBED_PINS])
    lines += [f".tran 20p {end_ns:g}n", ""]

    # waveforms of the critical column, the datasheet's read cycle plot
    body = ["wrdata read_waves.txt " + " ".join(waves)]

    # each word held to the next edge, the last to the end
    checks = [cycle.start_ns - 0.5 for cycle in cycles[1:]]
    body += [f"compose check_at values {numbers(f'{at_ns:g}e-9' for at_ns in checks)}",
             f"compose check_even values {numbers(word & 1 for word in words[:len(checks)])}",
             f"compose check_odd values {numbers(word >> 1 & 1 for word in words[:len(checks)])}",
             "let bad = 0",
             f"foreach check {numbers(range(len(checks)))}",
             "  let at = check_at[$check]"]
    for parity, bits in (("even", range(0, 16, 2)), ("odd", range(1, 16, 2))):
        body += [f"  foreach bit {numbers(bits)}",
                 "    meas tran q{$check}_$bit find v(Q$bit) at=$&at",
                 f"    let bad = bad + abs((q{{$check}}_$bit gt half) - check_{parity}[$check])",
                 "  end"]
    body += ["end"]

    # each measured read: access of the slowest Q bit, then the supply charge
    # and the charge that the bench drivers push into the input pins over the
    # read's own cycle; a pin's return current flows to ground through its
    # driver, so only the positive part is drawn from VB
    pins = " ".join(pin.lower() for pin in PROBED_PINS)
    body += [f"foreach pin {pins}", "  let into_$pin = (i(vpin_$pin) + abs(i(vpin_$pin))) / 2", "end",
             "let rbl_min = vsup"]
    for pattern in READ_PATTERNS:
        starts = [cycle.start_ns for cycle in measured[pattern]]
        periods = {cycle.period_ns for cycle in measured[pattern]}
        if len(periods) != 1:
            raise ValueError(f"the {pattern} reads have periods of {sorted(periods)} ns")
        body += [f"let access_{pattern} = 0", f"let charge_{pattern} = 0", f"let pins_{pattern} = 0",
                 f"foreach read {numbers(f'{start:g}' for start in starts)}",
                 "  let start = $read * 1e-9",
                 "  let clock_from = start - 1e-9",
                 f"  let stop = start + {periods.pop():g}e-9",
                 f"  meas tran clk_{pattern}{{$read}} when v(CLK)=$&half rise=1 td=$&clock_from",
                 f"  foreach bit {numbers(range(16))}",
                 f"    meas tran q_{pattern}{{$read}}_$bit when v(Q$bit)=$&half cross=1 td=$&start",
                 f"    let delay = q_{pattern}{{$read}}_$bit - clk_{pattern}{{$read}}",
                 f"    if delay > access_{pattern}", f"      let access_{pattern} = delay", "    end",
                 "  end",
                 f"  meas tran supply_{pattern}{{$read}} integ i(VDDS) from=$&start to=$&stop",
                 f"  let charge_{pattern} = charge_{pattern} - supply_{pattern}{{$read}}",
                 f"  foreach pin {pins}",
                 f"    meas tran pin_{pattern}{{$read}}_$pin integ into_$pin from=$&start to=$&stop",
                 f"    let pins_{pattern} = pins_{pattern} + pin_{pattern}{{$read}}_$pin",
                 "  end",
                 f"  meas tran rbl_{pattern}{{$read}} min v(xdut.rbl) from=$&start to=$&stop",
                 f"  let rbl_read = rbl_{pattern}{{$read}}",
                 "  if rbl_read < rbl_min", "    let rbl_min = rbl_read", "  end",
                 "end"]

    # splits of the screen read and the production read of each pattern
    for pattern in READ_PATTERNS:
        for index, (cycle, name, role) in enumerate(schedule):
            if name == pattern and role in ("screen", "production"):
                body += split_lines(pattern, role, cycle, words[index])

    # Pin capacitance from the rising edges in the solid pattern's measured
    # reads, where CLK rises twice and each address pin once.
    capacitances = []
    for group, name in CAPACITANCE_NAMES.items():
        for pin in (pin for pin in PROBED_PINS if pin_group(pin) == group):
            steps = stimulus_steps(cycles, pin, sleep_steps=sleep_steps)
            rises = sum(rising_edges(steps, cycle.start_ns, cycle.start_ns + cycle.period_ns)
                        for cycle in measured["solid"])
            if rises:
                charge = " + ".join(f"pin_solid{cycle.start_ns:g}_{pin.lower()}" for cycle in measured["solid"])
                capacitances += [f"  let cap_{name}_ff = ({charge}) / ({rises} * vsup) * 1e15",
                                 f"  print cap_{name}_ff"]
                break

    # figures of each pattern, then the worse of the two
    figures = []
    for pattern in READ_PATTERNS:
        reads = len(measured[pattern])
        figures += [f"  let access_{pattern}_ns = access_{pattern} * 1e9",
                    f"  let split_{pattern}_mv = split_production_{pattern} * 1000",
                    f"  let ratio_{pattern}_pct = 100 * split_screen_{pattern} / split_production_{pattern}",
                    f"  let split_sa_{pattern}_mv = split_sa_production_{pattern} * 1000",
                    f"  let ratio_sa_{pattern}_pct = 100 * split_sa_screen_{pattern} / split_sa_production_{pattern}",
                    f"  let energy_core_{pattern}_pj = charge_{pattern} * vsup * 1e12 / {reads}",
                    f"  let energy_pins_{pattern}_pj = pins_{pattern} * vsup * 1e12 / {reads}",
                    f"  let energy_{pattern}_pj = energy_core_{pattern}_pj + energy_pins_{pattern}_pj"]
    first, second = READ_PATTERNS
    choices = [("access_ns", "access_{}_ns", f"access_{second}_ns > access_{first}_ns"),
               ("split_mv", "split_{}_mv", f"split_{second}_mv < split_{first}_mv"),
               ("split_sa_mv", "split_sa_{}_mv", f"split_sa_{second}_mv < split_sa_{first}_mv"),
               ("ratio_pct", "ratio_{}_pct", f"abs(ratio_{second}_pct - {RATIO_CENTRE_PCT}) > "
                                             f"abs(ratio_{first}_pct - {RATIO_CENTRE_PCT})"),
               ("ratio_sa_pct", "ratio_sa_{}_pct", f"abs(ratio_sa_{second}_pct - {RATIO_CENTRE_PCT}) > "
                                                   f"abs(ratio_sa_{first}_pct - {RATIO_CENTRE_PCT})"),
               ("energy_pj", "energy_{}_pj", f"energy_{second}_pj > energy_{first}_pj")]
    for result, name, worse in choices:
        figures += [f"  let {result} = {name.format(first)}", f"  if {worse}",
                    f"    let {result} = {name.format(second)}", "  end"]
    figures += [f"  let energy_core_pj = energy_core_{first}_pj", f"  let energy_pins_pj = energy_pins_{first}_pj",
                f"  if energy_{second}_pj > energy_{first}_pj",
                f"    let energy_core_pj = energy_core_{second}_pj", f"    let energy_pins_pj = energy_pins_{second}_pj",
                "  end",
                "  let rbl_min_mv = rbl_min * 1000"]
    prints = [result for result, _, _ in choices] + ["energy_core_pj", "energy_pins_pj"]
    for pattern in READ_PATTERNS:
        prints += [f"access_{pattern}_ns", f"split_{pattern}_mv", f"ratio_{pattern}_pct", f"split_sa_{pattern}_mv",
                   f"ratio_sa_{pattern}_pct", f"energy_{pattern}_pj"]
    body += ["if bad = 0", *figures, *[f"  print {name}" for name in prints], *capacitances, "  print rbl_min_mv",
             "else",
             "  echo read data wrong in $&bad bits",
             "end"]
    return lines + control(body)


# ------------------------------------------------------------------------------
# pattern bench
# ------------------------------------------------------------------------------
PATTERN_START_NS = 16.0
PATTERN_PERIOD_NS = 10.0
PATTERN_HIGH_NS = 2.5


def pattern_bench():
    def data_level(bit):
        # inverted driver: a half-0 one is low at the source in half 0 only
        return "{vdd*half}" if bit else "{vdd*(1-half)}"

    # Each checked read follows a read that left Q at the inverse of its
    # checked bits, so a read that never fires is counted. The first read
    # takes the inverse word from row 15 as stored, then every row is written,
    # row 15 is read back, and rows 14 to 0 follow in falling order.
    steps = [("read", CRITICAL_ROW, 0xFFFF)]
    steps += [("write", row, None) for row in range(16)]
    steps += [("read", row, None) for row in range(CRITICAL_ROW, -1, -1)]
    cycles, schedule = [], []
    for index, (kind, row, inverse) in enumerate(steps):
        start = PATTERN_START_NS + index * PATTERN_PERIOD_NS
        word = checkerboard(row) ^ (inverse or 0)
        cycle = Cycle(start, PATTERN_PERIOD_NS, write=kind == "write", address=row, data=word)
        if kind == "write":
            cycle.extra = {f"D{bit}": data_level(word >> bit & 1) for bit in range(16)}
        cycles.append(cycle)
        schedule.append({"start_ns": start, "end_ns": start + PATTERN_PERIOD_NS, "kind": kind,
                         "address": row, "data": word,
                         "mask": 0xFFFF if row == CRITICAL_ROW else 1 << CRITICAL_COLUMN})
    end_ns = cycles[-1].start_ns + PATTERN_PERIOD_NS

    def stored(row, column):
        # the inverse of what half 0 writes, so every cell flips in both halves
        return "{vdd*half}" if checkerboard(row) >> column & 1 else "{vdd*(1-half)}"

    lines = head("Hokrel pattern bench", "checkerboard over its inverse (half 0) or the inverse over it (half 1)")
    lines += [".param half=0", ""]
    lines += stimulus(cycles, clock_high_ns=PATTERN_HIGH_NS, sleep_steps=[(0.0, True), (RELEASE_NS, False)]) + [""]
    first = cycles[0].data
    lines += deep_sleep(stored, lambda bit: data_level(first >> bit & 1))
    lines += saved(["v(VDD)"] + Q_TRACES + [f"v(xdut.wl{row})" for row in range(16)])
    lines += [f".tran 200p {end_ns:g}n", ""]
    traces = " ".join(f"v(Q{bit})" for bit in range(16)) + " " + " ".join(f"v(xdut.wl{row})" for row in range(16))
    return lines + control([f"wrdata pattern.txt {traces}"]), {"period_ns": PATTERN_PERIOD_NS, "cycles": schedule}


# ------------------------------------------------------------------------------
# wake benches
# ------------------------------------------------------------------------------
# Forbidden edges (rise, high time), CEN and WEN low with the inverse word on
# D: one in deep sleep, one with the release and two on the VVDD ramp. Each
# must be ignored. The ramp edges bracket its middle from ff to ss at -40 C,
# and the last one stays high over the earliest READY (ff, -40 C), which then
# waits for CLK low, so no edge meets READY high.
FORBIDDEN_EDGES_NS = [(0.8, 0.6), (RELEASE_NS, 0.6), (RELEASE_NS + 0.8, 0.35), (RELEASE_NS + 1.5, 0.7)]


def wordline_loop(to_ns, counter="early"):
    """Control loop that counts wordlines above 10% of VDD before a time."""
    return [f"foreach row {numbers(range(16))}",
            f"  meas tran wl_$row max v(xdut.wl{{$row}}) from=0 to={to_ns:g}n",
            f"  if wl_$row > low", f"    let {counter} = {counter} + 1", "  end",
            "end"]


def wake_bench(stopped_clock):
    row = CRITICAL_ROW
    word = checkerboard(row)
    edge = RELEASE_NS + T_WS_NS
    if stopped_clock:
        forbidden = []
        cycles = [Cycle(edge, 8, address=row)]
        title, purpose = "Hokrel wake bench, stopped clock", "CLK held low until t_WS after SLEEP falls"
    else:
        forbidden = FORBIDDEN_EDGES_NS
        cycles = [Cycle(start, 2 * high, write=True, address=row, data=word ^ 0xFFFF) for start, high in forbidden]
        cycles += [Cycle(edge - 4, 4, enable=False, address=row), Cycle(edge, 4, address=row)]
        title, purpose = "Hokrel wake bench", "forbidden writes in sleep and on the ramp, then a read at t_WS"
    end_ns = edge + 6
    lines = head(title, purpose)
    lines += stimulus(cycles, sleep_steps=[(0.0, True), (RELEASE_NS, False)]) + [""]
    lines += deep_sleep(lambda r, c: level_of(checkerboard, r, c))
    lines += saved(["v(VDD)", "v(SLEEP)", "v(CLK)", "v(xdut.ready)", "v(xdut.vvdd)", "i(VDDS)"] + Q_TRACES
                   + [f"v(xdut.wl{r})" for r in range(16)] + [f"v({node}_q)" for _, _, node in simulated_cells()])
    lines += [f".tran 20p {end_ns:g}n", ""]
    ones = [bit for bit in range(16) if word >> bit & 1]
    body = [f"wrdata wake_waves.txt v(SLEEP) v(xdut.vvdd) v(xdut.ready) v(CLK) v(Q{ones[0]})"] if stopped_clock else []
    body += ["let bad = 0", "let flipped = 0", "let early = 0", "let low = 0.1 * vsup",
            *word_loops("qr", word, end_ns - 0.1),
            *cell_loops(end_ns - 0.1, lambda r, c: checkerboard(r) >> c & 1),
            "meas tran t_release when v(SLEEP)=$&half fall=1",
            f"meas tran t_edge when v(CLK)=$&half rise=1 td={edge - 1:g}n",
            "meas tran t_ready when v(xdut.ready)=$&half rise=1"]
    body += ["let worst = 0",
             f"foreach bit {numbers(ones)}",
             f"  meas tran t_q$bit when v(Q$bit)=$&half rise=1 td={edge - 1:g}n",
             "  if t_q$bit > worst", "    let worst = t_q$bit", "  end",
             "end",
             "let before = t_edge - 0.1e-9",
             f"foreach bit {numbers(range(16))}",
             "  meas tran qlow_$bit max v(Q$bit) from=0 to=$&before",
             "  if qlow_$bit > low", "    let early = early + 1", "  end",
             "end"]
    body += wordline_loop(edge - 0.1)
    body += ["let late = 0"]
    for index, (start, high) in enumerate(forbidden):
        # an edge after READY rose would be a real write, not a test of one ignored
        body += [f"meas tran vvdd_{index} find v(xdut.vvdd) at={start:g}n",
                 f"if t_ready < {start + high:g}e-9", "  let late = late + 1", "end",
                 f"let ramp_{index}_pct = 100 * vvdd_{index} / vsup", f"print ramp_{index}_pct"]
    body += ["print flipped",
             "if bad + early + late = 0",
             "  let wake_ns = (worst - t_release) * 1e9",
             "  let ready_ns = (t_ready - t_release) * 1e9",
             "  print wake_ns", "  print ready_ns",
             # header in-rush, the supply's peak from the release to the first edge
             f"  meas tran supply_peak min i(VDDS) from={RELEASE_NS:g}n to={edge - 0.1:g}n",
             "  let inrush_ma = -supply_peak * 1000", "  print inrush_ma",
             "else",
             "  echo first read wrong in $&bad bits, $&early bits or wordlines high before it, "
             "$&late forbidden edges after READY",
             "end"]
    return lines + control(body)


# ------------------------------------------------------------------------------
# early write bench
# ------------------------------------------------------------------------------
# One write edge after READY and well ahead of t_WS, taken as an ordinary
# write. The edge must come after READY, so the bench fails if READY is later.
EARLY_WRITE_NS = RELEASE_NS + 6.0


def wake_early_bench():
    row = CRITICAL_ROW
    word = checkerboard(row) ^ 0xFFFF
    edge = RELEASE_NS + T_WS_NS
    end_ns = edge + 6
    cycles = [Cycle(EARLY_WRITE_NS, 6, write=True, address=row, data=word), Cycle(edge, 6, address=row)]

    def expected(r, c):
        return (word if r == row else checkerboard(r)) >> c & 1

    lines = head("Hokrel early write bench", "a write edge between READY and t_WS after SLEEP falls, read at t_WS")
    lines += stimulus(cycles, sleep_steps=[(0.0, True), (RELEASE_NS, False)]) + [""]
    lines += deep_sleep(lambda r, c: level_of(checkerboard, r, c))
    lines += saved(["v(VDD)", "v(SLEEP)", "v(CLK)", "v(xdut.ready)"] + Q_TRACES
                   + [f"v({node}_q)" for _, _, node in simulated_cells()])
    lines += [f".tran 20p {end_ns:g}n", ""]
    body = ["let bad = 0", "let flipped = 0",
            *word_loops("qr", word, end_ns - 0.1),
            *cell_loops(end_ns - 0.1, expected),
            "meas tran t_release when v(SLEEP)=$&half fall=1",
            "meas tran t_ready when v(xdut.ready)=$&half rise=1",
            f"meas tran t_write when v(CLK)=$&half rise=1 td={EARLY_WRITE_NS - 1:g}n",
            "let errors = bad + flipped",
            "let ready_ns = (t_ready - t_release) * 1e9",
            "let write_ns = (t_write - t_release) * 1e9",
            "if t_ready < t_write",
            "  print errors", "  print ready_ns", "  print write_ns",
            "else",
            "  echo READY rose $&ready_ns ns after the release, after the write edge at $&write_ns ns",
            "end",
            "if errors > 0",
            "  echo wrong Q bits $&bad, wrong cells $&flipped",
            "end"]
    return lines + control(body)


# ------------------------------------------------------------------------------
# sleep entry bench
# ------------------------------------------------------------------------------
# SLEEP timing to the rising CLK edge, at the pins. SLEEP high at least
# SLEEP_SETUP_NS before the edge cancels its cycle, SLEEP rising no earlier
# than SLEEP_HOLD_NS after the edge lets it complete, and in between either
# may happen, but never part of a write. After a write edge at ss, VVDD falls
# below 10% of VDD about 10.4 ns later, so the run lasts 12 ns from the edge.
SLEEP_SETUP_NS = 0.4
SLEEP_HOLD_NS = 0.0
SLEEP_ENTRY_NS = 12.0
EARLIEST_OFFSET_NS = -2.0


def offset_sleep_driver(release_ns, rise_ns, again_ns=None):
    """SLEEP released at release_ns and raised again at rise_ns plus the deck
    parameter offset, which must not be earlier than EARLIEST_OFFSET_NS, then
    released once more at again_ns if given."""
    if rise_ns + EARLIEST_OFFSET_NS <= release_ns + EDGE_NS:
        raise ValueError("SLEEP would rise before its release has ended")
    steps = pwl([(0.0, "0"), (release_ns, "{vdd}")])
    rise = f"{{({rise_ns:g}+offset)*1e-9}} {{vdd}} {{({rise_ns + EDGE_NS:g}+offset)*1e-9}} 0"
    if again_ns is not None:
        if again_ns <= rise_ns + EDGE_NS + 1.0:
            raise ValueError("SLEEP would be released again before it has risen")
        rise += f" {again_ns:.4f}n 0 {again_ns + EDGE_NS:.4f}n {{vdd}}"
    return ["VS_SLEEP S_SLEEP 0 PWL(" + steps + " " + rise + ")",
            "XB_SLEEP S_SLEEP SLEEP VB 0 hokrel_inv wn=0.84 wp=1.68"]


def sleep_entry_bench():
    row = CRITICAL_ROW
    word = 0x5555
    old = word ^ 0xFFFF
    edge = RELEASE_NS + T_WS_NS
    end_ns = edge + SLEEP_ENTRY_NS
    cycles = [Cycle(edge, 10, write=True, address=row, data=word)]

    def stored_word(r):
        return old if r == row else checkerboard(r)

    lines = head("Hokrel sleep entry bench", "SLEEP rises at offset ns from a write's clock edge, inverse word stored")
    lines += [".param offset=0.3", "", "* the offset as a node, to check the SLEEP step against it",
              "VOFFSET OFFSET 0 {offset}", ""]
    drivers = stimulus(cycles, sleep_steps=[(0.0, True)])
    lines += [line for line in drivers if not line.startswith(("VS_SLEEP", "XB_SLEEP"))]
    lines += offset_sleep_driver(RELEASE_NS, edge) + [""]
    lines += deep_sleep(lambda r, c: level_of(stored_word, r, c))
    cells = simulated_cells()
    lines += saved(["v(VDD)", "v(CLK)", "v(SLEEP)", "v(OFFSET)", "v(xdut.vvdd)", f"v(xdut.wl{row})"]
                   + [f"v({node}_{side})" for _, _, node in cells for side in ("q", "qb")])
    lines += [f".tran 20p {end_ns:g}n", ""]
    at = end_ns - 0.1
    body = ["let other = 0", "let unsettled = 0", "let new_bits = 0", "let solid = 0.8 * vsup", "let low = 0.1 * vsup",
            f"meas tran t_clk when v(CLK)=$&half rise=1 td={edge - 3:g}n",
            "meas tran t_sleep when v(SLEEP)=$&half rise=1",
            "meas tran offset_set find v(OFFSET) at=1n",
            f"meas tran vvdd_end find v(xdut.vvdd) at={at:g}n",
            f"meas tran t_off when v(xdut.vvdd)=$&low fall=1 td={edge:g}n",
            f"meas tran wordline_v max v(xdut.wl{row}) from={edge - 1:g}n to={end_ns:g}n"]
    # the written row counts new bits, the rest of the critical column bits
    # off their stored value
    column = CRITICAL_COLUMN
    groups = [("column", range(16), lambda c: word >> c & 1, f"xdut.xcol{{$column}}.xc{row}", "new_bits", ">"),
              ("row", [r for r in range(16) if r != row], lambda r: stored_word(r) >> column & 1,
               f"xdut.xcol{column}.xc{{$row}}", "other", "<")]
    for variable, indices, bit, node, counter, when_one in groups:
        for value in (1, 0):
            chosen = [index for index in indices if bit(index) == value]
            relation = when_one if value else {">": "<", "<": ">"}[when_one]
            body += [f"foreach {variable} {numbers(chosen)}",
                     f"  meas tran q_{variable}_${variable} find v({node}_q) at={at:g}n",
                     f"  meas tran qb_{variable}_${variable} find v({node}_qb) at={at:g}n",
                     f"  let held = q_{variable}_${variable} - qb_{variable}_${variable}",
                     "  if abs(held) < solid", "    let unsettled = unsettled + 1", "  end",
                     f"  if held {relation} 0", f"    let {counter} = {counter} + 1", "  end",
                     "end"]
    # The rule is applied at the set offset. The pins differ from it by the
    # bench drivers' skew, a few ps, which would otherwise let offset 0 pass
    # with the write dropped.
    body += ["let offset_ns = (t_sleep - t_clk) * 1e9",
             "let old_bits = 16 - new_bits",
             "let mixed = old_bits",
             "if new_bits < old_bits",
             "  let mixed = new_bits",
             "end",
             f"if offset_set <= -{SLEEP_SETUP_NS:g}",
             "  let mixed = new_bits",
             "end",
             f"if offset_set >= {SLEEP_HOLD_NS:g}",
             "  let mixed = old_bits",
             "end",
             "let errors = mixed + other + unsettled",
             "if abs(offset_ns - offset_set) > 0.1",
             "  echo SLEEP rose $&offset_ns ns from CLK, not at the offset $&offset_set ns",
             "else",
             "  if vvdd_end > low",
             "    echo VVDD stayed at $&vvdd_end V, sleep was never entered",
             "  else",
             "    let entry_ns = (t_off - t_clk) * 1e9",
             "    print offset_ns",
             "    print entry_ns",
             "    print wordline_v",
             "    print errors",
             "    if new_bits = 16",
             "      let written = 1",
             "      print written",
             "    end",
             "    if old_bits = 16",
             "      let written = 0",
             "      print written",
             "    end",
             "  end",
             "end"]
    return lines + control(body)


# ------------------------------------------------------------------------------
# sleep after a read
# ------------------------------------------------------------------------------
# Row 15 is read with the inverse word on Q, SLEEP rises at offset ns after
# that edge, and the macro sleeps through the next edge. Q must hold the word
# just before that edge and again just before the first edge allowed after
# the second release, with an ignored edge on the VVDD ramp between.
SLEEP_READ_PERIOD_NS = 10.0
SLEEP_READ_RELEASE_NS = 0.5


def sleep_read_bench():
    row = CRITICAL_ROW
    word = checkerboard(row)
    edge = RELEASE_NS + T_WS_NS
    following = edge + SLEEP_READ_PERIOD_NS
    again = following + SLEEP_READ_RELEASE_NS
    ramp_edge = again + 1.5
    end_ns = again + T_WS_NS
    cycles = [Cycle(edge, SLEEP_READ_PERIOD_NS, address=row),
              Cycle(following, ramp_edge - following, address=row),
              Cycle(ramp_edge, end_ns - ramp_edge, address=row)]
    lines = head("Hokrel sleep read bench", "SLEEP rises at offset ns after a read's clock edge, Q kept through sleep")
    lines += [".param offset=0.3", "", "* the offset as a node, to check the SLEEP step against it",
              "VOFFSET OFFSET 0 {offset}", ""]
    drivers = stimulus(cycles, sleep_steps=[(0.0, True)])
    lines += [line for line in drivers if not line.startswith(("VS_SLEEP", "XB_SLEEP"))]
    lines += offset_sleep_driver(RELEASE_NS, edge, again) + [""]
    lines += deep_sleep(lambda r, c: level_of(checkerboard, r, c), lambda bit: "0" if word >> bit & 1 else "{vdd}")
    lines += saved(["v(VDD)", "v(CLK)", "v(SLEEP)", "v(OFFSET)", "v(xdut.vvdd)"] + Q_TRACES)
    lines += [f".tran 20p {end_ns:g}n", ""]
    body = ["let bad = 0", "let low = 0.1 * vsup",
            f"meas tran t_clk when v(CLK)=$&half rise=1 td={edge - 3:g}n",
            f"meas tran t_sleep when v(SLEEP)=$&half rise=1 td={edge - 3:g}n",
            "meas tran offset_set find v(OFFSET) at=1n",
            f"meas tran vvdd_slept min v(xdut.vvdd) from={edge:g}n to={again:g}n",
            *word_loops("held", word, following - 0.1),
            *word_loops("kept", word, end_ns - 0.1),
            "let offset_ns = (t_sleep - t_clk) * 1e9",
            "if abs(offset_ns - offset_set) > 0.1",
            "  echo SLEEP rose $&offset_ns ns from CLK, not at the offset $&offset_set ns",
            "else",
            "  if vvdd_slept > low",
            "    echo VVDD stayed at $&vvdd_slept V, sleep was never entered",
            "  else",
            "    let errors = bad",
            "    print offset_ns",
            "    print errors",
            "  end",
            "end"]
    return lines + control(body)


# ------------------------------------------------------------------------------
# CLK low time
# ------------------------------------------------------------------------------
# Stated shortest CLK low time before an edge. The input latches open as CLK
# falls and must settle before it rises again. Swept with signoff sim on the
# capture and setup benches of commit 70ed7bd (schematic), the capture bench
# failed at 0.8 ns (ss) and 0.7 ns (fs), and the setup bench kept 0.01 ns of
# margin at 1.0 ns (ss).
CLOCK_LOW_NS = 1.5


def clock_low_lines(count):
    """Control lines that print the shortest CLK low phase at the pin ahead
    of the clocked edges after the first, from the vector starts and the
    edge times t_clk0 onwards."""
    return ["let clock_low = 1",
            f"foreach index {numbers(range(1, count))}",
            "  let from = starts[$index - 1]",
            "  meas tran t_fall$index when v(CLK)=$&half fall=1 td=$&from",
            "  let phase = t_clk$index - t_fall$index",
            "  if phase < clock_low", "    let clock_low = phase", "  end",
            "end",
            "let clock_low_ns = clock_low * 1e9", "print clock_low_ns"]


# ------------------------------------------------------------------------------
# capture bench
# ------------------------------------------------------------------------------
CAPTURE_WORD = 0xAAAA
CAPTURE_OTHER_ROW = 0
CAPTURE_SPARE_ROW = 5


def capture_cycles():
    """Loading edge in sleep, a no-op, two writes, two reads and the levels
    launched by the last read's edge. Every pin moves on most edges."""
    word, inverse = CAPTURE_WORD, CAPTURE_WORD ^ 0xFFFF
    row, other = CRITICAL_ROW, CAPTURE_OTHER_ROW
    return [Cycle(1, 4, enable=False),
            Cycle(10, 8, enable=False, write=True, address=CAPTURE_SPARE_ROW, data=word, tm=True),
            Cycle(18, 8, write=True, address=row, data=word),
            Cycle(26, 8, write=True, address=other, data=inverse, tm=True),
            Cycle(34, 8, address=row, data=word),
            Cycle(42, 8, address=other, data=inverse, tm=True),
            Cycle(50, 8, enable=False, write=True, address=row, data=0xFFFF)]


def capture_stored(row, column):
    """Start state: every cell that a write should reach holds the inverse of
    the new value, and the spare row's cell is clear so that a stray write of
    the no-op's word to it shows."""
    if row == CRITICAL_ROW:
        return level_of(lambda r: CAPTURE_WORD ^ 0xFFFF, row, column)
    if row == CAPTURE_OTHER_ROW:
        return level_of(lambda r: CAPTURE_WORD, row, column)
    return "0"


def capture_expected(row, column):
    if row == CRITICAL_ROW:
        return CAPTURE_WORD >> column & 1
    if row == CAPTURE_OTHER_ROW:
        return (CAPTURE_WORD ^ 0xFFFF) >> column & 1
    return 0


def read_word(address):
    """Q after a read of address: row 15 holds the word, other rows a real
    cell in column 15 only, and load cells read 0."""
    if address == CRITICAL_ROW:
        return CAPTURE_WORD
    return capture_expected(address, CRITICAL_COLUMN) << CRITICAL_COLUMN


def capture_bench(clock_low_ns=CLOCK_LOW_NS):
    cycles = capture_cycles()
    end_ns = cycles[-1].start_ns
    reads = [(cycle, following.start_ns) for cycle, following in zip(cycles[1:-1], cycles[2:])
             if cycle.enable and not cycle.write]
    lines = head("Hokrel capture bench", "inputs launched by kit flip-flops on the macro's CLK net")
    lines += launched_stimulus(cycles, [(0.0, True), (RELEASE_NS, False)], clock_low_ns) + [""]
    lines += deep_sleep(capture_stored)
    lines += saved(["v(VDD)", "v(CLK)", "v(xdut.xctl.len)", "v(xdut.xctl.ld)"] + [f"v({pin})" for pin in PINS if pin != "SLEEP"]
                   + Q_TRACES + [f"v({node}_q)" for _, _, node in simulated_cells()])
    lines += [f".tran 20p {end_ns:g}n", ""]

    body = ["let bad = 0", "let flipped = 0"]
    for index, (cycle, following_ns) in enumerate(reads):
        body += word_loops(f"q{index}", read_word(cycle.address), following_ns - 0.2)
    body += cell_loops(end_ns - 0.1, capture_expected)

    # launch times, the earliest being the worst for hold
    clocked = cycles[1:-1]
    body += [f"compose starts values {' '.join(f'{cycle.start_ns:g}e-9' for cycle in clocked)}", "let c2q = 1"]
    for index, (cycle, following) in enumerate(zip(clocked, cycles[2:])):
        before, after = cycle.levels(), following.levels()
        moved = [pin.lower() for pin in PINS if pin != "SLEEP" and before[pin] != after[pin]]
        body.append(f"meas tran t_clk{index} when v(CLK)=$&half rise=1 td={cycle.start_ns - 1:g}n")
        if moved:
            body += [f"foreach pin {' '.join(moved)}",
                     f"  meas tran t_c2q{index}_$pin when v($pin)=$&half cross=1 td={cycle.start_ns:g}n",
                     f"  let launch = t_c2q{index}_$pin - t_clk{index}",
                     "  if launch < c2q", "    let c2q = launch", "  end",
                     "end"]
    body += clock_low_lines(len(clocked))

    # latch close: LEN and, ahead of writes, LD below 10% of VDD; the pin
    # above 90% of VDD for its own PFET
    writes = [index for index, cycle in enumerate(clocked) if cycle.write]
    closes = [("pin", "v(CLK)=$&high rise=1", range(len(clocked))),
              ("len", "v(xdut.xctl.len)=$&low fall=1", range(len(clocked))),
              ("ld", "v(xdut.xctl.ld)=$&low fall=1", writes)]
    for kind, crossing, indices in closes:
        body += [f"let close_{kind} = -1",
                 f"foreach index {numbers(indices)}",
                 "  let from = starts[$index] - 1e-9",
                 f"  meas tran t_{kind}$index when {crossing} td=$&from",
                 f"  let close = t_{kind}$index - t_clk$index",
                 f"  if close > close_{kind}", f"    let close_{kind} = close", "  end",
                 "end",
                 f"let close_{kind}_ns = close_{kind} * 1e9", f"print close_{kind}_ns"]
    body += worst_of([f"close_{kind}" for kind, _, _ in closes], "hold")
    body += ["let errors = bad + flipped",
             "let c2q_ns = c2q * 1e9",
             "let hold_ns = hold * 1e9",
             "let hold_margin_ns = c2q_ns - hold_ns",
             "print errors", "print c2q_ns", "print hold_ns", "print hold_margin_ns",
             "if errors > 0",
             "  echo wrong Q bits $&bad, wrong cells $&flipped",
             "end"]
    return lines + control(["let high = 0.9 * vsup", "let low = 0.1 * vsup", *body])


# ------------------------------------------------------------------------------
# setup bench
# ------------------------------------------------------------------------------
# Stated setup at the pins, the setup bench's worst path over the range
# crossings rounded up (schematic, sf 1.6 V -40 C: 0.62 ns, WEN 1.09 ns). WEN
# is long because it also opens the data latches ahead of a write.
SETUP_NS = {"A": 0.70, "D": 0.70, "CEN": 0.70, "WEN": 1.20, "TM": 0.70}
SETUP_GROUPS = ["A", "D", "CEN", "WEN", "TM"]


def setup_cycles():
    """No-ops that load the data latches with the inverse word and then move
    D while they are closed, so that the first write's data waits for WEN;
    then two writes, two reads and a no-op that opens the data latches."""
    word, inverse = CAPTURE_WORD, CAPTURE_WORD ^ 0xFFFF
    row, other, spare = CRITICAL_ROW, CAPTURE_OTHER_ROW, CAPTURE_SPARE_ROW
    return [Cycle(10, 8, enable=False, write=True, address=spare, data=inverse, tm=True),
            Cycle(18, 8, enable=False, address=spare, data=inverse, tm=True),
            Cycle(26, 8, enable=False, address=other, data=word, tm=True),
            Cycle(34, 8, write=True, address=row, data=word),
            Cycle(42, 8, write=True, address=other, data=inverse, tm=True),
            Cycle(50, 8, address=row, data=word),
            Cycle(58, 8, address=other, data=inverse, tm=True),
            Cycle(66, 8, enable=False, write=True, address=spare, data=word)]


def setup_paths(previous, cycle, held):
    """(pins, latch nodes, decode nodes, reference) of each pin group that
    changes ahead of cycle. A node is (name, rising). The latch storage nodes
    must settle before the CLK pin crosses VDD/2, the decode nodes before the
    reference node rises, as many ns after the edge as it does. WEN also
    opens the data latches ahead of a write, so the data waits for it."""
    before, after = previous.levels(), cycle.levels()
    paths = {}
    for group in SETUP_GROUPS:
        pins = [pin for pin in PINS if pin_group(pin) == group and before[pin] != after[pin]]
        if not pins:
            continue
        latch, decode, reference = [], [], None
        if group == "A":
            latch = [(f"xdut.xctl.xl{pin.lower()}.s", not after[pin]) for pin in pins]
            if cycle.enable:
                old, new = previous.address & 3, cycle.address & 3
                if old != new:
                    decode += [(f"xdut.pl{old}", False), (f"xdut.pl{new}", True)]
                for pin in pins:
                    if pin in ("A2", "A3"):
                        decode += [(f"xdut.{pin.lower()}q", after[pin]), (f"xdut.{pin.lower()}n", not after[pin])]
                reference = "xdut.wlen"
        elif group == "D":
            if not (previous.write and cycle.write):
                continue
            latch = [(f"xdut.xctl.xl{pin.lower()}.s", not after[pin]) for pin in pins]
            if cycle.enable:
                decode = [(f"xdut.dn{pin[1:]}", not after[pin]) for pin in pins]
                reference = "xdut.we"
        elif group == "CEN":
            latch = [("xdut.xctl.xlce.s", cycle.enable)]
            decode = [("xdut.xctl.goen", cycle.enable)]
            reference = "xdut.xctl.clki"
        elif group == "WEN":
            latch = [("xdut.xctl.xlwe.s", cycle.write)]
            if cycle.enable:
                decode = [("xdut.read", not cycle.write)]
                reference = "xdut.wlen"
                if cycle.write:
                    changed = [bit for bit in range(16) if (held ^ cycle.data) >> bit & 1]
                    latch += [(f"xdut.xctl.xld{bit}.s", not cycle.data >> bit & 1) for bit in changed]
                    decode = [(f"xdut.dn{bit}", not cycle.data >> bit & 1) for bit in changed]
                    reference = "xdut.we"
        elif group == "TM":
            latch = [("xdut.xctl.xltm.s", not cycle.tm)]
            if cycle.enable and not cycle.write:
                was_read = not previous.write
                old = {"xdut.xtim.scr": previous.tm and was_read, "xdut.xtim.prd": not previous.tm and was_read}
                new = {"xdut.xtim.scr": cycle.tm, "xdut.xtim.prd": not cycle.tm}
                decode = [(node, new[node]) for node in old if old[node] != new[node]]
                reference = "xdut.trip"
        paths[group] = (pins, latch, decode, reference)
    return paths


def settled_all(prefix, nodes, td_ns, traces, result):
    """Control loops that set result to the time at which the last of nodes
    has settled, a rising node above 90% of VDD and a falling one below 10%.
    Each measure takes the next number of the vector count."""
    if not nodes:
        raise ValueError(f"{prefix} has no nodes to settle")
    lines = [f"let {result} = 0"]
    for rising, level, edge in ((True, "high", "rise"), (False, "low", "fall")):
        chosen = [node for node, direction in nodes if direction == rising]
        traces.update(f"v({node})" for node in chosen)
        if len(nodes) == 1 and chosen:
            return [f"meas tran {result} when v({chosen[0]})=$&{level} {edge}=1 td={td_ns:g}n"]
        if chosen:
            lines += [f"foreach node {' '.join(chosen)}",
                      "  let count = count + 1",
                      f"  meas tran {prefix}_$&count when v($node)=$&{level} {edge}=1 td={td_ns:g}n",
                      f"  let settled = {prefix}_$&count",
                      f"  if settled > {result}", f"    let {result} = settled", "  end",
                      "end"]
    return lines


def setup_bench(clock_low_ns=CLOCK_LOW_NS):
    cycles = setup_cycles()
    end_ns = cycles[-1].start_ns + 6
    reads = [(cycle, following.start_ns) for cycle, following in zip(cycles, cycles[1:])
             if cycle.enable and not cycle.write]
    lines = head("Hokrel setup bench", "every input changes its stated setup time before the edge")
    lines += timed_stimulus(cycles, SETUP_NS, [(0.0, True), (RELEASE_NS, False)], clock_low_ns) + [""]
    lines += deep_sleep(capture_stored)

    body = ["let bad = 0", "let flipped = 0", "let count = 0"]
    for index, (cycle, following_ns) in enumerate(reads):
        body += word_loops(f"q{index}", read_word(cycle.address), following_ns - 0.2)
    body += word_loops("qend", read_word(CAPTURE_OTHER_ROW), end_ns - 0.1)
    body += cell_loops(end_ns - 0.1, capture_expected)

    traces = {"v(VDD)", "v(CLK)"} | {f"v({pin})" for pin in PINS if pin != "SLEEP"}
    required = {group: [] for group in SETUP_GROUPS}
    leads = {group: [] for group in SETUP_GROUPS}
    held = cycles[0].data
    for index, (previous, cycle) in enumerate(zip(cycles, cycles[1:]), start=1):
        paths = setup_paths(previous, cycle, held)
        if cycle.write:
            held = cycle.data
        edge = cycle.start_ns
        body.append(f"meas tran t_clk{index} when v(CLK)=$&half rise=1 td={edge - 1:g}n")
        if not paths:
            continue
        references = {}
        for group, (pins, latch, decode, reference) in paths.items():
            tag = f"{group.lower()}{index}"
            start = edge - SETUP_NS[group] - 0.3
            if len(pins) == 1:
                body.append(f"meas tran t_in_{tag} when v({pins[0]})=$&half cross=1 td={start:g}n")
            else:
                body += [f"let t_in_{tag} = 1",
                         f"foreach pin {' '.join(pin.lower() for pin in pins)}",
                         f"  meas tran t_pin{index}_$pin when v($pin)=$&half cross=1 td={start:g}n",
                         f"  let changed = t_pin{index}_$pin",
                         f"  if changed < t_in_{tag}", f"    let t_in_{tag} = changed", "  end",
                         "end"]
            body.append(f"let lead_{tag} = t_clk{index} - t_in_{tag}")
            leads[group].append(f"lead_{tag}")

            body += settled_all(f"t_latch_{tag}", latch, start, traces, f"t_held_{tag}")
            body.append(f"let need_latch_{tag} = t_held_{tag} - t_in_{tag}")
            required[group].append(f"need_latch_{tag}")

            if decode:
                if reference not in references:
                    references[reference] = f"t_ref{index}_{len(references)}"
                    body.append(f"meas tran {references[reference]} when v({reference})=$&half rise=1 td={edge:g}n")
                    traces.add(f"v({reference})")
                body += settled_all(f"t_decode_{tag}", decode, start, traces, f"t_decoded_{tag}")
                body.append(f"let need_decode_{tag} = (t_decoded_{tag} - t_in_{tag}) - ({references[reference]} - t_clk{index})")
                required[group].append(f"need_decode_{tag}")

    lines += saved(sorted(traces) + Q_TRACES + [f"v({node}_q)" for _, _, node in simulated_cells()])
    lines += [f".tran 20p {end_ns:g}n", ""]

    body += [f"compose starts values {' '.join(f'{cycle.start_ns:g}e-9' for cycle in cycles)}",
             *clock_low_lines(len(cycles))]

    margins = []
    for group in SETUP_GROUPS:
        name = group.lower()
        body += worst_of(required[group], f"need_{name}")
        body += least_of(leads[group], f"lead_{name}")
        body += [f"let setup_{name}_ns = need_{name} * 1e9", f"let lead_{name}_ns = lead_{name} * 1e9",
                 f"let margin_{name} = lead_{name} - need_{name}",
                 f"print setup_{name}_ns", f"print lead_{name}_ns"]
        margins.append(f"margin_{name}")
    body += least_of(margins, "margin")
    body += ["let errors = bad + flipped",
             "let setup_margin_ns = margin * 1e9",
             "print errors", "print setup_margin_ns",
             "if errors > 0",
             "  echo wrong Q bits $&bad, wrong cells $&flipped",
             "end"]
    return lines + control(["let high = 0.9 * vsup", "let low = 0.1 * vsup", *body])


# ------------------------------------------------------------------------------
# model benches
# ------------------------------------------------------------------------------
MODEL_CYCLES = [Cycle(6, 10, address=CRITICAL_ROW), Cycle(16, 10, address=CRITICAL_ROW, tm=True)]
MODEL_END_NS = 21.5
MODEL_IDLE_NS = 0.5


def path_subcircuit():
    """The slice's read path with each load column cut to the blocks that load
    the wordline, PRE_N, WE and SAE: its row-15 cell, precharge, write driver
    and amplifier. The critical column and the replica column stay whole."""
    slice_lines = (ROOT / "spice" / "hokrel_slice.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(slice_lines) if line.startswith(".subckt hokrel_slice"))
    lines = ["* read path: the slice with its load columns cut",
             ".subckt model_column WL PRE_N DN WE SAE ST SC VDD VVDD VSS",
             f"XC{CRITICAL_ROW} BL BLB WL VDD VSS hokrel_bitcell",
             "XPRE BL BLB PRE_N VVDD hokrel_precharge",
             "XWD  BL BLB DN WE VVDD VSS hokrel_write_driver",
             "XSA  BL BLB SAE ST SC VVDD VSS hokrel_sense_amp",
             ".ends model_column", ""]
    for line in slice_lines[start:]:
        words = line.split()
        if line.startswith(".subckt hokrel_slice"):
            line = line.replace("hokrel_slice", "model_path")
        elif line.startswith(".ends"):
            lines.append(".ends model_path")
            break
        elif words and words[-1] == "hokrel_column_load":
            column = int(words[0][4:])
            line = (f"{words[0]} WL{CRITICAL_ROW} PRE_N DN{column} WE SAE ST{column} SC{column} VDD VVDD VSS "
                    "model_column")
        elif line.startswith("*"):
            continue
        lines.append(line)
    return lines + [""]


def awake(stored, q_level):
    """Initial conditions of an idle, awake macro: VVDD up, READY set, the
    WLEN latch reset, cells as stored and Q at q_level(bit). Every other node
    follows from these and the pins."""
    return start_conditions("idle and awake start",
                            ["v(xdut.vvdd)={vdd}", "v(xdut.xhdr.slq)=0", "v(xdut.xhdr.slqb)={vdd}",
                             "v(xdut.xhdr.rdq)={vdd}", "v(xdut.xhdr.rdqn)=0", "v(xdut.xctl.wlen_i)=0",
                             "v(xdut.xctl.wlenb_i)={vdd}"], stored, q_level)


def model_deck(title, purpose, path, cycles=MODEL_CYCLES, clock_high_ns=None, initial=None):
    """Row 15 holds ones over an all-zero column and Q starts at zero. The
    macro starts awake and idle, which saves the wake-up ramp, the costliest
    part of a slice run, and reads row 15 in production and in screen mode."""
    ones = lambda row, column: "{vdd}" if row == CRITICAL_ROW else "0"
    lines = head(title, purpose)
    if path:
        lines = [line.replace("hokrel_slice", "model_path") for line in lines if "hokrel_slice.spice" not in line]
        lines += path
    lines += stimulus(cycles, initial, clock_high_ns) + [""]
    conditions = awake(ones, lambda bit: "0")
    return lines + (path_conditions(conditions) if path else conditions)


def path_conditions(conditions):
    """The cut load columns hold their cell as a subcircuit of its own."""
    cut = re.compile(rf"(xdut\.xcol(\d+)\.xc{CRITICAL_ROW})_(qb?)\b")
    return [cut.sub(lambda match: match.group(0) if int(match.group(2)) == CRITICAL_COLUMN
                    else f"{match.group(1)}.{match.group(3)}", line) for line in conditions]


def idle_check():
    """The start must be idle and ready, or the run is void."""
    return [f"meas tran ready_start find v(xdut.ready) at={MODEL_IDLE_NS:g}n",
            f"meas tran wlen_start find v(xdut.wlen) at={MODEL_IDLE_NS:g}n",
            "if ready_start < half or wlen_start > half",
            "  echo error: the macro did not start idle and ready",
            "  quit 1",
            "end"]


def condition_control(lines):
    """Measurements at each supply and temperature that the model bench
    writes into the two compose lines, all in one ngspice run, which parses
    the kit's models once. A negative temperature is written in parentheses."""
    return [".control", "set num_threads=1",
            "compose supplies values 1.8", "compose temperatures values 25",
            "let condition = 0",
            "while condition < length(supplies)",
            "  let supply = supplies[condition]", "  let celsius = temperatures[condition]",
            "  alterparam vdd = $&supply", "  reset", "  option temp = $&celsius", "  run",
            "  echo run at $&supply V $&celsius C",
            "  meas tran vsup find v(VDD) at=1n", "  let half = vsup/2",
            *["  " + line for line in lines],
            "  let condition = condition + 1",
            "end", "quit", ".endc", ".end"]


def access_lines(cycle, label):
    """CLK to the last Q bit through VDD/2, in ns."""
    return [f"meas tran t_clk_{label} when v(CLK)=$&half rise=1 td={cycle.start_ns - 1:g}n",
            "let worst = 0",
            f"foreach bit {numbers(range(16))}",
            f"  meas tran t_q_$bit when v(Q$bit)=$&half cross=1 td={cycle.start_ns:g}n",
            f"  let delay = t_q_$bit - t_clk_{label}",
            "  if delay > worst", "    let worst = delay", "  end",
            "end"]


def model_path_bench():
    production, screen = MODEL_CYCLES
    column = f"xdut.xcol{CRITICAL_COLUMN}"
    lines = model_deck("Hokrel read path block runs", "stage delays, bitline split and cell current for the model fit",
                       path_subcircuit())
    lines += ["* one cell reading a 0 onto a bitline held at VDD",
              "VCELL BLC 0 {vdd}",
              f"XCELL BLC CELL_BLB VB VDD 0 hokrel_bitcell",
              "VCELLB CELL_BLB 0 {vdd}",
              ".ic v(xcell.q)=0 v(xcell.qb)={vdd}", ""]
    lines += saved(["v(VDD)", "v(CLK)", "v(xdut.ready)", "v(xdut.wlen)", f"v(xdut.wl{CRITICAL_ROW})", "v(xdut.sae)",
                    f"v({column}.bl)", f"v({column}.blb)", "i(VCELL)"] + Q_TRACES)
    lines += [f".tran 20p {MODEL_END_NS:g}n", ""]
    body = idle_check() + ["meas tran i_cell find i(VCELL) at=1n"]
    for label, cycle in (("production", production), ("screen", screen)):
        td = f"td={cycle.start_ns - 1:g}n"
        body += [f"meas tran clk_{label} when v(CLK)=$&half rise=1 {td}",
                 f"meas tran wlen_{label} when v(xdut.wlen)=$&half rise=1 {td}",
                 f"meas tran wl_{label} when v(xdut.wl{CRITICAL_ROW})=$&half rise=1 {td}",
                 f"meas tran sae_{label} when v(xdut.sae)=$&half rise=1 {td}",
                 f"meas tran bl_{label} find v({column}.bl) when v(xdut.sae)=$&half rise=1 {td}",
                 f"meas tran blb_{label} find v({column}.blb) when v(xdut.sae)=$&half rise=1 {td}"]
    body += access_lines(production, "production")
    body += ["let t_control = (wlen_production - clk_production) * 1e9",
             "let t_row = (wl_production - wlen_production) * 1e9",
             "let t_production = (sae_production - wlen_production) * 1e9",
             "let t_screen = (sae_screen - wlen_screen) * 1e9",
             "let t_output = (worst - (sae_production - clk_production)) * 1e9",
             "let i_cell_ua = abs(i_cell) * 1e6",
             "let split_mv = abs(bl_production - blb_production) * 1000",
             "let split_screen_mv = abs(bl_screen - blb_screen) * 1000",
             *[f"print {name}" for name in ("t_control", "t_row", "t_production", "t_screen", "t_output",
                                            "i_cell_ua", "split_mv", "split_screen_mv")]]
    return lines + condition_control(body)


def model_read_bench():
    production = MODEL_CYCLES[0]
    lines = model_deck("Hokrel model check read", "access time of the slice for the model comparison", None)
    lines += saved(["v(VDD)", "v(CLK)", "v(xdut.ready)", "v(xdut.wlen)"] + Q_TRACES)
    lines += [f".tran 20p {production.start_ns + 5:g}n", ""]
    body = idle_check() + access_lines(production, "production") + ["let access_ns = worst * 1e9", "print access_ns"]
    return lines + condition_control(body)


# ------------------------------------------------------------------------------
# read path bench, for the mismatch samples
# ------------------------------------------------------------------------------
# The cut slice of the model bench, started awake with row 15 solid: a screen
# and a production read of the solid word, a write of the checkerboard, then
# its screen and production reads. Column 15 reads a 1 in the solid word and
# a 0 in the checkerboard, so both bitlines of the critical column are judged.
READ_PATH_CHECKER = 0x5555
READ_PATH_CYCLES = [Cycle(6, 10, address=0),
                    Cycle(16, 10, address=CRITICAL_ROW, tm=True),
                    Cycle(26, 10, address=CRITICAL_ROW),
                    Cycle(36, 10, write=True, address=CRITICAL_ROW, data=READ_PATH_CHECKER, tm=True),
                    Cycle(46, 10, address=CRITICAL_ROW, tm=True),
                    Cycle(56, 10, address=CRITICAL_ROW)]
READ_PATH_READS = {"solid": (0xFFFF, 1, 2), "checker": (READ_PATH_CHECKER, 4, 5)}


def read_path_bench():
    column = f"xdut.xcol{CRITICAL_COLUMN}"
    end_ns = READ_PATH_CYCLES[-1].start_ns + 5
    lines = model_deck("Hokrel read path bench", "splits and screen ratios of both patterns on the cut slice",
                       path_subcircuit(), READ_PATH_CYCLES)
    lines += saved(["v(VDD)", "v(CLK)", "v(xdut.ready)", "v(xdut.wlen)", "v(xdut.sae)", f"v({column}.bl)",
                    f"v({column}.blb)", f"v(xdut.st{CRITICAL_COLUMN})", f"v(xdut.sc{CRITICAL_COLUMN})"] + Q_TRACES)
    lines += [f".tran 20p {end_ns:g}n", ""]
    body = idle_check() + ["let bad = 0"]
    pairs = {"": (f"{column}.bl", f"{column}.blb"),
             "_sa": (f"xdut.st{CRITICAL_COLUMN}", f"xdut.sc{CRITICAL_COLUMN}")}
    for pattern, (word, screen, production) in READ_PATH_READS.items():
        sign = 1 if word >> CRITICAL_COLUMN & 1 else -1
        for role, index in (("screen", screen), ("production", production)):
            cycle = READ_PATH_CYCLES[index]
            body += word_loops(f"q_{role}_{pattern}", word, min(cycle.start_ns + cycle.period_ns - 0.5, end_ns - 0.1))
            for suffix, (true, complement) in pairs.items():
                name = f"{role}{suffix}_{pattern}"
                body += [f"meas tran true_{name} find v({true}) when v(xdut.sae)=$&half rise=1 td={cycle.start_ns:g}n",
                         f"meas tran complement_{name} find v({complement}) "
                         f"when v(xdut.sae)=$&half rise=1 td={cycle.start_ns:g}n",
                         f"let split_{name} = {sign} * (true_{name} - complement_{name}) * 1000"]
        for suffix in pairs:
            body += [f"let split{suffix}_{pattern}_mv = split_production{suffix}_{pattern}",
                     f"let ratio{suffix}_{pattern}_pct = 100 * split_screen{suffix}_{pattern} "
                     f"/ split_production{suffix}_{pattern}"]

    # the worse pattern: the smaller split, the ratio farther from 60%
    for suffix in pairs:
        body += least_of([f"split{suffix}_{pattern}_mv" for pattern in READ_PATH_READS], f"split{suffix}_mv")
        body += [f"let ratio{suffix}_pct = ratio{suffix}_solid_pct",
                 f"if abs(ratio{suffix}_checker_pct - 60) > abs(ratio{suffix}_solid_pct - 60)",
                 f"  let ratio{suffix}_pct = ratio{suffix}_checker_pct", "end"]
    figures = [f"{kind}{suffix}{pattern}_{unit}" for pattern in ("", "_solid", "_checker") for suffix in pairs
               for kind, unit in (("split", "mv"), ("ratio", "pct"))]
    body += ["if bad = 0", *[f"  print {figure}" for figure in figures],
             "else", "  echo read data wrong in $&bad bits", "end"]
    return lines + control(body)



# ------------------------------------------------------------------------------
# write benches
# ------------------------------------------------------------------------------
# The macro writes zeros over the ones of row 15 through its own control,
# replica, sense timing, predecode and row driver (write_pulse.sp), and its
# wordline pulse is held against the shortest pulse that flips the extracted
# cell (write_flip.sp). That pulse is searched on a bench WLEN pulse through
# the control's WLEN, PRE_N and WE gates, a predecode gate and a row driver
# onto the extracted column and the row-15 cells of fifteen cut load columns.
# hokrel/write.py runs the two decks as the bench `write`.
WRITE_EDGE_NS = 1.0
WRITE_END_NS = 7.0
FLIP_START_NS = 0.3
FLIP_SETTLE_NS = 2.5
FLIP_WIDTHS_NS = (0.2, 3.4)
FLIP_STEPS = 9


def write_flip_bench():
    row = CRITICAL_ROW
    low, high = FLIP_WIDTHS_NS
    rise, fall = FLIP_START_NS, FLIP_START_NS + EDGE_NS
    lines = head("Hokrel write flip search", "shortest wordline pulse that flips the extracted cell, by bisection")
    lines = [line for line in lines[:lines.index("* macro")]
             if not line.startswith(".include") or "hokrel_row_driver" in line]
    lines += [f".param width={low:g}", "",
              "* WLEN pulse of width ns and a 0 on D, from bench drivers",
              f"VS_WLEN S_WLEN 0 PWL(0 {{vdd}} {rise:g}n {{vdd}} {fall:g}n 0 "
              f"{{({fall:g}+width)*1e-9}} 0 {{({fall + EDGE_NS:g}+width)*1e-9}} {{vdd}})",
              "XB_WLEN S_WLEN WLEN_I VB 0 hokrel_inv wn=0.84 wp=1.68",
              "VS_D S_D 0 {vdd}",
              "XB_D S_D D VB 0 hokrel_inv wn=0.84 wp=1.68",
              "",
              "* the control's WLEN, PRE_N and WE gates and the data latch outputs",
              "XWB0 WLEN_I WLEN_D VDD 0 hokrel_inv wn=1.00 wp=2.00",
              "XWB1 WLEN_D WLEN   VDD 0 hokrel_inv wn=0.84 wp=1.68",
              "XPB1 WLEN_D PRE_N  VDD 0 hokrel_inv wn=1.00 wp=2.00",
              "XWE0 WLEN   VDD WE_N VDD 0 hokrel_nand2 wn=0.42 wp=0.42",
              "XWE1 WE_N   WE     VDD 0 hokrel_inv wn=1.50 wp=3.00",
              "XDN  D DN  VDD 0 hokrel_inv wn=0.84 wp=1.68",
              "XDNL D DNL VDD 0 hokrel_inv wn=0.84 wp=1.68",
              "CWWLEN WLEN  0 5f",
              "CWPRE  PRE_N 0 3f",
              "CWWE   WE    0 3f",
              "",
              "* the selected high predecode gate, with the other four gates on WLEN",
              "XH0 VDD VDD WLEN NH VDD 0 hokrel_nand3 wn=0.84 wp=0.64",
              *[f"XH{gate} 0 VDD WLEN NX{gate} VDD 0 hokrel_nand3 wn=0.84 wp=0.64" for gate in range(1, 5)],
              "XIH NH 0 PH VDD 0 hokrel_nor2 wn=0.84 wp=1.50",
              "CWPH PH 0 5f",
              "",
              "* row driver, with the other three final gates of its group on PH",
              "VPL PL 0 {vdd}",
              "XRD PL PH WL VDD VDD 0 hokrel_row_driver",
              *[f"XG{gate} 0 PH NY{gate} VDD 0 hokrel_nand2 wn=1.20 wp=1.00" for gate in range(1, 4)],
              "",
              "* the extracted column, and the row-15 cells of the other fifteen",
              f"XCOL {' '.join('WL' if r == row else '0' for r in range(16))} PRE_N DN WE 0 ST SC VDD VDD 0 "
              "hokrel_column"]
    lines += [f"XL{load} WL PRE_N DNL WE 0 ST{load} SC{load} VDD VDD 0 model_column" for load in range(15)]
    lines += [""] + path_subcircuit()[:path_subcircuit().index(".ends model_column") + 1] + [""]
    conditions = [f"v(xcol.xc{r}_{side})={level if r == row else opposite(level)}"
                  for r in range(16) for side, level in (("q", "{vdd}"), ("qb", "0"))]
    conditions += [f"v(xl{load}.xc{row}.{side})={level}" for load in range(15)
                   for side, level in (("q", "{vdd}"), ("qb", "0"))]
    lines += ["* ones in row 15, zeros in the rest of the column"]
    for start in range(0, len(conditions), 6):
        lines.append((".ic " if start == 0 else "+ ") + " ".join(conditions[start:start + 6]))
    lines += [""] + saved(["v(WL)", f"v(xcol.xc{row}_q)", f"v(xcol.xc{row}_qb)", "v(xcol.bl)"])

    # The ends first, then the bisection. The pulse is set by alter, which
    # keeps the expanded deck and the run's mismatch. A flip is a cell held
    # the other way at the end of the run, with PRE_N back on the bitlines.
    judge = FLIP_START_NS + 2 * EDGE_NS + FLIP_SETTLE_NS
    body = [".control", "set num_threads=1",
            "* vectors of the constant plot, which every run sees",
            f"let low = {low:g}", f"let high = {high:g}", "let width = 0", "let step = -2",
            "let vsup = @vbench[dc]", "let half = vsup / 2", "let flip_ns = 0", "let ends = 0", "let bitline_v = 0",
            f"while step < {FLIP_STEPS}",
            "  let width = (low + high) / 2",
            "  if step = -2", "    let width = low", "  end",
            "  if step = -1", "    let width = high", "  end",
            f"  let lower = ({fall:g} + width) * 1e-9",
            f"  let upper = ({fall + EDGE_NS:g} + width) * 1e-9",
            f"  alter @vs_wlen[pwl] = [ 0 $&vsup {rise:g}e-9 $&vsup {fall:g}e-9 0 $&lower 0 $&upper $&vsup ]",
            f"  let stop = ({judge:g} + width) * 1e-9",
            "  tran 20p $&stop",
            "  let last = length(time) - 1",
            f"  let held = v(xcol.xc{row}_qb)[last] - v(xcol.xc{row}_q)[last]",
            "  echo search $&width ns: held $&held V",
            "  if held > half",
            "    meas tran wordline_rise when v(WL)=$&half rise=1",
            "    meas tran wordline_fall when v(WL)=$&half fall=1",
            "    let high = width",
            "    let flip_ns = (wordline_fall - wordline_rise) * 1e9",
            "    let bitline_v = v(xcol.bl)[last]",
            "    if step = -1", "      let ends = ends + 1", "    end",
            "  else",
            "    let low = width",
            "    if step = -2", "      let ends = ends + 1", "    end",
            "  end",
            "  destroy",
            "  let step = step + 1",
            "end",
            "print ends", "print flip_ns", "print bitline_v",
            "quit", ".endc", ".end"]
    return lines + body


def write_pulse_bench():
    """The slice's read path, awake and idle, with every input at its write
    level from the start and one CLK edge."""
    row, column = CRITICAL_ROW, CRITICAL_COLUMN
    cycle = Cycle(WRITE_EDGE_NS, 2 * WRITE_EDGE_NS, write=True, address=row, data=0x0000)
    ones = lambda r, c: "{vdd}" if r == row else "0"
    lines = head("Hokrel write pulse", "wordline pulse of the macro's write of the critical cell")
    lines = [line.replace("hokrel_slice", "model_path") for line in lines if "hokrel_slice.spice" not in line]
    lines += path_subcircuit() + stimulus([cycle], cycle.levels(), clock_high_ns=2.5) + [""]
    lines += path_conditions(awake(ones, lambda bit: "0"))
    cell = f"xdut.xcol{column}.xc{row}"
    lines += saved(["v(VDD)", "v(xdut.ready)", "v(xdut.wlen)", f"v(xdut.wl{row})", f"v({cell}_q)", f"v({cell}_qb)"])
    lines += [f".tran 20p {WRITE_END_NS:g}n", ""]
    at = f"at={WRITE_END_NS - 0.1:g}n"
    body = idle_check() + [
        f"meas tran wordline_rise when v(xdut.wl{row})=$&half rise=1",
        f"meas tran wordline_fall when v(xdut.wl{row})=$&half fall=1",
        f"meas tran cell_q find v({cell}_q) {at}",
        f"meas tran cell_qb find v({cell}_qb) {at}",
        "let pulse_ns = (wordline_fall - wordline_rise) * 1e9",
        "let written = 0",
        "if cell_qb - cell_q > half", "  let written = 1", "end",
        "print pulse_ns", "print written", "print cell_q", "print cell_qb"]
    return lines + control(body)

def main():
    BENCHES.mkdir(exist_ok=True)
    (BENCHES / "read.sp").write_text("\n".join(read_bench()) + "\n")
    pattern, schedule = pattern_bench()
    (BENCHES / "pattern.sp").write_text("\n".join(pattern) + "\n")
    (BENCHES / "pattern_schedule.json").write_text(json.dumps(schedule, indent=1) + "\n")
    (BENCHES / "wake.sp").write_text("\n".join(wake_bench(False)) + "\n")
    (BENCHES / "wake_stopped.sp").write_text("\n".join(wake_bench(True)) + "\n")
    (BENCHES / "wake_early.sp").write_text("\n".join(wake_early_bench()) + "\n")
    (BENCHES / "sleep_entry.sp").write_text("\n".join(sleep_entry_bench()) + "\n")
    (BENCHES / "sleep_read.sp").write_text("\n".join(sleep_read_bench()) + "\n")
    (BENCHES / "capture.sp").write_text("\n".join(capture_bench()) + "\n")
    (BENCHES / "setup.sp").write_text("\n".join(setup_bench()) + "\n")
    (BENCHES / "model_path.sp").write_text("\n".join(model_path_bench()) + "\n")
    (BENCHES / "model_read.sp").write_text("\n".join(model_read_bench()) + "\n")
    (BENCHES / "read_path.sp").write_text("\n".join(read_path_bench()) + "\n")
    (BENCHES / "write_pulse.sp").write_text("\n".join(write_pulse_bench()) + "\n")
    (BENCHES / "write_flip.sp").write_text("\n".join(write_flip_bench()) + "\n")


if __name__ == "__main__":
    main()
