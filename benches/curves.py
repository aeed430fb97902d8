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
    """Largest squares in the two lobes of a butterfly.

    The first curve is QB read while Q is forced, the second Q read while QB is forced. An
    axis-aligned square between two falling curves touches them at opposite corners of its
    diagonal, so along each line Q - QB = d the side is the difference of the two curves' Q.
    s(d) is positive in the stored-0 lobe and negative in the stored-1 lobe; the lobes meet at
    the metastable point, where s falls through zero. With no such point the cell holds one value
    only, and the other lobe is zero."""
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

    # metastable points: s falls from positive to negative
    falls = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    best = Lobes(0.0, 0.0)
    for k in falls:
        left = k
        while left > 0 and s[left - 1] > 0:
            left -= 1
        right = k + 1
        while right < count - 1 and s[right + 1] < 0:
            right += 1
        candidate = Lobes(float(s[left:k + 1].max()), float(-s[k + 1:right + 1].min(initial=0.0)))
        if candidate.smaller > best.smaller or (candidate.smaller == best.smaller and max(candidate.q0, candidate.q1) > max(best.q0, best.q1)):
            best = candidate
    if len(falls) == 0:
        # one stable state: its region is the whole side of s that is not zero
        best = Lobes(float(max(s.max(), 0.0)), 0.0) if s.max() > -s.min() else Lobes(0.0, float(max(-s.min(), 0.0)))
    return best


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
    for _ in range(steps):
        middle = (low + high) / 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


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
