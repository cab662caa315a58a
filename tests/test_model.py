import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "model" / "ideal.txt"
sys.path.insert(0, str(ROOT / "scripts"))

import loopcalc  # noqa: E402
import model  # noqa: E402
import sndr  # noqa: E402


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def density(image, tmp_path, level, params=IDEAL, bits=2048):
    return model.run(image, tmp_path / "bits.txt", bits, params, level=level).mean()


def params_file(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    return path


def test_half_scale_density(image, tmp_path):
    assert density(image, tmp_path, 0.5) == pytest.approx(0.75, abs=1 / 128)


def test_negative_level_gives_fewer_ones(image, tmp_path):
    assert density(image, tmp_path, -0.5) == pytest.approx(0.25, abs=1 / 128)


def test_double_rdac1_halves_its_weight(image, tmp_path):
    # Every path's Rdac1 at twice Rin, so a quarter of full scale needs half the feedback.
    weak = IDEAL.read_text() + "".join(f"rdac1_err{k} 1.0\n" for k in range(4))
    assert density(image, tmp_path, 0.25) == pytest.approx(0.625, abs=1 / 128)
    assert density(image, tmp_path, 0.25, params_file(tmp_path, weak)) == pytest.approx(0.75, abs=1 / 128)


def test_missing_name_keeps_its_default(image, tmp_path):
    given = params_file(tmp_path, "# gap at its default\ngap_ps 185\n")
    default = model.run(image, tmp_path / "default.txt", 512, None, level=0.3)
    assert (model.run(image, tmp_path / "given.txt", 512, given, level=0.3) == default).all()


@pytest.mark.parametrize("text", ["gap_pico 185\n", "offset_mv4 1\n", "gap_ps\n", "gap_ps 185 ps\n"])
def test_bad_params_stop_the_run(image, tmp_path, text):
    with pytest.raises(model.ModelError):
        model.run(image, tmp_path / "bits.txt", 64, params_file(tmp_path, text))


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\n2\n")
    with pytest.raises(model.ModelError):
        model.read_bits(path, 3)
    with pytest.raises(model.ModelError):
        model.read_bits(tmp_path / "none.txt", 3)
    path.write_text("0\n1\n")
    with pytest.raises(model.ModelError):
        model.read_bits(path, 3)


def test_script_fails_on_unknown_name(tmp_path):
    bad = params_file(tmp_path, "bogus 1\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model.py"), "--build", str(tmp_path),
                             "--params", str(bad), "--level", "0.5"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "density" not in result.stdout


def tone_sndr(image, tmp_path, params, bits=2 ** 15):
    tone = model.whole_bin_tone(100e3, bits)
    found = model.run(image, tmp_path / "bits.txt", bits, params, tone=tone, amp=0.5)
    return tone, sndr.score(2 * found - 1, model.RATE, tone, 1e6)[0]


def test_tone_matches_the_loop_calculation(image, tmp_path):
    bits = 2 ** 15
    plain = params_file(tmp_path, IDEAL.read_text() + "rres_kohm 0\n")
    tone, found = tone_sndr(image, tmp_path, plain, bits)
    # loopcalc holds the loop targets at RC 1 and has no resonator, and the circuit is
    # sized for RC 0.95.
    reference = loopcalc.bitstream(1 / 0.95, bits, level=0.5, tone=tone, gap=0.0, steps=32)
    expected = sndr.score(reference, model.RATE, tone, 1e6)[0]
    assert found > 60
    assert found == pytest.approx(expected, abs=3)


def test_resonator_lifts_the_slow_loop(image, tmp_path):
    # At RC 1.33 every coefficient is 0.75 of its target and the zero buys several dB.
    slow = IDEAL.read_text() + "rc 1.33\n"
    _, without = tone_sndr(image, tmp_path, params_file(tmp_path, slow + "rres_kohm 0\n"))
    _, with_zero = tone_sndr(image, tmp_path, params_file(tmp_path, slow + "rres_kohm 2200\n"))
    assert with_zero > without + 2


def test_negative_resonator_fails(tmp_path):
    bad = params_file(tmp_path, "rres_kohm -1\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model.py"), "--build", str(tmp_path),
                             "--params", str(bad), "--level", "0.5"], capture_output=True, text=True)
    assert result.returncode != 0


def test_late_decision_keeps_the_previous_bit(image, tmp_path):
    # Comparator 0 decides 5 ns after its clock, past its window's opening at 3.9 ns, so it
    # never sets a bit and its path keeps the one from before the first decision (none).
    slow = params_file(tmp_path, IDEAL.read_text() + "delay_ns0 5\n")
    bits, late = model.run_counted(image, tmp_path / "bits.txt", 512, slow, level=0.2)
    assert late == 512 // 4
    assert not bits[0::4].any()
    assert bits[1::4].any() and not bits[1::4].all()


def test_decision_in_time_is_not_late(image, tmp_path):
    quick = params_file(tmp_path, IDEAL.read_text() + "delay_ns0 3.8\n")
    bits, late = model.run_counted(image, tmp_path / "bits.txt", 512, quick, level=0.2)
    assert late == 0
    assert bits.mean() == pytest.approx(0.6, abs=1 / 64)


@pytest.mark.parametrize("text", ["delay_ns2 -1\n", "tau2_ns -0.5\n", "cz_ff 78\n", "ugf1_mhz 78\n"])
def test_negative_or_retired_values_stop_the_run(image, tmp_path, text):
    with pytest.raises(model.ModelError):
        model.run(image, tmp_path / "bits.txt", 64, params_file(tmp_path, text))
