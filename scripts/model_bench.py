#!/usr/bin/env python3
"""Block runs at one corner and sample, the loop model with their values, and its SNDR.

Runs as the `model` command bench of signoff/fourpath.toml, in its run folder, which holds
the corner's header.spice and the listed cells' cells.spice. The block decks
(benches/model_loop.sp, model_phases.sp, model_comparator.sp) print their figures as
`name = number`. The integrators' step responses are fitted here, the model's parameter
file is written from all of it, and the model is run and scored.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model
import sndr

ROOT = Path(__file__).resolve().parents[1]
PATHS = 4
LEVELS = ("fp_int1.spice", "fp_int2.spice", "fp_core.spice")

# At some mismatch samples the loop deck's step run cannot leave its first time point, and
# which option cures it differs from sample to sample. The deck is run again with each in
# turn, and the bench prints which one it took.
LOOP_OPTIONS = ("", ".options method=gear", ".options rshunt=1e12", ".options gmin=1e-10")
FIGURE = re.compile(r"^\s*(?:[A-Za-z0-9_]+\.)?([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


class BenchError(Exception):
    pass


# NETLISTS

def subckt_names(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def strip_subckts(text, names):
    """The text without the .subckt blocks whose names are in names (any case)."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif skipping and head == ".ends":
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    if skipping:
        raise BenchError("a .subckt has no .ends")
    return "\n".join(kept) + "\n"


def replica(text, device, name):
    """A subckt holding one copy of a two-terminal kit device line of a cell, ports A B VSS."""
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == device.lower():
            if len(words) < 5:
                break
            return f".subckt {name} A B VSS\nX1 A B VSS {' '.join(words[4:])}\n.ends {name}\n"
    raise BenchError(f"no device {device} to copy")


def write_levels(root, folder):
    """levels.spice: the levels above the leaf cells and the wire estimates, less what cells.spice holds."""
    folder = Path(folder)
    listed = subckt_names((folder / "cells.spice").read_text())
    parts = []
    for name in LEVELS:
        parts.append(strip_subckts((Path(root) / "cells" / name).read_text(), listed))
    parts.append(replica((Path(root) / "cells" / "fp_int2.spice").read_text(), "XR2P", "fp_r2_replica"))
    (folder / "levels.spice").write_text("".join(parts))


# FIGURES

def read_figures(text):
    """{name: set of values} of every `name = number` line."""
    found = {}
    for name, word in FIGURE.findall(text):
        try:
            value = float(word.rstrip(","))
        except ValueError:
            continue
        found.setdefault(name.lower(), set()).add(value)
    return found


def need(figures, names, source):
    """The values of the named figures; each must be printed, with one finite value."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    values = []
    for name in names:
        printed = figures[name]
        if len(printed) != 1:
            raise BenchError(f"{source} printed {name} with {len(printed)} different values")
        value = next(iter(printed))
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is not finite")
        values.append(value)
    return values


def run_deck(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = Path(folder) / (Path(deck).stem + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {Path(deck).name} (see {log.name})")
    return read_figures(result.stdout)


# STEP FITS

def lagged(time, tau):
    """A unit step through a first-order lag (a step at tau = 0)."""
    if tau <= 0:
        return np.ones_like(time)
    return 1.0 - np.exp(-time / tau)


def twice_lagged(time, tau, second):
    """A unit step through two first-order lags."""
    if tau <= 0 or second <= 0:
        return lagged(time, max(tau, second))
    if math.isclose(tau, second, rel_tol=1e-6):
        return 1.0 - (1.0 + time / tau) * np.exp(-time / tau)
    return 1.0 - (tau * np.exp(-time / tau) - second * np.exp(-time / second)) / (tau - second)


def fit_step(time, response, current, series_lag=False):
    """(R, C, tau, tauz, rms) of an integrator step: v = 2 I (R lag(lagz(step)) + lag(ramp) / C).

    time counts from the step. The differential output moves by 2 I for a current I into one
    virtual ground and out of the other. R is the series term of the feedback: Rz less 1/gm of
    the OTA, which alone makes it negative for INT1. With series_lag, R's share also passes a
    lag tauz of its own (Rz Cz), otherwise tauz is 0. The lags that leave the smallest residual
    are taken, and R and 1/C follow from them by least squares.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.shape != response.shape or time.size < 8:
        raise BenchError("a step record needs at least 8 points of time and response")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise BenchError("a step record is not finite")
    if not math.isfinite(current) or abs(current) < 1e-9:
        raise BenchError(f"step current {current} A is too small")
    scaled = response / (2.0 * current)

    def search(taus, seconds):
        best = None
        for tau in taus:
            ramp = time - tau * lagged(time, tau) if tau > 0 else time
            for second in seconds:
                basis = np.column_stack((twice_lagged(time, tau, second), ramp))
                solution, *_ = np.linalg.lstsq(basis, scaled, rcond=None)
                residual = float(np.sqrt(np.mean((basis @ solution - scaled) ** 2)))
                if best is None or residual < best[0]:
                    best = (residual, tau, second, solution)
        return best

    # A coarse grid of lags, then a finer one about the best point.
    coarse = np.concatenate(([0.0], np.geomspace(10e-12, 20e-9, 60)))
    best = search(coarse, coarse if series_lag else [0.0])

    def around(value):
        return np.geomspace(value / 1.15, value * 1.15, 15) if value > 0 else np.array([0.0])

    best = min(best, search(around(best[1]), around(best[2]) if series_lag else [0.0]), key=lambda found: found[0])
    residual, tau, second, solution = best
    if solution[1] <= 0:
        raise BenchError("the step does not integrate (no positive capacitance fits)")
    return float(solution[0]), 1.0 / float(solution[1]), float(tau), float(second), residual * 2.0 * abs(current)


def read_steps(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"no step record: {error.strerror}") from None
    if len(lines) < 10:
        raise BenchError(f"{path} holds no step record")
    names = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise BenchError(f"{path}: rows and columns do not agree")
    columns = dict(zip(names, table.T))
    for name in ("time", "vd1", "vd2", "ileg1", "ileg2"):
        if name not in columns:
            raise BenchError(f"{path} has no column {name}")
    return columns


def step_window(columns, signal, current, start, length):
    """Time from the step, the response less its value before it, and the step current."""
    time = columns["time"]
    before = float(np.interp(start - 0.1e-9, time, columns[signal]))
    after = float(np.interp(start + length, time, columns[current]))
    chosen = (time >= start) & (time <= start + length)
    return time[chosen] - start, columns[signal][chosen] - before, after


# PARAMETERS

def path_errors(values):
    """Mean and each path's relative error against it."""
    mean = sum(values) / len(values)
    return mean, [value / mean - 1.0 for value in values]


def pair(first, second):
    """A differential pair's leg resistance: the two legs' conductances averaged."""
    return 2.0 / (1.0 / first + 1.0 / second)


def parameters(loop, phases, comparator, int1, int2):
    """The model's name-value pairs from the block figures and the two fits."""
    params = {"rc": 1.0, "vref": 0.6}
    rin = pair(*need(loop, ["rinp_ohm", "rinn_ohm"], "model_loop"))
    r2, = need(loop, ["r2_ohm"], "model_loop")
    rdac1 = [pair(*need(loop, [f"rdac1p{k}_ohm", f"rdac1n{k}_ohm"], "model_loop")) for k in range(PATHS)]
    rdac2 = [pair(*need(loop, [f"rdac2p{k}_ohm", f"rdac2n{k}_ohm"], "model_loop")) for k in range(PATHS)]
    params["rin_kohm"] = rin / 1e3
    params["r2_kohm"] = r2 / 1e3
    params["rres_kohm"] = pair(*need(loop, ["rresp_ohm", "rresn_ohm"], "model_loop")) / 1e3
    mean, errors = path_errors(rdac1)
    params["rdac1_kohm"] = mean / 1e3
    params.update({f"rdac1_err{k}": errors[k] for k in range(PATHS)})
    mean, errors = path_errors(rdac2)
    params["rdac2_kohm"] = mean / 1e3
    params.update({f"rdac2_err{k}": errors[k] for k in range(PATHS)})
    params["gain1_db"], params["gain2_db"] = need(loop, ["gain1_db", "gain2_db"], "model_loop")
    params["rs1_kohm"] = int1[0] / 1e3
    params["c1_pf"] = int1[1] * 1e12
    params["tau1_ns"] = int1[2] * 1e9
    params["rz_kohm"] = int2[0] / 1e3
    params["c2_pf"] = int2[1] * 1e12
    params["tau2_ns"] = int2[2] * 1e9
    params["tauz_ns"] = int2[3] * 1e9
    noise, = need(loop, ["noise_total_uv"], "model_loop")
    params["noise_nv"] = noise * 1e3 / math.sqrt(1e6 - 1e3)

    widths = need(phases, [f"width{k}_ps" for k in range(PATHS)], "model_phases")
    gap, = need(phases, ["gap_ps"], "model_phases")
    leads = need(phases, [f"lead{k}_ns" for k in range(PATHS)], "model_phases")
    mean_width = sum(widths) / PATHS
    params["gap_ps"] = gap
    params.update({f"width_ps{k}": widths[k] - mean_width for k in range(PATHS)})
    params.update({f"lead_ns{k}": leads[k] for k in range(PATHS)})

    offsets = need(comparator, [f"offset{k}_mv" for k in range(PATHS)], "model_comparator")
    delays = need(comparator, [f"delay{k}_ns" for k in range(PATHS)], "model_comparator")
    params.update({f"offset_mv{k}": offsets[k] for k in range(PATHS)})
    params.update({f"delay_ns{k}": delays[k] for k in range(PATHS)})
    regens = need(comparator, [f"regen{k}_ps" for k in range(PATHS)], "model_comparator")
    params.update({f"regen_ps{k}": max(regens[k], 0.0) for k in range(PATHS)})
    for name, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"model parameter {name} is not finite")
    return params


def write_params(params, path):
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))


# GUARDS

def check_loop(loop):
    """A bias that did not start, a common mode off 0.6 V or an undecided comparator stops the bench."""
    ib2, vcm, vcm2, decided = need(loop, ["ib2_ua", "vcm", "vcm2", "decided"], "model_loop")
    if ib2 < 2:
        raise BenchError(f"INT2's bias is {ib2:.3g} uA: the bias did not start")
    if abs(vcm - 0.6) > 0.05 or abs(vcm2 - 0.6) > 0.05:
        raise BenchError(f"common mode at {vcm:.3f} V and INT2 at {vcm2:.3f} V, not 0.6 V")
    if abs(decided) < 1:
        raise BenchError("comparator 0 holds no decision")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder with header.spice and cells.spice")
    parser.add_argument("--bits", type=int, default=2 ** 15, help="bits of the tone run")
    parser.add_argument("--near", type=float, default=100e3, help="Hz; the tone is the whole bin nearest")
    parser.add_argument("--amp", type=float, default=0.5, help="tone amplitude, share of full scale (-6 dBFS)")
    parser.add_argument("--dc-bits", type=int, default=2048)
    parser.add_argument("--seed", type=int, default=None, help="noise seed of the model; default: the sample's")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: give --folder or run under signoff")
    folder = Path(arguments.folder).resolve()
    seed = arguments.seed
    if seed is None:
        seed = int(os.environ.get("SIGNOFF_SEED") or 0) + 1

    try:
        for name in ("header.spice", "cells.spice"):
            if not (folder / name).is_file():
                raise BenchError(f"no {name} in {folder}")
        write_levels(ROOT, folder)
        for retry, options in enumerate(LOOP_OPTIONS):
            (folder / "loop_options.spice").write_text(options + "\n")
            (folder / "steps.txt").unlink(missing_ok=True)
            loop = run_deck(ROOT / "benches" / "model_loop.sp", folder)
            if "decided" in loop:
                break
        phases = run_deck(ROOT / "benches" / "model_phases.sp", folder)
        comparator = run_deck(ROOT / "benches" / "model_comparator.sp", folder)
        check_loop(loop)

        # INTEGRATOR FITS
        # INT2's step comes at 4.05 ns and INT1's at 20.05 ns, both edges centred. The fits
        # span a period and a half, over which each step's next samples fall.
        steps = read_steps(folder / "steps.txt")
        time2, response2, current2 = step_window(steps, "vd2", "ileg2", 4.05e-9, 12e-9)
        time1, response1, current1 = step_window(steps, "vd1", "ileg1", 20.05e-9, 12e-9)
        int2 = fit_step(time2, response2, current2, series_lag=True)
        int1 = fit_step(time1, response1, current1)

        params = parameters(loop, phases, comparator, int1, int2)
        write_params(params, folder / "params.txt")

        # MODEL
        image = model.compile_model(folder / "model")
        tone = model.whole_bin_tone(arguments.near, arguments.bits)
        bits, late = model.run_counted(image, folder / "model" / "bits.txt", arguments.bits, folder / "params.txt",
                                       tone=tone, amp=arguments.amp, seed=seed)
        found, signal, _ = sndr.score(2 * bits - 1, model.RATE, tone, 1e6)
        densities = [model.run(image, folder / "model" / "dc.txt", arguments.dc_bits, folder / "params.txt",
                               level=level, seed=seed).mean() for level in (0.5, -0.5)]
    except (BenchError, model.ModelError, sndr.SpectrumError, OSError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"fit1_rms_mv = {int1[4] * 1e3:.4g}")
    print(f"fit2_rms_mv = {int2[4] * 1e3:.4g}")
    print(f"tone_hz = {tone:.1f}")
    print(f"signal_dbfs = {signal:.2f}")
    print(f"late_decisions = {late}")
    print(f"loop_retries = {retry}")
    print(f"density_p050 = {densities[0]:.5f}")
    print(f"density_m050 = {densities[1]:.5f}")
    print(f"sndr_db = {found:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
