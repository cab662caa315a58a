import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import distortion  # noqa: E402

TONE = 187.5e3


def record(cycles=3, count=4096):
    return np.arange(count) * cycles / TONE / count


def test_harmonic_reads_the_amplitude():
    times = record()
    samples = 0.3 * np.sin(2 * math.pi * TONE * times + 0.4) + 0.01 * np.sin(2 * math.pi * 3 * TONE * times)
    assert distortion.harmonic(samples, times, TONE) == pytest.approx(0.3, rel=1e-9)
    assert distortion.harmonic(samples, times, 3 * TONE) == pytest.approx(0.01, rel=1e-9)


def test_odd_harmonics_of_a_polynomial():
    times = record()
    x = 0.5 * np.sin(2 * math.pi * TONE * times)
    e1, e3, e5 = 1.0, -0.2, 0.08
    samples = e1 * x + e3 * x ** 3 + e5 * x ** 5
    third, fifth = distortion.odd_harmonics(e1, e3, e5, 0.5)
    assert abs(third) == pytest.approx(distortion.harmonic(samples, times, 3 * TONE), rel=1e-9)
    assert abs(fifth) == pytest.approx(distortion.harmonic(samples, times, 5 * TONE), rel=1e-9)
    assert third < 0 and fifth > 0


def test_dbc():
    assert distortion.dbc(0.01) == pytest.approx(-40.0)
    assert distortion.dbc(-0.01) == pytest.approx(-40.0)


def test_dominant_in_both_orders():
    assert distortion.dominant({"rin": (-90.0, -100.0), "edges1": (-70.0, -95.0)}) == "edges1"
    assert distortion.dominant({"edges1": (-70.0, -95.0), "rin": (-90.0, -100.0)}) == "edges1"


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("c1_pf = 1.71\n")
    values = distortion.read_log(log)
    assert distortion.one(values, "c1_pf") == pytest.approx(1.71)
    with pytest.raises(distortion.BenchError):
        distortion.one(values, "ileg1_ua")


def test_missing_and_garbled_sweeps_fail(tmp_path):
    with pytest.raises(distortion.BenchError):
        distortion.read_columns(tmp_path / "ota1.txt")
    with pytest.raises(distortion.BenchError):
        distortion.read_columns(CASES / "garbled_value.txt")


def test_empty_folder_fails(tmp_path):
    assert distortion.main([str(tmp_path)]) == 1
