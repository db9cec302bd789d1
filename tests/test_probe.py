from pathlib import Path

from bulquad import stress

ROOT = Path(__file__).resolve().parent.parent


def test_committed_probe_matches_the_netlist(monkeypatch):
    monkeypatch.chdir(ROOT)
    fresh = stress.probe(Path("spice/mixer.spice"), "mixer", "xmix")
    committed = (ROOT / "benches" / "mixer_probe.control").read_text()
    assert committed == fresh, "run: python3 -m bulquad.stress --probe spice/mixer.spice > benches/mixer_probe.control"
