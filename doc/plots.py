"""Datasheet curves from the run folders of a sign-off run.

Usage: python3 doc/plots.py RUN [--out doc]

RUN is the folder that `signoff run signoff/bulquad.toml` fills (build/signoff/bulquad),
or that of `signoff sim --out DIR` for single benches. Every curve is read from the logs and
files that the benches wrote there, and the script fails when one is missing.
"""

from __future__ import annotations

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
COMMON_MODES_MV = (30, 150, 250, 350, 470, 550)
FIGURE_SIZE = (5.0, 3.2)

_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class MissingData(Exception):
    pass


def read_figures(log: Path) -> dict[str, float]:
    if not log.is_file():
        raise MissingData(f"{log}: missing")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def bench_log(folder: Path) -> Path:
    # a deck writes run.log, a command bench command.log
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise MissingData(f"{folder}: no run.log or command.log")


def corner_runs(run: Path, bench: str, corner: str) -> list[Path]:
    folder = run / "spec" / bench
    runs = sorted(path for path in folder.glob(f"{corner}*") if path.is_dir())
    if not runs:
        raise MissingData(f"{folder}/{corner}*: no run")
    return runs


def read_csv(path: Path) -> list[dict[str, str]]:
    if not path.is_file():
        raise MissingData(f"{path}: missing")
    with path.open(newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise MissingData(f"{path}: empty")
    return rows


def finish(figure, axes, xlabel: str, ylabel: str, path: Path, legend: bool = True) -> None:
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    if legend:
        axes.legend(fontsize=8)
    save(figure, path)


def save(figure, path: Path) -> None:
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# ron against input

def plot_ron(run: Path, out: Path) -> None:
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        # the model bench runs the mixer deck at each corner in CI
        figures = read_figures(corner_runs(run, "model", corner)[0] / "mixer.log")
        levels = sorted(int(name[6:]) for name in figures if re.fullmatch(r"ron_mv\d+", name))
        if len(levels) != 10:
            raise MissingData(f"mixer {corner}: {len(levels)} ron levels, 10 expected")
        axes.plot([level / 1000 for level in levels], [figures[f"ron_mv{level}"] for level in levels],
                  marker="o", color=COLOURS[corner], label=corner)
    axes.set_ylim(bottom=0)
    finish(figure, axes, "rxin (V)", "Ron (ohm)", out / "ron.png")


# comparator offset against common mode

def plot_offset(run: Path, out: Path) -> None:
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    common_modes = [level / 1000 for level in COMMON_MODES_MV]
    for corner in CORNERS:
        for index, sample in enumerate(corner_runs(run, "comparator", corner)):
            figures = read_figures(bench_log(sample))
            names = [f"offset_cm{level:03d}_mv" for level in COMMON_MODES_MV]
            missing = [name for name in names if name not in figures]
            if missing:
                raise MissingData(f"{sample}: no {', '.join(missing)}")
            axes.plot(common_modes, [figures[name] for name in names], color=COLOURS[corner],
                      alpha=0.6, linewidth=1, label=corner if index == 0 else None)
    finish(figure, axes, "input common mode (V)", "offset (mV)", out / "comparator_offset.png")


# model spectrum at the worst corner

def plot_spectrum(run: Path, out: Path) -> None:
    worst = None
    for corner in CORNERS:
        folder = corner_runs(run, "model", corner)[0]
        sndr = read_figures(bench_log(folder)).get("sndr_db")
        if sndr is None:
            raise MissingData(f"{folder}: no sndr_db")
        if worst is None or sndr < worst[1]:
            worst = (folder, sndr, corner)
    folder, sndr, corner = worst
    rows = read_csv(folder / "spectrum.csv")
    frequency = [float(row["frequency_hz"]) / 1e3 for row in rows]
    power = [float(row["power_dbfs"]) for row in rows]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(frequency, power, linewidth=0.7, color=COLOURS[corner])
    axes.set_ylim(-140, 5)
    axes.set_title(f"{corner}, SNDR {sndr:.1f} dB", fontsize=9)
    finish(figure, axes, "frequency (kHz)", "power (dBFS)", out / "sndr_spectrum.png", legend=False)


# dynamic range against averaged pairs

def plot_dynamic_range(run: Path, out: Path) -> None:
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        rows = read_csv(corner_runs(run, "model", corner)[0] / "dr_pairs.csv")
        axes.semilogx([float(row["pairs"]) for row in rows], [float(row["dr_db"]) for row in rows],
                      marker="o", base=2, color=COLOURS[corner], label=corner)
    axes.axhline(90, color="grey", linestyle="--", linewidth=1)
    finish(figure, axes, "averaged chopped pairs", "dynamic range (dB)", out / "dynamic_range.png")


# dynamic range against the tone's frequency

def plot_dynamic_range_tones(run: Path, out: Path) -> None:
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        rows = read_csv(corner_runs(run, "model", corner)[0] / "dr_tones.csv")
        rows.sort(key=lambda row: float(row["tone_hz"]))
        axes.semilogx([float(row["tone_hz"]) for row in rows], [float(row["dr_db"]) for row in rows],
                      marker="o", color=COLOURS[corner], label=corner)
    axes.axhline(90, color="grey", linestyle="--", linewidth=1)
    axes.axhline(96, color="grey", linestyle=":", linewidth=1)
    finish(figure, axes, "tone frequency (Hz)", "dynamic range, 4096 pairs (dB)", out / "dynamic_range_tones.png")


# recovered tone at each corner

def plot_recovery(run: Path, out: Path) -> None:
    values = {}
    for row in read_csv(run / "spec" / "values.csv"):
        if row["row"] in ("recovery_magnitude", "recovery_phase"):
            values[(row["row"], row["where"].split()[0])] = float(row["value"])
    figure, (magnitude, phase) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for axes, row, unit, limit in ((magnitude, "recovery_magnitude", "%", 2),
                                   (phase, "recovery_phase", "deg", 2)):
        heights = []
        for corner in CORNERS:
            if (row, corner) not in values:
                raise MissingData(f"values.csv: no {row} at {corner}")
            heights.append(values[(row, corner)])
        axes.bar(range(3), heights, color=[COLOURS[corner] for corner in CORNERS])
        axes.axhline(limit, color="grey", linestyle="--", linewidth=1)
        axes.set_xticks(range(3), [corner.replace("_", "\n") for corner in CORNERS], fontsize=8)
        axes.set_ylabel(f"{row.split('_')[1]} error ({unit})")
        axes.grid(True, axis="y", alpha=0.3)
    save(figure, out / "recovery.png")


# window: hold error against track length

WINDOW_TRACKS_US = ((27.75, "27p75"), (35, "35"), (40, "40"), (50, "50"), (100, "100"), (200, "200"),
                    (500, "500"))
WINDOW_RUNS = (("fast_hot", "fast_hot", "tab:red"),
               ("fast_hot_temp_125_vdd_1.62", "ff, 1.62 V, 125 C", "tab:orange"),
               ("slow_cold_temp_125_vdd_1.62", "ss, 1.62 V, 125 C", "tab:purple"),
               ("typical", "typical", "tab:blue"),
               ("slow_cold", "slow_cold", "tab:green"))


def plot_window(run: Path, out: Path) -> None:
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for folder, label, colour in WINDOW_RUNS:
        figures = read_figures(bench_log(run / "spec" / "window" / folder))
        names = [f"hold_error_{name}us_lsb" for _, name in WINDOW_TRACKS_US]
        missing = [name for name in names if name not in figures]
        if missing:
            raise MissingData(f"window {folder}: no {', '.join(missing)}")
        axes.plot([length for length, _ in WINDOW_TRACKS_US], [figures[name] for name in names],
                  marker="o", color=colour, label=label)
    axes.axhline(0.25, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(50, color="black", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xticks([25, 50, 100, 200, 500])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    finish(figure, axes, "track length (us)", "error against a 100 ns track (LSB)", out / "window.png")


# characteristics table

# What each bench simulates. signoff calls a bench "schematic" whenever one of its blocks is.
SOURCES = {
    "model": "model",
    "power": "extracted array, other blocks schematic; sequencer gates alone",
    "agreement": "model and extracted array",
    "sequencer": "RTL in Icarus",
    "flow": "routed on sky130hd",
    "startup": "schematic",
    "comparator": "schematic",
}
EXTRACTED = "extracted array, other blocks schematic"

def spec_rows(configuration: Path) -> list[dict]:
    rows = []
    document = tomllib.loads(configuration.read_text())
    if "include" in document:
        rows += spec_rows(configuration.parent.parent / document["include"])
    return rows + document.get("spec", [])


def characteristics(run: Path, configuration: Path) -> list[str]:
    values: dict[str, list[tuple[str, float, str]]] = {}
    for row in read_csv(run / "spec" / "values.csv"):
        values.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["netlist"]))
    lines = ["| Parameter | Min | Typ | Max | Unit | Limit | Source |", "|---|---|---|---|---|---|---|"]
    for spec in spec_rows(configuration):
        measured = values.get(spec["name"])
        if not measured:
            lines.append(f"| {spec['about']} | | | | {spec.get('unit', '')} | | not measured |")
            continue
        numbers = [value for _, value, _ in measured]
        typical = [value for where, value, _ in measured if where.startswith("typical")]
        if "max" in spec:
            limit = f"at most {spec['max']:g}"
            typ = max(typical) if typical else None
        elif "min" in spec:
            limit = f"at least {spec['min']:g}"
            typ = min(typical) if typical else None
        else:
            limit = "reported"
            typ = typical[0] if typical else None
        bench = spec["figure"].split(".")[0]
        source = "layout" if bench == "cdac_array" else SOURCES.get(bench, EXTRACTED)
        if {netlist for _, _, netlist in measured} == {"layout"}:
            source = "extracted layout"
        typ_text = f"{typ:.4g}" if typ is not None else ""
        lines.append(f"| {spec['about']} | {min(numbers):.4g} | {typ_text} | {max(numbers):.4g} "
                     f"| {spec.get('unit', '')} | {limit} | {source} |")
    return lines


PLOTS = {
    "ron": plot_ron,
    "offset": plot_offset,
    "spectrum": plot_spectrum,
    "dynamic_range": plot_dynamic_range,
    "recovery": plot_recovery,
    "dynamic_range_tones": plot_dynamic_range_tones,
    "window": plot_window,
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path)
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    parser.add_argument("--only", choices=sorted(PLOTS), action="append")
    parser.add_argument("--table", type=Path, metavar="CONFIGURATION",
                        help="print the characteristics table of this configuration instead")
    args = parser.parse_args(argv)
    if args.table:
        try:
            print("\n".join(characteristics(args.run, args.table)))
        except MissingData as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    failures = 0
    for name in args.only or PLOTS:
        try:
            PLOTS[name](args.run, args.out)
        except (MissingData, KeyError, ValueError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
