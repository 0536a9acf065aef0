#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  block runs, model build and model against transistors
# ---------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

# The project root is put on the path, because Python starts a script with
# only the script's own folder there.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lpf import blocks, fit, model, post, records, wrdata
from lpf.corner import CornerError, corner_frequency
from lpf.noise import NoiseError, integrated_noise

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Every run is one ngspice process in a folder of its own, and the runs are
# listed longest first. The OTA deck runs one range a process, because whole
# it took longer than any other deck.
# name, deck, block init, ranges
RUNS          = (("model_glitch",    "benches/model/glitch.sp", True,  None),
                 ("model_small",     "benches/model/small.sp",  True,  None),
                 ("benches_ac",      "benches/ac.sp",           False, None),
                 ("model_ota_high",  "benches/model/ota.sp",    True,  "high"),
                 ("model_ota_slow",  "benches/model/ota.sp",    True,  "slow"),
                 ("model_ota_low",   "benches/model/ota.sp",    True,  "low"),
                 ("model_noise",     "benches/model/noise.sp",  True,  None),
                 ("model_range",     "benches/model/range.sp",  False, None),
                 ("benches_noise",   "benches/noise.sp",        False, None))
# Two decks at once: signoff runs this bench at its three corners together,
# beside its other benches, and each deck with the extracted core holds about
# 1.1 GB, so seven a corner (21 decks) ran the 24 GB machine out of memory.
WORKERS       = 2
FAIL_MARKERS  = ("Error:", "ERROR", "simulation(s) aborted", "Timestep too small")

LEVELS        = ("040", "055", "070")
RANGES        = ("low", "high", "slow")
CHANGES       = (("high", "low", "070"), ("low", "high", "040"), ("slow", "low", "070"),
                 ("low", "slow", "070"))
FUNC_CHANGES  = CHANGES[:2]

# SLOW low for 200 ms at 0.70 V, read over 500 ms after it returns, as in the
# func_slow bench
SLOW_VISIT    = (0.70, 0.1, 0.2, 0.5)
VISIT_POINTS  = 20001
NOISE_BAND    = (0.1, 1000.0)
THD_POINT     = (0.3, 20.0)
SPAN          = (0.40, 0.70)
SETTLE_TOL    = 1e-3


def block_init(folder):
    """Folder of an init file for the block decks: signoff's, less ngbehavior.

    The kit's HSPICE compatibility mode slows each DC sweep point of the
    extracted core tenfold (1.7 s a point in the high range at tt), and the
    block currents agree with it to 5e-5. The filter decks keep signoff's
    init as it is, so their corners are the ac bench's.
    """
    signoff_init = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not signoff_init.is_file():
        raise post.PostError("SPICE_USERINIT_DIR holds no .spiceinit from signoff")
    original = signoff_init.read_text().splitlines()
    lines = [line for line in original if line.split()[:2] != ["set", "ngbehavior=hsa"]]
    if len(lines) != len(original) - 1:
        raise post.PostError(f"{signoff_init}: no single 'set ngbehavior=hsa' line")
    target = folder / "block_init"
    target.mkdir(exist_ok=True)
    (target / ".spiceinit").write_text("\n".join(lines) + "\n")
    return target


def prepare(deck, folder, header, netlist, ranges=None):
    """Copy a deck into the run folder with the corner's header and cells.

    With ranges given, the deck's 'set ranges' line is set to them.
    """
    source = ROOT / deck
    lines = source.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    found = 0
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {(source.parent / words[1]).resolve()}"
        if ranges is not None and words[:2] == ["set", "ranges"]:
            line = f"set ranges = ( {ranges} )"
            found += 1
        out.append(line)
    if ranges is not None and found != 1:
        raise post.PostError(f"{deck}: {found} 'set ranges' lines, one is needed")
    target = folder / f"{source.parent.name}_{source.name}"
    target.write_text("\n".join(out) + "\n")
    return target


def simulate(name, deck, init=None):
    start = time.monotonic()
    log = deck.with_suffix(".log")
    environment = dict(os.environ)
    if init is not None:
        environment["SPICE_USERINIT_DIR"] = str(init)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise post.PostError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    text = log.read_text()
    for marker in FAIL_MARKERS:
        if marker in text:
            raise post.PostError(f"{name}: '{marker}' in {log}")
    print(f"{name}: {time.monotonic() - start:.1f} s", file=sys.stderr)


def gather(folder, names):
    """Move every run's data files up into folder, where the model reads them."""
    owners = {}
    for name in names:
        for path in sorted((folder / name).glob("*.dat")):
            if path.name in owners:
                raise post.PostError(f"{path.name} written by both {owners[path.name]} "
                                     f"and {name}")
            owners[path.name] = name
            path.replace(folder / path.name)


def run_decks(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise post.PostError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    init = block_init(folder)

    # run folders
    runs = {}
    for name, deck, block_deck, ranges in RUNS:
        run_folder = folder / name
        if run_folder.exists():
            shutil.rmtree(run_folder)
        run_folder.mkdir()
        runs[name] = (prepare(deck, run_folder, header, netlist, ranges),
                      init if block_deck else None)

    # Every run is left to finish, so that one failure cannot hide another.
    start = time.monotonic()
    failures = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, name, *runs[name]) for name in runs]
        for future in as_completed(futures):
            try:
                future.result()
            except post.PostError as error:
                failures.append(str(error))
    print(f"all runs: {time.monotonic() - start:.1f} s", file=sys.stderr)
    if failures:
        raise post.PostError("; ".join(sorted(failures)))
    gather(folder, runs)


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------

def transistor_corners(folder):
    corners = {}
    for band in RANGES:
        for level in LEVELS:
            path = folder / f"ac_{band}_{level}.dat"
            data = wrdata.read(path, ("frequency", "g"))
            try:
                corners[band, level] = corner_frequency(data["frequency"], data["g"])
            except CornerError as error:
                raise post.PostError(f"{path}: {error}") from None
    return corners


# The model's OTA noise comes from benches/model/noise.sp, which adds no shot
# noise of the leakage, so it is compared with the noise bench's spectrum
# without that term.
def transistor_noise(folder):
    path = folder / "noise_plain.dat"
    data = wrdata.read(path, ("frequency", "onoise_spectrum"))
    try:
        return integrated_noise(data["frequency"], data["onoise_spectrum"], *NOISE_BAND)
    except NoiseError as error:
        raise post.PostError(f"{path}: {error}") from None


def transistor_glitches(folder):
    glitches = {}
    for source, target, level in FUNC_CHANGES:
        path = folder / f"range_{source}_{target}_{level}.dat"
        data = wrdata.read(path, ("time", "vout", "vrange"))
        try:
            edge = fit.pin_edge(data["time"], data["vrange"])
            glitches[source, target] = records.glitch(data["time"], data["vout"], edge)
        except fit.ModelError as error:
            raise post.PostError(f"{path}: {error}") from None
    return glitches


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

def slow_visit_glitch(filter_model):
    """Largest move of V_INT in V after a visit to the low range from the 1 Hz range at rest."""
    level, leave, stay, window = SLOW_VISIT
    back = leave + stay
    t_stop = back + window
    change = filter_model.changes["low", "slow"]
    grid = np.unique(np.concatenate((np.linspace(0.0, t_stop, VISIT_POINTS),
                                     back + change.time[change.time <= window])))
    _, v_int = model.simulate(filter_model, [(0.0, "slow"), (leave, "low"), (back, "slow")],
                              lambda t: level, t_stop, t_eval=grid)
    rest = model.steady_state(filter_model.ranges["slow"], level)
    return float(np.max(np.abs(v_int[grid >= back] - rest)))


def measure(folder):
    run_decks(folder)
    filter_model = blocks.read_blocks(folder, RANGES, LEVELS, CHANGES)
    corners = transistor_corners(folder)
    figures = []

    # corner of each range and level
    for band in RANGES:
        errors = []
        for level in LEVELS:
            modelled = model.corner_hz(filter_model.ranges[band], int(level) / 100)
            errors.append(100 * abs(modelled / corners[band, level] - 1))
        figures += [("fc_err_pct", error) for error in errors]
        figures.append((f"fc_err_{band}_pct", max(errors)))

    # parameters at mid-span
    for band in RANGES:
        ranged = filter_model.ranges[band]
        figures += [
            (f"model_fc_{band}_hz", model.corner_hz(ranged, 0.55)),
            (f"model_gm_{band}_ns", model.gm(ranged, 0.55) * 1e9),
            (f"model_go_{band}_ps", float(ranged.g_o[LEVELS.index("055")]) * 1e12),
            (f"model_lag_{band}_us", ranged.lag * 1e6),
            (f"model_cint_{band}_pf", ranged.c_int * 1e12),
            (f"model_offset_{band}_mv", model.offset(ranged, 0.55) * 1e3),
        ]

    # noise against the noise bench
    total, ota_part, buffer_part = model.noise_rms(filter_model, "low", *NOISE_BAND)
    figures += [("model_noise_uvrms", total * 1e6),
                ("model_noise_ota_uvrms", ota_part * 1e6),
                ("model_noise_buf_uvrms", buffer_part * 1e6),
                ("model_noise_err_pct", 100 * abs(total / transistor_noise(folder) - 1))]

    # range-change glitch against the whole filter's
    transistors = transistor_glitches(folder)
    modelled, errors = [], []
    for source, target, _ in FUNC_CHANGES:
        change = filter_model.changes[source, target]
        modelled.append(records.range_change_glitch(filter_model, source, target)[0])
        errors.append(100 * abs(modelled[-1] / transistors[source, target] - 1))
        name = f"{source}_{target}"
        figures += [(f"glitch_charge_{name}_fcoulomb", change.total * 1e15),
                    (f"model_glitch_{name}_mv", modelled[-1] * 1e3),
                    (f"transistor_glitch_{name}_mv", transistors[source, target] * 1e3),
                    (f"model_glitch_err_{name}_pct", errors[-1])]
    figures += [("model_glitch_mv", max(modelled) * 1e3),
                ("transistor_glitch_mv", max(transistors.values()) * 1e3),
                ("model_glitch_err_pct", max(errors))]
    for source, target, _ in CHANGES[len(FUNC_CHANGES):]:
        change = filter_model.changes[source, target]
        figures.append((f"glitch_charge_{source}_{target}_fcoulomb", change.total * 1e15))
    figures.append(("model_glitch_slow_mv", slow_visit_glitch(filter_model) * 1e3))

    # large signal
    figures.append(("model_thd_pct", records.thd_percent(filter_model, "high", *THD_POINT)))
    for band in RANGES:
        rising = records.settling_time(filter_model, band, *SPAN, tolerance=SETTLE_TOL)
        falling = records.settling_time(filter_model, band, *reversed(SPAN), tolerance=SETTLE_TOL)
        figures.append((f"model_settle_{band}_ms", max(rising, falling) * 1e3))

    for name, value in figures:
        if not math.isfinite(value):
            raise post.PostError(f"{name} is {value}")
    return figures


if __name__ == "__main__":
    sys.exit(post.run(measure))
