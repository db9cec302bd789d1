"""Command bench of the model: block runs at the corner of $SIGNOFF_CORNER, then SNDR and dynamic range."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import blocks, model


CURVE_PAIRS = (1, 4, 16, 64, 256, 1024, 4096)


def tone_name(frequency: float) -> str:
    """250khz, 1khz, 10hz, 10mhz: a tone's frequency in figure names."""
    for scale, unit in ((1e3, "khz"), (1.0, "hz"), (1e-3, "mhz")):
        if frequency >= scale:
            return f"{frequency / scale:g}{unit}"
    raise ValueError(f"tone frequency {frequency} Hz is below 1 mHz")


def write_curves(folder: Path, parameters: model.Parameters, held, trials: int,
                 tones: list[model.DynamicRange], worst: model.DynamicRange) -> None:
    """spectrum.csv, dr_tones.csv and dr_pairs.csv for the datasheet's plots."""
    # the same seed as the sndr figure, so the same record
    codes = model.standalone_codes(parameters, np.random.default_rng(1), held=held).astype(float)
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / codes.size
    power_dbfs = 20 * np.log10(np.maximum(amplitude, 1e-12) / (model.UNIT_TOTAL))
    frequency = np.fft.rfftfreq(codes.size, 1 / model.SAMPLE_RATE)
    lines = ["frequency_hz,power_dbfs"]
    lines += [f"{f:.6g},{p:.4f}" for f, p in zip(frequency[1:], power_dbfs[1:])]
    (folder / "spectrum.csv").write_text("\n".join(lines) + "\n")

    lines = ["tone_hz,dr_db,averaged_noise_uv"]
    lines += [f"{tone.frequency:.6g},{tone.dr_db:.4f},{tone.i_rms_v * 1e6:.4f}" for tone in tones]
    (folder / "dr_tones.csv").write_text("\n".join(lines) + "\n")

    lines = ["pairs,dr_db"]
    for pairs in CURVE_PAIRS:
        result = worst if pairs == 4096 else model.dynamic_range(parameters, worst.frequency, pairs=pairs,
                                                                 trials=trials)
        lines.append(f"{pairs},{result.dr_db:.4f}")
    (folder / "dr_pairs.csv").write_text("\n".join(lines) + "\n")


def evaluate(measured: blocks.Blocks, trials: int, folder: Path | None = None) -> list[tuple[str, float]]:
    parts = measured.parts

    # worst comparator curve by its own SNDR
    held = model.standalone_held(measured.parameters)
    spectra = [model.sndr(blocks.with_curve(measured.parameters, curve), held=held)
               for curve in measured.curves]
    worst_curve = int(np.argmin([spectrum.sndr_db for spectrum in spectra]))
    parameters = blocks.with_curve(measured.parameters, measured.curves[worst_curve])
    spectrum = spectra[worst_curve]
    quiet = model.sndr(model.noiseless(parameters), held=held)

    # each tone at its own edge times; white noise alone does not depend on the tone
    tones = model.dynamic_range_at_tones(parameters, trials=trials)
    worst = min(tones, key=lambda tone: tone.dr_db)
    white = model.dynamic_range(parameters, worst.frequency, trials=trials, use_flicker=False)
    flicker = model.flicker_rms(parameters, worst.frequency, trials=trials)
    if folder is not None:
        write_curves(folder, parameters, held, trials, tones, worst)

    lines = [(name, value) for name, value in parts.items()]
    lines += [
        ("offset_seed", blocks.COMPARATOR_SEEDS[worst_curve]),
        ("offset_bow_mv", blocks.bow(measured.curves[worst_curve]) * 1e3),
        ("sndr_db", spectrum.sndr_db),
        ("thd_dbc", spectrum.thd_dbc),
        ("spur_dbc", spectrum.spur_dbc),
        ("spur_bin", spectrum.spur_bin),
        ("sndr_noiseless_db", quiet.sndr_db),
        ("thd_noiseless_dbc", quiet.thd_dbc),
    ]
    lines += [(f"dr_{tone_name(tone.frequency)}_db", tone.dr_db) for tone in tones]
    lines += [
        ("dr_db", worst.dr_db),
        ("dr_worst_tone_hz", worst.frequency),
        ("dr_white_db", white.dr_db),
        ("averaged_noise_uv", worst.i_rms_v * 1e6),
        ("flicker_uv", flicker * 1e6),
        ("residual_offset_mv", abs(worst.i_mean_v) * 1e3),
        ("dr_trials", worst.trials),
    ]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m bulquad.model_bench", description=__doc__)
    parser.add_argument("--trials", type=int, default=200, help="fixed-seed trials of the dynamic range")
    args = parser.parse_args(argv)
    try:
        setup = blocks.Setup.from_environment()
        lines = evaluate(blocks.measure(setup), args.trials, setup.folder)
    except (OSError, ValueError, blocks.SimulationError) as error:
        print(f"bulquad.model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
