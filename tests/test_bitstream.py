import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import bitstream  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "bitstream.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_count_three_of_four():
    done = run(CASES / "three_of_four.txt", "--vdd", 1.8, "--count", "ones:0:128", "--count", "late:100:128")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"ones": 96, "late": 96}


def test_count_uses_rising_edges_only():
    # Bits are high only within a quarter period of their rising edge, so sampling at
    # falling edges, or at both, cannot give 96.
    table = bitstream.read_table(CASES / "three_of_four.txt")
    time, clock = table["time"], table["v(clk)"]
    edges = bitstream.rising_edges(time, clock, 0.9)
    assert len(edges) == 159
    assert edges[1] - edges[0] == pytest.approx(7.8125e-9, rel=1e-6)
    assert bitstream.measure(table, 1.8, 0, 128)[0] == 96
    assert bitstream.measure(table, 1.8, 0, 64)[0] == 48


def test_error_against_known_density():
    done = run(CASES / "hundred_of_128.txt", "--vdd", 1.8, "--error", "error_pct:100:128")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["error_pct_ones"] == 100
    assert found["error_pct"] == pytest.approx(100 * (100 / 128 - 0.75), abs=1e-3)


def test_error_follows_input_sign():
    positive = bitstream.measure(bitstream.read_table(CASES / "three_of_four.txt"), 1.8, 0, 128)
    negative = bitstream.measure(bitstream.read_table(CASES / "negative_level.txt"), 1.8, 0, 128)
    assert positive == (96, pytest.approx(0, abs=1e-9))
    assert negative == (96, pytest.approx(50, abs=1e-9))


def test_cases_are_current():
    sys.path.insert(0, str(CASES))
    import make_cases
    for name, text in make_cases.CASES.items():
        assert (CASES / name).read_text() == text


@pytest.mark.parametrize("case, says", [
    ("absent.txt", "cannot read"),
    ("garbled_value.txt", "not a number"),
    ("short_row.txt", "values for 8 columns"),
    ("no_enable.txt", "never rises"),
])
def test_bad_input_fails(case, says):
    done = run(CASES / case, "--vdd", 1.8, "--count", "ones:0:128")
    assert done.returncode == 1
    assert says in done.stderr
    assert done.stdout == ""


def test_too_few_edges_fails():
    done = run(CASES / "three_of_four.txt", "--vdd", 1.8, "--count", "ones:0:200")
    assert done.returncode == 1
    assert "rising clock edges" in done.stderr


def test_undecided_bit_fails():
    # With vdd given as twice the real swing, every high bit sits at vdd/2.
    done = run(CASES / "three_of_four.txt", "--vdd", 3.6, "--count", "ones:0:128")
    assert done.returncode == 1


def test_bad_window_is_refused():
    assert run(CASES / "three_of_four.txt", "--vdd", 1.8, "--count", "ones:0").returncode == 2


def test_show_prints_the_pattern():
    done = run(CASES / "three_of_four.txt", "--vdd", 1.8, "--show", "0:8")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "11101110"
