"""Command bench of the power row: the channel with the sequencer in Icarus, then the sequencer's
gate netlist alone at transistor level, driven as in the channel run."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, iq, stress

WINDOW_S = (0.3e-6, 1.3e-6)
GATES = blocks.ROOT / "build" / "gates" / "sequencer_gates.spice"
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# gate capacitance of the thin-oxide devices: 4.15 nm of oxide, and the overlap of each side
OXIDE_F_PER_UM2 = 8.3e-15
OVERLAP_F_PER_UM = 0.27e-15

# the sequencer's outputs into the analog top level, and the wire on each
LOGIC_OUTPUTS = (("arm", "sel_q", "chop", "cmp_en") + tuple(f"dp{bit}" for bit in range(10))
                 + tuple(f"dn{bit}" for bit in range(10)))
WIRE_F = 5e-15

# ramp of each input edge rebuilt from the channel run
EDGE_S = 0.3e-9

_PARAMETER = re.compile(r"(?i)^(w|l|m|mult)=([-+0-9.eE]+)$")
_GATE_CODE = re.compile(r"(?m)^gate code (\d+) at ([-+0-9.eE]+) ns$")


def gate_capacitance(name: str, parameters: list[str]) -> float:
    """Gate capacitance of one MOSFET, from its width, length and multiplier."""
    sizes = {}
    for word in parameters:
        found = _PARAMETER.match(word)
        if found:
            sizes[found[1].lower()] = float(found[2])
    if "w" not in sizes or "l" not in sizes:
        raise ValueError(f"no w or l on {name}")
    count = sizes.get("m", sizes.get("mult", 1.0))
    return count * (sizes["w"] * sizes["l"] * OXIDE_F_PER_UM2 + 2 * sizes["w"] * OVERLAP_F_PER_UM)


def input_loads(netlist: Path, top: str, ports) -> dict[str, float]:
    """Gate capacitance on each named port of top, down through every level of its instances."""
    top_ports, mosfets, _ = stress.read_devices(netlist, top, "xdut")
    missing = [port for port in ports if port not in {name.lower() for name in top_ports}]
    if missing:
        raise ValueError(f"{top} has no port {', '.join(missing)}")
    loads = {port: 0.0 for port in ports}
    for device in mosfets:
        gate = device["gate"].lower()
        if gate in loads:
            loads[gate] += gate_capacitance(device["name"], device["parameters"])
    return loads


def edges(time: np.ndarray, wave: np.ndarray, threshold: float) -> tuple[bool, list[float]]:
    """Starting level and the times at which a logic waveform crosses its threshold."""
    high = wave > threshold
    crossings = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
        crossings.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return bool(high[0]), crossings


def pwl(node: str, start_high: bool, crossings: list[float], vdd: float) -> str:
    """A source that gives node the same edges, each a ramp of EDGE_S about its crossing."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for crossing in crossings:
        if crossing - EDGE_S / 2 <= points[-1][0]:
            raise ValueError(f"{node}: edges {EDGE_S * 1e9} ns apart or closer at {crossing * 1e9:.3f} ns")
        points.append((crossing - EDGE_S / 2, level))
        level = vdd - level
        points.append((crossing + EDGE_S / 2, level))
    body = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"v{node} {node} 0 pwl({body})"


def channel(setup: blocks.Setup) -> tuple[dict[str, float], list[tuple[float, int]], str]:
    """The whole channel with the sequencer in Icarus: its power, its codes and the sequencer's inputs."""
    codes = setup.folder / "codes.txt"
    codes.unlink(missing_ok=True)
    values = blocks.figures(blocks.run("channel", blocks.assemble(blocks.BENCHES / "power.sp", setup), setup))
    blocks.need(values, ["analog_mw", "conversions"], "channel run")
    record = [(sample.time_ns, sample.code) for sample in iq.read_record(codes)]

    waves = read_inputs(setup.folder / "inputs.txt")
    sources = [pwl(node, *edges(waves["time"], waves[node], setup.vdd / 2), setup.vdd)
               for node in ("sampled", "cmp_p", "cmp_n")]
    return values, record, "\n".join(sources)


def read_inputs(path: Path) -> dict[str, np.ndarray]:
    """The channel run's wrdata table of the sequencer's inputs."""
    waves = stress.read_waves(path)
    for node in ("time", "sampled", "cmp_p", "cmp_n"):
        if node not in waves:
            raise blocks.SimulationError(f"{path}: no column for {node}")
    return waves


def gates(setup: blocks.Setup, sources: str, loads: dict[str, float]) -> tuple[dict[str, float], str]:
    """The gate netlist alone, with the channel run's inputs and the analog inputs' loads."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    for path in (kit, GATES):
        if not path.is_file():
            raise blocks.SimulationError(f"{path}: no such file (make sequencer-netlist builds the gates)")
    lines = blocks.expand(blocks.BENCHES / "power_gates.sp")
    cut = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if cut is None:
        raise blocks.SimulationError("benches/power_gates.sp: no .control section")
    extra = ["* inputs from the channel run", sources, "* analog inputs, as gate capacitance and wire"]
    extra += [f"cload_{port} {port} vss {load + WIRE_F:.4e}" for port, load in loads.items()]
    text = "\n".join([lines[0], f".include {setup.header}", f".include {kit}", f".include {GATES}",
                      *lines[1:cut], *extra, *lines[cut:]]) + "\n"
    output = blocks.run("gates", text, setup)
    values = blocks.figures(output)
    blocks.need(values, ["sequencer_mw", "conversions", "codes_out"], "gate run")
    return values, output


def same_codes(record: list[tuple[float, int]], output: str) -> int:
    """Check that the gate netlist gave the channel run's codes in the window; returns how many."""
    gate_codes = [(float(time), int(code)) for code, time in _GATE_CODE.findall(output)]
    if not gate_codes:
        raise blocks.SimulationError("gate run: no code in the window")
    low, high = (limit * 1e9 for limit in WINDOW_S)
    channel_codes = [(time, code) for time, code in record if low <= time <= high]
    if len(channel_codes) != len(gate_codes):
        raise blocks.SimulationError(f"{len(gate_codes)} codes from the gate netlist, {len(channel_codes)}"
                                     " from the channel run, in the window")
    for (gate_time, gate_code), (channel_time, channel_code) in zip(gate_codes, channel_codes):
        if gate_code != channel_code or abs(gate_time - channel_time) > 100.0:
            raise blocks.SimulationError(f"gate netlist gave code {gate_code} at {gate_time:.1f} ns, the"
                                         f" channel run {channel_code} at {channel_time:.1f} ns")
    return len(gate_codes)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m bulquad.power", description=__doc__)
    parser.parse_args(argv)
    try:
        setup = blocks.Setup.from_environment()
        loads = input_loads(blocks.SPICE / "bulquad.spice", "bulquad", LOGIC_OUTPUTS)
        analog, record, sources = channel(setup)
        logic, output = gates(setup, sources, loads)
        matched = same_codes(record, output)
    except (OSError, ValueError, blocks.SimulationError) as error:
        print(f"bulquad.power: {error}", file=sys.stderr)
        return 1
    lines = [
        ("load_arm_ff", loads["arm"] * 1e15),
        ("load_dp9_ff", loads["dp9"] * 1e15),
        ("codes_matched", matched),
        ("conversions", logic["conversions"]),
        ("analog_mw", analog["analog_mw"]),
        ("sequencer_mw", logic["sequencer_mw"]),
        ("power_mw", analog["analog_mw"] + logic["sequencer_mw"]),
    ]
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
