# Butterfly lobes, write trips and bisection

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """The data can't give the figure."""


class ConvergenceFailure(MeasureError):
    """A sweep reached a point that is not a solution of the branch it was following."""


@dataclass
class Lobes:
    q0: float       # square in the lobe where Q is low (stored 0)
    q1: float       # square in the lobe where Q is high (stored 1)

    @property
    def smaller(self):
        return min(self.q0, self.q1)


def _checked(name, *arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    lengths = {len(a) for a in arrays}
    if len(lengths) != 1:
        raise MeasureError(f"{name}: vectors of unequal length {sorted(lengths)}")
    if lengths.pop() < 3:
        raise MeasureError(f"{name}: fewer than three points")
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise MeasureError(f"{name}: values that are not finite")
    return arrays


def lobes(q_forced, qb_read, qb_forced, q_read, resolution=1e-4):
    """Largest squares in the eyes of the two stored values of a butterfly.

    The first curve is QB read while Q is forced, the second Q read while QB is forced. An
    axis-aligned square between two falling curves touches them at opposite corners of its
    diagonal, so along each line Q - QB = d the side is the difference of the two curves' Q.
    Where s(d) rises through zero the curves cross at a stable point, and where it falls, at a
    metastable one. The stored 0 is the leftmost stable point and the stored 1 the rightmost, each
    only where Q and QB are at least VDD/4 apart with its sign; an end of the range at which s
    still has the sign of that value's eye stands for a crossing beyond it. Each value's eye runs
    from its stable point to the nearest metastable point, and a value without a stable point, or
    whose eye meets no metastable point, has a lobe of zero. With no metastable point at all the
    cell keeps one value, whose lobe is the whole side of s, as in a write that has tripped.

    At a cold corner and a low supply the transfer curves are not monotonic and can cross five
    times, with a third stable point between the two values. The eyes next to it belong to no
    stored value and are not counted."""
    x_a, y_a = _checked("first curve", q_forced, qb_read)
    y_b, x_b = _checked("second curve", qb_forced, q_read)
    d_a = x_a - y_a
    d_b = x_b - y_b
    order = np.argsort(d_b)
    d_b, x_b = d_b[order], x_b[order]
    if np.any(np.diff(d_a) <= 0) or np.any(np.diff(d_b) <= 0):
        raise MeasureError("a transfer curve rises by more than its sweep step; it is not an inverter's")
    low, high = max(d_a[0], d_b[0]), min(d_a[-1], d_b[-1])
    if high <= low:
        raise MeasureError("the two curves do not overlap")
    count = max(int((high - low) / resolution), 2) + 1
    d = np.linspace(low, high, count)
    s = np.interp(d, d_a, x_a) - np.interp(d, d_b, x_b)
    apart = max(q_forced[-1], qb_forced[-1]) / 4

    # runs of one sign: the stored-0 eye is positive, the stored-1 eye negative
    positive = s > 0
    edges = np.nonzero(positive[1:] != positive[:-1])[0] + 1
    runs = list(zip(np.concatenate([[0], edges]), np.concatenate([edges, [count]])))
    if not any(positive[a] and b < count for a, b in runs):
        # no metastable point: the one stable point keeps its value, with the whole side as its lobe
        stable = d[runs[-1][0]] if positive[-1] else d[-1]
        return Lobes(float(max(s.max(), 0.0)) if stable <= -apart else 0.0,
                     float(max(-s.min(), 0.0)) if stable >= apart else 0.0)

    q0 = q1 = 0.0
    a, b = next((a, b) for a, b in runs if positive[a])
    if d[a] <= -apart and b < count:
        q0 = float(s[a:b].max())
    a, b = [(a, b) for a, b in runs if not positive[a]][-1]
    if d[b - 1] >= apart and a > 0:
        q1 = float(-s[a:b].min())
    return Lobes(q0, q1)


def bisect(holds, low, high, steps):
    """Least value in [low, high] at which holds() is true, to (high - low) / 2**steps.

    holds(high) must be true and holds(low) false; the search takes exactly steps more calls and
    returns the upper end of its last interval, the lowest value seen to hold."""
    if steps < 1:
        raise MeasureError("the bisection needs at least one step")
    if not holds(high):
        raise MeasureError(f"does not hold at the upper end, {high:g}")
    if holds(low):
        raise MeasureError(f"still holds at the lower end, {low:g}")
    return narrow(holds, low, high, steps)[1]


def narrow(holds, low, high, steps):
    """The last interval (low, high) of steps halvings of [low, high], at whose ends holds() is
    false and true."""
    for _ in range(steps):
        middle = (low + high) / 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return low, high


@dataclass
class Trip:
    level: float    # bit-line level at which the cell flips
    start: float
    end: float


def write_trip(wbl, q, qb, writing):
    """Bit-line level at which a write of `writing` (0 or 1) flips the cell.

    The sweep must start with the opposite value held, so Q - QB has the sign of not writing, and
    must end with the written value. The trip is where Q - QB crosses zero, interpolated within
    the step."""
    wbl, q, qb = _checked("write sweep", wbl, q, qb)
    if writing not in (0, 1):
        raise MeasureError(f"a write is of 0 or 1, not {writing!r}")
    steps = np.abs(np.diff(wbl))
    if np.any(steps == 0):
        raise MeasureError("the write sweep repeats a level")
    direction = np.sign(wbl[-1] - wbl[0])
    if np.any(np.sign(np.diff(wbl)) != direction):
        raise MeasureError("the write sweep is not monotonic")
    held = q - qb if writing == 0 else qb - q
    if held[0] <= 0:
        raise MeasureError(f"the write-{writing} sweep starts with {writing} already held (Q = {q[0]:.3f} V, QB = {qb[0]:.3f} V)")
    flipped = np.nonzero(held <= 0)[0]
    if len(flipped) == 0:
        raise MeasureError(f"the write-{writing} sweep never trips (Q = {q[-1]:.3f} V, QB = {qb[-1]:.3f} V at WBL = {wbl[-1]:.3f} V)")
    k = flipped[0]
    if np.any(held[k:] > 0):
        raise MeasureError(f"the write-{writing} sweep flips back after tripping")
    fraction = held[k - 1] / (held[k - 1] - held[k])
    level = wbl[k - 1] + fraction * (wbl[k] - wbl[k - 1])
    return Trip(float(level), float(wbl[0]), float(wbl[-1]))


def last_held(vdd, q, qb, stored, is_open):
    """Lowest supply of a downward sweep at which the stored value is still held.

    The supply may stay level for some points before it falls.
    A point holds the value when Q - QB has its sign and is at least VDD/4 apart. The first point
    that does not hold ends the retention, unless Q and QB are within VDD/4 of each other while
    is_open(vdd) says the butterfly there still has both lobes: that is a jump to the metastable
    point, a failure of the solver and not of the cell, and raises ConvergenceFailure."""
    vdd, q, qb = _checked("retention sweep", vdd, q, qb)
    if stored not in (0, 1):
        raise MeasureError(f"a stored value is 0 or 1, not {stored!r}")
    if np.any(np.diff(vdd) > 0) or vdd[-1] >= vdd[0]:
        raise MeasureError("the retention sweep does not run downward")
    apart = (q - qb) if stored else (qb - q)
    held = apart >= vdd / 4
    if not held[0]:
        raise MeasureError(f"the retention sweep of a stored {stored} starts with Q = {q[0]:.3f} V and "
                           f"QB = {qb[0]:.3f} V at {vdd[0]:.3f} V")
    lost = np.nonzero(~held)[0]
    if len(lost) == 0:
        return float(vdd[-1])
    k = lost[0]
    if abs(q[k] - qb[k]) < vdd[k] / 4 and is_open(float(vdd[k])):
        raise ConvergenceFailure(f"the retention sweep of a stored {stored} reached Q = {q[k]:.3f} V, QB = {qb[k]:.3f} V "
                                 f"at {vdd[k]:.3f} V, where the butterfly still has both lobes: a jump to the "
                                 "metastable point, not a flip")
    return float(vdd[k - 1])


def crossing(time, values, level, rising, after=None):
    """First time, at or after `after`, at which values pass through level in the given sense,
    interpolated within the step."""
    time, values = _checked("waveform", time, values)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time axis does not rise")
    sense = "rises" if rising else "falls"
    start = time[0] if after is None else after
    if rising:
        passes = (values[:-1] < level) & (values[1:] >= level)
    else:
        passes = (values[:-1] > level) & (values[1:] <= level)
    found = np.nonzero(passes & (time[1:] >= start))[0]
    if len(found) == 0:
        raise MeasureError(f"the waveform never {sense} through {level:.4g} after {start:.4g}")
    k = found[0]
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return float(max(time[k] + fraction * (time[k + 1] - time[k]), start))


def edge_delay(time, trigger, target, trigger_level, target_level, trigger_rising, target_rising):
    """Time from the trigger's first edge through its level to the target's next edge through its
    own. At the trigger the target must still lie on the side it leaves, so a target whose edge
    has the other sense, or has already happened, fails instead of giving a delay."""
    start = crossing(time, trigger, trigger_level, trigger_rising)
    at_start = float(np.interp(start, time, target))
    before = at_start < target_level if target_rising else at_start > target_level
    if not before:
        side = "below" if target_rising else "above"
        raise MeasureError(f"the target is at {at_start:.4g} at the trigger, not {side} {target_level:.4g}: "
                           f"its edge does not {'rise' if target_rising else 'fall'} from there")
    return crossing(time, target, target_level, target_rising, after=start) - start
