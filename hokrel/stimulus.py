# ==============================================================================
# stimulus.py - pin waveforms and bench decks for the Hokrel slice
# ==============================================================================
"""Cycle lists become PWL sources behind inverter drivers.

Every pin of the macro is driven by a bench inverter on the bench supply VB
from an ideal PWL source, so the PWL carries the inverted level. Inputs change
half a period before their clock edge.
"""

import re
from dataclasses import dataclass, field

EDGE_NS = 0.1
HOLD_NS = 0.5
PINS = ["CEN", "WEN", "TM", "SLEEP"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]


@dataclass
class Cycle:
    """One clock cycle: rising edge at start_ns, inputs valid before it."""
    start_ns: float
    period_ns: float
    enable: bool = True
    write: bool = False
    address: int = 0
    data: int = 0
    tm: bool = False
    sleep: bool = False
    extra: dict = field(default_factory=dict)

    def levels(self):
        bits = {"CEN": not self.enable, "WEN": not self.write, "TM": self.tm, "SLEEP": self.sleep}
        bits.update({f"A{i}": bool(self.address >> i & 1) for i in range(4)})
        bits.update({f"D{i}": bool(self.data >> i & 1) for i in range(16)})
        bits.update(self.extra)
        return bits


def pwl(points):
    """A PWL value list from (time_ns, level) steps with EDGE_NS edges.

    ngspice only warns about a negative or non-increasing time point and then
    runs another waveform, so such steps are refused here."""
    text, level_now, emitted = [], None, None
    for time_ns, level in points:
        if time_ns < 0:
            raise ValueError(f"PWL step at {time_ns} ns, before the start of the run")
        if level_now is None:
            text.append(f"0 {level}")
            level_now, emitted = level, 0.0
        elif level != level_now:
            if time_ns <= emitted:
                raise ValueError(f"PWL step at {time_ns} ns does not come after the point at {emitted} ns")
            text.append(f"{time_ns:.4f}n {level_now}")
            text.append(f"{time_ns + EDGE_NS:.4f}n {level}")
            level_now, emitted = level, time_ns + EDGE_NS
    return " ".join(text)


def high_time(cycle, high_ns, low_ns=None):
    """CLK high time of a cycle: high_ns, or its period less low_ns, or half
    its period."""
    if low_ns is not None:
        high_ns = cycle.period_ns - low_ns
        if high_ns <= EDGE_NS or low_ns <= EDGE_NS:
            raise ValueError(f"CLK low for {low_ns} ns leaves no clock pulse in a {cycle.period_ns} ns cycle")
    return high_ns or cycle.period_ns / 2


def pin_steps(cycles, pin, initial, high_ns=None):
    """(time, bit) steps for one pin. A cycle's inputs change HOLD_NS after the
    previous clock falls, the first cycle's half a period before its edge."""
    steps = [(0.0, initial)]
    previous = None
    for cycle in cycles:
        if previous is None:
            change = cycle.start_ns - cycle.period_ns / 2
        else:
            change = previous.start_ns + high_time(previous, high_ns) + HOLD_NS
        steps.append((change, cycle.levels()[pin]))
        previous = cycle
    return steps


def clock_steps(cycles, high_ns=None, low_ns=None):
    steps = [(0.0, False)]
    for cycle in cycles:
        steps.append((cycle.start_ns, True))
        steps.append((cycle.start_ns + high_time(cycle, high_ns, low_ns), False))
    return steps


def rising_edges(steps, from_ns, to_ns):
    """Rising steps of a pin with from_ns <= time < to_ns."""
    if to_ns <= from_ns:
        raise ValueError(f"window {from_ns} to {to_ns} ns is empty")
    rises, level = 0, None
    for time_ns, bit in steps:
        if not isinstance(bit, bool):
            raise ValueError(f"pin level {bit!r} at {time_ns} ns is not a bit")
        if level is False and bit and from_ns <= time_ns < to_ns:
            rises += 1
        level = bit
    return rises


def source_level(bit):
    """Inverted source level of a pin bit; a string is taken as the level itself."""
    if isinstance(bit, str):
        return bit
    return "0" if bit else "{vdd}"


# a clock buffer for the CLK pin's 45 fF of latch clock devices and wire
CLOCK_DRIVE = 4


def driver_lines(name, steps, drive=1, probe=False):
    """A PWL source and bench inverter for one pin; the source is inverted.
    With probe, a 0 V source VPIN_name carries the pin current, positive into
    the macro."""
    if not re.fullmatch(r"[A-Za-z]\w*", name):
        raise ValueError(f"pin name {name!r} is not a node name")
    levels = [(t, source_level(bit)) for t, bit in steps]
    output = f"DRV_{name}" if probe else name
    lines = [f"VS_{name} S_{name} 0 PWL({pwl(levels)})",
             f"XB_{name} S_{name} {output} VB 0 hokrel_inv wn={0.84 * drive:.2f} wp={1.68 * drive:.2f}"]
    if probe:
        lines.append(f"VPIN_{name} DRV_{name} {name} 0")
    return lines


def stimulus(cycles, initial=None, clock_high_ns=None, sleep_steps=None, probes=False):
    initial = initial or {}
    lines = ["* pin drivers" + (", each through a 0 V current probe" if probes else "")]
    lines += driver_lines("CLK", clock_steps(cycles, clock_high_ns), drive=CLOCK_DRIVE, probe=probes)
    for pin in PINS:
        lines += driver_lines(pin, stimulus_steps(cycles, pin, initial, clock_high_ns, sleep_steps), probe=probes)
    return lines


def stimulus_steps(cycles, pin, initial=None, clock_high_ns=None, sleep_steps=None):
    """The steps that stimulus() drives on one pin, CLK included."""
    if pin == "CLK":
        return clock_steps(cycles, clock_high_ns)
    if pin == "SLEEP" and sleep_steps is not None:
        return sleep_steps
    return pin_steps(cycles, pin, (initial or {}).get(pin, pin in ("CEN", "WEN")), clock_high_ns)


# ------------------------------------------------------------------------------
# pins launched by flip-flops
# ------------------------------------------------------------------------------
FLOP = "sky130_fd_sc_hd__dfxtp_1"
LAUNCH_LEAD_NS = 2.0
# setup bench, every corner, schematic: 0.025 to 0.048 ns
CLOCK_LAG_NS = 0.03


def launch_steps(cycles, pin):
    """(time, bit) steps at the D input of the flip-flop that drives pin.

    The flop takes a cycle's level on the edge before that cycle, so the pin
    changes one clock-to-Q after the edge that samples the previous level. The
    first cycle's edge only loads the flops, and the last cycle's level is
    launched by the last edge and never sampled."""
    if len(cycles) < 3:
        raise ValueError("a launched stimulus needs a loading edge, a cycle and a following level")
    steps = [(0.0, cycles[1].levels()[pin])]
    for current, following in zip(cycles[1:-1], cycles[2:]):
        if following.start_ns - current.start_ns <= LAUNCH_LEAD_NS:
            raise ValueError(f"cycles at {current.start_ns} and {following.start_ns} ns leave no time to load D")
        steps.append((current.start_ns - LAUNCH_LEAD_NS, following.levels()[pin]))
    return steps


def launched_stimulus(cycles, sleep_steps, clock_low_ns=None):
    """Every input but SLEEP comes from a kit flip-flop on the macro's CLK net.
    The clock driver is sized for the macro and the flops' clock pins."""
    lines = ["* clock, every cycle but the last, which only sets levels"]
    lines += driver_lines("CLK", clock_steps(cycles[:-1], low_ns=clock_low_ns), drive=CLOCK_DRIVE)
    lines += ["", "* sleep", *driver_lines("SLEEP", sleep_steps), "", "* flip-flops on CLK, Q straight to the pins"]
    for pin in PINS:
        if pin == "SLEEP":
            continue
        lines += driver_lines(f"{pin}_F", launch_steps(cycles, pin))
        lines.append(f"XFF_{pin} CLK {pin}_F 0 0 VB VB {pin} {FLOP}")
    return lines


# ------------------------------------------------------------------------------
# pins that change a set time before each edge
# ------------------------------------------------------------------------------
def lead_steps(cycles, pin, lead_ns, clock_low_ns=None):
    """(time, bit) steps for one pin that takes each cycle's level lead_ns
    before its edge; the first cycle's level holds from the start."""
    if lead_ns <= 0:
        raise ValueError(f"lead of {lead_ns} ns on {pin} is not before the edge")
    steps = [(0.0, cycles[0].levels()[pin])]
    for previous, cycle in zip(cycles, cycles[1:]):
        change = cycle.start_ns - lead_ns
        if change <= previous.start_ns + high_time(previous, None, clock_low_ns):
            raise ValueError(f"{pin} would change at {change} ns, while CLK is still high")
        steps.append((change, cycle.levels()[pin]))
    return steps


def timed_stimulus(cycles, leads, sleep_steps, clock_low_ns=None):
    """Each pin group changes its own lead before the edge, as seen at the
    pins. The CLK pin lags its source by CLOCK_LAG_NS more than a data pin, so
    the sources move that much later; the setup bench measures the lead."""
    lines = ["* clock", *driver_lines("CLK", clock_steps(cycles, low_ns=clock_low_ns), drive=CLOCK_DRIVE)]
    lines += ["", "* sleep", *driver_lines("SLEEP", sleep_steps), "", "* inputs"]
    for pin in PINS:
        if pin != "SLEEP":
            lead_ns = leads[pin_group(pin)] - CLOCK_LAG_NS
            lines += driver_lines(pin, lead_steps(cycles, pin, lead_ns, clock_low_ns))
    return lines


def pin_group(pin):
    """A, D, CEN, WEN or TM."""
    return pin.rstrip("0123456789")
