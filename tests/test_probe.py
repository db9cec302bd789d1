from pathlib import Path

from bulquad import stress

ROOT = Path(__file__).resolve().parent.parent


def test_committed_probe_matches_the_netlist(monkeypatch):
    monkeypatch.chdir(ROOT)
    fresh = stress.probe(Path("spice/mixer.spice"), "mixer", "xmix")
    committed = (ROOT / "benches" / "mixer_probe.control").read_text()
    assert committed == fresh, "run: python3 -m bulquad.stress --probe spice/mixer.spice > benches/mixer_probe.control"


def write_cells(tmp_path, leaf=".subckt leaf vdd a y\nXMS y g a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                               "XC g k sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends leaf\n"):
    (tmp_path / "leaf.spice").write_text(leaf)
    top = tmp_path / "top.spice"
    top.write_text(".include leaf.spice\n.subckt top vdd in out\n"
                   "XMN out in mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                   "xa vdd in mid leaf\nxb vdd mid out leaf\n.ends top\n")
    return top


def test_probe_follows_placed_cells(tmp_path):
    top = write_cells(tmp_path)
    text = stress.probe(top, "top", "xt")
    vectors = "v(vdd) v(in) v(out) v(xt.mid) v(xt.xa.g) v(xt.xa.k) v(xt.xb.g) v(xt.xb.k)"
    assert text.splitlines()[2] == f"+ {vectors}"
    assert text.splitlines()[4] == f"+ {vectors}"
    assert text.splitlines()[-1] == "+ )"
    assert "v(0)" not in text


def test_probe_rows_hold_eight_vectors(tmp_path):
    top = write_cells(tmp_path)
    (tmp_path / "top.spice").write_text(top.read_text().replace(
        "xb vdd mid out leaf\n", "xb vdd mid out leaf\nxc vdd mid out leaf\n"))
    lines = stress.probe(top, "top", "xt").splitlines()
    assert lines[1] == "save"
    assert len(lines[2].split()) == 9
    assert lines[3].split()[1:] == ["v(xt.xc.g)", "v(xt.xc.k)"]


def test_probe_of_a_broken_hierarchy_fails(tmp_path, capsys):
    top = write_cells(tmp_path, leaf=".subckt other vdd a y\n.ends other\n")
    assert stress.main(["--probe", str(top), "--subckt", "top", "--instance", "xt"]) != 0
    captured = capsys.readouterr()
    assert "error" in captured.err
    assert captured.out == ""
    (tmp_path / "leaf.spice").unlink()
    assert stress.main(["--probe", str(top), "--subckt", "top", "--instance", "xt"]) != 0


def test_committed_probe_covers_every_switch():
    text = (ROOT / "benches" / "mixer_probe.control").read_text()
    for switch in ("xrp", "xcn", "xrn", "xcp"):
        for node in ("g", "t", "b", "x", "z"):
            assert f"v(xmix.{switch}.{node})" in text
