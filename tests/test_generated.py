import runpy
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_phases_bench_is_current(tmp_path, monkeypatch):
    deck = ROOT / "benches" / "phases.sp"
    committed = deck.read_text()
    written = {}
    monkeypatch.setattr(Path, "write_text", lambda self, text: written.setdefault(self, text))
    runpy.run_path(str(ROOT / "benches" / "gen_phases.py"))
    assert written[deck] == committed
