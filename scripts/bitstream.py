#!/usr/bin/env python3
"""Ones count and ones density of a simulated bitstream.

Reads an ngspice wrdata table (wr_singlescale, wr_vecnames) holding the master clock, the
enable, the bitstream and the input and reference source voltages. Bits are sampled at
the rising clock edges that follow the enable edge by a given delay.
"""
import argparse
import math
import sys

import numpy as np


class BitstreamError(Exception):
    pass


def read_table(path):
    """The columns of a wrdata table by vector name, lower case."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BitstreamError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BitstreamError(f"{path} holds no table")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise BitstreamError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BitstreamError(f"{path} line {number}: not a number in {' '.join(words)}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BitstreamError(f"{path} holds a value that is not finite")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns[names[0]]) < 0):
        raise BitstreamError(f"{path}: time runs backwards")
    return columns


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise BitstreamError(f"no column {name} (have {', '.join(table)})")


def rising_edges(time, signal, threshold):
    """Times at which the signal rises through the threshold, linearly interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    left, right = signal[index], signal[index + 1]
    return time[index] + (threshold - left) / (right - left) * (time[index + 1] - time[index])


def sample_bits(time, clock, data, vdd, start, bits):
    """The data at the first rising clock edges at or after start, as 0 and 1."""
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges >= start][:bits]
    if len(edges) < bits:
        raise BitstreamError(f"only {len(edges)} rising clock edges after {start * 1e9:.1f} ns, {bits} wanted")
    levels = np.interp(edges, time, data)
    undecided = np.abs(levels - vdd / 2) < 0.1 * vdd
    if np.any(undecided):
        raise BitstreamError(f"{int(np.sum(undecided))} bits within 10% of vdd/2 at their clock edge")
    return (levels > vdd / 2).astype(int)


def enable_time(time, enable, vdd):
    edges = rising_edges(time, enable, vdd / 2)
    if not len(edges):
        raise BitstreamError("the enable never rises")
    return edges[0]


def applied_level(table, at):
    """Differential input over the reference difference, at the sources, at one time."""
    vin = np.interp(at, table["time"], column(table, "vin_p") - column(table, "vin_n"))
    vref = np.interp(at, table["time"], column(table, "vref_p") - column(table, "vref_n"))
    if vref <= 0:
        raise BitstreamError("the reference difference is not positive")
    return vin / vref


def start_time(table, vdd, after):
    return enable_time(column(table, "time"), column(table, "en"), vdd) + after


def bits_from(table, vdd, start, bits):
    """The bits sampled at the first rising clock edges from start on."""
    return sample_bits(column(table, "time"), column(table, "clk"), column(table, "dout"), vdd, start, bits)


def ones_after(table, vdd, after, bits):
    return int(bits_from(table, vdd, start_time(table, vdd, after), bits).sum())


def measure(table, vdd, after, bits):
    """Ones in the bits after a delay from the enable edge, and the density error in % of span."""
    start = start_time(table, vdd, after)
    ones = int(bits_from(table, vdd, start, bits).sum())
    ideal = (1 + applied_level(table, start)) / 2
    return ones, 100 * abs(ones / bits - ideal)


def span(text):
    try:
        after_ns, bits = text.split(":")
        return float(after_ns) * 1e-9, int(bits)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not AFTER_NS:BITS") from None


def window(text):
    name, _, rest = text.partition(":")
    try:
        return (name, *span(rest))
    except argparse.ArgumentTypeError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME:AFTER_NS:BITS") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--count", type=window, action="append", default=[],
                        help="print NAME = ones in BITS bits from AFTER_NS after the enable edge")
    parser.add_argument("--error", type=window, action="append", default=[],
                        help="print NAME = density error in %% of full-scale span")
    parser.add_argument("--show", type=span, action="append", default=[],
                        help="print the BITS bits from AFTER_NS after the enable edge as a string")
    arguments = parser.parse_args(argv)
    if not (arguments.count or arguments.error or arguments.show):
        parser.error("give --count, --error or --show")
    if not (math.isfinite(arguments.vdd) and arguments.vdd > 0):
        parser.error("--vdd must be positive")
    try:
        table = read_table(arguments.table)
        for name, after, bits in arguments.count:
            print(f"{name} = {ones_after(table, arguments.vdd, after, bits)}")
        for after, bits in arguments.show:
            print("".join(map(str, bits_from(table, arguments.vdd, start_time(table, arguments.vdd, after), bits))))
        for name, after, bits in arguments.error:
            ones, error = measure(table, arguments.vdd, after, bits)
            print(f"{name}_ones = {ones}")
            print(f"{name} = {error:.4f}")
    except BitstreamError as error:
        print(f"bitstream: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
