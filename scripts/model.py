#!/usr/bin/env python3
"""Run the real-number model of the loop and score its bitstream.

The model is compiled once into the build folder and run with vvp. A tone run is scored for
SNDR over the band with sndr.score, and a DC run gives the ones density.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import sndr

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "fp_model.sv"
RATE = 128e6


class ModelError(Exception):
    pass


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "fp_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(SOURCE)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stderr}")
    return image


def read_bits(path, count):
    """The bits of a model output file as 0 and 1, exactly count of them."""
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise ModelError(f"no model output: {error}") from None
    if any(line not in ("0", "1") for line in lines):
        raise ModelError(f"{path}: a line is not 0 or 1")
    if len(lines) != count:
        raise ModelError(f"{path}: {len(lines)} bits, {count} expected")
    return np.array([int(line) for line in lines], dtype=float)


def run(image, out, bits, params=None, level=0.0, tone=0.0, amp=0.0, seed=1):
    """The bits after settling, for a DC level and a tone, both as shares of full scale."""
    return run_counted(image, out, bits, params, level, tone, amp, seed)[0]


def run_counted(image, out, bits, params=None, level=0.0, tone=0.0, amp=0.0, seed=1):
    """The bits after settling and the count of decisions that came too late for their window."""
    out = Path(out)
    out.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+bits={bits}", f"+level={level!r}", f"+tone_hz={tone!r}",
               f"+amp={amp!r}", f"+seed={seed}", f"+out={out}"]
    if params is not None:
        command.append(f"+params={params}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model stopped:\n{result.stdout}{result.stderr}")
    late = re.search(r"^late_decisions = (\d+)$", result.stdout, re.MULTILINE)
    if late is None:
        raise ModelError(f"the model did not report its late decisions:\n{result.stdout}")
    return read_bits(out, bits), int(late.group(1))


def whole_bin_tone(near, bits):
    return round(near * bits / RATE) * RATE / bits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--build", default=str(ROOT / "build" / "model"), help="folder for the compiled model and its output")
    parser.add_argument("--params", help="parameter file of name value lines; default: the model's own tt values")
    parser.add_argument("--sndr", action="store_true", help="score a tone for SNDR")
    parser.add_argument("--level", type=float, action="append", default=[], help="DC level for a density run, share of full scale")
    parser.add_argument("--bits", type=int, default=2 ** 15, help="bits of the tone run")
    parser.add_argument("--dc-bits", type=int, default=2048, help="bits of each DC run")
    parser.add_argument("--near", type=float, default=100e3, help="Hz; the tone is the whole bin nearest")
    parser.add_argument("--amp", type=float, default=0.5, help="tone amplitude, share of full scale")
    parser.add_argument("--band", type=float, default=1e6, help="Hz")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    if not arguments.sndr and not arguments.level:
        parser.error("nothing to run: give --sndr or --level")
    if arguments.params and not Path(arguments.params).is_file():
        parser.error(f"no parameter file {arguments.params}")

    try:
        image = compile_model(arguments.build)
        out = Path(arguments.build) / "bits.txt"
        if arguments.sndr:
            tone = whole_bin_tone(arguments.near, arguments.bits)
            bits = run(image, out, arguments.bits, arguments.params, tone=tone, amp=arguments.amp,
                       seed=arguments.seed)
            found, signal, tone_bin = sndr.score(2 * bits - 1, RATE, tone, arguments.band)
            print(f"tone_hz = {tone:.1f}")
            print(f"signal_dbfs = {signal:.2f}")
            print(f"sndr_db = {found:.2f}")
            print(f"hd3_dbc = {sndr.harmonic_dbc(2 * bits - 1, RATE, tone, 3):.1f}")
            print(f"hd5_dbc = {sndr.harmonic_dbc(2 * bits - 1, RATE, tone, 5):.1f}")
        for level in arguments.level:
            bits = run(image, out, arguments.dc_bits, arguments.params, level=level, seed=arguments.seed)
            print(f"level = {level:+.4f}")
            print(f"density = {bits.mean():.5f}")
    except (ModelError, sndr.SpectrumError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
