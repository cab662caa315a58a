#!/usr/bin/env python3
"""Behavioural loop calculation of the four-path modulator, for centring its coefficients.

The components are the loop's exact values, scaled together by the RC of the corner over
the RC for which the capacitors are sized. Each integrator is
ideal behind a first-order lag of its closed-loop time constant. Path k's legs conduct in
window k, from the master edge to the gap, and comparator k+1 samples INT2's output
(C2 ramp plus Rz drop) a clock lead before its own window opens. No noise, no mismatch.
"""
import argparse
import math
import sys

import numpy as np

import sndr

PERIOD = 7.8125e-9
REFERENCE = 0.6
EXACT = {"rin": 20e3, "c1": 1.74e-12, "r2": 32.7e3, "c2": 0.5e-12, "rz": 9.2e3, "rdac2": 76.5e3}  # loop targets at RC 1


def run(resistance, capacitance, periods, level=0.5, tone=100e3, lead=PERIOD / 2, gap=230e-12, tau1=0.0,
        tau2=0.0, skip=192, steps=24, values=EXACT, record=False):
    """Bits of the periods after skip, and with record the INT1 and INT2 outputs, the leg-on flag
    and the time of every step after skip, with R and C scaled apart."""
    rin, r2, rz, rdac2 = (values[name] * resistance for name in ("rin", "r2", "rz", "rdac2"))
    c1, c2 = (values[name] * capacitance for name in ("c1", "c2"))
    step = PERIOD / steps
    sample_step = int(round((PERIOD - lead) / step))
    close_step = int(round((PERIOD - gap) / step))
    state1 = output1 = charge2 = output2 = 0.0
    held = [1.0] * 4
    bits = np.zeros(skip + periods)
    count = periods * steps if record else 0
    outputs1, outputs2, legs, times = (np.zeros(count) for _ in range(4))
    for period in range(skip + periods):
        fed_back = held[period % 4]
        for index in range(steps):
            time = (period * steps + index + 0.5) * step
            source = level * REFERENCE * math.sin(2 * math.pi * tone * time)
            on = index < close_step

            # INTEGRATORS
            state1 += (source - on * fed_back * REFERENCE) / rin / c1 * step
            output1 += (state1 - output1) * step / tau1 if tau1 else state1 - output1
            current2 = output1 / r2 - on * fed_back * REFERENCE / rdac2
            charge2 += current2 / c2 * step
            ideal2 = charge2 + rz * current2
            output2 += (ideal2 - output2) * step / tau2 if tau2 else ideal2 - output2

            # NEXT PATH'S COMPARATOR
            if index == sample_step:
                held[(period + 1) % 4] = 1.0 if output2 > 0 else -1.0
                bits[period] = held[(period + 1) % 4]

            if record and period >= skip:
                slot = (period - skip) * steps + index
                outputs1[slot], outputs2[slot], legs[slot], times[slot] = output1, output2, on, time
    if record:
        return bits[skip:], outputs1, outputs2, legs, times
    return bits[skip:]


def bitstream(rc, periods, **options):
    """The +1/-1 bits of the periods after skip, for a sine of level (share of full scale)."""
    return run(math.sqrt(rc), math.sqrt(rc), periods, **options)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--rc", type=float, nargs="+", default=[1.0], help="RC of the corner, as a share of nominal")
    parser.add_argument("--centre", type=float, default=1.0,
                        help="RC for which the capacitors are sized, as a share of nominal")
    parser.add_argument("--periods", type=int, default=16384)
    parser.add_argument("--tone", type=float, help="Hz; default: the whole bin nearest 100 kHz")
    parser.add_argument("--lead", type=float, default=PERIOD / 2, help="comparator clock lead, s")
    parser.add_argument("--tau1", type=float, default=0.0, help="INT1 closed-loop time constant, s")
    parser.add_argument("--tau2", type=float, default=0.0, help="INT2 closed-loop time constant, s")
    arguments = parser.parse_args(argv)
    rate = 1 / PERIOD
    tone = arguments.tone or round(100e3 * arguments.periods / rate) * rate / arguments.periods
    for rc in arguments.rc:
        bits = bitstream(rc / arguments.centre, arguments.periods, tone=tone, lead=arguments.lead,
                         tau1=arguments.tau1, tau2=arguments.tau2)
        print(f"rc {rc:.3f}: sndr_db = {sndr.score(bits, rate, tone, 1e6)[0]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
