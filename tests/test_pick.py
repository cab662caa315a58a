import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run(bench, log):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "pick.py"), bench, str(log)],
                          capture_output=True, text=True)


def write_log(folder, values, extra=""):
    # Laid out as ngspice prints them, between lines that hold no figure.
    lines = ["Circuit: bench", "", "No. of Data Rows : 1014"]
    lines += [f"{name} = {value:.10e}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in values.items()]
    log = folder / "run.log"
    log.write_text("\n".join(lines) + "\n" + extra)
    return log


def pick(folder, bench, values):
    done = run(bench, write_log(folder, values))
    assert done.returncode == 0, done.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in done.stdout.splitlines())}


def refused(folder, bench, values, says, extra=""):
    done = run(bench, write_log(folder, values, extra))
    assert done.returncode == 1
    assert says in done.stderr
    assert done.stdout == ""


# TESTGATE

@pytest.mark.parametrize("p, n", [(40.0, 85.0), (85.0, 40.0)])
def test_testgate_worse_gate_in_both_orders(tmp_path, p, n):
    assert pick(tmp_path, "testgate", {"ron_p_ohm": p, "ron_n_ohm": n}) == {"ron_ohm": 85.0}


def test_testgate_reads_meas_layout(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("  Measurements for Transient Analysis\n\n"
                   "ron_p_ohm           =  8.53755e+01\nron_n_ohm           =  8.47790e+01\n")
    done = run("testgate", log)
    assert done.returncode == 0
    assert done.stdout == "ron_ohm = 85.3755\n"


@pytest.mark.parametrize("values, says", [
    ({"ron_p_ohm": 40.0}, "ron_n_ohm was not printed"),
    ({"ron_p_ohm": 40.0, "ron_n_ohm": "8.4e+O1"}, "is not a number"),
    ({"ron_p_ohm": 40.0, "ron_n_ohm": "nan"}, "is not finite"),
    ({"ron_p_ohm": -120.0, "ron_n_ohm": 40.0}, "not positive"),
])
def test_testgate_bad_values_fail(tmp_path, values, says):
    refused(tmp_path, "testgate", values, says)


def test_testgate_value_printed_twice_differently_fails(tmp_path):
    refused(tmp_path, "testgate", {"ron_p_ohm": 40.0, "ron_n_ohm": 50.0}, "2 different values",
            extra="ron_n_ohm = 30\n")


def test_absent_log_fails(tmp_path):
    done = run("testgate", tmp_path / "run.log")
    assert done.returncode == 1
    assert "cannot read" in done.stderr


def test_unknown_bench_fails(tmp_path):
    done = run("stability", write_log(tmp_path, {"pm1_deg": 70.0}))
    assert done.returncode != 0
    assert done.stdout == ""


# INT2STEP

def step_values(rise=94.0, fall=91.0, rise_10ns=95.0, fall_10ns=93.0, **changes):
    values = {"rz_ohm": 9190.8, "istep_ua": 3.92, "ib2_ua": 11.7, "vcm2": 0.5996, "decided": 1.8,
              "share_rise_pct": rise, "share_fall_pct": fall,
              "share_rise_10ns_pct": rise_10ns, "share_fall_10ns_pct": fall_10ns}
    values.update(changes)
    return values


@pytest.mark.parametrize("shares", [(94.0, 91.0, 95.0, 93.0), (91.0, 94.0, 93.0, 95.0)])
def test_int2step_smaller_share_in_both_orders(tmp_path, shares):
    assert pick(tmp_path, "int2step", step_values(*shares)) == {"share_pct": 91.0, "share_10ns_pct": 93.0}


@pytest.mark.parametrize("change", [
    {"ib2_ua": 0.4},         # bias that did not start
    {"vcm2": 0.66},          # output above its common mode
    {"vcm2": 0.54},          # and below
    {"decided": 0.2},        # comparator left undecided
    {"istep_ua": 1.0},       # step too small
])
def test_int2step_checks_give_a_failing_share(tmp_path, change):
    assert pick(tmp_path, "int2step", step_values(**change)) == {"share_pct": 0, "share_10ns_pct": 0}


def test_int2step_checks_pass_just_inside(tmp_path):
    values = step_values(ib2_ua=2.1, vcm2=0.645, decided=1.1, istep_ua=2.1)
    assert pick(tmp_path, "int2step", values)["share_pct"] == 91.0


@pytest.mark.parametrize("name", ["share_fall_pct", "share_rise_10ns_pct", "decided", "vcm2"])
def test_int2step_missing_value_fails(tmp_path, name):
    values = step_values()
    del values[name]
    refused(tmp_path, "int2step", values, f"{name} was not printed")


def test_int2step_garbled_value_fails(tmp_path):
    refused(tmp_path, "int2step", step_values(rise="9.4e+01x"), "is not a number")


# CORE

def core_values(delays=None, clock_high=3.8):
    """Times in ns: slice k decides up in period k + 5 and down in period k + 9."""
    delays = delays or {}
    values = {}
    for slice_number in range(4):
        for decision, period in (("up", slice_number + 5), ("down", slice_number + 9)):
            rise = period * 7.8125 + 0.2
            q, qb = delays.get((slice_number, decision), (1.7, 1.65))
            values[f"ck{slice_number}_{decision}_ns"] = rise
            values[f"ck{slice_number}_{decision}_fall_ns"] = rise + clock_high
            values[f"q{slice_number}_{decision}_ns"] = rise + q
            values[f"qb{slice_number}_{decision}_ns"] = rise + qb
    return values


def test_core_equal_slices(tmp_path):
    found = pick(tmp_path, "core", core_values())
    assert found["delay_ns"] == pytest.approx(1.7, abs=1e-6)
    assert found["missing"] == 0 and found["errors"] == 0


@pytest.mark.parametrize("slow", [(0, "up"), (3, "down"), (2, "up")])
def test_core_slowest_slice_wherever_it_is(tmp_path, slow):
    found = pick(tmp_path, "core", core_values({slow: (2.4, 2.1)}))
    assert found["delay_ns"] == pytest.approx(2.4, abs=1e-6)
    assert found[f"delay{slow[0]}_ns"] == pytest.approx(2.4, abs=1e-6)
    others = [found[f"delay{k}_ns"] for k in range(4) if k != slow[0]]
    assert others == pytest.approx([1.7] * 3, abs=1e-6)


@pytest.mark.parametrize("q, qb", [(2.2, 1.1), (1.1, 2.2)])
def test_core_later_of_q_and_qb(tmp_path, q, qb):
    assert pick(tmp_path, "core", core_values({(1, "down"): (q, qb)}))["delay_ns"] == pytest.approx(2.2, abs=1e-6)


@pytest.mark.parametrize("name", ["q2_up_ns", "qb0_down_ns", "ck3_up_ns", "ck1_down_fall_ns"])
def test_core_crossing_not_found_fails_the_row(tmp_path, name):
    values = core_values()
    values[name] = -1e9
    found = pick(tmp_path, "core", values)
    assert found["missing"] == 1
    assert found["delay_ns"] == 1000


def test_core_output_after_clock_fall_fails_the_row(tmp_path):
    # An inverted slice crosses only at its next decision, long after its clock fell.
    found = pick(tmp_path, "core", core_values({(2, "up"): (1.7, 31.3)}))
    assert found["errors"] == 1
    assert found["delay_ns"] == 1000


def test_core_missing_value_fails(tmp_path):
    values = core_values()
    del values["qb3_down_ns"]
    refused(tmp_path, "core", values, "qb3_down_ns was not printed")


def test_core_garbled_value_fails(tmp_path):
    values = core_values()
    values["q1_up_ns"] = "4.8e-0l"
    refused(tmp_path, "core", values, "is not a number")


# PHASES

PERIOD_PS = 7812.5


def phase_values(changes=None, spans=()):
    values = {"period_ps": PERIOD_PS, "threshold_v": 0.9}
    for index in range(8):
        bit = index % 2
        values.update({
            f"window{index}_width_ps": 7600.0, f"window{index}_space_ps": 200.0,
            f"window{index}_lead_ps": 3900.0, f"window{index}_ck_high_ps": 3700.0,
            f"window{index}_ck_again_v": 0.01, f"window{index}_unpark_ps": 60.0,
            f"window{index}_repark_ps": 70.0, f"window{index}_delay_ps": 900.0,
            f"window{index}_ck_delay_ps": 800.0, f"window{index}_dout_v": 1.8 * bit,
            f"window{index}_dout_delay_ps": 300.0,
        })
    values.update(changes or {})
    values["powerup_spans"] = len(spans)
    values.update({f"powerup_span{index}_ps": span for index, span in enumerate(spans)})
    return values


def test_phases_known_windows(tmp_path):
    found = pick(tmp_path, "phases", phase_values())
    assert found["overlap_ps"] == 0
    assert found["gap_ps"] == 200
    assert found["gap_pct"] == pytest.approx(100 * 200 / 7600, rel=1e-6)
    assert found["lead_error_ps"] == pytest.approx(6.25, rel=1e-6)
    assert found["ck_repeats"] == 0 and found["dout_errors"] == 0
    assert found["park_margin_ps"] == 60
    assert found["powerup_overlap_ps"] == 0


@pytest.mark.parametrize("wide, narrow", [(0, 5), (5, 0)])
def test_phases_widest_gap_over_narrowest_window(tmp_path, wide, narrow):
    changes = {f"window{wide}_space_ps": 400.0, f"window{narrow}_width_ps": 7400.0}
    found = pick(tmp_path, "phases", phase_values(changes))
    assert found["gap_pct"] == pytest.approx(100 * 400 / 7400, rel=1e-6)
    assert found["width_spread_ps"] == 200


@pytest.mark.parametrize("index", [1, 7])
def test_phases_overlap_from_a_negative_space(tmp_path, index):
    found = pick(tmp_path, "phases", phase_values({f"window{index}_space_ps": -35.0}))
    assert found["overlap_ps"] == 35


@pytest.mark.parametrize("early, late", [(3700.0, 3950.0), (3950.0, 3700.0)])
def test_phases_lead_error_either_side_of_half_period(tmp_path, early, late):
    found = pick(tmp_path, "phases", phase_values({"window2_lead_ps": early, "window6_lead_ps": late}))
    assert found["lead_error_ps"] == pytest.approx(3906.25 - 3700, rel=1e-6)
    assert found["lead2_ps"] == pytest.approx((early + late) / 2)
    assert found["ck_lead_ps"] == 3700


def test_phases_counts_wrong_bits_and_repeated_clocks(tmp_path):
    changes = {"window0_dout_v": 1.8, "window3_dout_v": 0.0, "window5_ck_again_v": 1.2}
    found = pick(tmp_path, "phases", phase_values(changes))
    assert found["dout_errors"] == 2
    assert found["ck_repeats"] == 1


@pytest.mark.parametrize("unpark, repark", [(15.0, 70.0), (60.0, 15.0)])
def test_phases_park_margin_from_either_edge(tmp_path, unpark, repark):
    changes = {"window4_unpark_ps": unpark, "window1_repark_ps": repark}
    assert pick(tmp_path, "phases", phase_values(changes))["park_margin_ps"] == 15


@pytest.mark.parametrize("spans", [(120.0, 480.0, 35.0), (480.0, 120.0)])
def test_phases_longest_powerup_span(tmp_path, spans):
    assert pick(tmp_path, "phases", phase_values(spans=spans))["powerup_overlap_ps"] == 480


def test_phases_powerup_span_count_must_match(tmp_path):
    values = phase_values(spans=(120.0, 480.0))
    values["powerup_spans"] = 3
    refused(tmp_path, "phases", values, "powerup_span2_ps was not printed")
    values["powerup_spans"] = 1
    refused(tmp_path, "phases", values, "beyond the 1 spans")


@pytest.mark.parametrize("name", ["window6_width_ps", "window0_lead_ps", "powerup_spans", "period_ps"])
def test_phases_missing_value_fails(tmp_path, name):
    values = phase_values()
    del values[name]
    refused(tmp_path, "phases", values, f"{name} was not printed")


def test_phases_garbled_value_fails(tmp_path):
    refused(tmp_path, "phases", phase_values({"window3_space_ps": "2.0e+0?"}), "is not a number")
