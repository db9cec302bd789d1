import argparse
import sys

from . import iq

# two cycles of the 16 MHz clk, the shortest track that the sequencer leaves untagged
SHORTEST_TRACK_NS = 125.0


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="python3 -m bulquad.recover",
        description="Recover the I and Q parts of the tone from a record of tagged codes.")
    parser.add_argument("record", help="record of '<time_ns> <code> <q> <chop> ...' lines")
    parser.add_argument("--magnitude", type=float, metavar="V",
                        help="expected tone amplitude in volts")
    parser.add_argument("--phase", type=float, metavar="DEG",
                        help="expected tone phase in degrees")
    parser.add_argument("--a", type=float, dest="gain", metavar="A",
                        help="transfer gain of the top-plate node (default: bulquad/transfer_gain.txt)")
    parser.add_argument("--pair", choices=("last", "all"), default="last",
                        help="use the last chopped pair or the average of all of them")
    parser.add_argument("--offset", action="store_true",
                        help="report the residual offset of a record taken at the common mode")
    parser.add_argument("--edge-window", type=float, metavar="NS",
                        help="fail unless every sample follows its own clock edge within NS")
    parser.add_argument("--timed", action="store_true",
                        help="fail if a sample of the pairs used is tagged untimed")
    parser.add_argument("--window", type=float, metavar="NS",
                        help="print each track of the pairs used and fail unless it lasted from two clk"
                             " cycles to NS")
    parser.add_argument("--release", type=float, metavar="NS",
                        help="reset release: fail unless the first code is I0 and no sample comes from an"
                             " edge before NS")
    return parser


def report(args) -> list[str]:
    gain = iq.resolve_transfer_gain(args.gain)
    samples = iq.read_record(args.record)
    pairs = iq.select_pairs(iq.find_pairs(samples, args.record), args.pair)
    timing = []
    if args.edge_window is not None:
        delay = iq.check_sample_times(samples, args.edge_window, args.record)
        timing.append(f"sample_delay_ns = {delay:.6g}")
    if args.release is not None:
        first = iq.check_release(samples, args.release, args.record)
        timing.append(f"first_edge_ns = {first:.6g}")
    if args.timed:
        iq.check_timed(pairs, args.record)
    if args.window is not None:
        tracks = iq.check_tracks(pairs, SHORTEST_TRACK_NS, args.window, args.record)
        names = [f"track_{name}_ns" for _ in pairs for name in ("i0", "q0", "i1", "q1")]
        timing += [f"{name} = {track:.6g}" for name, track in zip(names, tracks)]
        timing.append(f"longest_track_ns = {max(tracks):.6g}")

    if args.offset:
        residual = iq.offset(pairs, gain)
        return timing + [
            f"offset_mv = {residual.offset_mv:.6g}",
            f"offset_i_mv = {residual.i_mv:.6g}",
            f"offset_q_mv = {residual.q_mv:.6g}",
        ]

    tone = iq.average(pairs, gain)
    lines = timing + [
        f"i_mv = {tone.i_mv:.6g}",
        f"q_mv = {tone.q_mv:.6g}",
        f"magnitude_mv = {tone.magnitude_mv:.6g}",
        f"phase_deg = {tone.phase_deg:.6g}",
    ]
    if args.magnitude is not None:
        lines.append(f"magnitude_error_pct = {iq.magnitude_error_pct(tone, args.magnitude):.6g}")
    if args.phase is not None:
        lines.append(f"phase_error_deg = {iq.phase_error_deg(tone, args.phase):.6g}")
    return lines


def main(argv=None) -> int:
    parser = build_parser()
    args = parser.parse_args(argv)
    if args.offset and (args.magnitude is not None or args.phase is not None):
        parser.error("--offset takes no expected tone")
    if args.edge_window is not None and not args.edge_window > 0:
        parser.error("--edge-window must be positive")
    if args.window is not None and not args.window > SHORTEST_TRACK_NS:
        parser.error(f"--window must exceed {SHORTEST_TRACK_NS} ns")
    try:
        lines = report(args)
    except (OSError, ValueError) as error:
        print(f"bulquad.recover: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
