#!/usr/bin/env python3
"""Feedback charge of each window from the charge bench, and two runs compared."""
import argparse
import csv
import sys

import numpy as np

PERIOD = 7.8125e-9
PAIRS = ["00", "01", "10", "11"]
TERMS = ["mean", "bit", "own_prev", "prev_slot", "next_edge", "bit_x_prev_slot"]


class ChargeError(Exception):
    pass


def read_run(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise ChargeError(f"cannot read {path}: {error}") from None
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, rising):
    if rising:
        found = np.where((wave[:-1] < level) & (wave[1:] >= level))[0]
    else:
        found = np.where((wave[:-1] >= level) & (wave[1:] < level))[0]
    share = (level - wave[found]) / (wave[found + 1] - wave[found])
    return time[found] + share * (time[found + 1] - time[found])


def charge(time, cumulative, start, stop):
    return np.interp(stop, time, cumulative) - np.interp(start, time, cumulative)


def slots(run, skip):
    """One row per window: its path, bits and the charge from its opening to the next."""
    needed = ["time", "v(VDD)", "i(Vq1p)", "i(Vq1n)", "i(Vq2p)", "i(Vq2n)"]
    needed += [f"v({kind}{path})" for kind in "WQ" for path in range(4)]
    missing = [name for name in needed if name not in run]
    if missing:
        raise ChargeError(f"no {', '.join(missing)} in the run")
    time = run["time"]
    half = np.mean(run["v(VDD)"]) / 2
    opening = []
    for path in range(4):
        for edge in crossings(time, run[f"v(W{path})"], half, True):
            opening.append((edge, path))
    opening.sort()
    if len(opening) < skip + 2:
        raise ChargeError(f"only {len(opening)} windows opened")

    # CUMULATIVE CHARGE
    def integral(current):
        steps = np.diff(time) * (current[1:] + current[:-1]) / 2
        return np.concatenate(([0.0], np.cumsum(steps)))

    int1 = integral(run["i(Vq1p)"] - run["i(Vq1n)"])
    int2 = integral(run["i(Vq2p)"] - run["i(Vq2n)"])
    common1 = integral((run["i(Vq1p)"] + run["i(Vq1n)"]) / 2)

    # SLOTS
    rows = []
    for index in range(len(opening) - 1):
        start, path = opening[index]
        stop = opening[index + 1][0]
        middle = start + PERIOD / 2
        bit = int(np.interp(middle, time, run[f"v(Q{path})"]) > half)
        closing = crossings(time, run[f"v(W{path})"], half, False)
        closing = closing[(closing > start) & (closing < stop)]
        gap = closing[0] if len(closing) else stop
        rows.append({
            "slot": index, "start_ns": start * 1e9, "path": path, "bit": bit,
            "q1_fc": charge(time, int1, start, stop) * 1e15,
            "q2_fc": charge(time, int2, start, stop) * 1e15,
            "q1_common_fc": charge(time, common1, start, stop) * 1e15,
            "gap1_fc": charge(time, int1, gap, stop) * 1e15,
            "gap2_fc": charge(time, int2, gap, stop) * 1e15,
            "gap_ps": (stop - gap) * 1e12,
        })

    # NEIGHBOURS
    for index, row in enumerate(rows):
        row["own_prev"] = rows[index - 4]["bit"] if index >= 4 else -1
        row["prev_slot"] = rows[index - 1]["bit"] if index >= 1 else -1
        row["next_new"] = rows[index + 1]["bit"] if index + 1 < len(rows) else -1
        row["next_old"] = rows[index - 3]["bit"] if index >= 3 else -1
    used = [row for row in rows[skip:] if min(row["own_prev"], row["next_new"], row["next_old"]) >= 0]
    for row in used:
        if rows[row["slot"] - 4]["path"] != row["path"]:
            raise ChargeError(f"window {row['slot']} of path {row['path']} is not four after its last")
    return used


def table(rows, key):
    """Mean of one charge for each path and pair of own last two bits."""
    result = {}
    for path in range(4):
        for pair in PAIRS:
            values = [row[key] for row in rows
                      if row["path"] == path and f"{row['own_prev']}{row['bit']}" == pair]
            result[(path, pair)] = (float(np.mean(values)) if values else float("nan"), len(values))
    return result


def fit(rows, key):
    """Least squares of one charge on the signed bits around each window, per path."""
    result = {}
    for path in range(4):
        own = [row for row in rows if row["path"] == path]
        sign = lambda bit: 2 * bit - 1
        matrix = np.array([[1.0, sign(row["bit"]), sign(row["own_prev"]), sign(row["prev_slot"]),
                            (sign(row["next_new"]) - sign(row["next_old"])) / 2,
                            sign(row["bit"]) * sign(row["prev_slot"])] for row in own])
        values = np.array([row[key] for row in own])
        terms, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
        if rank < len(TERMS):
            raise ChargeError(f"path {path}: the bit sequence does not separate the terms")
        residual = values - matrix @ terms
        result[path] = dict(zip(TERMS, terms))
        result[path]["residual"] = float(np.sqrt(np.mean(residual ** 2)))
    return result


def write_rows(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def read_rows(path):
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ChargeError(f"cannot read {path}: {error.strerror}") from None
    for row in rows:
        for key, value in row.items():
            row[key] = float(value) if "." in value or "e" in value else int(value)
    return rows


def report(rows):
    for key, name in (("q1_fc", "q1"), ("q2_fc", "q2"), ("gap1_fc", "gap1"), ("gap2_fc", "gap2")):
        for (path, pair), (value, count) in table(rows, key).items():
            print(f"{name}_path{path}_{pair}_fc = {value:.3f}")
    for key, name in (("q1_fc", "q1"), ("q2_fc", "q2")):
        for path, terms in fit(rows, key).items():
            for term, value in terms.items():
                print(f"{name}_path{path}_{term}_fc = {value:.4f}")
    for key in ("q1_fc", "q2_fc"):
        print(f"{key[:2]}_window_fc = {np.mean([abs(row[key]) for row in rows]):.3f}")
    counts = table(rows, "q1_fc")
    print("windows_per_pair_min = %d" % min(count for _, count in counts.values()))


def compare(extracted, schematic):
    """Per path and pair, extracted less schematic, in fC and in percent of a window."""
    for key, label in (("q1_fc", "INT1"), ("q2_fc", "INT2"), ("gap1_fc", "INT1 gap"), ("gap2_fc", "INT2 gap")):
        window = np.mean([abs(row[key.replace("gap", "q")]) for row in schematic])
        drawn = table(extracted, key)
        plain = table(schematic, key)
        print(f"\n{label}: extracted, schematic, difference in fC and in percent of {window:.2f} fC")
        print("| Path | Pair | Extracted (fC) | Schematic (fC) | Difference (fC) | Share (%) |")
        print("|---|---|---|---|---|---|")
        for path in range(4):
            for pair in PAIRS:
                one = drawn[(path, pair)][0]
                two = plain[(path, pair)][0]
                print(f"| {path} | {pair} | {one:.3f} | {two:.3f} | {one - two:+.3f} | {100 * (one - two) / window:+.3f} |")
    for key, label in (("q1_fc", "INT1"), ("q2_fc", "INT2")):
        window = np.mean([abs(row[key]) for row in schematic])
        drawn = fit(extracted, key)
        plain = fit(schematic, key)
        print(f"\n{label} terms (fC): extracted / schematic / difference in percent of {window:.2f} fC")
        print("| Path | " + " | ".join(TERMS + ["residual"]) + " |")
        print("|---" * (len(TERMS) + 2) + "|")
        for path in range(4):
            cells = []
            for term in TERMS + ["residual"]:
                one, two = drawn[path][term], plain[path][term]
                cells.append(f"{one:.3f} / {two:.3f} / {100 * (one - two) / window:+.3f}")
            print(f"| {path} | " + " | ".join(cells) + " |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="charge.txt of one run")
    parser.add_argument("--csv", help="also write the windows of that run to this file")
    parser.add_argument("--skip", type=int, default=13, help="windows before the measured sequence")
    parser.add_argument("--compare", nargs=2, metavar=("EXTRACTED", "SCHEMATIC"),
                        help="two window files written by --csv")
    arguments = parser.parse_args()
    try:
        if arguments.compare:
            compare(read_rows(arguments.compare[0]), read_rows(arguments.compare[1]))
            return 0
        if not arguments.data:
            parser.error("give a charge.txt or --compare")
        rows = slots(read_run(arguments.data), arguments.skip)
        if arguments.csv:
            write_rows(rows, arguments.csv)
        report(rows)
    except ChargeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
