#!/usr/bin/env python3
"""Fit the distortion bench's sweeps and refer each nonlinearity to the loop input as HD3 and HD5.

All levels are differential. A virtual-ground error of INT1 adds to the input directly, and one
of INT2 is divided by INT1's gain at the harmonic's own frequency. The OTAs' errors against
output level are taken through the output waveforms of a behavioural loop at the corner's R and
C, because the loop's ripple, not the signal alone, sets the output level.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import loopcalc

REFERENCE = loopcalc.REFERENCE      # full scale, V differential
AMPLITUDE = 0.5                     # -6 dBFS, share of full scale
TONE = 187.5e3
GAP = 250e-12
LOOP = {"rin": 20e3, "c1": 1.933e-12, "r2": 32.7e3, "c2": 0.556e-12, "rz": 9.2e3, "rdac2": 76.5e3}
LEG_NOMINAL = 0.3 / 20e3            # A, one Rdac1 leg at nominal R
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


def read_log(path):
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                pass
    return values


def one(values, name):
    if name not in values:
        raise BenchError(f"{name} was not printed")
    return values[name][0]


def read_columns(path):
    """The sweep variable and every data column of an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < 2:
        raise BenchError(f"{path} holds no sweep")
    return table[:, 0], table[:, 1::2]


def harmonic(samples, times, frequency):
    """Amplitude of one frequency in a record of whole cycles."""
    return 2 * abs(np.mean(samples * np.exp(-2j * math.pi * frequency * times)))


def odd_harmonics(e1, e3, e5, amplitude):
    """Third and fifth harmonic amplitudes of e1 x + e3 x^3 + e5 x^5 for x = amplitude sin."""
    return (e3 * amplitude ** 3 / 4 + 5 * e5 * amplitude ** 5 / 16, e5 * amplitude ** 5 / 16)


def dominant(results):
    """The source with the largest third harmonic."""
    return max(results, key=lambda name: results[name][0])


def dbc(ratio):
    return 20 * math.log10(max(abs(ratio), 1e-12))


def loop_waveforms(resistance, capacitance):
    """INT1 and INT2 outputs, the leg-on flag and the times of a behavioural loop at -6 dBFS."""
    _, outputs1, outputs2, legs, times = loopcalc.run(
        resistance, capacitance, 8192, level=AMPLITUDE, tone=TONE, gap=GAP, tau1=1.5e-9, tau2=0.6e-9,
        values=LOOP, record=True)
    return outputs1, outputs2, legs, times


def ota_figures(name, level, error, limit, waveform, weight, refer, out):
    """Polynomial of the virtual-ground error against output level, and its HD3 and HD5 in the loop."""
    coefficients = np.polyfit(level, error, 5)
    derivative = np.polyder(coefficients)
    out(f"{name}_gain_0_db", 20 * math.log10(1 / abs(np.polyval(derivative, 0.0))))
    for point in (-limit, -limit / 2, limit / 2, limit):
        tag = f"{'m' if point < 0 else 'p'}{abs(point):.2f}".replace(".", "p")
        out(f"{name}_gain_{tag}_db", 20 * math.log10(1 / abs(np.polyval(derivative, point))))
    out(f"{name}_g1", coefficients[-2])
    out(f"{name}_g3_per_v2", coefficients[-4])
    out(f"{name}_g5_per_v4", coefficients[0])
    linear = np.polyfit(level, error, 1)
    out(f"{name}_nonlinear_error_mv", 1e3 * np.max(np.abs(error - np.polyval(linear, level))))
    clipped = np.clip(waveform, level.min(), level.max())
    residue = np.polyval(coefficients, clipped) - np.polyval(coefficients[-2:], clipped)
    return weight * residue, refer


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the bench's run folder")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    lines = []

    def out(name, value):
        lines.append(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    try:
        values = read_log(folder / "run.log")
        leg1 = one(values, "ileg1_ua") * 1e-6
        c1 = one(values, "c1_pf") * 1e-12
        resistance = LEG_NOMINAL / leg1
        capacitance = c1 / LOOP["c1"]
        rin, rdac2, r2 = (LOOP[name] * resistance for name in ("rin", "rdac2", "r2"))
        ratio2 = r2 / rdac2
        out("r_scale", resistance)
        out("c_scale", capacitance)
        gain3 = 1 / (2 * math.pi * 3 * TONE * rin * c1)
        gain5 = 1 / (2 * math.pi * 5 * TONE * rin * c1)
        out("int1_gain_3f0", gain3)
        out("int1_gain_5f0", gain5)
        signal = AMPLITUDE * REFERENCE
        results = {}

        # BEHAVIOURAL LOOP
        v1, v2, on, times = loop_waveforms(resistance, capacitance)
        out("loop_v1_min", float(v1.min()))
        out("loop_v1_max", float(v1.max()))
        out("loop_v2_min", float(v2.min()))
        out("loop_v2_max", float(v2.max()))

        # OTAS AGAINST OUTPUT LEVEL
        for name, file, limit, waveform, weight, refer in (
                ("ota1", "ota1.txt", 0.5, v1, 1 + on, (1.0, 1.0)),
                ("ota2", "ota2.txt", 0.8, v2, 1 + ratio2 * on, (gain3, gain5))):
            _, columns = read_columns(folder / file)
            error, reference = ota_figures(name, columns[:, 0], columns[:, 1], limit, waveform, weight, refer, out)
            third = harmonic(error, times, 3 * TONE) / reference[0]
            fifth = harmonic(error, times, 5 * TONE) / reference[1]
            results[f"{name}_level"] = (dbc(third / signal), dbc(fifth / signal))

        # RIN WITH ITS GATES
        _, columns = read_columns(folder / "rin.txt")
        vres, current = columns[:, 0], columns[:, 1]
        voltage = read_columns(folder / "rin.txt")[0]
        # A DC point that ngspice settles off the solution breaks the sweep's odd symmetry.
        # The pair of levels with the largest break is then left out and named.
        positive = voltage > 1e-6
        pairs = [(index, int(np.argmin(np.abs(voltage + voltage[index])))) for index in np.flatnonzero(positive)]
        breaks = [abs(current[up] + current[down]) / abs(current[up]) for up, down in pairs]
        out("rin_asymmetry_ppm", 1e6 * max(breaks))
        if max(breaks) > 1e-4:
            worst_pair = int(np.argmax(breaks))
            out("rin_level_left_out_v", float(voltage[pairs[worst_pair][0]]))
            pairs.pop(worst_pair)
        level = np.array([vres[up] - vres[down] for up, down in pairs]) / 2
        odd = np.array([current[up] - current[down] for up, down in pairs]) / 2
        order = min(len(pairs), 3)
        basis = np.vstack([level ** (2 * power + 1) for power in range(order)]).T
        fit = np.linalg.lstsq(basis, odd, rcond=None)[0]
        fit = np.concatenate([fit, np.zeros(3 - order)])
        out("rin_kohm", 1e-3 / fit[0])
        out("rin_k3_ppm_per_v2", 1e6 * fit[1] / fit[0])
        full = fit[0] * REFERENCE
        out("rin_linearity_ppm_fs", 1e6 * float(np.max(np.abs(odd - fit[0] * level))) / abs(full))
        third, fifth = odd_harmonics(fit[0], fit[1], fit[2], signal)
        results["rin"] = (dbc(third / (fit[0] * signal)), dbc(fifth / (fit[0] * signal)))
        kept = [index for pair in pairs for index in pair]
        leakage = np.abs(columns[kept, 2] - current[kept])
        out("pin_leakage_max_na", 1e9 * float(np.max(leakage)))
        out("pin_leakage_ppm_fs", 1e6 * float(np.max(leakage)) / abs(full))

        # LEGS OF PATH 0
        _, columns = read_columns(folder / "legs.txt")
        worst = 0.0
        for index, leg in enumerate(("leg1p", "leg1n", "leg2p", "leg2n")):
            current = columns[:, index + 1]
            chord = (current[0] + current[-1]) / 2
            ppm = 1e6 * abs(current[len(current) // 2] - chord) / abs(current[len(current) // 2])
            out(f"{leg}_bow_ppm_50mv", ppm)
            if index < 2:
                worst = max(worst, ppm)
        out("leg1_straight_crossed_ppm", 1e6 * (one(values, "ileg1_crossed_ua") / one(values, "ileg1_ua") - 1))
        legs_bow = worst

        # WINDOW EDGES AGAINST INPUT LEVEL
        levels = np.array(values.get("level_x", []))
        positive = np.sort(levels[levels > 0])
        if len(positive) != 3 or not np.allclose(np.sort(-levels[levels < 0]), positive):
            raise BenchError(f"window-edge levels {levels} are not three levels of both signs")
        basis = np.vstack([positive, positive ** 3, positive ** 5]).T
        edge_peak = 0.0
        for name, key, reference in (("edges1", "err1_mv", (1.0, 1.0)), ("edges2", "err2_mv", (gain3, gain5))):
            errors = dict(zip(levels, np.array(values[key]) * 1e-3))
            odd = np.array([(errors[x] - errors[-x]) / 2 for x in positive])
            even = np.array([(errors[x] + errors[-x]) / 2 for x in positive])
            for x, part in zip(positive, even):
                out(f"{name}_even_{x:.2f}_mv".replace(".", "p"), 1e3 * part)
            e1, e3, e5 = np.linalg.solve(basis, odd)
            out(f"{name}_e1_mv", 1e3 * e1)
            out(f"{name}_e3_mv", 1e3 * e3)
            out(f"{name}_e5_mv", 1e3 * e5)
            third, fifth = odd_harmonics(e1, e3, e5, AMPLITUDE)
            results[name] = (dbc(third / reference[0] / signal), dbc(fifth / reference[1] / signal))
            if name == "edges1":
                edge_peak = float(np.max(np.abs(odd)))

        # A leg's bow is even in its own voltage, so it is scaled to the in-band movement of
        # the virtual ground (half the largest referred error a side) and taken as an upper bound.
        share = (edge_peak / 4 / 0.05) ** 2
        results["legs"] = (dbc(2 * legs_bow * 1e-6 * share), dbc(2 * legs_bow * 1e-6 * share))

        for name, (third, fifth) in results.items():
            out(f"hd3_{name}_dbc", third)
            out(f"hd5_{name}_dbc", fifth)
        largest = dominant(results)
        out("dominant", largest)
        out("hd3_dominant_dbc", results[largest][0])
    except BenchError as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
