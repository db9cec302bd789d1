import numpy as np
import pytest

from bulquad import blocks, power

NETLIST = """\
.subckt leaf vdd vss a y
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide
XC y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1
.ends leaf

.subckt top vdd vss en
+ go
x1 vdd vss en mid leaf
x2 vdd vss go mid leaf
XMW mid go
+ vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=2 m=2 ad=1 as=1 pd=5 ps=5
.ends top
"""


def one_device(width, length, count=1):
    return count * (width * length * power.OXIDE_F_PER_UM2 + 2 * width * power.OVERLAP_F_PER_UM)


def test_loads_known(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    loads = power.input_loads(path, "top", ["en", "go"])
    inverter = one_device(1, 0.15) + one_device(2, 0.15)
    assert loads["en"] == pytest.approx(inverter)
    # go drives an inverter and a device of m = 2, counted twice
    assert loads["go"] == pytest.approx(inverter + one_device(4, 0.5, 2))
    assert loads["go"] > 2 * loads["en"]


def test_loads_of_the_channel_ports():
    loads = power.input_loads(blocks.SPICE / "bulquad.spice", "bulquad", power.LOGIC_OUTPUTS)
    assert all(1e-15 < load < 50e-15 for load in loads.values())
    assert loads["dp9"] == pytest.approx(loads["dn0"])


def test_missing_cell_or_port_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("x2 vdd vss go mid leaf", "x2 vdd vss go mid nothing"))
    with pytest.raises(ValueError, match="nothing"):
        power.input_loads(path, "top", ["en"])
    path.write_text(NETLIST)
    with pytest.raises(ValueError, match="no port stop"):
        power.input_loads(path, "top", ["stop"])


def test_device_without_size_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("w=1 l=0.15 ad", "ad"))
    with pytest.raises(ValueError, match="no w or l"):
        power.input_loads(path, "top", ["en"])


def test_edges_and_their_source():
    time = np.linspace(0, 10e-9, 11)
    wave = np.array([0, 0, 0.9, 1.8, 1.8, 1.8, 0.9, 0, 0, 0, 1.8])
    high, crossings = power.edges(time, wave, 0.9)
    assert not high
    # a level at the threshold is low, so the rise is placed where it leaves 0.9 V
    assert crossings == pytest.approx([2e-9, 6e-9, 9.5e-9], abs=1e-12)
    line = power.pwl("sampled", high, [2e-9, 6e-9], 1.8)
    assert line.startswith("vsampled sampled 0 pwl(")
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    assert values[2:] == pytest.approx([1.85e-9, 0, 2.15e-9, 1.8, 5.85e-9, 1.8, 6.15e-9, 0])


def test_edges_too_close_fail():
    with pytest.raises(ValueError, match="apart or closer"):
        power.pwl("cmp_p", False, [2e-9, 2.1e-9], 1.8)


def test_codes_compared(monkeypatch):
    monkeypatch.setattr(power, "WINDOW_S", (1.5e-6, 3.5e-6))
    record = [(1400.0, 500), (2390.0, 612), (3390.0, 700), (4390.0, 20)]
    output = "gate code 612 at 2391.5 ns\ngate code 700 at 3391.5 ns\n"
    assert power.same_codes(record, output) == 2
    with pytest.raises(blocks.SimulationError, match="gave code 701"):
        power.same_codes(record, output.replace("700", "701"))
    with pytest.raises(blocks.SimulationError, match="gave code 612 at 2591.5"):
        power.same_codes(record, output.replace("2391.5", "2591.5"))
    with pytest.raises(blocks.SimulationError, match="1 codes from the gate netlist"):
        power.same_codes(record, "gate code 612 at 2391.5 ns\n")
    with pytest.raises(blocks.SimulationError, match="no code"):
        power.same_codes(record, "")


def test_codes_of_the_present_window():
    low, high = (limit * 1e9 for limit in power.WINDOW_S)
    record = [(low - 100.0, 400), ((low + high) / 2, 612), (high + 100.0, 20)]
    assert power.same_codes(record, f"gate code 612 at {(low + high) / 2 + 60:.1f} ns\n") == 1


def test_inputs_read_and_a_missing_column_fails(tmp_path):
    path = tmp_path / "inputs.txt"
    path.write_text("time v(sampled) v(cmp_p) v(cmp_n)\n0 0 0 1.8\n1e-9 1.8 0 1.8\n")
    waves = power.read_inputs(path)
    assert waves["sampled"][1] == pytest.approx(1.8)
    path.write_text("time v(sampled) v(cmp_p)\n0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(blocks.SimulationError, match="cmp_n"):
        power.read_inputs(path)
    path.write_text("time v(sampled) v(cmp_p) v(cmp_n)\n0 0 0\n")
    with pytest.raises(ValueError):
        power.read_inputs(path)
