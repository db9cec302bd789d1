from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LSB = 1.0 / 1024
MID_CODE = 511.5
CODE_MAX = 1023

TRANSFER_GAIN_FILE = Path(__file__).with_name("transfer_gain.txt")

# one chopped pair as (q, chop) tags in record order
PAIR_TAGS = ((0, 0), (1, 0), (0, 1), (1, 1))

_INTEGER = re.compile(r"[+-]?\d+")


@dataclass(frozen=True)
class Sample:
    time_ns: float
    code: int
    q: int
    chop: int
    line: int = 0
    sample_ns: float | None = None
    edge_ns: float | None = None
    untimed: int | None = None
    track_ns: float | None = None


@dataclass(frozen=True)
class Pair:
    i0: Sample
    q0: Sample
    i1: Sample
    q1: Sample


@dataclass(frozen=True)
class Tone:
    i_mv: float
    q_mv: float

    @property
    def magnitude_mv(self) -> float:
        return math.hypot(self.i_mv, self.q_mv)

    @property
    def phase_deg(self) -> float:
        return math.degrees(math.atan2(self.i_mv, self.q_mv))


@dataclass(frozen=True)
class Offset:
    i_mv: float
    q_mv: float

    @property
    def offset_mv(self) -> float:
        return max(abs(self.i_mv), abs(self.q_mv))


# transfer gain

def read_transfer_gain(path: str | Path | None = None) -> float:
    """Return the top-plate transfer gain a from its `a = <number>` line."""
    path = Path(path) if path is not None else TRANSFER_GAIN_FILE
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FileNotFoundError(
            f"{path}: transfer gain file not found; pass the gain a explicitly") from None

    values = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        key, sep, value = line.partition("=")
        if not sep or key.strip() != "a":
            raise ValueError(f"{path}: line {number}: expected 'a = <number>', got {raw!r}")
        try:
            values.append(float(value))
        except ValueError:
            raise ValueError(f"{path}: line {number}: transfer gain is not a number: {raw!r}") from None

    if len(values) != 1:
        raise ValueError(f"{path}: expected exactly one 'a = <number>' line, found {len(values)}")
    return check_transfer_gain(values[0], str(path))


def check_transfer_gain(a: float, source: str = "transfer gain") -> float:
    # the bounds reject a gain given in percent or already multiplied by the LSB
    if not math.isfinite(a) or not 0.5 < a < 1.5:
        raise ValueError(f"{source}: transfer gain a = {a} is outside 0.5 to 1.5")
    return float(a)


def resolve_transfer_gain(a: float | None) -> float:
    return read_transfer_gain() if a is None else check_transfer_gain(a)


# record

def _time(field: str, name: str, where: str) -> float:
    try:
        value = float(field)
    except ValueError:
        raise ValueError(f"{where}: {name} is not a number: {field!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {name} is not finite: {field!r}")
    return value


def parse_record(lines, source: str = "record") -> list[Sample]:
    """Parse `<time_ns> <code> <q> <chop> [<sample_ns> <edge_ns> [<untimed> <track_start_ns>]]`
    lines into samples.

    sample_ns is when the mixer's sample latch set, edge_ns the last rising edge of the
    clock named by the q tag before it (-1 when there was none), untimed the sequencer's
    tag and track_start_ns the last rise of arm before the sample.
    """
    samples: list[Sample] = []
    widths = set()
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{source}: line {number}"
        fields = line.split()
        if len(fields) not in (4, 6, 8):
            raise ValueError(f"{where}: expected '<time_ns> <code> <q> <chop>', optionally"
                             f" '<sample_ns> <edge_ns>' and then '<untimed> <track_start_ns>',"
                             f" got {raw.rstrip()!r}")
        widths.add(len(fields))
        if len(widths) > 1:
            raise ValueError(f"{where}: the record mixes lines of {sorted(widths)} fields")

        time_ns = _time(fields[0], "time", where)

        if not _INTEGER.fullmatch(fields[1]):
            raise ValueError(f"{where}: code is not an integer: {fields[1]!r}")
        code = int(fields[1])
        if not 0 <= code <= CODE_MAX:
            raise ValueError(f"{where}: code {code} is outside 0 to {CODE_MAX}")

        tags = []
        names = (("q", 2), ("chop", 3), ("untimed", 6))
        for name, field in ((name, fields[index]) for name, index in names if index < len(fields)):
            if field not in ("0", "1"):
                raise ValueError(f"{where}: {name} tag must be 0 or 1, got {field!r}")
            tags.append(int(field))

        if samples and time_ns < samples[-1].time_ns:
            raise ValueError(
                f"{where}: time {time_ns} ns goes back from {samples[-1].time_ns} ns")

        sample_ns = edge_ns = untimed = track_ns = None
        if len(fields) >= 6:
            sample_ns = _time(fields[4], "sample time", where)
            edge_ns = _time(fields[5], "edge time", where)
        if len(fields) == 8:
            untimed = tags[2]
            start_ns = _time(fields[7], "track start", where)
            if not 0.0 <= start_ns <= sample_ns:
                raise ValueError(f"{where}: track start {start_ns} ns is not before the sample at"
                                 f" {sample_ns} ns")
            track_ns = sample_ns - start_ns

        samples.append(Sample(time_ns, code, tags[0], tags[1], number, sample_ns, edge_ns, untimed,
                              track_ns))
    return samples


def check_sample_times(samples: list[Sample], window_ns: float, source: str = "record") -> float:
    """Check that every sample was taken within window_ns after its own clock edge.

    Returns the largest delay from edge to sample in ns.
    """
    if not samples:
        raise ValueError(f"{source}: no samples to check")
    worst = 0.0
    for sample in samples:
        where = f"{source}: line {sample.line}"
        if sample.sample_ns is None or sample.edge_ns is None:
            raise ValueError(f"{where}: the record has no sample and edge times")
        clock = "clk_q" if sample.q else "clk_i"
        if sample.edge_ns < 0:
            raise ValueError(f"{where}: no rising edge of {clock} before the sample at"
                             f" {sample.sample_ns} ns")
        delay = sample.sample_ns - sample.edge_ns
        if not 0.0 <= delay <= window_ns:
            raise ValueError(f"{where}: sample at {sample.sample_ns} ns is {delay:.3f} ns after"
                             f" its {clock} edge, outside 0 to {window_ns} ns")
        if not sample.sample_ns <= sample.time_ns:
            raise ValueError(f"{where}: code at {sample.time_ns} ns precedes its sample at"
                             f" {sample.sample_ns} ns")
        worst = max(worst, delay)
    return worst


def check_release(samples: list[Sample], release_ns: float, source: str = "record") -> float:
    """Check that a record after reset starts with I0 and holds no sample from an edge in reset.

    Returns the edge time of the first sample in ns.
    """
    if not samples:
        raise ValueError(f"{source}: no samples after reset")
    first = samples[0]
    if (first.q, first.chop) != PAIR_TAGS[0]:
        raise ValueError(f"{source}: line {first.line}: the first code after reset is tagged"
                         f" q={first.q} chop={first.chop}, not I0")
    for sample in samples:
        if sample.edge_ns is None:
            raise ValueError(f"{source}: line {sample.line}: the record has no edge times")
        if sample.edge_ns < release_ns:
            raise ValueError(f"{source}: line {sample.line}: sample from an edge at {sample.edge_ns} ns,"
                             f" before the release at {release_ns} ns")
    return first.edge_ns


def check_timed(pairs: list[Pair], source: str = "record") -> None:
    """Refuse a pair that holds an untimed sample, or a record that carries no untimed tags."""
    for pair in pairs:
        for sample in (pair.i0, pair.q0, pair.i1, pair.q1):
            if sample.untimed is None:
                raise ValueError(f"{source}: line {sample.line}: the record has no untimed tags")
            if sample.untimed:
                raise ValueError(f"{source}: line {sample.line}: the sample is tagged untimed,"
                                 f" so its pair must be discarded")


def check_tracks(pairs: list[Pair], shortest_ns: float, longest_ns: float,
                 source: str = "record") -> list[float]:
    """Check that every track of the pairs lasted from shortest_ns to longest_ns.

    Returns the track lengths in ns, in record order.
    """
    tracks = []
    for pair in pairs:
        for sample in (pair.i0, pair.q0, pair.i1, pair.q1):
            if sample.track_ns is None:
                raise ValueError(f"{source}: line {sample.line}: the record has no track start")
            if not shortest_ns <= sample.track_ns <= longest_ns:
                raise ValueError(f"{source}: line {sample.line}: track of {sample.track_ns:.3f} ns,"
                                 f" outside {shortest_ns} to {longest_ns} ns")
            tracks.append(sample.track_ns)
    return tracks


def read_record(path: str | Path) -> list[Sample]:
    path = Path(path)
    with path.open() as handle:
        return parse_record(handle, str(path))


# chopped pairs

def find_pairs(samples: list[Sample], source: str = "record") -> list[Pair]:
    """Return every complete chopped pair in order.

    A broken or partial sequence is skipped ahead of the first complete pair
    (warm-up, or conversions from before the chopped mode started). From the
    first complete pair on, the record must be whole pairs to its end.
    """
    tags = [(sample.q, sample.chop) for sample in samples]

    start = next((index for index in range(len(samples) - 3)
                  if tuple(tags[index:index + 4]) == PAIR_TAGS), None)
    if start is None:
        raise ValueError(f"{source}: no complete chopped pair (I0 Q0 I1 Q1)")

    pairs = []
    for index in range(start, len(samples), 4):
        group = samples[index:index + 4]
        for sample, expected in zip(group, PAIR_TAGS):
            if (sample.q, sample.chop) != expected:
                raise ValueError(
                    f"{source}: line {sample.line}: expected q={expected[0]} chop={expected[1]}"
                    f" in the chopped pair, got q={sample.q} chop={sample.chop}")
        if len(group) < 4:
            raise ValueError(
                f"{source}: line {group[-1].line}: record ends inside a chopped pair")
        pairs.append(Pair(*group))
    return pairs


def select_pairs(pairs: list[Pair], which: str = "last") -> list[Pair]:
    if which == "last":
        return pairs[-1:]
    if which == "all":
        return list(pairs)
    raise ValueError(f"pair selection must be 'last' or 'all', got {which!r}")


# recovery

def code_to_volts(code: int, a: float | None = None) -> float:
    """Differential top-plate voltage that a code stands for."""
    return (code - MID_CODE) * LSB * resolve_transfer_gain(a)


def pair_parts(pair: Pair, a: float | None = None) -> tuple[float, float]:
    """Return the I and Q parts of one pair in volts."""
    a = resolve_transfer_gain(a)
    i_part = (code_to_volts(pair.i0.code, a) - code_to_volts(pair.i1.code, a)) / 2
    q_part = (code_to_volts(pair.q0.code, a) - code_to_volts(pair.q1.code, a)) / 2
    return i_part, q_part


def recover(pair: Pair, a: float | None = None) -> Tone:
    i_part, q_part = pair_parts(pair, a)
    return Tone(i_part * 1e3, q_part * 1e3)


def average(pairs: list[Pair], a: float | None = None) -> Tone:
    """Average the I and Q parts over pairs, then form magnitude and phase."""
    if not pairs:
        raise ValueError("no chopped pair to average")
    a = resolve_transfer_gain(a)
    parts = np.array([pair_parts(pair, a) for pair in pairs])
    i_part, q_part = parts.mean(axis=0)
    return Tone(float(i_part) * 1e3, float(q_part) * 1e3)


def offset(pairs: list[Pair], a: float | None = None) -> Offset:
    """Residual offset of pairs taken with the input held at the common mode."""
    tone = average(pairs, a)
    return Offset(tone.i_mv, tone.q_mv)


def magnitude_error_pct(tone: Tone, magnitude_v: float) -> float:
    if magnitude_v <= 0:
        raise ValueError(f"expected magnitude must be positive, got {magnitude_v} V")
    return abs(tone.magnitude_mv / (magnitude_v * 1e3) - 1) * 100


def phase_error_deg(tone: Tone, phase_deg: float) -> float:
    error = (tone.phase_deg - phase_deg + 180.0) % 360.0 - 180.0
    return abs(error)
