"""Usage: python3 -m model.records CORNER RUN_FOLDER OUT_FOLDER"""
import datetime
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
from scipy import stats

from . import comparator, divider, mismatch, threshold

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEED = 1
DRAWS = 20000
OFFSET_SAMPLES = 30
LIMIT_MV = 5.0
CLOCK_HZ = 1e6
RAMP_SPAN_MV = 2.0
RAMP_MARGIN = 0.05
RAMP_RATES_MV_PER_MS = [1.0, 0.1, 0.01]
RUN_FILES = ["parameters.json", "header.spice", "cells.spice", "offset.sp"]


class RecordError(Exception):
    pass


def load_run(run_folder):
    run_folder = pathlib.Path(run_folder)
    missing = [name for name in RUN_FILES if not (run_folder / name).is_file()]
    if missing:
        raise RecordError(f"{run_folder} lacks {', '.join(missing)}; run the model bench at this corner first")
    try:
        parameters = json.loads((run_folder / "parameters.json").read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"parameters.json is not readable: {error}") from None
    for key in ["ratios", "trim_ratios", "offset_mv", "trim_offset_mv", "vref_v", "noise_terms",
                "transistor_code"]:
        if key not in parameters:
            raise RecordError(f"parameters.json has no {key}")
    if len(parameters["ratios"]) != divider.CODES or len(parameters["trim_ratios"]) != divider.CODES:
        raise RecordError("parameters.json has no full ratio table")
    return parameters


def run_origin(run_folder):
    """Which run the parameters came from, for the head of each record."""
    written = datetime.datetime.fromtimestamp((pathlib.Path(run_folder) / "parameters.json").stat().st_mtime,
                                              datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    state = commit.stdout.strip() or "unknown commit"
    if changed.stdout.strip():
        state += " with uncommitted changes"
    return (f"parameters from the model bench run in {run_folder}, copied beside this record "
            f"(written {written:%Y-%m-%d %H:%M} UTC, work tree at {state})")


# comparator offset over mismatch seeds

def seeded_deck(deck, seed):
    text, switches = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", deck)
    text, seeds = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise RecordError("the offset deck has no single mismatch switch and seed to set")
    return text


def offset_samples_mv(run_folder, work, samples=OFFSET_SAMPLES):
    deck = (pathlib.Path(run_folder) / "offset.sp").read_text()
    offsets = []
    for seed in range(1, samples + 1):
        path = work / f"offset_seed_{seed}.sp"
        path.write_text(seeded_deck(deck, seed))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (work / f"offset_seed_{seed}.log").write_text(log)
        found = re.findall(r"^offset_mv = (\S+)$", log, re.MULTILINE)
        if result.returncode != 0 or len(found) != 1:
            raise RecordError(f"offset sample {seed} failed, see {work / path.stem}.log")
        offsets.append(float(found[0]))
    return np.array(offsets)


# threshold error after trim over mismatch

def yield_draws(parameters, ratio_changes, offset_sigma_mv, noise_v, rng):
    draws = ratio_changes.shape[0]
    offset_change_v = offset_sigma_mv / 1000 * rng.standard_normal(draws)
    vref_v = parameters["vref_v"]
    trim_threshold = comparator.threshold_v(vref_v, parameters["trim_offset_mv"] / 1000 + offset_change_v)
    corner_threshold = comparator.threshold_v(vref_v, parameters["offset_mv"] / 1000 + offset_change_v)
    trim_ratios = np.asarray(parameters["trim_ratios"]) + ratio_changes
    ratios = np.asarray(parameters["ratios"]) + ratio_changes
    return threshold.error_after_trim_mv(trim_ratios, trim_threshold, ratios, corner_threshold, noise_v, rng)


def trim_range_pct(ratios, trip_v=threshold.TRIP_V):
    """Cover of codes 0 and 31 below and above the trip ratio, in % of it, the least over the rows."""
    ratios = np.atleast_2d(np.asarray(ratios, dtype=float))
    if ratios.shape[-1] != divider.CODES or ratios.shape[0] == 0:
        raise RecordError(f"a ratio table has {divider.CODES} codes a row")
    if not np.all(np.isfinite(ratios)):
        raise RecordError("a ratio is not a number")
    below = 100 * (1 - ratios[:, 0] * trip_v)
    above = 100 * (ratios[:, -1] * trip_v - 1)
    return float(np.min(below)), float(np.min(above))


def yield_record(corner, parameters, run_folder, work, origin):
    netlist = (pathlib.Path(run_folder) / "cells.spice").read_text()
    order = divider.string_groups(divider.divider_strips(netlist))
    kit = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / mismatch.GLOBAL_MODELS).read_text()
    body = mismatch.kit_constant(kit, mismatch.BODY_CONSTANT)
    head = mismatch.kit_constant(kit, mismatch.HEAD_CONSTANT)

    offsets = offset_samples_mv(run_folder, work)
    offset_sigma_mv = float(np.std(offsets, ddof=1))
    noise_v = parameters["noise_terms"]["input_noise_uv"] * 1e-6

    rng = np.random.default_rng(SEED)
    changes = mismatch.ratio_draws(order, body, head, DRAWS, rng)
    codes, errors = yield_draws(parameters, changes, offset_sigma_mv, noise_v, rng)
    inside = np.abs(errors) <= LIMIT_MV
    spread = 1000 * changes[:, parameters["transistor_code"]] * threshold.TRIP_V

    nominal_below, nominal_above = trim_range_pct(parameters["trim_ratios"])
    least_below, least_above = trim_range_pct(np.asarray(parameters["trim_ratios"]) + changes)

    found = np.bincount(codes, minlength=divider.CODES)
    histogram = ", ".join(f"{code}: {count}" for code, count in enumerate(found) if count)
    lines = [
        f"Threshold error after trim over mismatch at {corner} (model)",
        origin,
        "",
        f"draws: {DRAWS}, seed: {SEED} (numpy default_rng)",
        f"divider mismatch: the kit's matching constants ({mismatch.BODY_CONSTANT} = {body}, "
        f"{mismatch.HEAD_CONSTANT} = {head}) on each strip of the divider netlist, "
        f"{len([1 for _, strips in order for _ in strips])} strips",
        f"divider tap spread before trim at code {parameters['transistor_code']}: "
        f"{np.std(spread):.3f} mV rms at the tap",
        f"comparator offset mismatch: from simulation, {OFFSET_SAMPLES} seeds (1 to {OFFSET_SAMPLES}) of the "
        f"model bench's offset deck with the kit's mismatch on: mean {np.mean(offsets):.4f} mV, "
        f"sigma {offset_sigma_mv:.4f} mV, one draw a part at both the trim conditions and the corner",
        f"decision noise in the trim search: {noise_v * 1e6:.1f} uV rms, the corner's input-referred noise",
        "",
        f"yield inside +-{LIMIT_MV:g} mV: {np.mean(inside):.5f} ({int(np.sum(inside))} of {DRAWS})",
        f"error after trim: mean {np.mean(errors):+.3f} mV, sigma {np.std(errors):.3f} mV, "
        f"least {np.min(errors):+.3f} mV, greatest {np.max(errors):+.3f} mV",
        f"codes found: {histogram}",
        f"trim range at the trim conditions, codes 0 and 31 against the trip ratio: "
        f"{-nominal_below:+.3f} % to {nominal_above:+.3f} % without mismatch, "
        f"{-least_below:+.3f} % to {least_above:+.3f} % at the least over the {DRAWS} draws",
    ]
    return "\n".join(lines) + "\n"


# uv on a slow noisy ramp through the trip

def ramp_mv(rate_mv_per_ms, span_mv=RAMP_SPAN_MV, clock_hz=CLOCK_HZ):
    """Tap less the comparator's threshold at each decision, falling from +span to -span."""
    step_mv = rate_mv_per_ms * 1000 / clock_hz
    count = int(round(2 * span_mv / step_mv)) + 1
    return np.linspace(span_mv, -span_mv, count)


def uv_on_ramp(tap_mv, noise_v, rng):
    """uv of each cycle, the inverse of an independent noisy decision."""
    return ~comparator.decides_high(tap_mv / 1000, 0.0, noise_v, rng)


def toggles(uv):
    return int(np.count_nonzero(uv[1:] != uv[:-1]))


def chatter_band_mv(tap_mv, uv, margin=RAMP_MARGIN):
    """Tap span from the first toggle to the last, each placed between its two decisions.

    A toggle in the first or last part of the ramp means that the ramp is too
    short to hold the band, so the band is not given.
    """
    changed = np.flatnonzero(uv[1:] != uv[:-1])
    if changed.size == 0:
        raise RecordError("uv never toggled on the ramp")
    edge = margin * tap_mv.size
    if changed[0] < edge or changed[-1] + 1 > tap_mv.size - 1 - edge:
        raise RecordError("uv toggled near an end of the ramp, which is too short for the chatter band")
    places = (tap_mv[changed] + tap_mv[changed + 1]) / 2
    return float(places[0] - places[-1])


def expected_toggles(tap_mv, noise_v):
    high = stats.norm.cdf(tap_mv / 1000 / noise_v)
    return float(np.sum(high[1:] * (1 - high[:-1]) + high[:-1] * (1 - high[1:])))


def chatter_record(corner, parameters, origin):
    noise_v = parameters["noise_terms"]["input_noise_uv"] * 1e-6
    code = parameters["transistor_code"]
    ratio = parameters["ratios"][code]
    rng = np.random.default_rng(SEED)
    lines = [
        f"uv on a slow falling ramp through the trip at {corner} (model)",
        origin,
        "",
        f"code {code}, input-referred noise {noise_v * 1e6:.1f} uV rms, one independent decision a "
        f"{1e6 / CLOCK_HZ:g} us cycle, no hysteresis, seed {SEED} (numpy default_rng)",
        f"the tap falls from {RAMP_SPAN_MV:g} mV above the comparator's threshold to {RAMP_SPAN_MV:g} mV below",
        "",
        "| tap ramp (mV/ms) | rail ramp (V/s) | decisions | uv toggles | expected | chatter band at the tap (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for rate in RAMP_RATES_MV_PER_MS:
        tap = ramp_mv(rate)
        uv = uv_on_ramp(tap, noise_v, rng)
        lines.append(f"| {rate:g} | {rate / ratio:.3g} | {tap.size} | {toggles(uv)} | "
                     f"{expected_toggles(tap, noise_v):.0f} | {chatter_band_mv(tap, uv):.3f} |")
    return "\n".join(lines) + "\n"


def write_record(path, make):
    try:
        text = make()
    except (RecordError, divider.DividerError, mismatch.MismatchError, comparator.ComparatorError,
            OSError, KeyError, ValueError) as error:
        path.write_text(f"FAILED: {error}\n")
        print(f"{path}: FAILED: {error}", file=sys.stderr)
        return False
    path.write_text(text)
    print(text)
    return True


def main(corner, run_folder, out_folder):
    out = pathlib.Path(out_folder)
    work = out / corner
    out.mkdir(parents=True, exist_ok=True)
    yield_path = out / f"yield_{corner}.txt"
    chatter_path = out / f"chatter_{corner}.txt"
    try:
        parameters = load_run(run_folder)
    except (RecordError, OSError) as error:
        for path in (yield_path, chatter_path):
            path.write_text(f"FAILED: {error}\n")
        print(f"model records at {corner} FAILED: {error}", file=sys.stderr)
        return 1
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    for name in RUN_FILES:
        shutil.copy(pathlib.Path(run_folder) / name, work / name)
    origin = run_origin(run_folder)
    passed = write_record(yield_path, lambda: yield_record(corner, parameters, work, work, origin))
    passed &= write_record(chatter_path, lambda: chatter_record(corner, parameters, origin))
    return 0 if passed else 1


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
