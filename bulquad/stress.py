"""Largest voltages across the terminals of every MOSFET in a subcircuit, and their excess over the supply."""

import argparse
import sys
from pathlib import Path

import numpy as np

# Gate to bulk is not counted while the channel is inverted: the gate must be this far beyond the
# source or the drain, toward inversion (above for an NMOS, below for a PMOS), and on the
# inverting side of the bulk. The oxide then carries Vgs or Vgd, which are checked at every instant.
CHANNEL_ON_V = 0.7

PAIRS = (("vgs", "gate", "source"), ("vgd", "gate", "drain"), ("vds", "drain", "source"),
         ("vgb", "gate", "bulk"), ("vdb", "drain", "bulk"), ("vsb", "source", "bulk"))

PAIR_WORDS = {"vgs": "gate to source", "vgd": "gate to drain", "vds": "drain to source",
              "vgb": "gate to bulk", "vdb": "drain to bulk", "vsb": "source to bulk"}


def read_devices(netlist: Path, subckt: str):
    """Return (ports, devices) of one subcircuit, each device a dict of its name, polarity and terminals."""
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
            model = fields[5].lower()
            if "nfet" in model:
                polarity = 1
            elif "pfet" in model:
                polarity = -1
            else:
                raise ValueError(f"{netlist}: neither nfet nor pfet: {line}")
            devices.append({"name": fields[0], "polarity": polarity, "drain": fields[1],
                            "gate": fields[2], "source": fields[3], "bulk": fields[4]})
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


def channel_on(polarity, vgs, vgd):
    """Instants at which the channel is inverted from at least one end."""
    return np.maximum(polarity * vgs, polarity * vgd) >= CHANNEL_ON_V


def pair_voltages(device, waves, instance, ports):
    """Each terminal pair's voltage over time; vgb is zero at the instants that the exception covers."""
    node = {terminal: node_wave(waves, instance, ports, device[terminal])
            for terminal in ("drain", "gate", "source", "bulk")}
    voltages = {kind: node[first] - node[second] for kind, first, second in PAIRS}
    polarity = device["polarity"]
    excepted = channel_on(polarity, voltages["vgs"], voltages["vgd"]) & (polarity * voltages["vgb"] > 0)
    voltages["vgb"] = np.where(excepted, 0.0, voltages["vgb"])
    return voltages


def assess(waves, instance, ports, devices, supply="vdd"):
    """Return the largest |V| of each pair over all devices, and the worst excesses over the supply.

    largest maps each pair to (volts, device); excesses lists (excess, volts, device, pair, time)
    for every device at its own worst instant, worst first.
    """
    if supply.lower() not in waves:
        raise ValueError(f"no waveform for the supply {supply}")
    if "time" not in waves:
        raise ValueError("no time column")
    vdd = waves[supply.lower()]
    time = waves["time"]
    largest = {kind: (-1.0, "") for kind, _, _ in PAIRS}
    excesses = []
    for device in devices:
        voltages = pair_voltages(device, waves, instance, ports)
        worst = None
        for kind, _, _ in PAIRS:
            magnitude = np.abs(voltages[kind])
            peak = float(np.max(magnitude))
            if peak > largest[kind][0]:
                largest[kind] = (peak, device["name"])
            excess = magnitude - vdd
            index = int(np.argmax(excess))
            if worst is None or excess[index] > worst[0]:
                worst = (float(excess[index]), float(magnitude[index]), device["name"], kind, float(time[index]))
        excesses.append(worst)
    excesses.sort(key=lambda item: -item[0])
    return largest, excesses


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m bulquad.stress", description=__doc__)
    parser.add_argument("data", type=Path, nargs="?",
                        help="wrdata file with one time column and named node voltages")
    parser.add_argument("netlist", type=Path, nargs="?")
    parser.add_argument("--probe", type=Path, metavar="NETLIST",
                        help="print the control lines that save every node of the subcircuit, and stop")
    parser.add_argument("--subckt", default="mixer")
    parser.add_argument("--instance", default="xmix", help="instance name of the subcircuit in the deck")
    parser.add_argument("--supply", default="vdd", help="node whose voltage the excess is taken over")
    parser.add_argument("--worst", type=int, default=1, metavar="N",
                        help="name the N devices with the largest excess")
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
        largest, excesses = assess(waves, args.instance, ports, devices, args.supply)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for kind, _, _ in PAIRS:
        value, name = largest[kind]
        print(f"largest {kind} on {name}")
        print(f"max_{kind}_v = {value:.4f}")
    for excess, volts, name, kind, time in excesses[:max(args.worst, 1)]:
        print(f"overstress on {name}, {PAIR_WORDS[kind]} ({kind}), {volts:.4f} V at {time * 1e6:.5f} us, "
              f"{excess:+.4f} V over {args.supply}")
    print(f"overstress_v = {excesses[0][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
