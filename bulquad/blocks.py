"""Block simulations that give the model its parameters at one corner."""

from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import model

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SPICE = ROOT / "spice"
CELLS = ("iref", "opamp", "bootswitch", "cdac_array", "cdac_driver", "preamp", "strongarm")

COMPARATOR_SEEDS = (11, 12, 13, 14)
COMPARATOR_LEVELS = (0.03, 0.15, 0.25, 0.35, 0.47, 0.55)
RON_LEVELS = tuple(level / 100 for level in range(5, 100, 10))

# buffer devices inside its chopper: the input pair, its cascodes and the mirror
CHOPPED_BUFFER = {"xa1", "xa2", "xk1", "xk2", "xm1", "xm2"}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({_NUMBER})\s*$")
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open|^Undefined parameter|"
                    r"Too (few|many) parameters|doAnalyses: .*failed")
_FAILED_MEASURE = re.compile(r"(?i)\s*(error: measure\s+\S+|\.?meas(ure)?\s+\w+\s+\S+.*failed!)")


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    vref: float
    vcm: float
    ngspice: str = "ngspice"

    @classmethod
    def from_environment(cls, folder: Path | None = None) -> Setup:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_VCM")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not set: {', '.join(missing)} (run through signoff)")
        setup = cls(Path(os.environ["SIGNOFF_DIR"]) if folder is None else folder,
                    Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                    float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VCM"]))
        for path in (setup.header, setup.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        setup.folder.mkdir(parents=True, exist_ok=True)
        return setup


# deck assembly

def expand(path: Path, placed: set[Path] | None = None) -> list[str]:
    """A file's lines with its includes placed: listed cells dropped, since the corner's netlist
    holds them, and the levels above them (spice/mixer.spice, spice/bulquad.spice) and bench
    files inlined once each."""
    placed = set() if placed is None else placed
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if not found:
            lines.append(line)
            continue
        target = (path.parent / found[1]).resolve()
        if target.parent == SPICE.resolve() and target.stem in CELLS:
            continue
        if target.parent not in (SPICE.resolve(), BENCHES.resolve()) or not target.is_file():
            raise SimulationError(f"{path}: cannot place the include of {found[1]}")
        if target not in placed:
            placed.add(target)
            lines += expand(target, placed)
    return lines


def assemble(deck: Path, setup: Setup, header: Path | None = None, control: Path | None = None) -> str:
    """A deck with the corner's header and netlist in place of its includes of the cells.

    With control, the deck's own control section and end are replaced by that file.
    """
    lines = expand(deck)
    title, body = lines[0], lines[1:]
    if control is not None:
        cut = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
        if cut is None:
            raise SimulationError(f"{deck}: no .control section to replace")
        body = body[:cut] + control.read_text().splitlines()
    text = "\n".join([title, f".include {header or setup.header}", f".include {setup.netlist}", *body]) + "\n"
    return link_models(text, setup)


def link_models(text: str, setup: Setup) -> str:
    """Point the deck's d_cosim models at links in the run folder.

    ngspice lowers the case of a path in sim_args, so each compiled model of build/rtl is
    linked into the run folder and named there.
    """
    for name in sorted(set(re.findall(r"\$ROOT/build/rtl/(\w+)\.vvp", text))):
        model_file = ROOT / "build" / "rtl" / f"{name}.vvp"
        if not model_file.is_file():
            raise SimulationError(f"{model_file}: no compiled model (make rtl)")
        link = setup.folder / f"{name}.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(model_file)
        text = text.replace(f"$ROOT/build/rtl/{name}.vvp", f"./{name}.vvp")
    if "$ROOT" in text:
        raise SimulationError("a deck names $ROOT for something other than a model of build/rtl")
    return text


def mismatch_header(setup: Setup, seed: int) -> Path:
    """The corner's header with the kit's mismatch switched on and its own seed."""
    text = setup.header.read_text()
    text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^(\.option\s+seed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if not switched or not seeded:
        raise SimulationError(f"{setup.header}: no MC_MM_SWITCH parameter or seed option to set")
    path = setup.folder / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


# runs

def run(name: str, text: str, setup: Setup) -> str:
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as handle:
        done = subprocess.run([setup.ngspice, "-b", deck.name], cwd=setup.folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    # a failed measure is the deck's to check, and a missing figure fails below
    errors = [line.strip() for line in output.splitlines()
              if _ERROR.search(line) and not _FAILED_MEASURE.match(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{log}: ngspice exit {done.returncode}: {'; '.join(errors[:3]) or 'no message'}")
    return output


def figures(text: str) -> dict[str, float]:
    values = {}
    for name, value in _FIGURE.findall(text):
        number = float(value)
        if not math.isfinite(number):
            raise SimulationError(f"{name} is not finite")
        values[name.lower()] = number
    return values


def need(values: dict[str, float], names, source: str) -> list[float]:
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source}: no figure {', '.join(missing[:4])}")
    return [values[name] for name in names]


def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """Vector names and values (points by vectors) of a real ascii raw file."""
    text = path.read_text()
    head, found, data = text.partition("\nValues:\n")
    variables = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not found or not variables or not points:
        raise SimulationError(f"{path}: not an ascii raw file")
    count, length = int(variables[1]), int(points[1])
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", head)
    values = data.split()
    if len(names) != count or len(values) != length * (count + 1):
        raise SimulationError(f"{path}: expected {count} vectors of {length} points")
    table = np.array(values, dtype=object).reshape(length, count + 1)[:, 1:].astype(float)
    return names, table


# noise spectra

@dataclass
class Spectra:
    freq: np.ndarray
    total: np.ndarray
    white: dict[str, np.ndarray] = field(default_factory=dict)
    flicker: dict[str, np.ndarray] = field(default_factory=dict)


def instance_of(name: str) -> str:
    """Instance path of a device noise vector, e.g. xdut.xbuf.xa1 or rrx."""
    bare = re.sub(r"^onoise[._]", "", name)
    bare = re.sub(r"^[a-z]\.", "", bare)
    return bare.rsplit(".", 1)[0] if "." in bare else bare


def noise_group(instance: str) -> str | None:
    """Whether chopping cancels the low-frequency part of a device's noise at the top plates."""
    parts = instance.lower().split(".")
    if parts[0] == "xdut":
        if len(parts) > 2 and parts[1] == "xbuf":
            return "chopped" if parts[2] in CHOPPED_BUFFER else "unchopped"
        if parts[1] == "xref":
            return "unchopped"
        return "chopped"
    # the rxin and vcm_in source resistances are ahead of the swap, the reference's after it
    if parts[0] in ("rrx", "rcm"):
        return "unchopped"
    if parts[0] == "rref":
        return "chopped"
    return None


def split_noise(path: Path, group=noise_group) -> Spectra:
    """Per-device noise of a .noise run, summed into groups and split into flicker and the rest."""
    names, table = read_raw(path)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise SimulationError(f"{path}: no frequency or onoise_spectrum")
    spectra = Spectra(columns["frequency"], columns["onoise_spectrum"] ** 2)

    known = set(names)

    def parent(name):
        for cut in (name.rfind("."), name.rfind("_")):
            if cut > 0 and name[:cut] in known:
                return name[:cut]
        return None

    devices = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"
               and parent(name) is None]
    if not devices:
        raise SimulationError(f"{path}: no device parts; the noise run needs its summary argument")

    summed = np.zeros_like(spectra.total)
    for device in devices:
        power = columns[device] ** 2
        summed += power
        flicker = [columns[name] ** 2 for name in names if parent(name) == device and name.endswith("1overf")]
        flicker_power = sum(flicker) if flicker else np.zeros_like(power)
        key = group(instance_of(device))
        if key is None:
            if np.trapezoid(power, spectra.freq) > 1e-6 * np.trapezoid(spectra.total, spectra.freq):
                raise SimulationError(f"{path}: {device} adds noise but belongs to no group")
            continue
        spectra.white[key] = spectra.white.get(key, 0) + np.maximum(power - flicker_power, 0)
        spectra.flicker[key] = spectra.flicker.get(key, 0) + flicker_power

    # the parts must add up to the total, or a device was missed or counted twice
    share = np.trapezoid(summed, spectra.freq) / np.trapezoid(spectra.total, spectra.freq)
    if not 0.99 < share < 1.01:
        raise SimulationError(f"{path}: device parts add up to {share:.3f} of the total")
    return spectra


def band(freq, density, low=0.0, high=math.inf) -> float:
    """rms of a power density over a band."""
    mask = (freq >= low) & (freq <= high)
    return math.sqrt(float(np.trapezoid(density[mask], freq[mask])))


# block runs

@dataclass
class Blocks:
    parameters: model.Parameters
    parts: dict[str, float]
    curves: list[np.ndarray]


def weights(setup: Setup) -> dict[str, float]:
    text = assemble(BENCHES / "weights.sp", setup)
    # the array's own capacitance per side, from the same currents at 1 MHz
    extra = ["let csum_p = mean(ac1.cp) * 11 / (2 * pi * 1e6)",
             "let csum_n = mean(cn) * 11 / (2 * pi * 1e6)",
             "print csum_p csum_n"]
    head, end, tail = text.rpartition(".endc")
    if not end:
        raise SimulationError("benches/weights.sp: no .endc")
    values = figures(run("weights", head + "\n".join(extra) + "\n.endc" + tail, setup))
    names = [f"w{side}{bank}" for side in "pn" for bank in range(9, -1, -1)] + ["csum_p", "csum_n"]
    need(values, names, "weights")
    return values


def transfer_gain(setup: Setup) -> dict[str, float]:
    values = figures(run("dac_step", assemble(BENCHES / "dac_step.sp", setup), setup))
    need(values, ["gain_p", "gain_n", "transfer_gain"], "dac_step")
    return values


def ron(setup: Setup) -> np.ndarray:
    values = figures(run("mixer", assemble(BENCHES / "mixer.sp", setup), setup))
    names = [f"ron_mv{round(level * 1000)}" for level in RON_LEVELS]
    ohms = np.array(need(values, names, "mixer"))
    if np.any(ohms <= 0):
        raise SimulationError("mixer: Ron not positive")
    return ohms


def sampler(setup: Setup) -> dict[str, np.ndarray]:
    values = figures(run("sampler", assemble(BENCHES / "model_sampler.sp", setup), setup))
    steps = range(6)
    track = np.array(need(values, [f"track_{k}" for k in steps], "sampler"))
    held = np.array(need(values, [f"held_{k}" for k in steps], "sampler"))
    rxin = np.array(need(values, [f"rxin_{k}" for k in steps], "sampler"))
    vcmb = np.array(need(values, [f"vcmb_{k}" for k in steps], "sampler"))
    vcmin = np.array(need(values, [f"vcmin_{k}" for k in steps], "sampler"))
    injection = (held - track).reshape(2, 3)
    levels = rxin.reshape(2, 3)
    if np.any(np.diff(levels, axis=1) <= 0):
        raise SimulationError("sampler: rxin levels do not rise")
    # both phases on the levels of phase 0
    injection[1] = np.interp(levels[0], levels[1], injection[1])
    error = (vcmb - vcmin).reshape(2, 3)[:, 1]
    return {"levels": levels[0], "injection": injection, "buffer_error": error}


def noise(setup: Setup, preamp_cm: float) -> dict:
    """Top-plate noise of buffer and sampler, and the preamplifier's at preamp_cm."""
    text = assemble(BENCHES / "noise.sp", setup, control=BENCHES / "model_noise.control")
    if not re.search(r"(?im)^\.option\s+sparse\b", text):
        raise SimulationError("benches/noise.sp does not select the sparse solver, and KLU has no .noise")
    text = text.replace(".control\n", f".control\nset worst_cm = {preamp_cm:g}\n", 1)
    values = figures(run("noise", text, setup))
    gain, cm = need(values, ["preamp_gain", "preamp_cm"], "noise")
    if gain <= 0:
        raise SimulationError("noise: no preamplifier gain")
    sampled = split_noise(setup.folder / "sampler_noise.raw")
    preamp = split_noise(setup.folder / "preamp_noise.raw", group=lambda instance: "preamp")
    for key in ("chopped", "unchopped"):
        if key not in sampled.white:
            raise SimulationError(f"noise: no {key} device at the top plates")
    if not np.allclose(sampled.freq, preamp.freq):
        raise SimulationError("noise: the two runs have different frequencies")
    return {"sampled": sampled, "preamp": preamp, "gain": gain, "cm": cm}


def comparator(setup: Setup, seeds=COMPARATOR_SEEDS) -> tuple[list[np.ndarray], float]:
    """Offset curves over the common mode, one a seed, and the common mode of most noise."""
    labels = [f"cm{round(level * 1000):03d}" for level in COMPARATOR_LEVELS]
    curves = []
    noise = np.zeros(len(labels))
    for seed in seeds:
        header = mismatch_header(setup, seed)
        text = assemble(BENCHES / "comparator.sp", setup, header=header)
        values = figures(run(f"comparator_seed{seed}", text, setup))
        source = f"comparator seed {seed}"
        curves.append(np.array(need(values, [f"offset_{label}_mv" for label in labels], source)) * 1e-3)
        noise = np.maximum(noise, need(values, [f"noise_{label}_mv" for label in labels], source))
    return curves, COMPARATOR_LEVELS[int(np.argmax(noise))]


def bow(curve) -> float:
    """Largest deviation from the best straight line over 0.03 to 0.47 V."""
    x = np.array(COMPARATOR_LEVELS[:5])
    y = np.asarray(curve)[:5]
    slope, intercept = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + intercept))))


def measure(setup: Setup, noisy: bool = True) -> Blocks:
    """Run the block decks and collect the model's parameters and their printed parts.

    Without noisy, the noise and comparator decks are left out, and the model has neither
    noise nor comparator offset, as in a transient run of the channel.
    """
    parts: dict[str, float] = {}

    weight = weights(setup)
    weights_p = np.array([weight[f"wp{bank}"] for bank in range(9, -1, -1)])
    weights_n = np.array([weight[f"wn{bank}"] for bank in range(9, -1, -1)])
    parts["weight_error_lsb"] = float(max(np.max(np.abs(weights_p - model.UNITS)),
                                          np.max(np.abs(weights_n - model.UNITS))))

    gain = transfer_gain(setup)
    # the step of the first 16-unit bank carries its own weight error, which the weights hold
    attenuation_p = gain["gain_p"] * 16 / weights_p[4]
    attenuation_n = gain["gain_n"] * 16 / weights_n[4]
    parts["transfer_gain"] = gain["transfer_gain"]
    for name, value in (("attenuation_p", attenuation_p), ("attenuation_n", attenuation_n)):
        if not 0.5 < value < 1.5:
            raise SimulationError(f"{name} = {value} is outside 0.5 to 1.5")
        parts[name] = value

    # whole top-plate capacitance of one side, the array's over its attenuation
    cap = (weight["csum_p"] / attenuation_p + weight["csum_n"] / attenuation_n) / 2
    if not 1e-12 < cap < 20e-12:
        raise SimulationError(f"sampling capacitance {cap} F is implausible")
    parts["sample_cap_pf"] = cap * 1e12

    ohms = ron(setup)
    parts["ron_min_ohm"] = float(ohms.min())
    parts["ron_max_ohm"] = float(ohms.max())
    parts["ron_spread_pct"] = float(100 * (ohms.max() - ohms.min()) / (ohms.max() + ohms.min()))

    held = sampler(setup)
    parts["injection_mv"] = float(held["injection"][0][1] * 1e3)
    parts["injection_change_mv"] = float(np.ptp(held["injection"][0]) * 1e3)
    parts["buffer_error0_mv"] = float(held["buffer_error"][0] * 1e3)
    parts["buffer_error1_mv"] = float(held["buffer_error"][1] * 1e3)

    parameters = model.Parameters(
        vref=setup.vref, vcm=setup.vcm,
        weights_p=weights_p, weights_n=weights_n,
        attenuation_p=attenuation_p, attenuation_n=attenuation_n,
        ron_levels=np.array(RON_LEVELS), ron_ohm=ohms, sample_cap=cap,
        injection_levels=held["levels"], injection_v=held["injection"],
        buffer_error_v=(float(held["buffer_error"][0]), float(held["buffer_error"][1])))
    if not noisy:
        return Blocks(parameters, parts, [])

    curves, preamp_cm = comparator(setup)
    for seed, curve in zip(COMPARATOR_SEEDS, curves):
        parts[f"offset_bow_seed{seed}_mv"] = bow(curve) * 1e3

    spectra = noise(setup, preamp_cm)
    sampled, preamp, preamp_gain = spectra["sampled"], spectra["preamp"], spectra["gain"]
    freq = sampled.freq
    white_c = band(freq, sampled.white["chopped"])
    white_u = band(freq, sampled.white["unchopped"])
    comparator_white = band(freq, preamp.white["preamp"]) / preamp_gain
    preamp_flicker = preamp.flicker["preamp"] / preamp_gain ** 2
    nyquist = model.SAMPLE_RATE / 2
    parts["sampler_noise_mv"] = band(freq, sampled.total) * 1e3
    parts["white_chopped_mv"] = white_c * 1e3
    parts["white_unchopped_mv"] = white_u * 1e3
    parts["flicker_chopped_mv"] = band(freq, sampled.flicker["chopped"], high=nyquist) * 1e3
    parts["flicker_unchopped_mv"] = band(freq, sampled.flicker["unchopped"], high=nyquist) * 1e3
    parts["comparator_noise_mv"] = comparator_white * 1e3
    parts["comparator_flicker_mv"] = band(freq, preamp_flicker, high=nyquist) * 1e3
    parts["preamp_noise_mv"] = band(freq, preamp.total) / preamp_gain * 1e3
    parts["preamp_cm"] = spectra["cm"]

    parameters = parameters.replace(
        comparator_noise_v=comparator_white,
        white_chopped_v=white_c, white_unchopped_v=white_u,
        flicker_freq=freq,
        flicker_chopped=sampled.flicker["chopped"] + preamp_flicker,
        flicker_unchopped=sampled.flicker["unchopped"])
    return Blocks(parameters, parts, curves)


def with_curve(parameters: model.Parameters, curve) -> model.Parameters:
    """The model with one comparator offset curve, less its mean, which is only DC."""
    curve = np.asarray(curve, dtype=float)
    return parameters.replace(offset_cm=np.array(COMPARATOR_LEVELS), offset_v=curve - curve.mean())
