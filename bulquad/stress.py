"""Largest gate-source, gate-drain and drain-source voltages of every MOSFET in a subcircuit."""

import argparse
import sys
from pathlib import Path

import numpy as np


def read_devices(netlist: Path, subckt: str):
    """Return (ports, devices) of one subcircuit, each device as (name, drain, gate, source)."""
    ports = None
    devices = []
    lines = netlist.read_text().splitlines()
    inside = False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == subckt:
            inside = True
            ports = fields[2:]
            continue
        if inside and keyword == ".ends":
            break
        if inside and keyword.startswith("x") and any("fet" in f for f in fields):
            if len(fields) < 6:
                raise ValueError(f"{netlist}: device line too short: {line}")
            devices.append((fields[0], fields[1], fields[2], fields[3]))
    if ports is None:
        raise ValueError(f"{netlist}: no subcircuit {subckt}")
    if not devices:
        raise ValueError(f"{netlist}: subcircuit {subckt} holds no MOSFET")
    return ports, devices


def probe(netlist: Path, subckt: str = "mixer", instance: str = "xmix") -> str:
    """Control lines that save every node of the subcircuit and name them $probe for wrdata."""
    ports, devices = read_devices(netlist, subckt)
    nodes = set()
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and any("fet" in f or "cap_mim" in f for f in fields):
            terminals = 5 if any("fet" in f for f in fields) else 3
            nodes.update(fields[1:terminals])
    inner = sorted(node for node in nodes if node not in ports)
    vectors = [f"v({node})" for node in ports] + [f"v({instance}.{node})" for node in inner]
    rows = [" ".join(vectors[start:start + 8]) for start in range(0, len(vectors), 8)]
    text = [f"* written by python3 -m bulquad.stress --probe {netlist} from its subcircuit {subckt}",
            "save", *(f"+ {row}" for row in rows), "set probe = (", *(f"+ {row}" for row in rows), "+ )"]
    return "\n".join(text) + "\n"


def read_waves(data: Path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with data.open() as handle:
        header = handle.readline().split()
    if len(header) < 2:
        raise ValueError(f"{data}: no column names")
    values = np.loadtxt(data, skiprows=1, ndmin=2)
    if values.shape[0] < 2 or values.shape[1] != len(header):
        raise ValueError(f"{data}: expected {len(header)} columns and two rows or more")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{data}: values that are not numbers")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
    return {name: values[:, column] for column, name in enumerate(names)}


def node_wave(waves, instance, ports, node):
    key = node.lower() if node in ports else f"{instance}.{node}".lower()
    if key not in waves:
        raise ValueError(f"no waveform for node {key}")
    return waves[key]


def largest(waves, instance, ports, devices):
    """Return {'vgs': (volts, device), 'vgd': ..., 'vds': ...}."""
    worst = {"vgs": (-1.0, ""), "vgd": (-1.0, ""), "vds": (-1.0, "")}
    for name, drain, gate, source in devices:
        d = node_wave(waves, instance, ports, drain)
        g = node_wave(waves, instance, ports, gate)
        s = node_wave(waves, instance, ports, source)
        for kind, value in (("vgs", np.max(np.abs(g - s))), ("vgd", np.max(np.abs(g - d))),
                            ("vds", np.max(np.abs(d - s)))):
            if value > worst[kind][0]:
                worst[kind] = (float(value), name)
    return worst


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m bulquad.stress", description=__doc__)
    parser.add_argument("data", type=Path, nargs="?",
                        help="wrdata file with one time column and named node voltages")
    parser.add_argument("netlist", type=Path, nargs="?")
    parser.add_argument("--probe", type=Path, metavar="NETLIST",
                        help="print the control lines that save every node of the subcircuit, and stop")
    parser.add_argument("--subckt", default="mixer")
    parser.add_argument("--instance", default="xmix", help="instance name of the subcircuit in the deck")
    args = parser.parse_args(argv)
    if args.probe is not None:
        try:
            print(probe(args.probe, args.subckt, args.instance), end="")
        except (OSError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if args.data is None or args.netlist is None:
        parser.error("give the wrdata file and the netlist")
    try:
        ports, devices = read_devices(args.netlist, args.subckt)
        waves = read_waves(args.data)
        worst = largest(waves, args.instance, ports, devices)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for kind in ("vgs", "vgd", "vds"):
        value, name = worst[kind]
        print(f"largest {kind} on {name}")
        print(f"max_{kind}_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
