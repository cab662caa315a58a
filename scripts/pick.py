#!/usr/bin/env python3
import argparse
import math
import re
import sys


class PickError(Exception):
    pass


LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_values(path):
    """Every value printed as NAME = NUMBER in an ngspice log, as words, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PickError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line in lines:
        match = LINE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(match.group(2))
    return values


def number(values, name):
    words = values.get(name)
    if not words:
        raise PickError(f"{name} was not printed")
    if len(set(words)) > 1:
        raise PickError(f"{name} was printed with {len(set(words))} different values")
    try:
        value = float(words[0])
    except ValueError:
        raise PickError(f"{name} = {words[0]} is not a number") from None
    if not math.isfinite(value):
        raise PickError(f"{name} = {words[0]} is not finite")
    return value


# TESTGATE

def testgate(values):
    resistances = [number(values, "ron_p_ohm"), number(values, "ron_n_ohm")]
    if min(resistances) <= 0:
        raise PickError("a gate resistance is not positive, so its measurement went wrong")
    return [("ron_ohm", max(resistances))]


# INT2STEP

def int2step(values):
    share = min(number(values, "share_rise_pct"), number(values, "share_fall_pct"))
    share_10ns = min(number(values, "share_rise_10ns_pct"), number(values, "share_fall_10ns_pct"))
    faults = []
    if number(values, "ib2_ua") < 2:
        faults.append("the bias did not start")
    if abs(number(values, "vcm2") - 0.6) > 0.05:
        faults.append("INT2's output common mode is more than 50 mV off 0.6 V")
    if number(values, "decided") < 1:
        faults.append("comparator 0 held no bit")
    if number(values, "istep_ua") < 2:
        faults.append("the step current is too small")

    # A broken operating point gives a failing share, not an error, as the row is met by
    # a large share.
    if faults:
        for fault in faults:
            print(f"pick: int2step: {fault}", file=sys.stderr)
        share = share_10ns = 0.0
    return [("share_pct", share), ("share_10ns_pct", share_10ns)]


# CORE

SLICES = 4
DECISIONS = ("up", "down")  # Q rises, then falls
FAILED_DELAY_NS = 1e3


def core(values):
    """Slowest clock to output of the four slices, the later of Q and QB in each decision."""
    missing = errors = 0
    delays = []
    for slice_number in range(SLICES):
        slowest = 0.0
        for decision in DECISIONS:
            rise = number(values, f"ck{slice_number}_{decision}_ns")
            fall = number(values, f"ck{slice_number}_{decision}_fall_ns")
            q = number(values, f"q{slice_number}_{decision}_ns")
            qb = number(values, f"qb{slice_number}_{decision}_ns")

            # The deck prints a negative time for a crossing it did not find.
            if min(rise, fall, q, qb) < 0:
                missing += 1
                continue
            later = max(q, qb)
            if later > fall:
                errors += 1
            slowest = max(slowest, later - rise)
        delays.append(slowest)

    delay = max(delays)
    if missing or errors:
        delay = FAILED_DELAY_NS
    figures = [("missing", missing), ("errors", errors)]
    figures += [(f"delay{slice_number}_ns", value) for slice_number, value in enumerate(delays)]
    return figures + [("delay_ns", delay)]


# PHASES

WINDOWS = 8  # two rounds of four paths
PATHS = 4
EXPECTED_BITS = (0, 1, 0, 1)  # comparators 0 and 2 see the low input


def window_values(values, quantity):
    return [number(values, f"window{index}_{quantity}") for index in range(WINDOWS)]


def phases(values):
    period = number(values, "period_ps")
    threshold = number(values, "threshold_v")
    width = window_values(values, "width_ps")
    space = window_values(values, "space_ps")
    lead = window_values(values, "lead_ps")
    ck_high = window_values(values, "ck_high_ps")
    ck_again = window_values(values, "ck_again_v")
    unpark = window_values(values, "unpark_ps")
    repark = window_values(values, "repark_ps")
    window_delay = window_values(values, "delay_ps")
    ck_delay = window_values(values, "ck_delay_ps")
    dout = window_values(values, "dout_v")
    dout_delay = window_values(values, "dout_delay_ps")
    if min(width) <= 0:
        raise PickError("a window has no width")

    figures = [
        ("overlap_ps", max(0.0, -min(space))),
        ("gap_ps", max(space)),
        ("gap_pct", 100 * max(space) / min(width)),
    ]
    figures += [(f"width{path}_ps", (width[path] + width[path + PATHS]) / 2) for path in range(PATHS)]
    figures.append(("width_spread_ps", max(width) - min(width)))
    figures += [(f"lead{path}_ps", (lead[path] + lead[path + PATHS]) / 2) for path in range(PATHS)]
    figures += [
        ("lead_error_ps", max(abs(value - period / 2) for value in lead)),
        ("ck_lead_ps", min(lead)),
        ("ck_high_ps", min(ck_high)),
        ("ck_repeats", sum(level > threshold for level in ck_again)),
        ("park_margin_ps", min(unpark + repark)),
        ("dout_errors", sum(int(level > threshold) != EXPECTED_BITS[index % PATHS]
                            for index, level in enumerate(dout))),
        ("window_delay_ps", max(window_delay)),
        ("ck_delay_ps", max(ck_delay)),
        ("dout_delay_ps", max(dout_delay)),
    ]

    # POWER-UP RUN
    count = number(values, "powerup_spans")
    if count < 0 or count != int(count):
        raise PickError(f"powerup_spans = {count} is not a count")
    spans = [number(values, f"powerup_span{index}_ps") for index in range(int(count))]
    extra = f"powerup_span{int(count)}_ps"
    if extra in values:
        raise PickError(f"{extra} was printed beyond the {int(count)} spans counted")
    figures.append(("powerup_overlap_ps", max(spans, default=0.0)))
    return figures


RULES = {"testgate": testgate, "int2step": int2step, "core": core, "phases": phases}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's worst-case figures from its ngspice log.")
    parser.add_argument("bench", choices=sorted(RULES))
    parser.add_argument("log")
    arguments = parser.parse_args(argv)
    try:
        figures = RULES[arguments.bench](read_values(arguments.log))
    except PickError as error:
        print(f"pick: {arguments.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
