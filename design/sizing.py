# sram8t sizing from hand equations

import argparse
import importlib.util
import json
import math
import subprocess
import tomllib
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from agotile.command import quiet_interrupt  # noqa: E402

quiet_interrupt(__name__, "sizing")

from agotile import tech  # noqa: E402
from design.model_scan import Corner, header  # noqa: E402

SIZES = ROOT / "design" / "sizes.json"
VDD = 1.8
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_hvt")
PROBE = (420, 150)              # nm, the device each model is characterised on
GATES = (0.8, 1.2)              # V, the saturated points at half the supply, where an inverter trips
DRAIN_LOW = 0.1                 # V, the drain of the triode point
LIMITS = ROOT / "signoff" / "sram8t.limits.toml"
DESIGN_MARGIN = 1.5             # hand V0 over the write-margin limit at every corner
# Hand V0 at tt. The stretch goal asks 0.65 V, but an access wide enough for that (0.78 um)
# gives an 8.18 um2 tile against the area goal of 7.0 um2, and still only 0.585 V at sf by hand.
TT_TARGET = 0.60                # V
WIDTH_STEP = 10                 # nm
WIDEST = 2000                   # nm, of the access and the pull-up in the searches
READ_ASSIST_LENGTH = 300        # nm, to cut the read port's leakage into RBL
GOAL_SHARE = 0.9                # least read current at ss over the hand value, the goal in signoff/sram8t.toml


class SizingError(RuntimeError):
    """The characterisation or the equations can't give the sizes."""


# characterisation

def characterisation_deck(process):
    """One device of each model at four operating points: saturated at half the supply with two
    gate levels and with a full gate, and in triode with a full gate."""
    w, l = (f"{value / 1000:.3f}" for value in PROBE)
    lines = [f"* sizing: device characterisation at {process}", *header(Corner(process, process, 1, False))]
    signs = [-1 if tech.recipe(model).polarity == "p" else 1 for model in MODELS]
    for k, model in enumerate(MODELS):
        lines += [f"x{k} d{k} g{k} 0 0 {tech.recipe(model).spice_name} w={w} l={l}",
                  f"vd{k} d{k} 0 0", f"vg{k} g{k} 0 0"]
    currents = " ".join(f"i(vd{k})" for k in range(len(MODELS)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, gate, drain in (("low", GATES[0], VDD / 2), ("high", GATES[1], VDD / 2), ("on", VDD, VDD / 2),
                              ("triode", VDD, DRAIN_LOW)):
        lines += [f"alter vg{k} dc = {sign * gate}" for k, sign in enumerate(signs)]
        lines += [f"alter vd{k} dc = {sign * drain}" for k, sign in enumerate(signs)]
        lines += ["op", f"wrdata {name}.txt {currents}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise SizingError(f"{path} holds {len(lines)} lines, not a header and one point")
    names, values = lines
    currents = {}
    for k in range(len(MODELS)):
        name = f"i(vd{k})"
        if name not in names:
            raise SizingError(f"{path} has no {name}")
        currents[MODELS[k]] = abs(float(values[names.index(name)]))
    return currents


def square_law(low, high, on, triode):
    """Square-law parameters (A/V2, for the probe's W/L) from the four currents.

    The threshold and transconductance come from the two saturated points at half the supply,
    where an inverter trips. The full-gate saturated and triode points each give a transconductance
    of their own, because velocity saturation lowers the saturated current of these short devices
    at a full gate and leaves the triode current at a low drain voltage nearly untouched."""
    a, b = math.sqrt(low), math.sqrt(high)
    if not b > a > 0:
        raise SizingError(f"currents {low:.3g} A at {GATES[0]} V and {high:.3g} A at {GATES[1]} V don't rise")
    threshold = (GATES[0] * b - GATES[1] * a) / (b - a)
    if not 0 < threshold < GATES[0]:
        raise SizingError(f"threshold {threshold:.3f} V lies outside 0 to {GATES[0]} V")
    k_trip = 2 * ((b - a) / (GATES[1] - GATES[0])) ** 2
    k_on = 2 * on / (VDD - threshold) ** 2
    k_triode = triode / ((VDD - threshold) * DRAIN_LOW - DRAIN_LOW ** 2 / 2)
    return threshold, k_trip, k_on, k_triode


def characterise(process, folder):
    """Threshold and transconductances per unit W/L of each model at one corner and 27 degC."""
    folder = Path(folder) / process
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(characterisation_deck(process))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "deck.log").write_text(log)
    if run.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in log.splitlines()):
        raise SizingError(f"the characterisation at {process} failed:\n{log[-2000:]}")
    points = [read_currents(folder / f"{name}.txt") for name in ("low", "high", "on", "triode")]
    ratio = PROBE[0] / PROBE[1]
    params = {}
    for model in MODELS:
        threshold, k_trip, k_on, k_triode = square_law(*(point[model] for point in points))
        params[model] = {"vt": threshold, "kp": k_trip / ratio, "kon": k_on / ratio, "kl": k_triode / ratio}
    return params


# hand equations

def saturated(device, ratio, overdrive):
    return device["kon"] * ratio / 2 * max(overdrive, 0) ** 2


def current(device, ratio, overdrive, vds):
    """A device near a full gate: the triode transconductance below saturation, the full-gate
    saturated one above it."""
    if overdrive <= 0:
        return 0.0
    if vds >= overdrive:
        return saturated(device, ratio, overdrive)
    return device["kl"] * ratio * (overdrive * vds - vds ** 2 / 2)


def trip_point(n, p, ratio_n, ratio_p):
    """Input level at which an inverter's two devices, both saturated, carry equal currents."""
    rn, rp = math.sqrt(n["kp"] * ratio_n), math.sqrt(p["kp"] * ratio_p)
    return (rn * n["vt"] + rp * (VDD - p["vt"])) / (rn + rp)


def solve(falling, rising, low, high):
    """Level in [low, high] where falling(x) meets rising(x), by 60 halvings."""
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if falling(middle) > rising(middle) else (low, middle)
    return (low + high) / 2


def write_zero_trip(params, ratios):
    """V0: the WBL level at which the access pulls Q down to the QB inverter's trip point.

    At that moment QB is still low, so the pull-up conducts with its full gate drive against
    the access, whose source is WBL. The pull-down under Q is cut off by the write assist."""
    n, lvt, p = (params[model] for model in MODELS)
    trip = trip_point(n, p, ratios["XPD2"], ratios["XPU2"])
    pull_up = current(p, ratios["XPU1"], VDD - p["vt"], VDD - trip)

    def access(wbl):
        return current(lvt, ratios["XAX"], VDD - wbl - lvt["vt"], trip - wbl)

    if access(0.0) <= pull_up:
        return 0.0
    return solve(access, lambda wbl: pull_up, 0.0, trip)


def write_one_trip(params, ratios):
    """V1: with the write assist off nothing holds Q down, so Q follows WBL up to the trip point."""
    n, _, p = (params[model] for model in MODELS)
    return trip_point(n, p, ratios["XPD2"], ratios["XPU2"])


def read_current(params, ratios):
    """Read stack with RBL, RWL and QB at VDD: the read access saturated above the read assist in
    triode, meeting at the node between them."""
    n = params["nfet_01v8"]

    def upper(node):
        return current(n, ratios["XRA"], VDD - node - n["vt"], VDD - node)

    def lower(node):
        return current(n, ratios["XRWA"], VDD - n["vt"], node)

    node = solve(upper, lower, 0.0, VDD - n["vt"])
    return lower(node)


def ratios_of(sizes):
    return {name: w / l for name, (w, l) in sizes.items()}


# sizes

def least_sizes():
    least = {model: (max(tech.recipe(model).min_w, PROBE[0]), tech.recipe(model).min_l) for model in MODELS}
    return {
        "XPU1": least["pfet_01v8_hvt"], "XPU2": least["pfet_01v8_hvt"],
        "XPD1": least["nfet_01v8"], "XPD2": least["nfet_01v8"], "XTWA": least["nfet_01v8"],
        "XAX": least["nfet_01v8_lvt"], "XRA": least["nfet_01v8"],
        "XRWA": (least["nfet_01v8"][0], READ_ASSIST_LENGTH),
    }


def write_targets(path=LIMITS):
    """The hand V0 to aim at: the write-margin limit times the design margin at every corner, and
    TT_TARGET at tt, where a test holds the hand V0 to the write-trip bench."""
    rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    if "min" not in rows.get("wmargin", {}):
        raise SizingError(f"{path} has no wmargin row with a min")
    return rows["wmargin"]["min"] * DESIGN_MARGIN, TT_TARGET


def worst_v0(corners, sizes):
    return min(write_zero_trip(params, ratios_of(sizes)) for params in corners.values())


def short_of(corners, sizes, targets):
    limit, goal = targets
    return worst_v0(corners, sizes) < limit or write_zero_trip(corners["tt"], ratios_of(sizes)) < goal


def size(corners, targets, kept=None):
    """Every device at its least size but the write access, which is widened until the hand V0
    meets both targets. Devices in kept keep the size given there, the access too.

    The read is decoupled, so no cell ratio protects a read and the pull-downs stay at their
    least size, sized for hold and retention. The pull-up is the weakest hvt device, which keeps
    the pull-up ratio low for the write of 0."""
    kept = kept or {}
    sizes = {**least_sizes(), **kept}
    if "XAX" in kept:
        return sizes
    while short_of(corners, sizes, targets):
        width = sizes["XAX"][0] + WIDTH_STEP
        if width > WIDEST:
            raise SizingError(f"the write access would need more than {WIDEST} nm for a hand V0 of {targets}")
        sizes["XAX"] = (width, sizes["XAX"][1])
    return sizes


def pull_up_bound(corners, sizes, targets):
    """Greatest pull-up ratio, (W/L) of the pull-up over that of the access, that keeps the hand V0
    on both targets, found by widening the pull-up."""
    trial = dict(sizes)
    while not short_of(corners, trial, targets) and trial["XPU1"][0] <= WIDEST:
        width = trial["XPU1"][0] + WIDTH_STEP
        trial["XPU1"] = trial["XPU2"] = (width, trial["XPU1"][1])
    last = (trial["XPU1"][0] - WIDTH_STEP) / trial["XPU1"][1]
    return last / (sizes["XAX"][0] / sizes["XAX"][1])


def hand_figures(corners, sizes):
    """V0, V1 and the read current of the sizes at each corner."""
    ratios = ratios_of(sizes)
    return {
        "v0_v": {process: round(write_zero_trip(params, ratios), 4) for process, params in corners.items()},
        "v1_v": {process: round(write_one_trip(params, ratios), 4) for process, params in corners.items()},
        "read_current_ua": {process: round(read_current(params, ratios) * 1e6, 2) for process, params in corners.items()},
    }


def hand_values(corners, sizes, targets):
    ratios = ratios_of(sizes)
    return {
        **hand_figures(corners, sizes),
        "pull_up_ratio": round(ratios["XPU1"] / ratios["XAX"], 3),
        "pull_up_ratio_bound": round(pull_up_bound(corners, sizes, targets), 3),
        "cell_ratio": round(ratios["XPD1"] / ratios["XAX"], 3),
        "v0_targets_v": {"every_corner": round(targets[0], 4), "tt": round(targets[1], 4)},
    }


def kept_parameters(path=SIZES):
    """The characterisation that make sizing kept in a sizes file, per process and model."""
    path = Path(path)
    try:
        kept = json.loads(path.read_text())["parameters"]
        params = {process: {model: {"vt": kept[process][model]["vt_v"],
                                    **{key: kept[process][model][f"{key}_ua_per_v2"] * 1e-6
                                       for key in ("kp", "kon", "kl")}}
                            for model in MODELS} for process in PROCESSES}
    except (OSError, json.JSONDecodeError) as error:
        raise SizingError(f"{path} can't be read: {error}") from None
    except (KeyError, TypeError) as error:
        raise SizingError(f"{path} keeps no characterisation parameter {error}: run make sizing") from None
    for process, models in params.items():
        for model, values in models.items():
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       and value > 0 for value in values.values()):
                raise SizingError(f"{path} keeps characterisation parameters of {model} at {process} that are not "
                                  f"positive numbers: run make sizing")
    return params


def bitcell_sizes(path=SIZES):
    """The bitcell's sizes in nm as its generators read them from path."""
    spec = importlib.util.spec_from_file_location("sram8t_layout", ROOT / "cells" / "sram8t" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.load_sizes(path)


def current_hand_figures(path=SIZES):
    """Hand figures of the sizes that path holds now, which may differ from those make sizing wrote."""
    return hand_figures(kept_parameters(path), bitcell_sizes(path))


def um(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def write_sizes(path, sizes, hand, corners):
    devices = ",\n".join(f'    "{name}": {{"w": {um(w)}, "l": {um(l)}}}' for name, (w, l) in sizes.items())
    parameters = {process: {model: {"vt_v": round(p["vt"], 4), "kp_ua_per_v2": round(p["kp"] * 1e6, 2),
                                     "kon_ua_per_v2": round(p["kon"] * 1e6, 2), "kl_ua_per_v2": round(p["kl"] * 1e6, 2)}
                            for model, p in params.items()} for process, params in corners.items()}
    text = ('{"note": "Generated by design/sizing.py (make sizing) from hand equations and a characterisation '
            'of one device per model at 27 degC. Widths and lengths in um. A size edited here is used as it '
            'stands, and make sizing overwrites it unless named in KEEP. The hand figures are those of the '
            'sizes that design/sizing.py wrote.",\n'
            f' "sram8t": {{\n{devices}\n  }},\n'
            f' "hand": {json.dumps(hand, sort_keys=True)},\n'
            f' "parameters": {json.dumps(parameters, sort_keys=True)}\n}}\n')
    json.loads(text)
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size sram8t from hand equations and write design/sizes.json.")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--keep", action="append", default=[], metavar="DEVICE",
                        help="keep this device's size from the sizes file (repeat for more)")
    args = parser.parse_args(argv)

    # read the kept sizes before anything runs
    kept = {}
    if args.keep:
        try:
            current = tech.read_sizes(args.sizes, "sram8t")
        except (ValueError, OSError) as error:
            print(f"sizing: error: {error}", file=sys.stderr)
            return 1
        unknown = sorted(set(args.keep) - set(least_sizes()))
        if unknown:
            print(f"sizing: error: sram8t has no device {', '.join(unknown)} (it has {', '.join(least_sizes())})",
                  file=sys.stderr)
            return 1
        kept = {name: current[name] for name in args.keep}
        for name, (w, l) in kept.items():
            print(f"sizing: keeping {name} at W {w / 1000:.3f} um L {l / 1000:.3f} um from {args.sizes}")

    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        corners = {}
        for process in PROCESSES:
            print(f"sizing: characterising the models at {process}")
            corners[process] = characterise(process, folder)
    targets = write_targets()
    sizes = size(corners, targets, kept)
    hand = hand_values(corners, sizes, targets)
    for name, (w, l) in sizes.items():
        print(f"sizing: {name} W {w / 1000:.3f} um L {l / 1000:.3f} um")
    for figure, values in hand.items():
        if isinstance(values, dict):
            values = ", ".join(f"{process} {value}" for process, value in values.items())
        print(f"sizing: hand {figure}: {values}")
    if short_of(corners, sizes, targets):
        print(f"sizing: note: the kept sizes miss the hand V0 targets of {targets[0]:.3f} V at every corner "
              f"and {targets[1]:.3f} V at tt")
    write_sizes(args.sizes, sizes, hand, corners)
    print(f"sizing: wrote {args.sizes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
