import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import sndr  # noqa: E402

RATE = 128e6
TONE = 187.5e3


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "sndr.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def tone_in_noise(count, amplitude, sigma, seed=1):
    index = np.arange(count)
    noise = np.random.default_rng(seed).normal(0, sigma, count)
    return amplitude * np.sin(2 * np.pi * TONE * index / RATE + 0.3) + noise


def test_tone_in_white_noise():
    # 0.125 of signal against sigma^2 / 64 in a 1 MHz band at 128 MHz gives 60 dB.
    sigma = math.sqrt(64 * 0.125e-6)
    found, signal, tone_bin = sndr.score(tone_in_noise(65536, 0.5, sigma), RATE, TONE, 1e6)
    assert tone_bin == 96
    assert found == pytest.approx(60, abs=0.5)
    assert signal == pytest.approx(-6.02, abs=0.05)


def test_band_scales_the_noise():
    sigma = math.sqrt(64 * 0.125e-6)
    samples = tone_in_noise(65536, 0.5, sigma)
    narrow = sndr.score(samples, RATE, TONE, 1e6)[0]
    wide = sndr.score(samples, RATE, TONE, 2e6)[0]
    assert narrow - wide == pytest.approx(3.01, abs=0.5)


def test_half_amplitude_costs_six_db():
    sigma = math.sqrt(64 * 0.125e-6)
    full = sndr.score(tone_in_noise(65536, 0.5, sigma), RATE, TONE, 1e6)
    half = sndr.score(tone_in_noise(65536, 0.25, sigma), RATE, TONE, 1e6)
    assert full[0] - half[0] == pytest.approx(6.02, abs=0.5)
    assert full[1] - half[1] == pytest.approx(6.02, abs=0.05)


def test_harmonic_counts_as_distortion():
    index = np.arange(16384)
    phase = 2 * np.pi * TONE * index / RATE
    samples = 0.5 * np.sin(phase) + 0.5 * 10 ** (-50 / 20) * np.sin(3 * phase)
    assert sndr.score(samples, RATE, TONE, 1e6)[0] == pytest.approx(50, abs=0.2)


def test_square_tone_table():
    # The sign of a sine holds its fundamental at 4/pi and odd harmonics at 4/(k pi).
    # Bins 9 and 15 fall in an 8 MHz band, and the four hidden bins add a third of
    # the counted ones: 10 log(1 / ((1/9 + 1/25) * 4/3)) = 6.96 dB.
    done = run(CASES / "square_tone.txt", "--vdd", 1.8, "--after", 0, "--bits", 256,
               "--tone", 1.5e6, "--band", 8e6)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(found["tone_bin"]) == 3
    assert float(found["signal_dbfs"]) == pytest.approx(20 * math.log10(4 / math.pi), abs=0.1)
    assert float(found["sndr_db"]) == pytest.approx(6.96, abs=0.3)


def test_tone_off_a_whole_bin_fails():
    with pytest.raises(sndr.SpectrumError, match="whole number"):
        sndr.score(tone_in_noise(2048, 0.5, 0.01), RATE, 190e3, 1e6)


def test_too_few_samples_fail():
    with pytest.raises(sndr.SpectrumError, match="at least 64"):
        sndr.power_spectrum(np.ones(10))


def test_missing_value_fails():
    samples = tone_in_noise(2048, 0.5, 0.01)
    samples[100] = np.nan
    with pytest.raises(sndr.SpectrumError, match="not finite"):
        sndr.score(samples, RATE, TONE, 1e6)


@pytest.mark.parametrize("case, says", [
    ("absent.txt", "cannot read"),
    ("garbled_value.txt", "not a number"),
    ("short_row.txt", "values for 8 columns"),
    ("three_of_four.txt", "rising clock edges"),
])
def test_bad_table_fails(case, says):
    done = run(CASES / case, "--vdd", 1.8, "--after", 0, "--tone", TONE)
    assert done.returncode == 1
    assert says in done.stderr
    assert done.stdout == ""


def third_and_fifth(third, fifth, count=2048):
    index = np.arange(count)
    phase = 2 * np.pi * TONE * index / RATE
    return 0.5 * np.sin(phase) + third * np.sin(3 * phase + 0.2) + fifth * np.sin(5 * phase + 0.7)


def test_harmonics_read_in_dbc():
    samples = third_and_fifth(0.5e-3, 0.25e-3)
    assert sndr.harmonic_dbc(samples, RATE, TONE, 3) == pytest.approx(-60.0, abs=0.01)
    assert sndr.harmonic_dbc(samples, RATE, TONE, 5) == pytest.approx(-66.02, abs=0.01)


def test_harmonics_kept_apart_in_both_orders():
    first = third_and_fifth(1e-3, 0.25e-3)
    second = third_and_fifth(0.25e-3, 1e-3)
    assert sndr.harmonic_dbc(first, RATE, TONE, 3) == pytest.approx(sndr.harmonic_dbc(second, RATE, TONE, 5), abs=0.01)
    assert sndr.harmonic_dbc(first, RATE, TONE, 3) - sndr.harmonic_dbc(first, RATE, TONE, 5) == pytest.approx(12.04, abs=0.01)


def test_harmonic_above_half_the_rate_fails():
    samples = third_and_fifth(0, 0, count=64)
    with pytest.raises(sndr.SpectrumError):
        sndr.harmonic_dbc(samples, RATE, RATE * 10 / 64, 5)


def test_script_prints_the_harmonics():
    # A square tone holds its third and fifth harmonics at 1/3 and 1/5 of the fundamental.
    done = run(CASES / "square_tone.txt", "--vdd", 1.8, "--after", 0, "--bits", 256,
               "--tone", 1.5e6, "--band", 8e6)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(found["hd3_dbc"]) == pytest.approx(20 * math.log10(1 / 3), abs=0.3)
    assert float(found["hd5_dbc"]) == pytest.approx(20 * math.log10(1 / 5), abs=0.3)
