import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import charge  # noqa: E402

STEP = 10e-12
WINDOWS = 120


def sign(bit):
    return 2 * bit - 1


def known_charge(bit, own_prev):
    """Window charge in fC: 100 fC of the bit, 5 fC of the path's last bit, 2 fC offset."""
    return 100.0 * sign(bit) + 5.0 * sign(own_prev) + 2.0


def synthetic_run(path, bits, second_scale=0.25):
    """Four windows in turn, each driving a rectangle of current into both virtual grounds."""
    time = np.arange(0, (len(bits) + 1) * charge.PERIOD, STEP)
    columns = {"time": time, "v(VDD)": np.full(time.size, 1.8)}
    for lane in range(4):
        columns[f"v(W{lane})"] = np.zeros(time.size)
        columns[f"v(Q{lane})"] = np.zeros(time.size)
    for name in ("i(Vq1p)", "i(Vq1n)", "i(Vq2p)", "i(Vq2n)"):
        columns[name] = np.zeros(time.size)
    last = [0, 0, 0, 0]
    for index, bit in enumerate(bits):
        lane = index % 4
        start = index * charge.PERIOD + 1e-9
        stop = start + charge.PERIOD - 0.2e-9
        columns[f"v(W{lane})"][(time >= start) & (time < stop)] = 1.8
        columns[f"v(Q{lane})"][(time >= start) & (time < start + 4 * charge.PERIOD)] = 1.8 * bit
        on = (time >= start + 50e-12) & (time < stop - 50e-12)
        current = known_charge(bit, last[lane]) * 1e-15 / (on.sum() * STEP)
        columns["i(Vq1p)"][on] = current / 2
        columns["i(Vq1n)"][on] = -current / 2
        columns["i(Vq2p)"][on] = second_scale * current / 2
        columns["i(Vq2n)"][on] = -second_scale * current / 2
        last[lane] = bit
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))
    return path


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    bits = list(np.random.default_rng(3).integers(0, 2, WINDOWS))
    data = synthetic_run(tmp_path_factory.mktemp("charge") / "charge.txt", bits)
    return charge.slots(charge.read_run(data), 4)


def test_window_charge_and_sign(rows):
    for row in rows:
        assert row["q1_fc"] == pytest.approx(known_charge(row["bit"], row["own_prev"]), abs=0.05)


def test_second_integrator_kept_apart(rows):
    for row in rows:
        assert row["q2_fc"] == pytest.approx(0.25 * row["q1_fc"], abs=0.05)


def test_fit_recovers_the_terms(rows):
    terms = charge.fit(rows, "q1_fc")
    for path in range(4):
        assert terms[path]["mean"] == pytest.approx(2.0, abs=0.05)
        assert terms[path]["bit"] == pytest.approx(100.0, abs=0.05)
        assert terms[path]["own_prev"] == pytest.approx(5.0, abs=0.05)
        assert abs(terms[path]["prev_slot"]) < 0.05
        assert terms[path]["residual"] < 0.05


def test_table_by_pair(rows):
    means = charge.table(rows, "q1_fc")
    assert means[(0, "01")][0] == pytest.approx(97.0, abs=0.05)
    assert means[(2, "10")][0] == pytest.approx(-93.0, abs=0.05)


def test_compare_signs_in_both_orders(rows, capsys):
    larger = [dict(row, q1_fc=row["q1_fc"] + 1.0) for row in rows]
    charge.compare(larger, rows)
    first = capsys.readouterr().out
    charge.compare(rows, larger)
    second = capsys.readouterr().out
    assert "| 0 | 01 | 98.000 | 97.000 | +1.000 |" in first
    assert "| 0 | 01 | 97.000 | 98.000 | -1.000 |" in second


def test_missing_file_fails(tmp_path):
    with pytest.raises(charge.ChargeError):
        charge.read_run(tmp_path / "none.txt")


def test_garbled_file_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "charge.py"), str(CASES / "garbled_value.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_too_few_windows_fail(tmp_path):
    data = synthetic_run(tmp_path / "charge.txt", [1, 0, 1])
    with pytest.raises(charge.ChargeError):
        charge.slots(charge.read_run(data), 13)


def test_missing_column_fails(tmp_path):
    data = synthetic_run(tmp_path / "charge.txt", [1, 0, 1, 1, 0, 0, 1, 0])
    run = charge.read_run(data)
    del run["i(Vq2n)"]
    with pytest.raises(charge.ChargeError, match="i\\(Vq2n\\)"):
        charge.slots(run, 2)
