import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            found[words[0]] = dict(nodes=words[1:5], model=words[5], values=dict(word.split("=") for word in words[6:]))
    return found


@pytest.fixture
def merged(tmp_path):
    target = tmp_path / "cell.spice"
    assert merge_fingers.main([str(CASE), str(target)]) == 0
    return target.read_text()


def test_three_fingers_with_one_swapped_become_one_device(merged):
    one = devices(merged)["X0"]
    assert one["nodes"] == ["A", "G", "B", "VSS"]
    values = one["values"]
    assert values["m"] == "3" and values["mult"] == "3"
    assert values["w"] == "8" and values["l"] == "0.25"
    # A side: 1.16 from X0 and X2, and X1's source 1.16. B side: 2.32, 0.58 and 0.29.
    assert float(values["ad"]) == pytest.approx(3.48 / 3)
    assert float(values["pd"]) == pytest.approx(24.87 / 3)
    assert float(values["as"]) == pytest.approx(3.19 / 3)
    assert float(values["ps"]) == pytest.approx(23.74 / 3)


def test_swapped_pair_keeps_the_first_finger_orientation(merged):
    values = devices(merged)["X9"]["values"]
    assert devices(merged)["X9"]["nodes"] == ["A", "G", "VDD", "VDD"]
    assert values["m"] == "2"
    assert float(values["ad"]) == pytest.approx(0.29)
    assert float(values["as"]) == pytest.approx(0.435)
    assert float(values["ps"]) == pytest.approx(3.58)


def test_devices_that_differ_are_kept_apart(merged):
    found = devices(merged)
    assert sorted(found, key=lambda name: int(name[1:])) == ["X0", "X3", "X4", "X5", "X6", "X7", "X8", "X9"]
    original = CASE.read_text().splitlines()
    for name in ("X3", "X4", "X5", "X6", "X7", "X8"):  # one net, L, W, gate, bulk or model differs
        assert next(line for line in original if line.startswith(name + " ")) in merged.splitlines()
        assert "m" not in found[name]["values"]


def test_junction_totals_and_widths_are_kept(merged):
    def totals(text):
        sums = {"w": 0.0, "area": 0.0, "perimeter": 0.0}
        for one in devices(text).values():
            count = float(one["values"].get("m", 1))
            sums["w"] += count * float(one["values"]["w"])
            sums["area"] += count * (float(one["values"]["ad"]) + float(one["values"]["as"]))
            sums["perimeter"] += count * (float(one["values"]["pd"]) + float(one["values"]["ps"]))
        return sums

    before, after = totals(CASE.read_text()), totals(merged)
    for key in before:
        assert after[key] == pytest.approx(before[key], rel=1e-9)


def test_ports_capacitors_and_order_are_kept(merged):
    original = CASE.read_text().splitlines()
    lines = merged.splitlines()
    assert lines[0] == original[0]
    assert [line for line in lines if not line.startswith(("X", "*"))] == [line for line in original if not line.startswith(("X", "*"))]
    assert lines.index(".subckt cell A B G VDD VSS") < lines.index(next(line for line in lines if line.startswith("X0 ")))


def test_continuation_lines_are_joined(tmp_path):
    source = tmp_path / "wrapped.spice"
    source.write_text(".subckt c A B G S\n"
                      "X0 A G B S sky130_fd_pr__nfet_01v8 w=2 l=0.15\n+ ad=0.58 pd=4.58 as=0.58 ps=4.58\n"
                      "X1 B G A S sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.29 ps=2.29\n.ends c\n")
    target = tmp_path / "out.spice"
    assert merge_fingers.main([str(source), str(target)]) == 0
    values = devices(target.read_text())["X0"]["values"]
    assert values["m"] == "2" and float(values["as"]) == pytest.approx(0.58)
    assert float(values["ad"]) == pytest.approx(0.435)


@pytest.mark.parametrize("change", [
    ("w=8 l=0.15", "w=eight l=0.15"),
    ("ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.15", "pd=8.29 as=1.16 ps=8.29 w=8 l=0.15"),
    ("X3 A G VSS VSS sky130_fd_pr__nfet_01v8", "X3 A G sky130_fd_pr__nfet_01v8"),
    ("w=4 l=0.25", "w=4 l=0.25\n+ stray"),
    (".ends cell", ""),
])
def test_garbled_input_fails(tmp_path, capsys, change):
    text = CASE.read_text()
    assert change[0] in text
    source = tmp_path / "garbled.spice"
    source.write_text(text.replace(change[0], change[1]))
    target = tmp_path / "out.spice"
    assert merge_fingers.main([str(source), str(target)]) == 1
    assert "merge_fingers" in capsys.readouterr().err
    assert not target.exists()


def test_missing_or_empty_input_fails(tmp_path):
    target = tmp_path / "out.spice"
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(target)]) == 1
    (tmp_path / "empty.spice").write_text("")
    assert merge_fingers.main([str(tmp_path / "empty.spice"), str(target)]) == 1
    (tmp_path / "plain.spice").write_text(".subckt c A B\nR1 A B 1k\n.ends c\n")
    assert merge_fingers.main([str(tmp_path / "plain.spice"), str(target)]) == 1
    assert not target.exists()
