"""Command bench of the model against the transistors on the channel tone, at the corner of $SIGNOFF_CORNER."""

import argparse
import sys

from . import blocks, iq, model

AMPLITUDE = 0.4
PHASE_DEG = 30.0
FREQUENCY = 250e3
# agreement.sp: clk_i rises from 0.5 us with 1 ns edges, so it crosses vdd/2 0.5 ns later
FIRST_EDGE = 0.5e-6 + 0.5e-9
EDGE_WINDOW_NS = 10.0


def transistors(setup: blocks.Setup) -> iq.Pair:
    """The one chopped pair of a run of the channel tone."""
    text = blocks.assemble(blocks.BENCHES / "agreement.sp", setup)
    if "./sequencer.vvp" not in text:
        raise blocks.SimulationError("benches/rig.spice: no sequencer model path to place")

    codes = setup.folder / "codes.txt"
    codes.unlink(missing_ok=True)
    blocks.run("channel", text, setup)
    samples = iq.read_record(codes)
    iq.check_sample_times(samples, EDGE_WINDOW_NS, str(codes))
    pair = iq.find_pairs(samples, str(codes))[-1]
    iq.check_timed([pair], str(codes))
    return pair


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m bulquad.agreement", description=__doc__)
    parser.parse_args(argv)
    try:
        setup = blocks.Setup.from_environment()
        measured = blocks.measure(setup, noisy=False)
        samples, predicted = model.chopped_tone(measured.parameters, AMPLITUDE, PHASE_DEG,
                                                FREQUENCY, pairs=1, first_edge=FIRST_EDGE)
        pair = transistors(setup)
        measured_tone = iq.recover(pair)
        modelled = iq.find_pairs(samples, "model record")[-1]
    except (OSError, ValueError, blocks.SimulationError) as error:
        print(f"bulquad.agreement: {error}", file=sys.stderr)
        return 1

    gap = abs(predicted.magnitude_mv - measured_tone.magnitude_mv) / measured_tone.magnitude_mv * 100
    lines = list(measured.parts.items()) + [
        ("track_ns", measured.parameters.track_s * 1e9),
        ("transfer_gain_committed", iq.read_transfer_gain()),
        ("model_i_mv", predicted.i_mv),
        ("model_q_mv", predicted.q_mv),
        ("model_magnitude_mv", predicted.magnitude_mv),
        ("model_phase_deg", predicted.phase_deg),
        ("transistor_i_mv", measured_tone.i_mv),
        ("transistor_q_mv", measured_tone.q_mv),
        ("transistor_magnitude_mv", measured_tone.magnitude_mv),
        ("transistor_phase_deg", measured_tone.phase_deg),
        *((f"model_code_{name}", getattr(modelled, name).code) for name in ("i0", "q0", "i1", "q1")),
        *((f"transistor_code_{name}", getattr(pair, name).code) for name in ("i0", "q0", "i1", "q1")),
        ("magnitude_gap_pct", gap),
        ("phase_gap_deg", iq.phase_error_deg(predicted, measured_tone.phase_deg)),
    ]
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
