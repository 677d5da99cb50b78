import math

from hatch.measure import MeasureError


def fit_law(codes, frequencies):
    """f = f0 * step ** code, fitted in log by least squares over the measured codes."""
    points = list(zip(codes, frequencies))
    if len({code for code, _ in points}) < 2:
        raise MeasureError("the frequency law needs at least two distinct codes")
    for code, frequency in points:
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"code {code}: frequency {frequency!r} is not a positive number")
    n = len(points)
    mean_code = sum(code for code, _ in points) / n
    mean_log = sum(math.log(frequency) for _, frequency in points) / n
    slope = (sum((code - mean_code) * (math.log(frequency) - mean_log) for code, frequency in points)
             / sum((code - mean_code) ** 2 for code, _ in points))
    if slope <= 0:
        raise MeasureError("the measured frequency does not rise with the code")
    return math.exp(mean_log - slope * mean_code), math.exp(slope)


def frequency_for_current(points, current):
    """Frequency at which the stage draws current, from (frequency, current) points.

    The current is interpolated, or extrapolated, as a power of the frequency between the two
    points that bracket it, or the two nearest to it.
    """
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError("the stage's current needs at least two frequencies")
    for frequency, drawn in points:
        if not (frequency > 0 and drawn > 0 and math.isfinite(drawn)):
            raise MeasureError(f"at {frequency:.4g} Hz the stage drew {drawn!r} A, not a positive current")
    if any(b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise MeasureError("the stage's input current does not rise with the frequency")
    pairs = list(zip(points, points[1:]))
    low, high = next(((a, b) for a, b in pairs if a[1] <= current <= b[1]),
                     pairs[0] if current < points[0][1] else pairs[-1])
    exponent = math.log(high[1] / low[1]) / math.log(high[0] / low[0])
    return low[0] * (current / low[1]) ** (1 / exponent)


def nearest_level(levels, frequency_of_level, frequency):
    """The level whose frequency is nearest, in ratio, to the one wanted."""
    return min(levels, key=lambda level: (abs(math.log(frequency_of_level(level) / frequency)), level))


def level_step(deviation, volts_per_level):
    """Levels to move so that the input returns to its pair: up when it sits above."""
    if not (volts_per_level > 0):
        raise MeasureError(f"input step per level {volts_per_level!r} V is not positive")
    return int(round(deviation / volts_per_level))


def settled_after(edges, tolerance=0.03, tail=3):
    """First edge from which every period lies within tolerance of the mean of the last tail."""
    if len(edges) < tail + 2:
        raise MeasureError(f"{len(edges)} edges: at least {tail + 2} needed to see the clock settle")
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if any(not (math.isfinite(period) and period > 0) for period in periods):
        raise MeasureError("edges are not in rising order")
    final = sum(periods[-tail:]) / tail
    off = [index for index, period in enumerate(periods) if abs(period - final) > tolerance * final]
    start = off[-1] + 1 if off else 0
    if start > len(periods) - tail:
        raise MeasureError("the clock has not settled by the end of the record")
    return edges[start]


def running_to(edges, end, periods=2):
    """Refuses a clock that stopped: its last edge must lie within periods of its final period of end."""
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges: the clock never ran")
    final = edges[-1] - edges[-2]
    if not (final > 0 and end >= edges[-1]):
        raise MeasureError("edges are not in rising order or lie past the record")
    if end - edges[-1] > periods * final:
        raise MeasureError(f"the clock stopped: no edge in the last {(end - edges[-1]) * 1e6:.3g} us, "
                           f"{final * 1e6:.3g} us a period before")
    return edges[-1]


def moved_toward(step, vin_before, vin_after, target, tolerance):
    """True when a level step moved the input toward its pair, as a step of the level must.

    A higher level draws more input current and so lowers VIN: a step up must lower it and a
    step down must raise it. A move within tolerance counts as no move either way.
    """
    values = (vin_before, vin_after, target, tolerance)
    if not all(math.isfinite(value) for value in values) or tolerance < 0:
        raise MeasureError(f"input voltages {values!r} are not all finite")
    if step == 0:
        raise MeasureError("a correction of zero levels moves nothing")
    moved = vin_after - vin_before
    if abs(moved) <= tolerance:
        return False
    if (moved < 0) != (step > 0):
        return False
    return abs(vin_after - target) < abs(vin_before - target)
