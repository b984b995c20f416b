# ==============================================================================
# benches.py - writes the slice benches and the pattern schedule
# ==============================================================================
"""Run as `python3 -m hokrel.benches` from the project root."""

import json
from pathlib import Path

from .stimulus import EDGE_NS, Cycle, pwl, stimulus

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEVELS = ["hokrel_dout", "hokrel_row_driver", "hokrel_predecode", "hokrel_column",
          "hokrel_column_load", "hokrel_replica", "hokrel_sense_timing", "hokrel_control",
          "hokrel_header", "hokrel_slice"]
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


def deep_sleep(stored):
    """Initial conditions of deep sleep: VVDD off, cells as stored, always-on latches set."""
    conditions = ["v(xdut.vvdd)=0", "v(xdut.xhdr.slq)={vdd}", "v(xdut.xhdr.slqb)=0",
                  "v(xdut.xhdr.rdq)=0", "v(xdut.xhdr.rdqn)={vdd}"]
    for row, column, node in simulated_cells():
        level = stored(row, column)
        inverse = {"0": "{vdd}", "{vdd}": "0"}.get(level, level.replace("half", "(1-half)"))
        conditions += [f"v({node}.q)={level}", f"v({node}.qb)={inverse}"]
    lines = ["* deep sleep start"]
    for start in range(0, len(conditions), 6):
        lines.append((".ic " if start == 0 else "+ ") + " ".join(conditions[start:start + 6]))
    return lines + [""]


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


def bit_checks(name, word, at_ns, counter="bad"):
    """Control lines that count Q bits differing from word at a time."""
    checks = [f"meas tran {name}_{bit} find v(Q{bit}) at={at_ns}n" for bit in range(16)]
    for bit in range(16):
        relation = "<" if word >> bit & 1 else ">"
        checks += [f"if {name}_{bit} {relation} half", f"  let {counter} = {counter} + 1", "end"]
    return checks


# ------------------------------------------------------------------------------
# read bench
# ------------------------------------------------------------------------------
def worst_of(names, result="worst"):
    lines = [f"let {result} = {names[0]}"]
    for name in names[1:]:
        lines += [f"if {name} > {result}", f"  let {result} = {name}", "end"]
    return lines


def read_bench():
    row = CRITICAL_ROW
    first, second = 0x5555, 0xAAAA
    cycles = [Cycle(16, 10, write=True, address=row, data=first, tm=True),
              Cycle(26, 10, address=row),
              Cycle(36, 10, write=True, address=row, data=second, tm=True),
              Cycle(46, 20, address=row),
              Cycle(66, 10, address=row, tm=True)]
    lines = head("Hokrel read bench", "access, bitline split, screen ratio and energy of one word")
    lines += stimulus(cycles, sleep_steps=[(0.0, True), (RELEASE_NS, False)]) + [""]
    lines += deep_sleep(lambda r, c: "0")
    lines += saved(["v(VDD)", "v(CLK)", "v(xdut.sae)", "v(xdut.xcol15.bl)", "v(xdut.xcol15.blb)", "i(VDDS)"] + Q_TRACES)
    lines += [".tran 20p 72n", ""]
    body = ["let bad = 0",
            *bit_checks("qa", first, 35.5), *bit_checks("qb", second, 65.5), *bit_checks("qc", second, 71.5),
            "meas tran t_clk when v(CLK)=$&half rise=1 td=45n",
            "meas tran bl_prod find v(xdut.xcol15.bl) when v(xdut.sae)=$&half rise=1 td=46n",
            "meas tran blb_prod find v(xdut.xcol15.blb) when v(xdut.sae)=$&half rise=1 td=46n",
            "meas tran bl_screen find v(xdut.xcol15.bl) when v(xdut.sae)=$&half rise=1 td=66n",
            "meas tran blb_screen find v(xdut.xcol15.blb) when v(xdut.sae)=$&half rise=1 td=66n",
            "meas tran charge integ i(VDDS) from=46n to=66n"]
    body += [f"meas tran t_q{bit} when v(Q{bit})=$&half cross=1 td=46n" for bit in range(16)]
    body += worst_of([f"t_q{bit}" for bit in range(16)])
    body += ["if bad = 0",
             "  let access_ns = (worst - t_clk) * 1e9",
             "  let split_mv = (bl_prod - blb_prod) * 1000",
             "  let ratio_pct = 100 * (bl_screen - blb_screen) / (bl_prod - blb_prod)",
             "  let energy_pj = -charge * vsup * 1e12",
             "  print access_ns", "  print split_mv", "  print ratio_pct", "  print energy_pj",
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

    cycles, schedule = [], []
    for index in range(32):
        start = PATTERN_START_NS + index * PATTERN_PERIOD_NS
        row = index % 16
        write = index < 16
        word = checkerboard(row)
        cycle = Cycle(start, PATTERN_PERIOD_NS, write=write, address=row, data=word)
        cycle.extra = {f"D{bit}": data_level(word >> bit & 1) for bit in range(16)}
        cycles.append(cycle)
        schedule.append({"start_ns": start, "end_ns": start + PATTERN_PERIOD_NS,
                         "kind": "write" if write else "read", "address": row, "data": word,
                         "mask": 0xFFFF if row == CRITICAL_ROW else 1 << CRITICAL_COLUMN})
    end_ns = cycles[-1].start_ns + PATTERN_PERIOD_NS

    def stored(row, column):
        # the inverse of what half 0 writes, so every cell flips in both halves
        return "{vdd*half}" if checkerboard(row) >> column & 1 else "{vdd*(1-half)}"

    lines = head("Hokrel pattern bench", "checkerboard over its inverse (half 0) or the inverse over it (half 1)")
    lines += [".param half=0", ""]
    lines += stimulus(cycles, clock_high_ns=PATTERN_HIGH_NS, sleep_steps=[(0.0, True), (RELEASE_NS, False)]) + [""]
    lines += deep_sleep(stored)
    lines += saved(["v(VDD)"] + Q_TRACES + [f"v(xdut.wl{row})" for row in range(16)])
    lines += [f".tran 50p {end_ns:g}n", ""]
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


def cell_checks(at_ns, stored):
    lines = []
    for r, c, node in simulated_cells():
        relation = "<" if stored(r, c) else ">"
        lines += [f"meas tran cell_{r}_{c} find v({node}.q) at={at_ns:g}n",
                  f"if cell_{r}_{c} {relation} half", "  let flipped = flipped + 1", "end"]
    return lines


def wordline_checks(to_ns, counter="early"):
    """Control lines that count wordlines above 10% of VDD before a time."""
    lines = []
    for row in range(16):
        lines += [f"meas tran wl_{row} max v(xdut.wl{row}) from=0 to={to_ns:g}n",
                  f"if wl_{row} > low", f"  let {counter} = {counter} + 1", "end"]
    return lines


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
    lines += saved(["v(VDD)", "v(SLEEP)", "v(CLK)", "v(xdut.ready)", "v(xdut.vvdd)"] + Q_TRACES
                   + [f"v(xdut.wl{r})" for r in range(16)] + [f"v({node}.q)" for _, _, node in simulated_cells()])
    lines += [f".tran 20p {end_ns:g}n", ""]
    ones = [bit for bit in range(16) if word >> bit & 1]
    body = ["let bad = 0", "let flipped = 0", "let early = 0", "let low = 0.1 * vsup",
            *bit_checks("qr", word, end_ns - 0.1),
            *cell_checks(end_ns - 0.1, lambda r, c: checkerboard(r) >> c & 1),
            "meas tran t_release when v(SLEEP)=$&half fall=1",
            f"meas tran t_edge when v(CLK)=$&half rise=1 td={edge - 1:g}n",
            "meas tran t_ready when v(xdut.ready)=$&half rise=1"]
    body += [f"meas tran t_q{bit} when v(Q{bit})=$&half rise=1 td={edge - 1:g}n" for bit in ones]
    body += worst_of([f"t_q{bit}" for bit in ones])
    body += ["let before = t_edge - 0.1e-9"]
    for bit in range(16):
        body += [f"meas tran qlow_{bit} max v(Q{bit}) from=0 to=$&before",
                 f"if qlow_{bit} > low", "  let early = early + 1", "end"]
    body += wordline_checks(edge - 0.1)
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
             "else",
             "  echo first read wrong in $&bad bits, $&early bits or wordlines high before it, "
             "$&late forbidden edges after READY",
             "end"]
    return lines + control(body)


# ------------------------------------------------------------------------------
# sleep entry bench
# ------------------------------------------------------------------------------
# SLEEP timing to the rising CLK edge, at the pins. SLEEP high at least
# SLEEP_SETUP_NS before the edge cancels its cycle, SLEEP rising no earlier
# than SLEEP_HOLD_NS after the edge lets it complete, and in between either
# may happen, but never part of a write.
SLEEP_SETUP_NS = 0.4
SLEEP_HOLD_NS = 0.0
SLEEP_ENTRY_NS = 10.5
EARLIEST_OFFSET_NS = -2.0


def offset_sleep_driver(release_ns, rise_ns):
    """SLEEP released at release_ns and raised again at rise_ns plus the deck
    parameter offset, which must not be earlier than EARLIEST_OFFSET_NS."""
    if rise_ns + EARLIEST_OFFSET_NS <= release_ns + EDGE_NS:
        raise ValueError("SLEEP would rise before its release has ended")
    steps = pwl([(0.0, "0"), (release_ns, "{vdd}")])
    rise = f"{{({rise_ns:g}+offset)*1e-9}} {{vdd}} {{({rise_ns + EDGE_NS:g}+offset)*1e-9}} 0"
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
                   + [f"v({node}.{side})" for _, _, node in cells for side in ("q", "qb")])
    lines += [f".tran 20p {end_ns:g}n", ""]
    at = end_ns - 0.1
    body = ["let other = 0", "let unsettled = 0", "let new_bits = 0", "let solid = 0.8 * vsup", "let low = 0.1 * vsup",
            f"meas tran t_clk when v(CLK)=$&half rise=1 td={edge - 3:g}n",
            "meas tran t_sleep when v(SLEEP)=$&half rise=1",
            "meas tran offset_set find v(OFFSET) at=1n",
            f"meas tran vvdd_end find v(xdut.vvdd) at={at:g}n",
            f"meas tran t_off when v(xdut.vvdd)=$&low fall=1 td={edge:g}n",
            f"meas tran wordline_v max v(xdut.wl{row}) from={edge - 1:g}n to={end_ns:g}n"]
    for r, c, node in cells:
        name = f"{r}_{c}"
        body += [f"meas tran q_{name} find v({node}.q) at={at:g}n",
                 f"meas tran qb_{name} find v({node}.qb) at={at:g}n",
                 f"let held_{name} = q_{name} - qb_{name}",
                 f"if abs(held_{name}) < solid", "  let unsettled = unsettled + 1", "end"]
        if r == row:
            relation = ">" if word >> c & 1 else "<"
            body += [f"if held_{name} {relation} 0", "  let new_bits = new_bits + 1", "end"]
        else:
            relation = "<" if stored_word(r) >> c & 1 else ">"
            body += [f"if held_{name} {relation} 0", "  let other = other + 1", "end"]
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


def main():
    BENCHES.mkdir(exist_ok=True)
    (BENCHES / "read.sp").write_text("\n".join(read_bench()) + "\n")
    pattern, schedule = pattern_bench()
    (BENCHES / "pattern.sp").write_text("\n".join(pattern) + "\n")
    (BENCHES / "pattern_schedule.json").write_text(json.dumps(schedule, indent=1) + "\n")
    (BENCHES / "wake.sp").write_text("\n".join(wake_bench(False)) + "\n")
    (BENCHES / "wake_stopped.sp").write_text("\n".join(wake_bench(True)) + "\n")
    (BENCHES / "sleep_entry.sp").write_text("\n".join(sleep_entry_bench()) + "\n")


if __name__ == "__main__":
    main()
