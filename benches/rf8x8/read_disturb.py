# Read-disturb post: least Q of the held reads of 1 while D falls, alone and during a write

import os
import sys

import numpy as np

from benches.curves import MeasureError, crossing
from benches.report import main, read_groups, supply_of
from benches.rf8x8.decks import DATA, DISTURB_SAVED, FAR_ROW, RBL, ROWS, RWL, WRITE_ROW, groups, node

WINDOW = 50e-9      # s that each read is held after D falls, at least
HELD = 0.9          # a read is held while RWL is above this fraction of the supply


def waveforms(folder):
    table = read_groups(folder, "read_disturb", groups(DISTURB_SAVED), scale="time")
    return table.pop("time"), table


def least(time, waves, names, start, end):
    """Least level of the named waves between start and end."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points between {start:.4g} s and {end:.4g} s")
    return min(float(waves[name][inside].min()) for name in names)


def level_at(time, wave, at):
    return float(np.interp(at, time, wave))


def judge(time, waves, supply):
    """Least Q in each held read, once the sequence is shown to be the one asked for: D falls at
    least WINDOW before each read ends, and the second D fall writes a 0 over a 1 in WRITE_ROW.
    A read is held while RWL is above HELD of the supply, so the coupling of RWL's own edges into
    RBL, which comes with the start and end of a read and not with its hold, is left out."""
    half = supply / 2
    held = HELD * supply
    rwl = waves[RWL]
    first = crossing(time, rwl, held, rising=True)
    first_end = crossing(time, rwl, held, rising=False, after=first)
    second = crossing(time, rwl, held, rising=True, after=first_end)
    second_end = float(time[-1])

    data = waves["v(d0)"]
    alone = crossing(time, data, half, rising=False, after=first)
    during = crossing(time, data, half, rising=False, after=second)
    for name, fall, end in (("alone", alone, first_end), ("with a write", during, second_end)):
        if end - fall < WINDOW:
            raise MeasureError(f"the read {name} is held {(end - fall) * 1e9:.1f} ns after D falls, under "
                               f"{WINDOW * 1e9:.0f} ns")
    if alone > first_end:
        raise MeasureError("D does not fall while the first read is held")

    write = waves[f"v(wwl{WRITE_ROW})"]
    write_rise = crossing(time, write, half, rising=True, after=second)
    write_fall = crossing(time, write, half, rising=False, after=write_rise)
    if not write_rise < during < write_fall:
        raise MeasureError(f"D falls at {during * 1e9:.2f} ns, outside the write of row {WRITE_ROW} "
                           f"({write_rise * 1e9:.2f} to {write_fall * 1e9:.2f} ns)")
    for column in DATA:
        written = waves[f"v({node(column, f'xr{WRITE_ROW}_q')})"]
        before, after = level_at(time, written, write_rise), float(written[-1])
        if before < 0.75 * supply or after > 0.25 * supply:
            raise MeasureError(f"row {WRITE_ROW} of column {column} goes from {before:.3f} V to {after:.3f} V: "
                               "the write of 0 over a 1 did not happen")
        read = waves[f"v({node(column, f'xr{FAR_ROW}_q')})"]
        if float(read.min()) < 0.75 * supply:
            raise MeasureError(f"the cell being read in column {column} falls to {float(read.min()):.3f} V")
    windows = ((first, first_end), (second, second_end))
    outputs = [f"v(q{k})" for k in range(ROWS)]
    rbl_least = min(least(time, waves, [RBL], a, b) for a, b in windows)
    return [least(time, waves, outputs, a, b) for a, b in windows] + [rbl_least]


def measure(folder, environment=None):
    supply = supply_of(os.environ if environment is None else environment)
    time, waves = waveforms(folder)
    alone, written, rbl = judge(time, waves, supply)
    return [("q_least_alone_v", alone), ("q_least_write_v", written), ("q_least_v", min(alone, written)),
            ("rbl_least_v", rbl)]


if __name__ == "__main__":
    sys.exit(main(measure))
