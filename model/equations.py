"""The column's output in one transition, as the real-number model computes it.

The output waits out a dead time, slews at the unboosted rate until the booster has turned on,
then at the code's rate, runs past the point where the linear loop would take over by a recovery
time, and then settles as the two-pole closed loop set by the loop's crossover and phase margin,
entered at a fitted share (the landing) of the slew rate.
A step that the loop can follow at the unboosted rate does not slew at all.
model/nougat_column.sv computes the same, and tests/test_model_equations.py holds them equal.
"""

import math
from dataclasses import dataclass


@dataclass
class Loop:
    """Closed loop of T(s) = unity / (s (1 + s lag)), in rad/s and s."""

    unity: float
    lag: float

    @classmethod
    def from_crossover(cls, crossover_hz, margin_deg):
        crossover = 2 * math.pi * crossover_hz
        if crossover <= 0 or not 0 < margin_deg < 180:
            raise ValueError(f"no loop from a crossover of {crossover_hz} Hz and {margin_deg} degrees")
        # The nulling resistor's zero can lift the margin past 90 degrees, which two poles can't
        # give; such a loop is taken as a one-pole loop at the same crossover.
        lag = math.tan(math.radians(90 - min(margin_deg, 90))) / crossover
        return cls(crossover * math.hypot(1, crossover * lag), lag)

    def error(self, start, slope, time):
        """Error at time of lag e'' + e' + unity e = 0, from error start and its slope."""
        if self.lag <= 0:
            return start * math.exp(-self.unity * time)
        discriminant = 1 - 4 * self.unity * self.lag
        if abs(discriminant) < 1e-9:
            decay = 1 / (2 * self.lag)
            return (start + (slope + decay * start) * time) * math.exp(-decay * time)
        if discriminant > 0:
            root = math.sqrt(discriminant)
            fast, slow = (-1 - root) / (2 * self.lag), (-1 + root) / (2 * self.lag)
            slow_part = (slope - start * fast) / (slow - fast)
            return slow_part * math.exp(slow * time) + (start - slow_part) * math.exp(fast * time)
        decay = 1 / (2 * self.lag)
        ring = math.sqrt(-discriminant) / (2 * self.lag)
        return math.exp(-decay * time) * (start * math.cos(ring * time) + (slope + decay * start) / ring * math.sin(ring * time))


@dataclass
class Slew:
    """Large-signal figures of one code and direction, in V/s and s."""

    rate: float
    unboosted: float
    turn_on: float
    dead: float
    recovery: float
    landing: float = 1.0


def transition(start, target, elapsed, slew, loop):
    """Output at elapsed seconds after a step of the column charge from start towards target."""
    distance = abs(target - start)
    sign = 1.0 if target >= start else -1.0
    if elapsed <= slew.dead or distance == 0:
        return start
    time = elapsed - slew.dead

    # slewing runs until the error falls to where the loop takes over, less the recovery
    error, rate, slewing = distance, 0.0, 0.0
    for stage, (speed, length) in enumerate(((slew.unboosted, slew.turn_on), (slew.rate, math.inf))):
        # a step the loop can follow unboosted never slews
        if stage == 0 and error <= speed / loop.unity:
            break
        handover = speed * (1 / loop.unity - slew.recovery)
        if error <= handover:
            break
        rate = speed
        span = min(length, (error - handover) / speed)
        if time <= slewing + span:
            return target - sign * (error - speed * (time - slewing))
        error -= speed * span
        slewing += span
        if span < length:
            break
    return target - sign * loop.error(error, -rate * slew.landing, time - slewing)
