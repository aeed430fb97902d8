# Bitcell benches at the temperature and supply crossings

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.drv import RESOLUTION  # noqa: E402

REPORT = ROOT / "doc" / "crossings.rst"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
COLD = ("-40 degC, 1.8 V", ["--at", "temp=-40"])
HOT = ("125 degC, 1.62 V", ["--at", "temp=125", "--at", "vdd=1.62"])
NOMINAL = ("27 degC, 1.8 V", [])
# the retention bench at both crossings, and at the specification's point for comparison
RETENTION = [("cold", COLD), ("hot", HOT), ("nominal", NOMINAL)]
# every bitcell bench at the crossings nearest the cell's worst corners
CROSSINGS = [("ss", COLD), ("ff", HOT)]
# the retention voltage of this table comes from the retention runs below
BENCHES = ["butterfly", "write_trip", "leakage", "read_current"]
STUDY_GMIN = "1e-16"    # S, a decade under the benches' own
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


def run_bench(run_name, bench, corner, options, tag):
    """The figures of one bench at one crossing, each in a run folder of its own."""
    out = ROOT / "build" / "crossings" / run_name / f"{bench}_{corner}_{tag}"
    command = ["signoff", "sim", "signoff/sram8t.toml", bench, "--corner", corner, "--samples", "0",
               *options, "--out", str(out)]
    print("crossings: " + " ".join(command), flush=True)
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise CrossingError(f"{bench} at {corner} {tag}: no result in 600 s") from None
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


def retention_runs(run_name, workers):
    """drv at every process at both crossings, at the bench's gmin and a decade under it."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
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
            reason = re.sub(r"; see \S+$", "", str(error).split(": ", 1)[1])
            results[key] = reason.split("error: ", 1)[-1]
    return results


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"] + ([f"   :widths: {widths}"] if widths else []) + [""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def report(run_name, benches, retention):
    """The text of doc/crossings.rst, and the misses to list in signoff/pending."""
    misses = []
    lines = [f".. generated by design/crossings.py as run {run_name}; do not edit", "",
             "Bitcell at the temperature and supply crossings", "=" * 47, "",
             "The specification fixes 1.8 V and 27 degC. The bitcell benches were run again on the",
             "extracted cell away from that point, to show that the cell still works there. These runs",
             "gate nothing. Every bitcell bench solves DC operating points or DC sweeps, so its figures",
             "do not depend on the extraction's capacitances. The bitcell holds transistors only and no",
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

    gaps = [(name, retention[("sf", tag, "bench")].get("drv_gap_mv")) for tag, (name, _) in RETENTION]
    parts = [f"{gap:.1f} mV at {name}" for name, gap in gaps if gap is not None]
    text = ", ".join(parts[:-1]) + (" and " if len(parts) > 1 else "") + parts[-1]
    lines += [f"At sf the continuation sweep, the second method, agrees with the bisection within {text}.",
              f"The project's row drv_methods allows {GAP_LIMIT} mV at 27 degC.", ""]
    for name, gap in gaps:
        if gap is None or gap > GAP_LIMIT:
            misses.append(f"retention, sweep against bisection, at sf, {name}: {gap} mV, bound {GAP_LIMIT} mV")

    if unsettled:
        lines += ["The retention voltage is not shown to be free of gmin at these crossings:", ""]
        lines += [f"- {process}, {name}: {figure:.4f} V at 1e-15 S, {result} at {STUDY_GMIN} S"
                  for process, name, figure, result, _ in unsettled]
        lines += ["", "At these crossings the devices near the retention voltage carry currents of the order of",
                  "the gmin current, so the figure at 1e-15 S is not shown to be the cell's own."]
        lower = [value < figure for _, _, figure, _, value in unsettled if not isinstance(value, str)]
        if lower and all(lower):
            lines += ["Where the run at the lower gmin gave a figure it was lower, so these figures are",
                      "probably upper bounds, but that is not shown."]
        lines += ["Each case stands in ``signoff/pending``.", ""]
        misses += [f"retention at {process}, {name} not free of gmin: {figure:.4f} V at 1e-15 S, {result} at {STUDY_GMIN} S"
                   for process, name, figure, result, _ in unsettled]
    return "\n".join(lines).rstrip() + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the bitcell benches at the crossings and write the report.")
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
    text, misses = report(args.run, benches, retention)
    Path(args.report).write_text(text)
    print(f"crossings: wrote {args.report}")
    for miss in misses:
        print(f"crossings: miss: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
