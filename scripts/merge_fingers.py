#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")
KEPT_APART = ("m", "mult", "nf")  # devices already multiplied pass through as they are


class NetlistError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{where}: {text!r} is not a number") from None


def logical_lines(text):
    lines = []
    for row in text.splitlines():
        if row.startswith("+"):
            if not lines:
                raise NetlistError("the netlist begins with a continuation line")
            lines[-1] += " " + row[1:].strip()
        else:
            lines.append(row)
    return lines


def parse_transistor(line, place):
    words = line.split()
    models = [index for index, word in enumerate(words) if TRANSISTOR.fullmatch(word)]
    if not models:
        return None
    if models != [5]:
        raise NetlistError(f"line {place}: {words[0]} needs four nodes and one model")
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"line {place}: {word!r} is no key=value")
        values[key.lower()] = value
    missing = [key for key in ("w", "l", *JUNCTIONS) if key not in values]
    if missing:
        raise NetlistError(f"line {place}: {words[0]} has no {', '.join(missing)}")
    for key in ("w", "l", *JUNCTIONS):
        number(values[key], f"line {place}, {words[0]} {key}")
    return dict(name=words[0], nodes=words[1:5], model=words[5], values=values)


def group_key(device):
    drain, gate, source, bulk = device["nodes"]
    values = device["values"]
    rest = tuple(sorted((key, value) for key, value in values.items() if key not in ("w", "l", *JUNCTIONS)))
    return (device["model"].lower(), float(values["w"]), float(values["l"]), gate, bulk, frozenset((drain, source)), rest)


def merged_line(fingers):
    # The copies take m for the size and mult for the kit's mismatch sigma, which is
    # drawn once for the whole device over sqrt(l*w*mult). Each copy carries the mean
    # junction, because m multiplies ad, as, pd and ps too.
    first = fingers[0]
    drain = first["nodes"][0]
    totals = dict.fromkeys(JUNCTIONS, 0.0)
    for finger in fingers:
        values = finger["values"]
        same = finger["nodes"][0] == drain
        totals["ad"] += float(values["ad" if same else "as"])
        totals["pd"] += float(values["pd" if same else "ps"])
        totals["as"] += float(values["as" if same else "ad"])
        totals["ps"] += float(values["ps" if same else "pd"])
    count = len(fingers)
    values = dict(first["values"])
    values.update({key: f"{total / count:.9g}" for key, total in totals.items()})
    values.update(m=str(count), mult=str(count))
    return " ".join([first["name"], *first["nodes"], first["model"], *(f"{key}={value}" for key, value in values.items())])


def merge(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")

    # GROUP FINGERS
    devices, groups = {}, {}
    for place, line in enumerate(lines, 1):
        if not line or line[0] not in "XxMm":
            continue
        device = parse_transistor(line, place)
        if device is None:
            continue
        devices[place] = device
        if any(key in device["values"] for key in KEPT_APART):
            continue
        groups.setdefault(group_key(device), []).append(place)
    if not devices:
        raise NetlistError("no transistor of the kit")

    # WRITE
    leader = {places[0]: places for places in groups.values()}
    follower = {place for places in groups.values() for place in places[1:]}
    written = []
    for place, line in enumerate(lines, 1):
        if place in follower:
            continue
        if place in leader and len(leader[place]) > 1:
            written.append(merged_line([devices[one] for one in leader[place]]))
        else:
            written.append(line)
    written.insert(1 if written[0].startswith("*") else 0, "* parallel fingers merged into one device each")
    return "\n".join(written) + "\n", len(devices), len(devices) - len(follower)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the exactly parallel fingers of a flat extracted netlist.")
    parser.add_argument("source", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("target", type=Path, help="netlist to write")
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
        merged, before, after = merge(text)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(merged)
    print(f"{args.target}: {before} transistors into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
