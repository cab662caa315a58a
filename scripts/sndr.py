#!/usr/bin/env python3
"""SNDR of a simulated bitstream over a signal band.

The bits are taken as +1 and -1 (full scale), windowed with a Hann window and scored from
their one-sided power spectrum. The tone must sit on a whole number of cycles of the record,
so its power lies in its own bin and the two beside it. The DC bin and the one above it hold
the window's spread of the mean. The noise and distortion are the remaining bins up to the
band edge, plus the mean of those bins for each in-band bin that the tone and DC hide.
"""
import argparse
import math
import sys

import numpy as np

import bitstream


class SpectrumError(Exception):
    pass


def power_spectrum(samples):
    """One-sided power of each bin, scaled so that a full-scale sine (amplitude 1) sums to 0.5."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise SpectrumError(f"{samples.size} samples, at least 64 wanted")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not finite")
    window = np.hanning(len(samples) + 1)[:-1]
    spectrum = np.fft.rfft(samples * window)
    power = np.abs(spectrum) ** 2 / (len(samples) * np.sum(window ** 2))
    power[1:] *= 2
    return power


def whole_bin(count, rate, tone):
    """The tone's bin in a record of count samples, which must hold a whole number of cycles."""
    cycles = tone * count / rate
    tone_bin = int(round(cycles))
    if tone_bin < 3 or abs(cycles - tone_bin) > 1e-6:
        raise SpectrumError(f"the tone makes {cycles:g} cycles in {count} samples; a whole number of at least 3 is needed")
    return tone_bin


def score(samples, rate, tone, band):
    """(SNDR in dB, signal in dBFS, tone bin) over the band, for a tone on a whole bin."""
    count = len(samples)
    tone_bin = whole_bin(count, rate, tone)
    band_bin = int(math.floor(band * count / rate + 1e-9))
    if band_bin < tone_bin + 3:
        raise SpectrumError(f"the band ends at bin {band_bin}, too close to the tone at bin {tone_bin}")
    power = power_spectrum(samples)
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    hidden = {1, tone_bin - 1, tone_bin, tone_bin + 1}
    counted = [k for k in range(2, band_bin + 1) if k not in hidden]
    noise = power[counted].sum() + power[counted].mean() * len(hidden)
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal or no noise in the band")
    return 10 * math.log10(signal / noise), 10 * math.log10(signal / 0.5), tone_bin


def harmonic_dbc(samples, rate, tone, order):
    """Power of the tone's harmonic of this order against the tone, each over its three Hann bins."""
    tone_bin = whole_bin(len(samples), rate, tone)
    power = power_spectrum(samples)
    if order * tone_bin + 1 >= len(power):
        raise SpectrumError(f"harmonic {order} lies above half the rate")
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    harmonic = power[order * tone_bin - 1:order * tone_bin + 2].sum()
    if signal <= 0:
        raise SpectrumError("no signal")
    return 10 * math.log10(max(harmonic, 1e-300) / signal)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", help="ngspice wrdata table with clk, en and dout")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--after", type=float, default=1500, help="ns from the enable edge to the first bit")
    parser.add_argument("--bits", type=int, default=2048)
    parser.add_argument("--rate", type=float, default=128e6, help="bit rate in Hz")
    parser.add_argument("--tone", type=float, required=True, help="Hz")
    parser.add_argument("--band", type=float, default=1e6, help="Hz")
    arguments = parser.parse_args(argv)
    if not (math.isfinite(arguments.vdd) and arguments.vdd > 0):
        parser.error("--vdd must be positive")
    try:
        table = bitstream.read_table(arguments.table)
        start = bitstream.start_time(table, arguments.vdd, arguments.after * 1e-9)
        bits = bitstream.bits_from(table, arguments.vdd, start, arguments.bits)
        sndr, signal, tone_bin = score(2.0 * bits - 1.0, arguments.rate, arguments.tone, arguments.band)
        third = harmonic_dbc(2.0 * bits - 1.0, arguments.rate, arguments.tone, 3)
        fifth = harmonic_dbc(2.0 * bits - 1.0, arguments.rate, arguments.tone, 5)
    except (bitstream.BitstreamError, SpectrumError) as error:
        print(f"sndr: error: {error}", file=sys.stderr)
        return 1
    print(f"tone_bin = {tone_bin}")
    print(f"signal_dbfs = {signal:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"hd3_dbc = {third:.1f}")
    print(f"hd5_dbc = {fifth:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
