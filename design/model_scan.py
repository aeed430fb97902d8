# SKY130 model window scan

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from agotile import tech  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
MODEL_FILE = "continuous/models_fet.spice"
TABLE = ROOT / "agotile" / "model_windows.tsv"
SIZES = (ROOT / "design" / "sizes.json", ROOT / "design" / "periphery.json")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MISMATCH_SEEDS = (1, 2, 3)
TEMP = 27
VDD = 1.8
MOST_JOBS = 6
RUN_SECONDS = 300

# Sizes in nm. Each model is scanned from its least size to the end of the bins that hold
# WIDTH_TOP and LENGTH_TOP, on a coarse grid that holds every bin corner, and each failing size
# is then grown into its region on the 5 nm grid.
WIDTH_TOP = 2000
LENGTH_TOP = 1000
FINE_UNTIL = 1000
FINE_STEP = 50
COARSE_STEP = 250
REQUIRED_LENGTHS = (350, 400, 420, 450, 500, 600)
MOST_REGION_SIZES = 20000

# Same as the sign-off start-up file except that the BSIM4 parameter checks stay on: with
# ng_nomodcheck a bin that breaks them at a corner still loads and gives a current.
SPICEINIT = ("set num_threads=1", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|singular matrix|no convergence|could not find a valid modelname|"
                   r"no such command|unable to open|warning from checkvalid|is not available", re.I)
CURRENT = re.compile(r"^\s*i\(vd(\d+)\)\s*=\s*(\S+)\s*$", re.I)
CHECK = re.compile(r"^Fatal:\s*(\w+)\s*=\s*\S+\s+(.*?)\.?\s*$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    seed: int
    mismatch: bool


CORNERS = tuple(Corner(p, p, 1, False) for p in PROCESSES) + tuple(
    Corner(f"tt_mm{seed}", "tt", seed, True) for seed in MISMATCH_SEEDS)


@dataclass(frozen=True)
class Bin:
    name: str
    lmin: int
    lmax: int
    wmin: int
    wmax: int

    def holds(self, w, l):
        return self.wmin <= w < self.wmax and self.lmin <= l < self.lmax


@dataclass(frozen=True)
class Outcome:
    current: float | None = None
    error: str | None = None


class ScanError(RuntimeError):
    """The scan can't be run or its results can't be read."""


def um(nm):
    return f"{nm / 1000:.3f}"


# model files

def corner_files(process):
    return [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
            "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", MODEL_FILE,
            "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
            "continuous/models_capacitors.spice", f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
            "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


def header(corner):
    """Model cards as the sign-off loads them for one process corner or mismatch sample."""
    lines = [f".param MC_MM_SWITCH={int(corner.mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED / name}" for name in corner_files(corner.process)]
    lines += [f".option seed={corner.seed} ", f".temp {TEMP}", f".param vdd={VDD}"]
    return lines


def check_setup():
    missing = sorted({name for corner in CORNERS for name in corner_files(corner.process)
                      if not (COMBINED / name).is_file()})
    if missing:
        raise ScanError(f"missing model files under {COMBINED}: {', '.join(missing)}")
    if not shutil.which("ngspice"):
        raise ScanError("ngspice is not on the PATH")


def read_bins(model, text):
    """Bins of a model's BSIM4 cards, read from the subcircuit that defines it, in nm."""
    subckt = re.search(rf"^\.subckt\s+sky130_fd_pr__{model}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not subckt:
        raise ScanError(f"{MODEL_FILE} defines no subcircuit sky130_fd_pr__{model}")
    device = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", subckt[0], re.M)
    if not device:
        raise ScanError(f"sky130_fd_pr__{model} holds no transistor line")
    base = device[1]
    bins = []
    cards = rf"^\.model\s+({base}\.\d+)\s+[np]mos\b(.*?)(?=^\.model|^\.ends|\Z)"
    for card in re.finditer(cards, subckt[0], re.M | re.S | re.I):
        limits = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+\d.eE]+)", card[2]))
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise ScanError(f"model {card[1]} lacks one of lmin, lmax, wmin, wmax")
        try:
            nm = {key: round(float(value) * 1e9) for key, value in limits.items()}
        except ValueError:
            raise ScanError(f"model {card[1]} has a bin limit that is not a number") from None
        if nm["lmin"] >= nm["lmax"] or nm["wmin"] >= nm["wmax"]:
            raise ScanError(f"model {card[1]} has an empty bin")
        bins.append(Bin(card[1], nm["lmin"], nm["lmax"], nm["wmin"], nm["wmax"]))
    if not bins:
        raise ScanError(f"no bins of {base} in sky130_fd_pr__{model}")
    return sorted(bins, key=lambda b: (b.wmin, b.lmin))


def bin_of(bins, w, l):
    for candidate in bins:
        if candidate.holds(w, l):
            return candidate
    return None


def design_sizes(paths=SIZES):
    """(w, l) in nm of every device in the sizes files (one path or several)."""
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    sizes = set()
    for path in paths:
        try:
            cells = json.loads(Path(path).read_text())
            # a cell is a section of devices, each entry with a width and a length
            for devices in cells.values():
                if isinstance(devices, dict) and any(isinstance(size, dict) and "w" in size for size in devices.values()):
                    sizes |= {(round(size["w"] * 1000), round(size["l"] * 1000)) for size in devices.values()}
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise ScanError(f"can't read the device sizes in {path}: {error}") from None
    if not sizes:
        raise ScanError(f"{', '.join(str(path) for path in paths)} hold no device sizes")
    return sorted(sizes)


# grid

def domain(recipe, bins):
    """Least and last scanned width and length; the last one ends the bin that holds the top size."""
    def last(top, spans):
        ends = [high for low, high in spans if low <= top < high]
        if not ends:
            raise ScanError(f"no bin of {recipe.model} holds {top} nm")
        return max(ends) - tech.GRID

    return (recipe.min_w, last(WIDTH_TOP, [(b.wmin, b.wmax) for b in bins]),
            recipe.min_l, last(LENGTH_TOP, [(b.lmin, b.lmax) for b in bins]))


def axis(low, top, edges, extra):
    """Grid points from low to top: a fine then a coarse step, each bin edge and the last size under
    it, and the extra sizes."""
    points = {low, top}
    points |= set(range(low - low % FINE_STEP + FINE_STEP, min(top, FINE_UNTIL) + 1, FINE_STEP))
    points |= set(range(FINE_UNTIL, top + 1, COARSE_STEP))
    for edge in edges:
        points |= {edge, edge - tech.GRID}
    points |= set(extra)
    return sorted(p for p in points if low <= p <= top)


def grid(recipe, bins, sizes):
    w_low, w_top, l_low, l_top = domain(recipe, bins)
    widths = axis(w_low, w_top, {b.wmin for b in bins} | {b.wmax for b in bins}, [w for w, _ in sizes])
    lengths = axis(l_low, l_top, {b.lmin for b in bins} | {b.lmax for b in bins},
                   [l for _, l in sizes] + list(REQUIRED_LENGTHS))
    return widths, lengths


# runs

def deck(model, corner, sizes):
    recipe = tech.recipe(model)
    sign = 1 if recipe.polarity == "n" else -1
    lines = [f"* {model} on-current at {corner.name}", *header(corner), f"vg g 0 {sign * VDD}"]
    for k, (w, l) in enumerate(sizes, 1):
        lines += [f"x{k} d{k} g 0 0 {recipe.spice_name} w={um(w)} l={um(l)}", f"vd{k} d{k} 0 {sign * VDD}"]
    lines += [".control", "op", *(f"print i(vd{k})" for k in range(1, len(sizes) + 1)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_outcomes(log, status, checks, count):
    """One Outcome per device from an ngspice log, its exit status and the BSIM4 check files' lines."""
    fatal = [line.strip() for line in checks if line.startswith("Fatal")]
    problems = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    currents = {}
    for line in log.splitlines():
        match = CURRENT.match(line)
        if match:
            try:
                currents[int(match[1])] = abs(float(match[2]))
            except ValueError:
                problems.append(f"unreadable current: {line.strip()}")
    if status != 0:
        problems.append(f"ngspice exit status {status}")
    if fatal or problems:
        return [Outcome(error="; ".join(dict.fromkeys(fatal + problems)))] * count
    outcomes = []
    for k in range(1, count + 1):
        value = currents.get(k)
        if value is None or not math.isfinite(value) or value == 0:
            outcomes.append(Outcome(error=f"no current for device {k}"))
        else:
            outcomes.append(Outcome(current=value))
    return outcomes


def simulate(folder, text, count):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, errors="replace", timeout=RUN_SECONDS, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        # a hung run says nothing about the model, so the scan stops rather than call it a window
        raise RuntimeError(f"ngspice did not finish {folder / 'deck.sp'} within {RUN_SECONDS} s") from None
    log = done.stdout + "\n" + done.stderr
    (folder / "log").write_text(log)
    checks = []
    for path in sorted(folder.glob("bsim4*.out")):
        checks += path.read_text(errors="replace").splitlines()
    return read_outcomes(log, done.returncode, checks, count)


class Runner:
    """ngspice batch runs, a few at once, each in its own folder."""

    def __init__(self, work, jobs):
        self.work = work
        self.jobs = jobs
        self.runs = 0

    def run(self, model, sizes, label):
        """Run sizes at every corner; returns {(w, l): {corner name: Outcome}}.

        Each deck holds the sizes of one width at one corner. A deck that fails is run again one
        device at a time, so that one broken size can't hide the others."""
        results = {size: {} for size in sizes}
        by_width = {}
        for w, l in sorted(sizes):
            by_width.setdefault(w, []).append((w, l))
        pending = [(corner, group) for corner in CORNERS for group in by_width.values()]
        decks = 0
        total = len(pending)
        with ThreadPoolExecutor(self.jobs) as pool:
            while pending:
                futures = {}
                for corner, group in pending:
                    self.runs += 1
                    folder = self.work / model / corner.name / f"{self.runs:05d}"
                    futures[pool.submit(simulate, folder, deck(model, corner, group), len(group))] = (corner, group)
                pending = []
                for future in as_completed(futures):
                    corner, group = futures[future]
                    outcomes = future.result()
                    decks += 1
                    if len(group) > 1 and any(o.error for o in outcomes):
                        pending += [(corner, [size]) for size in group]
                        total += len(group)
                        print(f"  {model} {label}: {corner.name} deck at W {um(group[0][0])} um failed, "
                              f"running its {len(group)} devices one by one", flush=True)
                        continue
                    for size, outcome in zip(group, outcomes):
                        results[size][corner.name] = outcome
                    if decks % 100 == 0:
                        print(f"  {model} {label}: {decks}/{total} decks", flush=True)
        return results


# judgement

def causes(error):
    """Stable phrases for a load or solve failure: each failed BSIM4 check, or the kind of failure."""
    checks = [f"BSIM4 check {match[1]} {match[2]}" for match in map(CHECK.match, error.split("; ")) if match]
    if checks:
        return checks
    lowered = error.lower()
    if "could not find a valid modelname" in lowered:
        return ["no model bin"]
    if "singular matrix" in lowered or "timestep too small" in lowered or "no convergence" in lowered:
        return ["no operating point"]
    if "timed out" in lowered:
        return ["timed out"]
    return [error.split("; ")[0][:80]]


def judge(outcomes):
    """Failures at one size as {corner: {cause: detail}}; empty when it passes. The detail of an
    order failure is (corner current, tt current, how far out of order)."""
    failures = {}
    for corner in CORNERS:
        outcome = outcomes.get(corner.name)
        if outcome is None:
            failures[corner.name] = {"not run": None}
        elif outcome.error:
            failures[corner.name] = dict.fromkeys(causes(outcome.error))
    if not failures.keys() & {"ss", "tt", "ff"}:
        ss, tt, ff = (outcomes[name].current for name in ("ss", "tt", "ff"))
        if ss >= tt:
            failures["ss"] = {"on-current not under tt": (ss, tt, ss / tt)}
        if tt >= ff:
            failures["ff"] = {"on-current not over tt": (ff, tt, tt / ff)}
    return failures


def skew(outcomes):
    """{skew corner: how far its on-current lies outside ss..ff, as a fraction} at a passing size."""
    ss, ff = outcomes["ss"].current, outcomes["ff"].current
    away = {}
    for name in ("sf", "fs"):
        current = outcomes[name].current
        if current > ff:
            away[name] = current / ff - 1
        elif current < ss:
            away[name] = 1 - current / ss
    return away


# windows

def merge(rectangles):
    """Join rectangles (w_from, w_to, l_from, l_to, key) of one key that share a whole edge."""
    rectangles = sorted(set(rectangles))
    joined = True
    while joined:
        joined = False
        for a in rectangles:
            for b in rectangles:
                if a is b or a[4] != b[4]:
                    continue
                if a[:2] == b[:2] and a[3] == b[2]:
                    union = (a[0], a[1], a[2], b[3], a[4])
                elif a[2:4] == b[2:4] and a[1] == b[0]:
                    union = (a[0], b[1], a[2], a[3], a[4])
                else:
                    continue
                rectangles = sorted((set(rectangles) - {a, b}) | {union})
                joined = True
                break
            if joined:
                break
    return rectangles


def cover(points):
    """Rectangles of one key each that cover {(w, l): key} on the 5 nm grid and nothing else."""
    runs = {}
    for (w, l), key in sorted(points.items()):
        column = runs.setdefault(w, [])
        if column and column[-1][1] == l and column[-1][2] == key:
            column[-1] = (column[-1][0], l + tech.GRID, key)
        else:
            column.append((l, l + tech.GRID, key))
    done, growing = [], {}
    for w in sorted(runs):
        still = {}
        for run in runs[w]:
            if run in growing and growing[run][1] == w:
                still[run] = (growing.pop(run)[0], w + tech.GRID)
            else:
                still[run] = (w, w + tech.GRID)
        done += [(w_from, w_to, *run) for run, (w_from, w_to) in growing.items()]
        growing = still
    done += [(w_from, w_to, *run) for run, (w_from, w_to) in growing.items()]
    return merge(done)


def unbinned(bins, w_low, w_top, l_low, l_top):
    """Rectangles of the scanned sizes that no bin holds."""
    ws = sorted({w_low, w_top + tech.GRID} | {e for b in bins for e in (b.wmin, b.wmax) if w_low < e <= w_top})
    ls = sorted({l_low, l_top + tech.GRID} | {e for b in bins for e in (b.lmin, b.lmax) if l_low < e <= l_top})
    return merge([(w1, w2, l1, l2, None) for w1, w2 in zip(ws, ws[1:]) for l1, l2 in zip(ls, ls[1:])
                  if bin_of(bins, w1, l1) is None])


def windows(model, bins, failing):
    """Window rows of one model from its failing sizes {(w, l): judge's failures}."""
    keys = {size: tuple(c.name for c in CORNERS if c.name in failures) for size, failures in failing.items()}
    rows = []
    for w_from, w_to, l_from, l_to, key in cover(keys):
        inside = [size for size, found in keys.items()
                  if found == key and w_from <= size[0] < w_to and l_from <= size[1] < l_to]
        reasons = []
        for corner in key:
            found = dict.fromkeys(cause for size in inside for cause in failing[size][corner])
            checks = sorted(cause.removeprefix("BSIM4 check ") for cause in found if cause.startswith("BSIM4 check "))
            phrases = [f"BSIM4 check: {', '.join(checks)}"] if checks else []
            for cause in sorted(cause for cause in found if not cause.startswith("BSIM4 check ")):
                orders = [(failing[size][corner][cause], size) for size in inside if cause in failing[size][corner]]
                if isinstance(orders[0][0], tuple):
                    (current, typical, _), (w, l) = max(orders, key=lambda item: item[0][2])
                    cause += f", worst {current * 1e6:.1f} against tt {typical * 1e6:.1f} uA at W {um(w)} L {um(l)} um"
                phrases.append(cause)
            reasons.append("; ".join(phrases) if len(key) == 1 else f"{corner}: {'; '.join(phrases)}")
        names = sorted({bin_of(bins, *size).name for size in inside})
        text = "; ".join(reasons) + f" (bin {', '.join(names)})"
        rows.append(tech.Window("window", model, w_from, w_to, l_from, l_to, key, text))
    return rows


# scan

def scan_model(model, runner, text, sizes):
    """Window rows of one model, and the outcomes of every size run."""
    recipe = tech.recipe(model)
    bins = read_bins(model, text)
    w_low, w_top, l_low, l_top = domain(recipe, bins)
    widths, lengths = grid(recipe, bins, sizes)
    print(f"{model}: {len(bins)} bins; W {um(w_low)} to {um(w_top)} um, L {um(l_low)} to {um(l_top)} um; "
          f"grid of {len(widths)} widths x {len(lengths)} lengths at {len(CORNERS)} corners", flush=True)
    latest = runner.run(model, [(w, l) for w in widths for l in lengths], "grid")
    every = dict(latest)

    # check that sizes outside every bin fail to load
    for (w, l), outcomes in latest.items():
        if bin_of(bins, w, l) is None and not all(o.error for o in outcomes.values()):
            raise ScanError(f"{model} W {um(w)} L {um(l)} um lies in no bin of {MODEL_FILE} but loaded")

    # grow each failing size into its region on the 5 nm grid
    failing = {}
    for round_number in range(1, MOST_REGION_SIZES + 1):
        found = {size: judge(outcomes) for size, outcomes in latest.items() if bin_of(bins, *size) is not None}
        found = {size: failures for size, failures in found.items() if failures}
        failing.update(found)
        frontier = {(w + dw, l + dl) for w, l in found for dw in (-tech.GRID, 0, tech.GRID)
                    for dl in (-tech.GRID, 0, tech.GRID)}
        frontier = {(w, l) for w, l in frontier if (w, l) not in every and w_low <= w <= w_top
                    and l_low <= l <= l_top and bin_of(bins, w, l) is not None}
        if not frontier:
            break
        if len(failing) + len(frontier) > MOST_REGION_SIZES:
            raise ScanError(f"{model}: the failing regions grow past {MOST_REGION_SIZES} sizes")
        print(f"  {model}: {len(failing)} failing sizes; round {round_number} runs {len(frontier)} neighbours",
              flush=True)
        latest = runner.run(model, sorted(frontier), f"round {round_number}")
        every.update(latest)
    else:
        raise ScanError(f"{model}: the failing regions did not stop growing")

    every_corner = tuple(c.name for c in CORNERS)
    rows = [tech.Window("scanned", model, w_low, w_top + tech.GRID, l_low, l_top + tech.GRID, every_corner, "-")]
    for w_from, w_to, l_from, l_to, _ in unbinned(bins, w_low, w_top, l_low, l_top):
        rows.append(tech.Window("window", model, w_from, w_to, l_from, l_to, every_corner,
                                "no model bin: ngspice could not find a valid modelname"))
    rows += windows(model, bins, failing)
    return rows, every, failing


def skew_note(model, every, failing):
    passing = [skew(outcomes) for size, outcomes in every.items()
               if size not in failing and all(o.current is not None for o in outcomes.values())]
    parts = []
    for name in ("sf", "fs"):
        away = [found[name] for found in passing if name in found]
        parts.append(f"{name} at {len(away)}" + (f" (by up to {max(away) * 100:.1f}%)" if away else ""))
    return f"{model}: on-current outside ss..ff for {' and '.join(parts)} of {len(passing)} passing sizes"


def write_table(path, rows, notes, digest):
    lines = [f"# Generated by design/model_scan.py from the SKY130 models under {COMBINED}: bins of {MODEL_FILE} "
             f"(sha256 {digest}), corners {' '.join(PROCESSES)} and mismatch seeds "
             f"{' '.join(map(str, MISMATCH_SEEDS))} as loaded by sky130.lib.spice. Do not edit.",
             "# Sizes in um; a row holds the sizes from <= size < to. A size in a window row is refused. Every size "
             "on the 5 nm grid next to a window was simulated and passed.",
             f"# A window is a size that fails to load or solve at a corner (BSIM4 parameter checks on), or whose "
             f"on-current at |Vgs| = |Vds| = {VDD} V, {TEMP} C breaks ss < tt < ff.",
             *(f"# Not refused: {note}" for note in notes),
             "\t".join(tech.WINDOW_COLUMNS)]
    for row in rows:
        lines.append("\t".join([row.kind, row.model, um(row.w_from), um(row.w_to), um(row.l_from), um(row.l_to),
                                ",".join(row.corners), row.reason]))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scan the SKY130 device models for sizes that fail at a corner.")
    parser.add_argument("--work", type=Path, help="new folder for the ngspice runs (default: a temporary folder)")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"runs at once, at most {MOST_JOBS}")
    parser.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must be 1 to {MOST_JOBS}")
    try:
        check_setup()
        work = args.work or Path(tempfile.mkdtemp(prefix="model_scan."))
        work.mkdir(parents=True, exist_ok=True)
        if any(work.iterdir()):
            raise ScanError(f"work folder {work} is not empty")
        model_path = COMBINED / MODEL_FILE
        text = model_path.read_text()
        digest = hashlib.sha256(model_path.read_bytes()).hexdigest()[:16]
        sizes = design_sizes()
        print(f"scan in {work} with {args.jobs} runs at once", flush=True)
        start = time.monotonic()
        runner = Runner(work, args.jobs)
        rows, notes = [], []
        for model in tech.RECIPES:
            found, every, failing = scan_model(model, runner, text, sizes)
            rows += found
            notes.append(skew_note(model, every, failing))
            print(f"{model}: {len(every)} sizes run, {len(found) - 1} windows; {notes[-1]}", flush=True)
    except ScanError as error:
        print(f"scan failed: {error}", file=sys.stderr)
        return 1
    write_table(args.table, rows, notes, digest)
    seconds = time.monotonic() - start
    print(f"wrote {args.table} with {sum(r.kind == 'window' for r in rows)} windows; "
          f"{runner.runs} ngspice runs in {seconds:.0f} s", flush=True)
    for row in rows:
        if row.kind == "window":
            print(f"  {row.model:14s} W {um(row.w_from)}-{um(row.w_to)} L {um(row.l_from)}-{um(row.l_to)} um "
                  f"{','.join(row.corners)}: {row.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
