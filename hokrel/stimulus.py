# ==============================================================================
# stimulus.py - pin waveforms and bench decks for the Hokrel slice
# ==============================================================================
"""Cycle lists become PWL sources behind inverter drivers.

Every pin of the macro is driven by a bench inverter on the bench supply VB
from an ideal PWL source, so the PWL carries the inverted level. Inputs change
half a period before their clock edge.
"""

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


def high_time(cycle, high_ns):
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


def clock_steps(cycles, high_ns=None):
    steps = [(0.0, False)]
    for cycle in cycles:
        steps.append((cycle.start_ns, True))
        steps.append((cycle.start_ns + high_time(cycle, high_ns), False))
    return steps


def source_level(bit):
    """Inverted source level of a pin bit; a string is taken as the level itself."""
    if isinstance(bit, str):
        return bit
    return "0" if bit else "{vdd}"


def driver_lines(name, steps):
    """A PWL source and bench inverter for one pin; the source is inverted."""
    levels = [(t, source_level(bit)) for t, bit in steps]
    return [f"VS_{name} S_{name} 0 PWL({pwl(levels)})",
            f"XB_{name} S_{name} {name} VB 0 hokrel_inv wn=0.84 wp=1.68"]


def stimulus(cycles, initial=None, clock_high_ns=None, sleep_steps=None):
    initial = initial or {}
    lines = ["* pin drivers"]
    lines += driver_lines("CLK", clock_steps(cycles, clock_high_ns))
    for pin in PINS:
        if pin == "SLEEP" and sleep_steps is not None:
            steps = sleep_steps
        else:
            steps = pin_steps(cycles, pin, initial.get(pin, pin in ("CEN", "WEN")), clock_high_ns)
        lines += driver_lines(pin, steps)
    return lines
