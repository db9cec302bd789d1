"""Largest voltages across the terminals of every MOSFET in a subcircuit and in the subcircuits that it
places, and their excess over the supply."""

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

GROUND = ("0", "gnd")
KIT_PREFIX = "sky130_fd_pr__"


def logical_lines(netlist: Path):
    """Lines of one file with continuations joined and comments dropped, each as its fields."""
    joined = []
    for raw in netlist.read_text().splitlines():
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if not joined:
                raise ValueError(f"{netlist}: continuation with no line before it: {raw}")
            rest = [fields[0][1:]] + fields[1:] if fields[0] != "+" else fields[1:]
            joined[-1].extend(rest)
        else:
            joined.append(fields)
    lines = []
    for fields in joined:
        for index, field in enumerate(fields):
            if field.startswith(("$", ";")):
                fields = fields[:index]
                break
        if fields:
            lines.append(fields)
    return lines


def read_subcircuits(netlist: Path, found=None, visited=None):
    """Every subcircuit defined in a file and in the files that it includes, by lower-case name."""
    found = {} if found is None else found
    visited = set() if visited is None else visited
    path = netlist.resolve()
    if path in visited:
        return found
    visited.add(path)
    current = None
    for fields in logical_lines(netlist):
        keyword = fields[0].lower()
        if keyword in (".include", ".inc"):
            if len(fields) < 2:
                raise ValueError(f"{netlist}: include without a file")
            read_subcircuits(netlist.parent / fields[1].strip("\"'"), found, visited)
        elif keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{netlist}: subcircuit {fields[1]} defined inside {current}")
            if len(fields) < 2:
                raise ValueError(f"{netlist}: subcircuit without a name")
            current = fields[1].lower()
            if current in found:
                raise ValueError(f"{netlist}: subcircuit {fields[1]} defined twice")
            ports = [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            found[current] = {"ports": ports, "lines": [], "file": netlist}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current]["lines"].append(fields)
    return found


def master_of(fields):
    """Index and name of the model or subcircuit that an X line places."""
    for index in range(len(fields) - 1, 0, -1):
        if "=" not in fields[index] and fields[index].lower() != "params:":
            return index, fields[index]
    raise ValueError(f"no model or subcircuit on: {' '.join(fields)}")


def flatten(subcircuits, name, path, nets, trail=()):
    """MOSFETs and kit passives of one subcircuit and of every instance below it.

    nets maps the subcircuit's ports to node keys; its own nodes get path + "." + node.
    Returns (mosfets, passives), each device a dict of its hierarchical name and node keys.
    """
    if name in trail:
        raise ValueError(f"subcircuit {name} places itself")
    definition = subcircuits[name]

    def key(node):
        if node.lower() in GROUND:
            return "0"
        return nets.get(node.lower(), f"{path}.{node}")

    mosfets, passives = [], []
    for fields in definition["lines"]:
        if not fields[0].lower().startswith("x"):
            continue
        index, master = master_of(fields)
        terminals = fields[1:index]
        if master.lower() in subcircuits:
            child = subcircuits[master.lower()]
            if len(terminals) != len(child["ports"]):
                raise ValueError(f"{definition['file']}: {fields[0]} gives {len(terminals)} nodes to "
                                 f"{master}, which has {len(child['ports'])} ports")
            child_nets = {port.lower(): key(node) for port, node in zip(child["ports"], terminals)}
            inner_mosfets, inner_passives = flatten(subcircuits, master.lower(), f"{path}.{fields[0]}",
                                                    child_nets, trail + (name,))
            for device in inner_mosfets + inner_passives:
                device["name"] = f"{fields[0]}.{device['name']}"
            mosfets += inner_mosfets
            passives += inner_passives
        elif "fet" in master.lower():
            if len(terminals) != 4:
                raise ValueError(f"{definition['file']}: MOSFET without four nodes: {' '.join(fields)}")
            model = master.lower()
            if "nfet" in model:
                polarity = 1
            elif "pfet" in model:
                polarity = -1
            else:
                raise ValueError(f"{definition['file']}: neither nfet nor pfet: {' '.join(fields)}")
            drain, gate, source, bulk = (key(node) for node in terminals)
            mosfets.append({"name": fields[0], "polarity": polarity, "drain": drain, "gate": gate,
                            "source": source, "bulk": bulk, "parameters": fields[index + 1:]})
        elif master.lower().startswith(KIT_PREFIX):
            passives.append({"name": fields[0], "nodes": [key(node) for node in terminals]})
        else:
            raise ValueError(f"{definition['file']}: {fields[0]} places {master}, which is neither defined "
                             f"nor a kit device")
    return mosfets, passives


def read_devices(netlist: Path, subckt: str, instance: str = "xmix"):
    """Return (ports, mosfets, passives) of one subcircuit placed as instance, its children included."""
    subcircuits = read_subcircuits(netlist)
    if subckt.lower() not in subcircuits:
        raise ValueError(f"{netlist}: no subcircuit {subckt}")
    ports = subcircuits[subckt.lower()]["ports"]
    mosfets, passives = flatten(subcircuits, subckt.lower(), instance, {port.lower(): port for port in ports})
    if not mosfets:
        raise ValueError(f"{netlist}: subcircuit {subckt} holds no MOSFET")
    return ports, mosfets, passives


def probe(netlist: Path, subckt: str = "mixer", instance: str = "xmix") -> str:
    """Control lines that save every device node of the subcircuit and name them $probe for wrdata."""
    ports, mosfets, passives = read_devices(netlist, subckt, instance)
    nodes = set()
    for device in mosfets:
        nodes.update(device[terminal] for terminal in ("drain", "gate", "source", "bulk"))
    for device in passives:
        nodes.update(device["nodes"])
    inner = sorted(node for node in nodes if node not in ports and node != "0")
    vectors = [f"v({node})" for node in ports] + [f"v({node})" for node in inner]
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


def node_wave(waves, node):
    if node == "0":
        return np.zeros_like(waves["time"])
    if node.lower() not in waves:
        raise ValueError(f"no waveform for node {node.lower()}")
    return waves[node.lower()]


def channel_on(polarity, vgs, vgd):
    """Instants at which the channel is inverted from at least one end."""
    return np.maximum(polarity * vgs, polarity * vgd) >= CHANNEL_ON_V


def pair_voltages(device, waves):
    """Each terminal pair's voltage over time; vgb is zero at the instants that the exception covers."""
    node = {terminal: node_wave(waves, device[terminal]) for terminal in ("drain", "gate", "source", "bulk")}
    voltages = {kind: node[first] - node[second] for kind, first, second in PAIRS}
    polarity = device["polarity"]
    excepted = channel_on(polarity, voltages["vgs"], voltages["vgd"]) & (polarity * voltages["vgb"] > 0)
    voltages["vgb"] = np.where(excepted, 0.0, voltages["vgb"])
    return voltages


def assess(waves, devices, supply="vdd"):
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
        voltages = pair_voltages(device, waves)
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
        _, devices, _ = read_devices(args.netlist, args.subckt, args.instance)
        waves = read_waves(args.data)
        largest, excesses = assess(waves, devices, args.supply)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"devices checked: {len(devices)}")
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
