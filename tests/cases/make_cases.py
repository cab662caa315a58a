#!/usr/bin/env python3
"""Writes the bitstream tables in this folder. Run it from anywhere; the files are committed."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 7.8125e-9
EDGE = 100e-12
VDD = 1.8
ENABLE_AT = 50e-9


def three_of_four(index):
    return int(index % 4 != 3)


def hundred_of_128(index):
    return int(index % 128 < 100)


def square_tone(index):
    """The sign of a sine of three cycles in 256 bits."""
    return int(np.sin(2 * np.pi * 3 * index / 256) >= 0)


def table(pattern, periods, vin_p=0.75, vin_n=0.45, enable=True):
    """Bit k is high from a quarter period before to a quarter period after rising clock
    edge k (counted from the first edge after the enable), and low otherwise."""
    first = int(ENABLE_AT / PERIOD) + 1
    clock, data = [(0, 0)], [(0, 0)]
    for period in range(1, periods):
        edge = period * PERIOD
        clock += [(edge - EDGE / 2, 0), (edge + EDGE / 2, VDD),
                  (edge + PERIOD / 2 - EDGE / 2, VDD), (edge + PERIOD / 2 + EDGE / 2, 0)]
        level = VDD * pattern(period - first) if period >= first else 0
        data += [(edge - PERIOD / 4 - EDGE / 2, 0), (edge - PERIOD / 4 + EDGE / 2, level),
                 (edge + PERIOD / 4 - EDGE / 2, level), (edge + PERIOD / 4 + EDGE / 2, 0)]
    times = np.array(sorted({time for time, _ in clock + data}))
    enable_at = ENABLE_AT if enable else 1.0
    columns = [times, np.interp(times, *zip(*clock)),
               np.interp(times, [0, enable_at, enable_at + EDGE], [0, 0, VDD]),
               np.interp(times, *zip(*data))]
    lines = ["time v(clk) v(en) v(dout) v(vin_p) v(vin_n) v(vref_p) v(vref_n)"]
    lines += [f"{time:.6e} {clk:.4g} {en:.4g} {bit:.4g} {vin_p:g} {vin_n:g} 0.9 0.3" for time, clk, en, bit in zip(*columns)]
    return "\n".join(lines) + "\n"


CASES = {
    "three_of_four.txt": table(three_of_four, 160),
    "hundred_of_128.txt": table(hundred_of_128, 160),
    "negative_level.txt": table(three_of_four, 160, vin_p=0.45, vin_n=0.75),
    "no_enable.txt": table(three_of_four, 160, enable=False),
    "square_tone.txt": table(square_tone, 270),
}


def main():
    for name, text in CASES.items():
        (HERE / name).write_text(text)
    garbled = CASES["three_of_four.txt"].split("\n")
    garbled[40] = garbled[40].replace(" ", " x", 1)
    (HERE / "garbled_value.txt").write_text("\n".join(garbled))
    short = CASES["three_of_four.txt"].split("\n")
    short[41] = " ".join(short[41].split()[:-2])
    (HERE / "short_row.txt").write_text("\n".join(short))


if __name__ == "__main__":
    main()
