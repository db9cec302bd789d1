import pytest

from bulquad import stress

NETLIST = """* two devices
.subckt cell vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP out in mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XC mid vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends cell
"""

# a bootstrapped NMOS switch and a PMOS whose gate is pumped below ground
SWITCHES = """* switches
.subckt cell vdd vss in out
XMS out g in vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18
XMQ out q in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends cell
"""


def write(tmp_path, netlist, data):
    net = tmp_path / "cell.spice"
    net.write_text(netlist)
    waves = tmp_path / "waves.txt"
    waves.write_text(data)
    return net, waves


def table(rows, names=("vdd", "vss", "in", "out", "xc.mid")):
    header = "time " + " ".join(f"v({name})" for name in names) + "\n"
    return header + "".join(" ".join(f"{x:g}" for x in row) + "\n" for row in rows)


def switch_table(rows):
    return table(rows, ("vdd", "vss", "in", "out", "xc.g", "xc.q"))


def run(tmp_path, netlist, data, capsys, *options):
    net, waves = write(tmp_path, netlist, data)
    code = stress.main([str(waves), str(net), "--subckt", "cell", "--instance", "xc", *options])
    return code, capsys.readouterr()


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def worst_line(out):
    return next(line for line in out.splitlines() if line.startswith("overstress on"))


def test_known_answer(tmp_path, capsys):
    rows = [(0, 1.8, 0, 0, 1.8, 1.8), (1e-9, 1.8, 0, 1.8, 0, 2.5)]
    code, captured = run(tmp_path, NETLIST, table(rows), capsys)
    assert code == 0
    got = figures(captured.out)
    # XMP: gate in, source mid; |1.8 - 2.5| = 0.7 and |0 - 1.8| = 1.8; XMN: gate-drain 1.8
    assert got["max_vgs_v"] == pytest.approx(1.8)
    assert got["max_vgd_v"] == pytest.approx(1.8)
    # XMP drain out, source mid: |0 - 2.5| = 2.5
    assert got["max_vds_v"] == pytest.approx(2.5)
    assert "largest vds on XMP" in captured.out
    # XMP bulk vdd: source 2.5 gives 0.7, drain 0 gives 1.8; XMN drain 1.8 over its bulk
    assert got["max_vsb_v"] == pytest.approx(0.7)
    assert got["max_vdb_v"] == pytest.approx(1.8)
    # both gates are 1.8 V from their bulks only while their channels are on
    assert got["max_vgb_v"] == pytest.approx(0.0)
    # worst: XMP drain to source, 2.5 V at 1 ns, 0.7 V over vdd
    assert got["overstress_v"] == pytest.approx(0.7)
    line = worst_line(captured.out)
    assert line.startswith("overstress on XMP, drain to source (vds), 2.5000 V at 0.00100 us")


def test_excess_follows_the_supply_column(tmp_path, capsys):
    # 2.0 V across XMN's drain and source, with vdd at 1.8 V and then at 1.5 V
    rows = [(0, 1.8, 0, 0, 2.0, 0), (1e-9, 1.5, 0, 0, 2.0, 0)]
    code, captured = run(tmp_path, NETLIST, table(rows), capsys)
    assert code == 0
    assert figures(captured.out)["overstress_v"] == pytest.approx(0.5)
    assert "at 0.00100 us" in worst_line(captured.out)


@pytest.mark.parametrize("first, second", [(0.3, 2.9), (2.9, 0.3)])
def test_unequal_values_in_both_orders(tmp_path, capsys, first, second):
    rows = [(0, 1.8, 0, 0, 0, first), (1e-9, 1.8, 0, 0, 0, second)]
    code, captured = run(tmp_path, NETLIST, table(rows), capsys)
    assert code == 0
    got = figures(captured.out)
    assert got["max_vgs_v"] == pytest.approx(2.9)
    assert got["max_vds_v"] == pytest.approx(2.9)
    assert got["overstress_v"] == pytest.approx(1.1)
    time = "0.00000" if first > second else "0.00100"
    assert f"XMP, gate to source (vgs), 2.9000 V at {time} us" in worst_line(captured.out)


@pytest.mark.parametrize("order", [("XMN", "XMP"), ("XMP", "XMN")])
def test_unequal_devices_in_both_orders(tmp_path, capsys, order):
    # XMN's gate to source is 2.2 V at 1 ns, XMP's source to bulk 2.4 V at 2 ns
    lines = NETLIST.splitlines()
    devices = {line.split()[0]: line for line in lines if line.startswith("XM")}
    netlist = "\n".join([lines[0], lines[1], devices[order[0]], devices[order[1]], *lines[4:]]) + "\n"
    rows = [(0, 1.8, 0, 0, 1.8, 1.8), (1e-9, 1.8, 0, 2.2, 1.8, 1.8), (2e-9, 1.8, 0, 0, 0, -0.6)]
    code, captured = run(tmp_path, netlist, table(rows), capsys, "--worst", "2")
    assert code == 0
    assert figures(captured.out)["overstress_v"] == pytest.approx(0.6)
    named = [line for line in captured.out.splitlines() if line.startswith("overstress on")]
    assert named[0].startswith("overstress on XMP, source to bulk (vsb), 2.4000 V at 0.00200 us, +0.6000 V")
    assert named[1].startswith("overstress on XMN, gate to source (vgs), 2.2000 V at 0.00100 us, +0.4000 V")


def test_conducting_switch_gate_to_bulk_is_excepted(tmp_path, capsys):
    # XMS tracks 0.95 V with its gate boosted to 2.75 V: vgs 1.8, vgb 2.75
    # XMQ passes 0.9 V with its gate at -0.9 V: vgs -1.8, vgb -2.7
    rows = [(0, 1.8, 0, 0.95, 0.95, 2.75, 1.8), (1e-9, 1.8, 0, 0.9, 0.9, 2.7, -0.9)]
    code, captured = run(tmp_path, SWITCHES, switch_table(rows), capsys)
    assert code == 0
    got = figures(captured.out)
    assert got["overstress_v"] == pytest.approx(0.0)
    assert got["max_vgb_v"] == pytest.approx(0.0)


def test_gate_to_bulk_of_a_switch_that_is_off_is_counted(tmp_path, capsys):
    # XMS with its gate 2.6 V over the bulk but only 0.5 V over source and drain
    rows = [(0, 1.8, 0, 0.9, 0.9, 1.8, 1.8), (1e-9, 1.8, 0, 2.1, 2.1, 2.6, 1.8)]
    code, captured = run(tmp_path, SWITCHES, switch_table(rows), capsys)
    assert code == 0
    got = figures(captured.out)
    assert got["overstress_v"] == pytest.approx(0.8)
    assert worst_line(captured.out).startswith("overstress on XMS, gate to bulk (vgb), 2.6000 V at 0.00100 us")


@pytest.mark.parametrize("gate, counted", [(stress.CHANNEL_ON_V - 0.01, True), (stress.CHANNEL_ON_V + 0.01, False)])
def test_exception_threshold(tmp_path, capsys, gate, counted):
    # XMS source and drain at 1.3 V, gate that far above them; XMQ held off
    rows = [(0, 1.8, 0, 1.3, 1.3, 1.3 + gate, 1.8), (1e-9, 1.8, 0, 1.3, 1.3, 1.3 + gate, 1.8)]
    code, captured = run(tmp_path, SWITCHES, switch_table(rows), capsys)
    assert code == 0
    excess = figures(captured.out)["overstress_v"]
    if counted:
        assert excess == pytest.approx(1.3 + gate - 1.8)
        assert "XMS, gate to bulk (vgb)" in worst_line(captured.out)
    else:
        assert excess == pytest.approx(-0.5)


def test_exception_needs_the_inverting_side_of_the_bulk(tmp_path, capsys):
    # XMQ, a PMOS, with its gate 1.0 V below source and drain but 2.3 V above its bulk at vdd
    rows = [(0, 1.8, 0, 5.1, 5.1, 1.8, 4.1), (1e-9, 1.8, 0, 5.1, 5.1, 1.8, 4.1)]
    code, captured = run(tmp_path, SWITCHES, switch_table(rows), capsys)
    assert code == 0
    got = figures(captured.out)
    assert got["max_vgb_v"] == pytest.approx(2.3)
    assert "largest vgb on XMQ" in captured.out


@pytest.mark.parametrize("data", [
    "",
    "time v(vdd)\n0 1.8\n1e-9 1.8\n",
    "time v(vdd) v(vss) v(in) v(out) v(xc.mid)\n0 1.8 0 0 0 x\n1e-9 1.8 0 0 0 0\n",
    "time v(vdd) v(vss) v(in) v(out) v(xc.mid)\n0 1.8 0 0 0 0\n",
    "time v(vdd) v(vss) v(in) v(out) v(xc.mid)\n0 1.8 0 0 0 0\n1e-9 1.8 0 0 0\n",
    "time v(vss) v(in) v(out) v(xc.mid)\n0 0 0 0 0\n1e-9 0 0 0 0\n",
    "time v(vdd) v(vss) v(in) v(out)\n0 1.8 0 0 0\n1e-9 1.8 0 0 0\n",
    "v(vdd) v(vss) v(in) v(out) v(xc.mid)\n1.8 0 0 0 0\n1.8 0 0 0 0\n",
    "time v(vdd) v(vss) v(in) v(out) v(xc.mid)\n0 1.8 0 0 0 nan\n1e-9 1.8 0 0 0 0\n",
])
def test_missing_or_garbled_data_fails(tmp_path, capsys, data):
    code, captured = run(tmp_path, NETLIST, data, capsys)
    assert code != 0
    assert "error" in captured.err
    assert "max_" not in captured.out
    assert "overstress" not in captured.out


def test_missing_subcircuit_fails(tmp_path, capsys):
    rows = [(0, 1.8, 0, 0, 0, 0), (1e-9, 1.8, 0, 0, 0, 0)]
    code, captured = run(tmp_path, NETLIST.replace("cell", "other"), table(rows), capsys)
    assert code != 0
    assert "max_" not in captured.out


def test_device_of_unknown_polarity_fails(tmp_path, capsys):
    rows = [(0, 1.8, 0, 0, 0, 0), (1e-9, 1.8, 0, 0, 0, 0)]
    netlist = NETLIST.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__special_fet")
    code, captured = run(tmp_path, netlist, table(rows), capsys)
    assert code != 0
    assert "overstress" not in captured.out


# a parent that places one switch cell twice, the cell in a file of its own
PARENT = """* parent
.include leaf.spice
.subckt cell vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa vdd vss in out leaf
xb vdd vss out in leaf
.ends cell
"""

LEAF = """.subckt leaf vdd vss a y
XMS y g a vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pass device
XC g vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1
.ends leaf
"""

LEAF_NAMES = ("vdd", "vss", "in", "out", "xc.xa.g", "xc.xb.g")


def run_parent(tmp_path, rows, capsys, *options, parent=PARENT, leaf=LEAF, names=LEAF_NAMES):
    (tmp_path / "leaf.spice").write_text(leaf)
    return run(tmp_path, parent, table(rows, names), capsys, *options)


def test_devices_of_placed_cells_are_checked(tmp_path, capsys):
    # xa.XMS: drain out, gate xc.xa.g, source in; 2.5 V from gate to drain at 1 ns
    rows = [(0, 1.8, 0, 0, 0, 0, 0), (1e-9, 1.8, 0, 0.2, 0, 2.5, 0)]
    code, captured = run_parent(tmp_path, rows, capsys)
    assert code == 0
    assert "devices checked: 3" in captured.out
    got = figures(captured.out)
    assert got["max_vgd_v"] == pytest.approx(2.5)
    assert "largest vgd on xa.XMS" in captured.out
    assert got["overstress_v"] == pytest.approx(0.7)
    assert worst_line(captured.out).startswith("overstress on xa.XMS, gate to drain (vgd), 2.5000 V at 0.00100 us")


def test_ports_of_a_placed_cell_follow_its_connections(tmp_path, capsys):
    # xb has its ports swapped, so its drain is in and its source out; the same waves give
    # xb.XMS 2.5 V from gate to source, and only half of it, 1.25 V, once the gate is at half
    rows = [(0, 1.8, 0, 0, 0, 0, 0), (1e-9, 1.8, 0, 0.9, 0, 0, 2.5)]
    code, captured = run_parent(tmp_path, rows, capsys)
    assert code == 0
    got = figures(captured.out)
    assert "largest vgs on xb.XMS" in captured.out
    assert got["max_vgs_v"] == pytest.approx(2.5)
    assert worst_line(captured.out).startswith("overstress on xb.XMS, gate to source (vgs), 2.5000 V")
    rows = [(0, 1.8, 0, 0, 0, 0, 0), (1e-9, 1.8, 0, 0.9, 0, 0, 1.25)]
    code, captured = run_parent(tmp_path, rows, capsys)
    assert code == 0
    assert figures(captured.out)["max_vgs_v"] == pytest.approx(1.25)


@pytest.mark.parametrize("first, second, worst", [(2.3, 2.1, "xa.XMS"), (2.1, 2.3, "xb.XMS")])
def test_worst_of_two_placed_cells_in_both_orders(tmp_path, capsys, first, second, worst):
    # in and out at 0, so each gate is its own device's gate-to-source and gate-to-drain voltage
    rows = [(0, 1.8, 0, 0, 0, first, second), (1e-9, 1.8, 0, 0, 0, 0, 0)]
    code, captured = run_parent(tmp_path, rows, capsys, "--worst", "2")
    assert code == 0
    assert figures(captured.out)["overstress_v"] == pytest.approx(0.5)
    named = [line for line in captured.out.splitlines() if line.startswith("overstress on")]
    assert named[0].startswith(f"overstress on {worst}, ")
    assert "+0.5000 V" in named[0]
    assert "+0.3000 V" in named[1]


def test_nested_cells_take_the_whole_path(tmp_path, capsys):
    middle = """.include leaf.spice
.subckt middle vdd vss a y
xinner vdd vss a y leaf
.ends middle
"""
    (tmp_path / "middle.spice").write_text(middle)
    parent = """.include middle.spice
.subckt cell vdd vss in out
xm vdd vss in out middle
.ends cell
"""
    rows = [(0, 1.8, 0, 0, 0, 0), (1e-9, 1.8, 0, 0, 0, 2.0)]
    code, captured = run_parent(tmp_path, rows, capsys, parent=parent,
                                names=("vdd", "vss", "in", "out", "xc.xm.xinner.g"))
    assert code == 0
    assert worst_line(captured.out).startswith("overstress on xm.xinner.XMS, gate to source (vgs), 2.0000 V")


def test_missing_waveform_of_a_placed_cell_fails(tmp_path, capsys):
    rows = [(0, 1.8, 0, 0, 0, 0), (1e-9, 1.8, 0, 0, 0, 0)]
    code, captured = run_parent(tmp_path, rows, capsys, names=("vdd", "vss", "in", "out", "xc.xa.g"))
    assert code != 0
    assert "xc.xb.g" in captured.err
    assert "overstress" not in captured.out


@pytest.mark.parametrize("parent, leaf", [
    (PARENT.replace("leaf.spice", "absent.spice"), LEAF),
    (PARENT.replace("xb vdd vss out in leaf", "xb vdd vss out leaf"), LEAF),
    (PARENT.replace("xb vdd vss out in leaf", "xb vdd vss out in other"), LEAF),
    (PARENT, LEAF.replace(".subckt leaf", ".subckt leaf2")),
    (PARENT, LEAF + LEAF),
    (PARENT, LEAF.replace("XMS y g a vss", "XMS y g a")),
    (PARENT.replace("xa vdd vss in out leaf", "xa vdd vss in out cell"), LEAF),
])
def test_broken_hierarchy_fails(tmp_path, capsys, parent, leaf):
    rows = [(0, 1.8, 0, 0, 0, 0, 0), (1e-9, 1.8, 0, 0, 0, 0, 0)]
    code, captured = run_parent(tmp_path, rows, capsys, parent=parent, leaf=leaf)
    assert code != 0
    assert "error" in captured.err
    assert "overstress" not in captured.out
