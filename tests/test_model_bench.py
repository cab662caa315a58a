import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402


def synthetic_step(resistance, capacitance, tau, tauz=0.0, current=4e-6, length=12e-9):
    time = np.linspace(0, length, 241)
    series = model_bench.twice_lagged(time, tau, tauz)
    ramp = time - tau * model_bench.lagged(time, tau)
    return time, 2 * current * (resistance * series + ramp / capacitance), current


def as_printed(figures):
    return {name: {value} for name, value in figures.items()}


def loop_figures(**changes):
    figures = {"ib2_ua": 11.7, "vcm": 0.6, "vcm2": 0.59, "decided": 1.8, "rinp_ohm": 20e3, "rinn_ohm": 20e3,
               "r2_ohm": 32.7e3, "rresp_ohm": 2.2e6, "rresn_ohm": 2.3e6, "gain1_db": 40.0, "gain2_db": 51.0, "noise_total_uv": 50.0}
    for k in range(4):
        figures.update({f"rdac1p{k}_ohm": 20e3, f"rdac1n{k}_ohm": 20e3, f"rdac2p{k}_ohm": 76.5e3,
                        f"rdac2n{k}_ohm": 76.5e3})
    figures.update(changes)
    return as_printed(figures)


PHASES = as_printed({"gap_ps": 200.0, **{f"width{k}_ps": 7600.0 + k for k in range(4)},
          **{f"lead{k}_ns": 3.9 for k in range(4)}})
COMPARATOR = as_printed({**{f"offset{k}_mv": float(k) for k in range(4)}, **{f"delay{k}_ns": 1.5 for k in range(4)},
              **{f"regen{k}_ps": 50.0 for k in range(4)}})
FITS = ((-1.2e3, 2.2e-12, 1.3e-9, 0.0, 1e-3), (9.8e3, 0.59e-12, 0.6e-9, 0.55e-9, 2e-3))


# STEP FITS

def test_fit_recovers_a_known_integrator():
    time, response, current = synthetic_step(9.2e3, 0.556e-12, 0.8e-9)
    resistance, capacitance, tau, tauz, rms = model_bench.fit_step(time, response, current)
    assert resistance == pytest.approx(9.2e3, rel=0.02)
    assert capacitance == pytest.approx(0.556e-12, rel=0.02)
    assert tau == pytest.approx(0.8e-9, rel=0.05)
    assert tauz == 0.0
    assert rms < 2e-3


def test_fit_recovers_both_lags():
    # Which of the two lags sits on the ramp is nearly unobservable in a step: swapping them
    # moves R by the lag difference over C. The fitted response and C are what must hold.
    time, response, current = synthetic_step(9.2e3, 0.556e-12, 1.2e-9, tauz=0.3e-9)
    resistance, capacitance, tau, tauz, rms = model_bench.fit_step(time, response, current, series_lag=True)
    assert capacitance == pytest.approx(0.556e-12, rel=0.02)
    assert resistance - tau / capacitance == pytest.approx(9.2e3 - 1.2e-9 / 0.556e-12, rel=0.02)
    assert sorted((tau, tauz)) == pytest.approx([0.3e-9, 1.2e-9], rel=0.1)
    fitted = synthetic_step(resistance, capacitance, tau, tauz)[1]
    for moment in (1e-9, 3e-9, 8e-9):
        assert np.interp(moment, time, fitted) == pytest.approx(np.interp(moment, time, response), rel=0.01)
    assert rms < 1e-4


def test_fit_takes_a_negative_series_term():
    time, response, current = synthetic_step(-1.2e3, 2.2e-12, 1.3e-9, current=15e-6)
    resistance, capacitance, _, _, _ = model_bench.fit_step(time, response, current)
    assert resistance == pytest.approx(-1.2e3, rel=0.05)
    assert capacitance == pytest.approx(2.2e-12, rel=0.02)


def test_fit_scales_with_the_current():
    # The same record read with twice the current must give twice the capacitance.
    time, response, current = synthetic_step(9.2e3, 0.556e-12, 0.8e-9)
    capacitance = model_bench.fit_step(time, response, 2 * current)[1]
    assert capacitance == pytest.approx(2 * 0.556e-12, rel=0.02)


def test_fit_follows_the_sign_of_the_current():
    time, response, current = synthetic_step(9.2e3, 0.556e-12, 0.8e-9)
    assert model_bench.fit_step(time, -response, -current)[1] == pytest.approx(0.556e-12, rel=0.02)
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_step(time, -response, current)


@pytest.mark.parametrize("case", ["nan", "short", "current"])
def test_fit_refuses_a_bad_record(case):
    time, response, current = synthetic_step(9.2e3, 0.556e-12, 0.8e-9)
    if case == "nan":
        response[10] = np.nan
    elif case == "short":
        time, response = time[:5], response[:5]
    else:
        current = 0.0
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_step(time, response, current)


# NETLISTS AND FIGURES

def test_strip_subckts_drops_only_listed_cells():
    text = ".subckt fp_core A B\nM1 a b c d nfet\n.ends fp_core\n.SUBCKT wires VSS x\nC1 x VSS 1f\n.ends\n"
    kept = model_bench.strip_subckts(text, {"fp_core"})
    assert "fp_core" not in kept and "M1" not in kept
    assert ".SUBCKT wires" in kept and "C1 x VSS 1f" in kept
    with pytest.raises(model_bench.BenchError):
        model_bench.strip_subckts(".subckt fp_core A\nM1 a b c d nfet\n", {"fp_core"})


def test_replica_copies_the_device_line():
    text = "XR2P INP VGP VSS sky130_fd_pr__res_high_po w=1.41 l=140.8  ; 32.7 kOhm\n"
    made = model_bench.replica(text, "XR2P", "copy")
    assert "X1 A B VSS sky130_fd_pr__res_high_po w=1.41 l=140.8\n" in made
    with pytest.raises(model_bench.BenchError):
        model_bench.replica(text, "XRZP", "copy")


def test_read_figures_takes_plot_prefixes_and_refuses_disagreement():
    figures = model_bench.read_figures("Circuit: x = y\nib2_ua = 1.2e+01\nac1.gain1_db = 3.9e+01\nA2 = 1\nA2 = 2\n")
    assert model_bench.need(figures, ["ib2_ua", "gain1_db"], "deck") == [12.0, 39.0]
    # a kit warning's name that the bench never reads is no error, but a figure it reads twice is
    with pytest.raises(model_bench.BenchError):
        model_bench.need(figures, ["a2"], "deck")


def test_need_refuses_missing_and_nan():
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"a": {1.0}}, ["a", "b"], "deck")
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"a": {float("nan")}}, ["a"], "deck")


# PARAMETERS

def test_pair_and_path_errors():
    assert model_bench.pair(20e3, 20e3) == pytest.approx(20e3)
    assert model_bench.pair(10e3, 30e3) == pytest.approx(15e3)
    mean, errors = model_bench.path_errors([1.0, 1.0, 1.0, 1.4])
    assert mean == pytest.approx(1.1)
    assert errors[3] == pytest.approx(1.4 / 1.1 - 1)
    assert model_bench.path_errors([1.4, 1.0, 1.0, 1.0])[1][0] == pytest.approx(errors[3])


def test_parameters_from_block_figures():
    loop = loop_figures(rdac1p2_ohm=20.2e3, rdac1n2_ohm=20.2e3)
    params = model_bench.parameters(loop, PHASES, COMPARATOR, *FITS)
    assert params["rin_kohm"] == pytest.approx(20.0)
    assert params["rdac1_kohm"] == pytest.approx(20.05)
    assert params["rdac1_err2"] == pytest.approx(20.2 / 20.05 - 1)
    assert params["rdac1_err0"] == pytest.approx(20.0 / 20.05 - 1)
    assert params["c1_pf"] == pytest.approx(2.2)
    assert params["rs1_kohm"] == pytest.approx(-1.2)
    assert params["rz_kohm"] == pytest.approx(9.8)
    assert params["rres_kohm"] == pytest.approx(2248.89, abs=0.01)
    assert params["tau2_ns"] == pytest.approx(0.6)
    assert params["tauz_ns"] == pytest.approx(0.55)
    assert params["width_ps3"] == pytest.approx(1.5)
    assert params["width_ps0"] == pytest.approx(-1.5)
    assert params["offset_mv3"] == 3.0
    # 50 uV over the 999 kHz from 1 kHz to 1 MHz
    assert params["noise_nv"] == pytest.approx(50e3 / np.sqrt(999e3))


def test_parameters_need_every_figure():
    loop = loop_figures()
    del loop["rdac2n3_ohm"]
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters(loop, PHASES, COMPARATOR, *FITS)
    phases = dict(PHASES)
    del phases["lead2_ns"]
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters(loop_figures(), phases, COMPARATOR, *FITS)


@pytest.mark.parametrize("change", [{"ib2_ua": 0.1}, {"vcm2": 0.4}, {"decided": 0.2}])
def test_check_loop_stops_on_a_broken_operating_point(change):
    with pytest.raises(model_bench.BenchError):
        model_bench.check_loop(loop_figures(**change))
    model_bench.check_loop(loop_figures())


def test_main_fails_without_its_files(tmp_path, capsys):
    assert model_bench.main(["--folder", str(tmp_path)]) == 1
    assert "sndr_db" not in capsys.readouterr().out


def test_read_steps_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "steps.txt"
    rows = "\n".join(f"{k * 1e-10} 0 0 0 0" for k in range(12))
    path.write_text("time vd1 vd2 ileg1\n" + rows + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_steps(path)
    path.write_text("time vd1 vd2 ileg1 ileg2\n" + rows.replace("0 0 0 0", "0 x 0 0", 1) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_steps(path)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_steps(tmp_path / "none.txt")
