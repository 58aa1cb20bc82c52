"""The written weights and counted activations of the column and mismatch benches.

A period starts with CLK rising (reset) and CLK falls at its middle (transfer). Writes happen early
in a reset phase with every X low; the activations then rise, and they fall 5 ns after CLK falls.
"""

from dataclasses import dataclass, field

CELLS = 16
ZERO_CELL = 10

# Times inside a period, in ns from CLK rising
DATA_A = 5
WRITE_A = (10, 30)
DATA_B = 40
WRITE_B = (45, 65)
PROBE = 90
RISE_AFTER_WRITE = 100
RISE = 20
FALL_AFTER_CLOCK_FALL = 5
EDGE = 0.2


@dataclass
class Period:
    writes: list = field(default_factory=list)  # (data bit, cells) in slot order
    active: tuple = ()                          # cells whose X is high

    def rise_ns(self):
        return RISE_AFTER_WRITE if self.writes else RISE


def weights_after(periods, upto, start=None):
    """The weights stored after the writes of period upto; None where a latch was never written."""
    weights = list(start or [None] * CELLS)
    for period in periods[: upto + 1]:
        for bit, cells in period.writes:
            for cell in cells:
                weights[cell] = bit
    return weights


def expected_count(periods, index):
    weights = weights_after(periods, index)
    if any(weights[cell] is None for cell in periods[index].active):
        raise ValueError(f"period {index} counts a cell that was never written")
    return sum(weights[cell] for cell in periods[index].active)


def column_periods():
    """Complement first, then the pattern with one zero cell, counts 0 to 14, then the zero cell rewritten for 16."""
    ones = tuple(cell for cell in range(CELLS) if cell != ZERO_CELL)
    every = tuple(range(CELLS))
    periods = [
        Period(writes=[(0, ones), (1, (ZERO_CELL,))], active=every),
        Period(writes=[(1, ones), (0, (ZERO_CELL,))], active=every),
    ]
    for count in range(CELLS - 1):
        active = ones[:count] + ((ZERO_CELL,) if count % 2 else ())
        periods.append(Period(active=active))
    periods.append(Period(writes=[(1, (ZERO_CELL,))], active=every))
    return periods


def mismatch_periods():
    """All ones written from their complement, then counts 0, 8 and 16."""
    every = tuple(range(CELLS))
    return [
        Period(writes=[(0, every)], active=()),
        Period(writes=[(1, every)], active=()),
        Period(active=every[:8]),
        Period(active=every),
    ]
