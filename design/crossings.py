# Bitcell and array-write benches at the temperature and supply crossings

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from agotile.command import quiet_interrupt  # noqa: E402

quiet_interrupt(__name__, "crossings")

from benches.drv import RESOLUTION  # noqa: E402
from benches.drv_hold import FINE_STEP, GMIN as HOLD_GMIN, MAX_STEP, RAMP, RESOLVED  # noqa: E402

REPORT = ROOT / "doc" / "crossings.rst"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
COLD = ("-40 degC, 1.8 V", ["--at", "temp=-40"])
HOT = ("125 degC, 1.62 V", ["--at", "temp=125", "--at", "vdd=1.62"])
NOMINAL = ("27 degC, 1.8 V", [])
# the retention bench at both crossings, and at the specification's point for comparison
RETENTION = [("cold", COLD), ("hot", HOT), ("nominal", NOMINAL)]
# every bitcell bench at the crossings nearest the cell's worst corners
CROSSINGS = [("ss", COLD), ("ff", HOT)]
# the array's write bench at the slow and cold, fast and hot, slow and hot, and cold, low-supply
# crossings, with the inputs of its hand estimate
COLD_LOW = ("-40 degC, 1.62 V", ["--at", "temp=-40", "--at", "vdd=1.62"])
WRITE_CROSSINGS = [("ss", COLD), ("ff", HOT), ("ss", HOT), ("fs", COLD_LOW)]
WRITE_CONFIG = "signoff/rf8x8.toml"
WRITE_LIMIT = 0.5       # ns, the project's row write_pulse
WRITE_FIGURES = ["write_pulse_ns", "write1_pulse_ns", "write0_pulse_ns", "write_pulse_quiet_ns", "w0_release_ns",
                 "qb_fall_ns"]
# the column of the worst cell in the longest sequence trial that did not write, for each value
WORST_FIGURES = ["write1_worst_column", "write0_worst_column"]
HAND_FIGURES = ["access_level_v", "qb_current_ua", "qb_fall_hand_ns"]
# the retention voltage of this table comes from the retention runs below
BENCHES = ["butterfly", "write_trip", "leakage", "read_current"]
STUDY_GMIN = "1e-16"    # S, a decade under the benches' own
HOLD_STUDY_GMIN = f"{HOLD_GMIN / 10:g}"    # S, a decade under the hold bench's own
AGREE = 0.010           # V, the hold transient over the DC figure that still lets the DC figure stand
PRINTED = 2e-5          # V, the rounding of two figures that signoff sim prints to five digits
DRV_LIMIT = 0.6         # V
GAP_LIMIT = 10          # mV, the project's rows write_methods and drv_methods

# figure, words, unit, and the bound at 27 degC and 1.8 V
FIGURES = [
    ("hnm_v", "hold noise margin", "V", "at least 0.25"),
    ("rnm_v", "read noise margin", "V", "at least 0.25"),
    ("write_margin_v", "write margin", "V", "at least 0.25"),
    ("write_gap_mv", "write trips, sweep against butterfly", "mV", "at most 10 (own row)"),
    ("drv_v", "retention voltage", "V", "at most 0.6"),
    ("leak_q0_na", "hold leakage, stored 0", "nA", "at most 1 (at tt)"),
    ("leak_q1_na", "hold leakage, stored 1", "nA", "at most 1 (at tt)"),
    ("iread_ua", "read current", "uA", "none"),
]


class CrossingError(RuntimeError):
    """A crossing run gave no figure."""


def parse(bench, corner, output):
    """Figures that signoff sim printed for one bench at one corner, or the reason it gave none."""
    line = next((line for line in output.splitlines() if re.match(rf"{bench} {corner}[ :]", line)), None)
    if line is None or ":" not in line:
        raise CrossingError(f"{bench} at {corner}: signoff sim printed no result line")
    text = line.split(":", 1)[1].strip()
    figures = dict(re.findall(r"(\w+)=([-+.\deE]+)(?:,|$)", text))
    if not figures:
        raise CrossingError(f"{bench} at {corner}: {text}")
    return {name: float(value) for name, value in figures.items()}


def reason(error):
    """The words of a failed run's error, without the bench, the corner and the log's path."""
    words = re.sub(r"; see \S+$", "", str(error).split(": ", 1)[1])
    return words.split("error: ", 1)[-1]


def run_bench(run_name, bench, corner, options, tag, config="signoff/sram8t.toml"):
    """The figures of one bench at one crossing, each in a run folder of its own."""
    out = ROOT / "build" / "crossings" / run_name / f"{bench}_{corner}_{tag}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", *options, "--out", str(out)]
    print("crossings: " + " ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return parse(bench, corner, run.stdout + run.stderr)


def judge(value, bound):
    words = bound.split()
    if words[0] == "none":
        return ""
    limit = float(words[2])
    return "met" if (value >= limit if words[1] == "least" else value <= limit) else "missed"


def study(figure, lower):
    """The retention figure at the lower gmin against the bench's: same, moved, or no figure."""
    if isinstance(lower, str):
        return f"no figure ({lower})"
    moved = abs(lower - figure) * 1000
    return f"{lower:.4f}" + (f", moved {moved:.1f} mV" if moved > RESOLUTION * 1000 else "")


def settle(dc, hold, lower):
    """Whether the hold transient lets the DC retention figure at a cold crossing stand.

    hold holds the figures that drv_hold printed at its own gmin, lower those a decade under it
    or the reason it gave none. Returns (settled, words)."""
    needed = ["drv_hold_v", "drv_hold_fine_v", "drv_hold_short_v", "drv_hold_s", "drv_hold_short_s", "drv_hold_step_mv"]
    for figures in (hold, lower):
        if isinstance(figures, dict) and (missing := [name for name in needed if name not in figures]):
            raise CrossingError(f"drv_hold printed no {', '.join(missing)}")
    if not isinstance(hold, dict):
        raise CrossingError(f"drv_hold gave no figures: {hold}")
    step = hold["drv_hold_step_mv"] / 1000 + PRINTED
    figure = hold["drv_hold_v"]
    if abs(figure - hold["drv_hold_short_v"]) > step:
        return False, (f"the hold is too short: {hold['drv_hold_short_s']:g} s gives "
                       f"{hold['drv_hold_short_v']:.4f} V against {figure:.4f} V after {hold['drv_hold_s']:g} s")
    if isinstance(lower, str):
        return False, f"no figure at gmin {HOLD_STUDY_GMIN} S ({lower})"
    if abs(lower["drv_hold_short_v"] - lower["drv_hold_v"]) > step:
        return False, f"at gmin {HOLD_STUDY_GMIN} S the hold is too short"
    if abs(lower["drv_hold_v"] - figure) > step:
        return False, f"the hold transient moves with gmin, to {lower['drv_hold_v']:.4f} V at {HOLD_STUDY_GMIN} S"
    if figure > dc + AGREE:
        return False, f"the hold transient is {(figure - dc) * 1000:.1f} mV above the DC figure"
    if figure < dc - AGREE:
        return True, f"the DC figure stands, {(dc - figure) * 1000:.1f} mV above the hold transient"
    return True, "the DC figure stands, within 10 mV of the hold transient"


def retention_runs(run_name, workers):
    """drv at every process at both crossings, at the bench's gmin and a decade under it, and
    drv_hold at every process at -40 degC at its own gmin and a decade under it."""
    jobs = {}
    cold = RETENTION[0][1][1]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        # the long hold transients first
        for process in PROCESSES:
            jobs[(process, "hold", "bench")] = pool.submit(run_bench, run_name, "drv_hold", process, cold, "hold")
            jobs[(process, "hold", "study")] = pool.submit(run_bench, run_name, "drv_hold", process,
                                                           cold + ["--at", f"gmin={HOLD_STUDY_GMIN}"], "hold_gmin")
        for process in PROCESSES:
            for tag, (_, options) in RETENTION:
                jobs[(process, tag, "bench")] = pool.submit(run_bench, run_name, "drv", process, options, tag)
                jobs[(process, tag, "study")] = pool.submit(run_bench, run_name, "drv", process,
                                                            options + ["--at", f"gmin={STUDY_GMIN}"], tag + "_gmin")
    results = {}
    for key, job in jobs.items():
        try:
            results[key] = job.result()
        except CrossingError as error:
            if key[2] == "bench":
                raise
            results[key] = reason(error)
    return results


def crossing_tag(options):
    return "_".join(option.replace("=", "").replace(".", "p") for option in options if option != "--at")


def write_runs(run_name, workers):
    """The write bench and its hand estimate at every crossing of WRITE_CROSSINGS."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for corner, (name, options) in WRITE_CROSSINGS:
            tag = crossing_tag(options)
            for bench in ("write", "write_hand"):
                jobs[(corner, name, bench)] = pool.submit(run_bench, run_name, bench, corner, options, tag, WRITE_CONFIG)
    writes = {}
    for (corner, name, bench), job in jobs.items():
        try:
            writes.setdefault((corner, name), {}).update(job.result())
        except CrossingError as error:
            # a hand estimate that has no meaning at a crossing is reported; the write bench must give figures
            if bench == "write":
                raise
            writes.setdefault((corner, name), {})["hand"] = reason(error)
    return writes


def write_section(writes, misses):
    """The array-write part of the report; appends a miss for each crossing over WRITE_LIMIT."""
    lines = ["Array write", "-----------", "",
             "The write bench of the project's row write_pulse ran on the extracted rf8x8 at four crossings.",
             "It finds by bisection the shortest WWL0 pulse after which every cell of row 0, the eight data",
             "columns and the replica, holds the value written, in the back-to-back sequence: as WWL0 falls",
             "through half the supply every D goes to the other value and WWL1 rises for a 0.5 ns write of",
             "row 1. Each cell is judged on Q and QB at 90 % and 10 % of that crossing's supply 2.5 ns after",
             "WWL0 falls, for a write of 1 and a write of 0. The row's limit of 0.5 ns at 27 degC and 1.8 V",
             "is applied here too. The quiet figure is the same pulse judged on the far cell alone with D",
             "and the other word lines held still, as the bench judged before the sequence. The W0 release",
             "and the QB fall come from a quiet write of 1. The worst column is that of the cell furthest",
             "from its value in the longest pulse of the sequence that did not write, for a write of 1 and",
             "of 0 (column 4 is the replica). The last three columns are the inputs and the",
             "result of the hand estimate of the QB fall at the same crossing: Q at the supply less the",
             "access's threshold, and the net current that the QB inverter draws from QB at 70 % of the",
             "supply with Q at that level.", ""]
    header = ["Crossing", "write_pulse (ns)", "write of 1 (ns)", "write of 0 (ns)", "quiet (ns)", "worst column",
              "W0 release (ns)", "QB fall (ns)", "Q level (V)", "QB current (uA)", "QB fall by hand (ns)"]
    rows, unestimated = [], []
    for corner, (name, _) in WRITE_CROSSINGS:
        figures = writes.get((corner, name))
        if figures is None:
            raise CrossingError(f"write at {corner}, {name}: no run")
        expected = WRITE_FIGURES + WORST_FIGURES + ([] if "hand" in figures else HAND_FIGURES)
        missing = [figure for figure in expected if figure not in figures]
        if missing:
            raise CrossingError(f"write at {corner}, {name}: no {', '.join(missing)}")
        pulse = figures["write_pulse_ns"]
        verdict = judge(pulse, f"at most {WRITE_LIMIT}")
        if verdict == "missed":
            misses.append(f"write_pulse at {corner}, {name}: {pulse:.4f} ns, limit {WRITE_LIMIT} ns")
        if "hand" in figures:
            hand = ["none (see below)"] * 3
            unestimated.append(f"- {corner}, {name}: {figures['hand']}")
        else:
            hand = [f"{figures['access_level_v']:.3f}", f"{figures['qb_current_ua']:.2f}",
                    f"{figures['qb_fall_hand_ns']:.4f}"]
        worst = ", ".join(f"{figures[figure]:.0f}" for figure in WORST_FIGURES)
        cells = [f"{figures[figure]:.4f}" for figure in WRITE_FIGURES[1:]]
        rows.append([f"{corner}, {name}", f"{pulse:.4f} ({verdict})"] + cells[:3] + [worst] + cells[3:] + hand)
    lines += table(header, rows)
    if unestimated:
        lines += ["The hand estimate gives no figure at these crossings:", ""] + unestimated + [""]
    return lines


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"] + ([f"   :widths: {widths}"] if widths else []) + [""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def hold_section(retention, misses):
    """The hold-transient part of the report at -40 degC; appends a miss for each unsettled process."""
    cold_tag, (cold_name, _) = RETENTION[0]
    first = retention[(PROCESSES[0], "hold", "bench")]
    hold, short = first["drv_hold_s"], first["drv_hold_short_s"]
    lines = ["Hold transient at -40 degC", "--------------------------", "",
             "At -40 degC the devices near the retention voltage pass currents of the order of the gmin",
             "current, so the DC figure moves with gmin. The hold transient is the second method there.",
             "Four copies of the extracted cell, one for each stored value with WBL at 0 and at VDD, are",
             f"ramped from 1.8 V down to a reduced supply in {RAMP:g} s, held there for {hold:g} s, and",
             f"ramped back to 1.8 V in {RAMP:g} s, with a maximum time step of {MAX_STEP:g} s so that each",
             f"ramp takes at least {RESOLVED} steps. At the end of the hold each copy's Q and QB must be a quarter",
             "of the reduced supply apart with the sign of its value, and after the restore a quarter of",
             "the full supply. The figure is the lowest reduced supply at which every copy keeps its value,",
             "by bisection to 5 mV. The bench runs its two closest trials again with a maximum step a",
             "decade smaller, and fails if the figure then moves by more than one bisection step. The",
             f"table gives the figure at the smaller step too. The bisection is made again with a hold",
             f"of {short:g} s, which must give the same figure within one bisection step, or the hold is",
             f"too short. The transient sets gmin to {HOLD_GMIN:g} S and was run again at",
             f"{HOLD_STUDY_GMIN} S (``--at gmin={HOLD_STUDY_GMIN}``). Where the hold transient is at most",
             f"{AGREE * 1000:.0f} mV above the DC figure at 1e-15 S, the DC figure stands.", ""]
    header = ["Process", "DC, 1e-15 S (V)", f"DC, {STUDY_GMIN} S", f"hold {hold:g} s (V)",
              f"hold {hold:g} s, step {FINE_STEP:g} s", f"hold {short:g} s",
              f"hold {hold:g} s, {HOLD_STUDY_GMIN} S", "verdict"]
    rows = []
    for process in PROCESSES:
        dc = retention[(process, cold_tag, "bench")]["drv_v"]
        dc_lower = retention[(process, cold_tag, "study")]
        dc_lower = dc_lower if isinstance(dc_lower, str) else dc_lower["drv_v"]
        figures = retention[(process, "hold", "bench")]
        lower = retention[(process, "hold", "study")]
        settled, words = settle(dc, figures, lower)
        figure = figures["drv_hold_v"]
        verdict = judge(figure, f"at most {DRV_LIMIT}")
        if verdict == "missed":
            misses.append(f"retention voltage by hold transient at {process}, {cold_name}: {figure:.4f} V, "
                          f"limit {DRV_LIMIT} V")
        if not settled:
            misses.append(f"retention at {process}, {cold_name}: {dc:.4f} V in DC at 1e-15 S, "
                          f"{figure:.4f} V by hold transient: {words}")
        rows.append([process, f"{dc:.4f}", study(dc, dc_lower), f"{figure:.4f} ({verdict})",
                     f"{figures['drv_hold_fine_v']:.4f}", f"{figures['drv_hold_short_v']:.4f}",
                     lower if isinstance(lower, str) else f"{lower['drv_hold_v']:.4f}", words])
    lines += table(header, rows)
    return lines


def report(run_name, benches, retention, writes):
    """The text of doc/crossings.rst, and the misses to list in signoff/pending."""
    misses = []
    lines = [f".. generated by design/crossings.py as run {run_name}; do not edit", "",
             "Bitcell and array write at the temperature and supply crossings", "=" * 63, "",
             "The specification fixes 1.8 V and 27 degC. The bitcell benches were run again on the",
             "extracted cell away from that point, and the array's write bench on the extracted rf8x8, to",
             "show that the cell and the write still work there. These runs",
             "gate nothing. Every bitcell bench but the hold transient solves DC operating points or DC",
             "sweeps, so its figures do not depend on the extraction's capacitances. The bitcell holds transistors only and no",
             "passive device, so the crossing of the passive corners against the transistor corners does",
             f"not apply. The figures are those of run {run_name}, made by ``make crossings RUN={run_name}``.",
             "", "Every bench", "-----------", "",
             "Every bitcell bench ran at ss with -40 degC and at ff with 125 degC and 1.62 V.", ""]
    header = ["Figure", "Bound at 27 degC, 1.8 V"] + [f"{corner}, {name}" for corner, (name, _) in CROSSINGS]
    rows = []
    for figure, words, unit, bound in FIGURES:
        cells = []
        for corner, (name, _) in CROSSINGS:
            value = benches[corner][figure]
            verdict = judge(value, bound)
            if verdict == "missed" and "at tt" not in bound:
                misses.append(f"{words} at {corner}, {name}: {value:.4g} {unit}, bound {bound}")
            cells.append(f"{value:.4g}" + (f" ({verdict})" if verdict else ""))
        rows.append([f"{words} ({unit})", bound] + cells)
    lines += table(header, rows)
    lines += ["Note that the hold leakage is bounded at tt only, so its bound is shown for scale.", "",
              "At ss and -40 degC the write-1 sweep needed more than 500 Newton iterations at its fold, and the",
              "write-trip bench stopped on the restart that followed. The bench now allows 5,000, and the row",
              "wmargin_cold of ``signoff/sram8t.toml`` keeps the case in the sign-off.", ""]

    lines += ["Retention voltage", "-----------------", "",
              "The skewed processes set the retention voltage, so the retention bench ran at all five",
              "processes at both crossings, and at the specification's point for comparison. The bench",
              "sets gmin to 1e-15 S. Each run was made again with",
              f"gmin a decade lower, at {STUDY_GMIN} S (``--at gmin={STUDY_GMIN}``), to show that the figure comes",
              "from the cell and not from gmin. A figure that moves by more than the bisection's",
              f"{RESOLUTION * 1000:.0f} mV is marked.", ""]
    header = ["Process"]
    for _, (name, _) in RETENTION:
        header += [f"{name} (V)", f"{name}, gmin {STUDY_GMIN} S"]
    rows, unsettled = [], []
    for process in PROCESSES:
        cells = []
        for tag, (name, _) in RETENTION:
            figure = retention[(process, tag, "bench")]["drv_v"]
            verdict = judge(figure, f"at most {DRV_LIMIT}")
            if verdict == "missed":
                misses.append(f"retention voltage at {process}, {name}: {figure:.4f} V, limit {DRV_LIMIT} V")
            lower = retention[(process, tag, "study")]
            lower = lower if isinstance(lower, str) else lower["drv_v"]
            cells += [f"{figure:.4f} ({verdict})", study(figure, lower)]
            if isinstance(lower, str) or abs(lower - figure) > RESOLUTION:
                unsettled.append((process, name, figure, cells[-1], lower))
        rows.append([process] + cells)
    lines += table(header, rows)

    lines += ["The continuation sweep, the second method of the retention bench, ran at every process and",
              "crossing. The table gives the largest difference from the bisection over both WBL levels.",
              f"The project's row drv_methods allows {GAP_LIMIT} mV at 27 degC, and a larger one is marked.", ""]
    header = ["Process"] + [f"{name} (mV)" for _, (name, _) in RETENTION]
    rows = []
    for process in PROCESSES:
        cells = []
        for tag, (name, _) in RETENTION:
            gap = retention[(process, tag, "bench")].get("drv_gap_mv")
            if gap is None or gap > GAP_LIMIT:
                misses.append(f"retention, sweep against bisection, at {process}, {name}: {gap} mV, bound {GAP_LIMIT} mV")
            cells.append("none" if gap is None else f"{gap:.1f}" + (" (over)" if gap > GAP_LIMIT else ""))
        rows.append([process] + cells)
    lines += table(header, rows)

    cold_name = RETENTION[0][1][0]
    warm = [entry for entry in unsettled if entry[1] != cold_name]
    if warm:
        lines += ["The retention voltage is not shown to be free of gmin at these crossings:", ""]
        lines += [f"- {process}, {name}: {figure:.4f} V at 1e-15 S, {result} at {STUDY_GMIN} S"
                  for process, name, figure, result, _ in warm]
        lines += ["", "Each case stands in ``signoff/pending``.", ""]
        misses += [f"retention at {process}, {name} not free of gmin: {figure:.4f} V at 1e-15 S, {result} at {STUDY_GMIN} S"
                   for process, name, figure, result, _ in warm]

    lines += hold_section(retention, misses)
    lines += [""] + write_section(writes, misses)
    return "\n".join(lines).rstrip() + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the bitcell and array-write benches at the crossings and write the report.")
    parser.add_argument("run", help="the name of this run, such as crossings-2026-12-24")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    try:
        benches = {}
        for corner, (_, options) in CROSSINGS:
            benches[corner] = {}
            for bench in BENCHES:
                benches[corner].update(run_bench(args.run, bench, corner, options, "every"))
        retention = retention_runs(args.run, args.workers)
        writes = write_runs(args.run, args.workers)
        for corner, crossing in CROSSINGS:
            tag = next(tag for tag, condition in RETENTION if condition is crossing)
            benches[corner]["drv_v"] = retention[(corner, tag, "bench")]["drv_v"]
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    missing = [(corner, name) for corner in benches for name, *_ in FIGURES if name not in benches[corner]]
    if missing:
        print(f"crossings: figures missing: {missing}", file=sys.stderr)
        return 1
    text, misses = report(args.run, benches, retention, writes)
    Path(args.report).write_text(text)
    print(f"crossings: wrote {args.report}")
    for miss in misses:
        print(f"crossings: miss: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
