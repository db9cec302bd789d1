"""Behavioural model of the Bulquad channel: errors and noise from tracking to the averaged I/Q parts."""

from __future__ import annotations

import dataclasses
import functools
import math
from dataclasses import dataclass, field

import numpy as np
import scipy.fft
from scipy.interpolate import PchipInterpolator

from . import iq

UNITS = np.array([240, 128, 64, 32, 16, 16, 8, 4, 2, 1])
UNIT_TOTAL = 512
SAMPLE_RATE = 1e6
FULL_SCALE = 0.5

# time from the sampling edge to the re-arm that starts the next track: two to three
# clk cycles of synchroniser and eleven of conversion, at the channel rig's clock phase
CONVERSION_S = 829.5e-9

PAIR_TAGS = iq.PAIR_TAGS


@dataclass
class Parameters:
    vref: float = 0.5
    vcm: float = 0.5

    # bank weights in units of the array's own capacitance over 512, and the top-plate
    # attenuation C/(C + Cp) of each side
    weights_p: np.ndarray = field(default_factory=lambda: UNITS.astype(float))
    weights_n: np.ndarray = field(default_factory=lambda: UNITS.astype(float))
    attenuation_p: float = 1.0
    attenuation_n: float = 1.0

    # tracking: Ron(V) of the pass gates, the rxin source resistance and the whole
    # top-plate capacitance of one side; no Ron means an ideal track
    source_ohm: float = 100.0
    ron_levels: np.ndarray | None = None
    ron_ohm: np.ndarray | None = None
    sample_cap: float = 5.0e-12
    track_s: float = 1e-6 - CONVERSION_S

    # differential charge injection against the rxin level, one row per chop phase
    injection_levels: np.ndarray | None = None
    injection_v: np.ndarray | None = None

    # vcmb - vcm_in in chop phases 0 and 1
    buffer_error_v: tuple[float, float] = (0.0, 0.0)

    # comparator offset against its input common mode, mean removed
    offset_cm: np.ndarray | None = None
    offset_v: np.ndarray | None = None
    comparator_noise_v: float = 0.0

    # noise at the top plates per conversion: white rms and flicker density (V^2/Hz),
    # split into what the chop cancels and what it does not
    white_chopped_v: float = 0.0
    white_unchopped_v: float = 0.0
    flicker_freq: np.ndarray | None = None
    flicker_chopped: np.ndarray | None = None
    flicker_unchopped: np.ndarray | None = None

    def replace(self, **changes) -> Parameters:
        return dataclasses.replace(self, **changes)

    @classmethod
    def ideal(cls) -> Parameters:
        return cls(source_ohm=0.0)


# tracking

def _ron(params: Parameters):
    if params.ron_ohm is None:
        return None
    levels = np.asarray(params.ron_levels, dtype=float)
    values = np.asarray(params.ron_ohm, dtype=float)
    if levels.shape != values.shape or levels.size < 2:
        raise ValueError("Ron needs matching levels and values, two or more")
    spline = PchipInterpolator(levels, values)
    low, high = levels[0], levels[-1]
    return lambda volts: spline(np.clip(volts, low, high))


def track(source, start, stop, v0, resistance, cap):
    """Integrate dv/dt = (source(t) - v) / (R(v) C) from start to stop, element by element.

    A track longer than 200 of its largest time constants starts that far before stop, from the
    source, since its start is then forgotten to far below one part in 1e80.
    """
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    v = np.array(v0, dtype=float) * np.ones_like(start)
    span = stop - start
    if np.any(span <= 0):
        raise ValueError("track time must be positive")

    ohms = resistance(np.linspace(0.0, 1.0, 41))
    longest = 200 * np.max(ohms) * cap
    cut = span > longest
    if np.any(cut):
        start = np.where(cut, stop - longest, start)
        v = np.where(cut, source(start), v)
        span = stop - start

    # RK4 at a fifth of the shortest time constant
    tau = np.min(ohms) * cap
    steps = int(math.ceil(span.max() / (tau / 5)))
    h = span / steps

    def slope(t, v):
        return (source(t) - v) / (resistance(v) * cap)

    t = start.copy()
    for _ in range(steps):
        k1 = slope(t, v)
        k2 = slope(t + h / 2, v + h / 2 * k1)
        k3 = slope(t + h / 2, v + h / 2 * k2)
        k4 = slope(t + h, v + h * k3)
        v = v + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        t = t + h
    return v


def sample(params: Parameters, tone, edges, chop, starts=None, first=None):
    """Held top plates (vp, vn) at the sampling edges.

    tone(t) is the source voltage behind the rxin resistance. starts are the track starts
    (default: edges - track_s), and first the level of both plates before the first track.
    """
    edges = np.asarray(edges, dtype=float)
    chop = np.asarray(chop, dtype=int)
    starts = edges - params.track_s if starts is None else np.asarray(starts, dtype=float)
    first = params.vcm if first is None else first
    vcmb = params.vcm + np.where(chop == 0, params.buffer_error_v[0], params.buffer_error_v[1])
    ron = _ron(params)

    if ron is None:
        rx = tone(edges)
    else:
        # Each plate starts from the level that it held last, taken from the source at the
        # previous edge. The bottom-plate reset at re-arm undoes the DAC steps, and the
        # residue under 1 LSB decays by exp(-track/tau) long before the edge.
        held = tone(edges)
        held_p = np.concatenate(([first], np.where(chop == 0, held, vcmb)[:-1]))
        held_n = np.concatenate(([first], np.where(chop == 0, vcmb, held)[:-1]))
        rx = track(tone, starts, edges, np.where(chop == 0, held_p, held_n),
                   lambda v: params.source_ohm + ron(v), params.sample_cap)
        vcmb = track(lambda t: vcmb, starts, edges, np.where(chop == 0, held_n, held_p),
                     ron, params.sample_cap)

    # injection as the plates open
    injection = np.zeros_like(rx)
    if params.injection_v is not None:
        levels = np.asarray(params.injection_levels, dtype=float)
        for phase in (0, 1):
            spline = PchipInterpolator(levels, params.injection_v[phase])
            mask = chop == phase
            injection[mask] = spline(np.clip(rx[mask], levels[0], levels[-1]))

    vp = np.where(chop == 0, rx, vcmb) + injection / 2
    vn = np.where(chop == 0, vcmb, rx) - injection / 2
    return vp, vn


# conversion

def _offset(params: Parameters):
    if params.offset_v is None:
        return lambda cm: 0.0
    levels = np.asarray(params.offset_cm, dtype=float)
    spline = PchipInterpolator(levels, np.asarray(params.offset_v, dtype=float))
    # a table of the spline every 0.1 mV of common mode, read linearly, is many times faster
    # than the spline itself and within nanovolts of it
    grid = np.linspace(levels[0], levels[-1], int(round((levels[-1] - levels[0]) / 1e-4)) + 1)
    table = spline(grid)
    return lambda cm: np.interp(cm, grid, table)


def convert(params: Parameters, vp, vn, rng=None):
    """SAR loop with monotonic switching; returns the corrected codes.

    Decision k compares the plates, and the bank of the higher side then drops that side by
    vref * a * w_k / 512. The correction keeps the integer unit counts.
    """
    p = np.array(vp, dtype=float)
    n = np.array(vn, dtype=float)
    offset = _offset(params)
    step_p = params.vref * params.attenuation_p * np.asarray(params.weights_p, dtype=float) / UNIT_TOTAL
    step_n = params.vref * params.attenuation_n * np.asarray(params.weights_n, dtype=float) / UNIT_TOTAL

    def decide():
        difference = p - n - offset((p + n) / 2)
        if params.comparator_noise_v > 0:
            difference = difference + rng.normal(0.0, params.comparator_noise_v, p.shape)
        return difference > 0

    code = np.full(p.shape, UNIT_TOTAL - 1, dtype=int)
    for k in range(len(UNITS)):
        bit = decide()
        p = np.where(bit, p - step_p[k], p)
        n = np.where(bit, n, n - step_n[k])
        code += np.where(bit, UNITS[k], -UNITS[k])
    return code + decide()


# noise

@functools.lru_cache(maxsize=8)
def _flicker_scale(freq_bytes: bytes, density_bytes: bytes, count: int, spacing: float, low: float):
    """Amplitude of each bin of the circular record, kept while the trials of one figure draw from it."""
    freq = np.frombuffer(freq_bytes)
    density = np.frombuffer(density_bytes)
    length = 8 * count
    bins = np.fft.rfftfreq(length, spacing)
    shape = np.interp(np.log(np.maximum(bins, freq[0])), np.log(freq), np.log(np.maximum(density, 1e-300)))
    psd = np.exp(shape) * np.where(bins < freq[0], freq[0] / np.maximum(bins, 1e-30), 1.0)
    psd[(bins < low) | (bins >= 0.5 / spacing)] = 0.0

    # each bin a random phasor of variance psd * df
    df = 1.0 / (length * spacing)
    scale = np.sqrt(psd * df) * length / 2
    scale.flags.writeable = False
    return scale


def flicker(freq, density, count, spacing, rng, low=None):
    """Gaussian samples at a fixed spacing with the one-sided density given up to Nyquist.

    The density goes on as 1/f below its lowest frequency, down to low (default: 1/record,
    the lowest bin of the record, as in the noise row). The record is cut from a circular
    one eight times longer, so that content near 1/record keeps its share of the mean,
    which a circular record of its own length would drop.
    """
    freq = np.ascontiguousarray(freq, dtype=float)
    density = np.ascontiguousarray(density, dtype=float)
    if freq.shape != density.shape:
        raise ValueError("flicker needs one density for each frequency")
    low = 1.0 / (count * spacing) if low is None else low
    scale = _flicker_scale(freq.tobytes(), density.tobytes(), int(count), float(spacing), float(low))
    spectrum = scale * (rng.standard_normal(scale.size) + 1j * rng.standard_normal(scale.size))
    # single precision halves the transform's time and is far finer than the noise it draws
    return scipy.fft.irfft(spectrum.astype(np.complex64), 8 * count)[:count].astype(float)


def above_nyquist(freq, density, spacing) -> float:
    """Power of a density above Nyquist, which sampling folds into white noise."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    nyquist = 0.5 / spacing
    if freq[-1] <= nyquist:
        return 0.0
    grid = np.concatenate(([nyquist], freq[freq > nyquist]))
    values = np.interp(grid, freq, density)
    return float(np.trapezoid(values, grid))


def input_noise(params: Parameters, chop, rng, spacing=1.0 / SAMPLE_RATE, low=None, use_flicker=True,
                grid=None):
    """Differential noise added to each held sample.

    The unchopped part is ahead of the swap, so it changes sign with chop as the tone does;
    the chopped part keeps its sign and cancels in the pair difference. Flicker is drawn on a
    uniform grid of the given spacing, and grid gives each sample's place on it (default: one
    sample a grid point); what lies above the grid's Nyquist frequency is white, drawn for each
    sample.
    """
    chop = np.asarray(chop, dtype=int)
    sign = 1 - 2 * chop
    count = chop.size
    grid = np.arange(count) if grid is None else np.asarray(grid, dtype=int)
    if grid.shape != chop.shape or np.any(np.diff(grid) <= 0) or grid[0] < 0:
        raise ValueError("the grid needs one rising place for each sample")
    white_c = params.white_chopped_v ** 2
    white_u = params.white_unchopped_v ** 2
    chopped = np.zeros(count)
    unchopped = np.zeros(count)

    if params.flicker_freq is not None:
        freq = params.flicker_freq
        white_c += above_nyquist(freq, params.flicker_chopped, spacing)
        white_u += above_nyquist(freq, params.flicker_unchopped, spacing)
        if use_flicker:
            places = int(grid[-1]) + 1
            chopped = flicker(freq, params.flicker_chopped, places, spacing, rng, low)[grid]
            unchopped = flicker(freq, params.flicker_unchopped, places, spacing, rng, low)[grid]

    chopped = chopped + math.sqrt(white_c) * rng.standard_normal(count)
    unchopped = unchopped + math.sqrt(white_u) * rng.standard_normal(count)
    return chopped + sign * unchopped


def noiseless(params: Parameters) -> Parameters:
    return params.replace(comparator_noise_v=0.0, white_chopped_v=0.0, white_unchopped_v=0.0,
                          flicker_freq=None, flicker_chopped=None, flicker_unchopped=None)


# records of tagged codes

def record(codes, q, chop, edges) -> list[iq.Sample]:
    """Tagged codes as the wrapper writes them, each written 1 us after its sampling edge."""
    columns = [np.asarray(column).tolist() for column in (codes, q, chop, edges)]
    return [iq.Sample(edge * 1e9 + 1000.0, code, tag_q, tag_chop, line)
            for line, (code, tag_q, tag_chop, edge) in enumerate(zip(*columns), start=1)]


def pair_tags(pairs: int):
    tags = np.array(PAIR_TAGS * pairs)
    return tags[:, 0], tags[:, 1]


def pair_edges(frequency: float, pairs: int, first_edge: float = 2e-6):
    """Tags and sampling edges of chopped pairs of a tone, and each edge's place on a quarter-period grid.

    I0 is at t, Q0 at t + T/4, I1 at t + T and Q1 at t + 5T/4, and pairs follow each other every 2T.
    """
    if not frequency > 0:
        raise ValueError(f"tone frequency {frequency} is not positive")
    q, chop = pair_tags(pairs)
    index = np.arange(4 * pairs)
    grid = (index // 2) * 4 + q
    return q, chop, first_edge + grid / (4 * frequency), grid


def demodulate(samples: list[iq.Sample], a: float | None = None) -> np.ndarray:
    """I and Q parts of every chopped pair of a record, in volts."""
    a = iq.resolve_transfer_gain(a)
    return np.array([iq.pair_parts(pair, a) for pair in iq.find_pairs(samples, "model record")])


# stand-alone SNDR

@dataclass
class Spectrum:
    sndr_db: float
    thd_dbc: float
    spur_dbc: float
    spur_bin: int


def analyse(codes, signal_bin: int, harmonics: int = 5) -> Spectrum:
    """SNDR of a coherent record, DC excluded; harmonics folded into the first Nyquist zone."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:count // 2] *= 2
    power[0] = 0.0
    signal = power[signal_bin]
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("no signal or no noise in the record")

    folded = []
    for order in range(2, harmonics + 1):
        k = (order * signal_bin) % count
        folded.append(min(k, count - k))
    thd = sum(power[k] for k in set(folded) if k not in (0, signal_bin))

    others = power.copy()
    others[signal_bin] = 0.0
    spur = int(np.argmax(others))
    return Spectrum(10 * math.log10(signal / rest), 10 * math.log10(max(thd, 1e-300) / signal),
                    10 * math.log10(others[spur] / signal), spur)


def standalone_held(params: Parameters, count=4096, signal_bin=2003, level_dbfs=-1.0):
    """Held plates of a coherent record at 1 MS/s in the stand-alone mode (chop held at 0)."""
    frequency = signal_bin * SAMPLE_RATE / count
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    edges = 2e-6 + np.arange(count) / SAMPLE_RATE

    def tone(t):
        return params.vcm + amplitude * np.sin(2 * np.pi * frequency * t)

    return sample(params, tone, edges, np.zeros(count, dtype=int))


def standalone_codes(params: Parameters, rng, count=4096, signal_bin=2003, level_dbfs=-1.0, held=None):
    vp, vn = standalone_held(params, count, signal_bin, level_dbfs) if held is None else held
    noise = input_noise(params, np.zeros(count, dtype=int), rng)
    return convert(params, vp + noise / 2, vn - noise / 2, rng)


def sndr(params: Parameters, seed=1, count=4096, signal_bin=2003, level_dbfs=-1.0, held=None) -> Spectrum:
    """SNDR of a -1 dBFS tone near Nyquist; held can pass the plates of standalone_held."""
    rng = np.random.default_rng(seed)
    codes = standalone_codes(params, rng, count, signal_bin, level_dbfs, held)
    return analyse(codes, signal_bin)


# dynamic range of the averaged I part

# tones at which the dynamic range is taken; the row's figure is the worst of them
DR_TONES = (250e3, 1e3, 10.0, 10e-3)


@dataclass
class DynamicRange:
    dr_db: float
    i_rms_v: float
    i_mean_v: float
    trials: int
    frequency: float


def averaged_i(codes, a: float) -> float:
    """I part averaged over the chopped pairs of codes in I0 Q0 I1 Q1 order, in volts."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0 or codes.size % 4:
        raise ValueError("codes do not make whole chopped pairs")
    return float(np.mean(codes[0::4] - codes[2::4]) / 2 * iq.LSB * a)


def dynamic_range(params: Parameters, frequency: float, seed=2, pairs=4096, trials=200,
                  use_flicker=True, a: float | None = None) -> DynamicRange:
    """Full scale over the rms of the I part averaged over chopped pairs of a tone, rxin held at vcm.

    The samples are taken at the tone's own edge times, and the flicker reaches down to the
    lowest bin of the record, 1/(8192 T). The input is constant, so the held levels of one pair
    serve for every pair.
    """
    a = iq.resolve_transfer_gain(a)
    q, chop, edges, grid = pair_edges(frequency, pairs)
    vp, vn = sample(params, lambda t: np.full_like(t, params.vcm), edges[:4], chop[:4])
    vp = np.tile(vp, pairs)
    vn = np.tile(vn, pairs)

    averages = []
    for trial in range(trials):
        rng = np.random.default_rng([seed, trial])
        noise = input_noise(params, chop, rng, spacing=0.25 / frequency, use_flicker=use_flicker,
                            grid=grid)
        codes = convert(params, vp + noise / 2, vn - noise / 2, rng)
        averages.append(averaged_i(codes, a))

    averages = np.array(averages)
    rms = float(averages.std())
    if rms <= 0:
        raise ValueError("the averaged I part did not vary over the trials")
    return DynamicRange(20 * math.log10(FULL_SCALE / rms), rms, float(averages.mean()), trials, frequency)


def dynamic_range_at_tones(params: Parameters, tones=DR_TONES, **kwargs) -> list[DynamicRange]:
    """dynamic_range at each tone, with the same trials and seeds."""
    if not tones:
        raise ValueError("no tone to take the dynamic range at")
    return [dynamic_range(params, frequency, **kwargs) for frequency in tones]


def flicker_rms(params: Parameters, frequency: float, seed=2, pairs=4096, trials=200) -> float:
    """rms of the I part averaged over chopped pairs of a tone, from flicker below the grid's Nyquist alone."""
    if params.flicker_freq is None:
        return 0.0
    _, chop, _, grid = pair_edges(frequency, pairs)
    sign = 1 - 2 * chop
    spacing = 0.25 / frequency
    places = int(grid[-1]) + 1
    averages = []
    for trial in range(trials):
        rng = np.random.default_rng([seed, trial])
        chopped = flicker(params.flicker_freq, params.flicker_chopped, places, spacing, rng)[grid]
        unchopped = flicker(params.flicker_freq, params.flicker_unchopped, places, spacing, rng)[grid]
        noise = chopped + sign * unchopped
        averages.append(np.mean(noise[0::4] - noise[2::4]) / 2)
    return float(np.std(averages))


# chopped tone, as in the channel bench

def chopped_tone(params: Parameters, amplitude=0.4, phase_deg=30.0, frequency=250e3, pairs=2,
                 first_edge=2e-6, rng=None, a: float | None = None):
    """Record and recovered tone of chopped pairs; the last pair gives the tone.

    The I edges are at first_edge + k/frequency, where the tone has the given phase, and the
    Q edges a quarter period later. Without rng the run is noiseless, as a transient is.
    """
    q, chop, edges, _ = pair_edges(frequency, pairs, first_edge)
    phase = math.radians(phase_deg)

    def tone(t):
        return params.vcm + amplitude * np.sin(2 * np.pi * frequency * (t - first_edge) + phase)

    starts = np.concatenate(([edges[0] - params.track_s], edges[:-1] + CONVERSION_S))
    model = params if rng is not None else noiseless(params)
    vp, vn = sample(model, tone, edges, chop, starts)
    if rng is not None:
        noise = input_noise(model, chop, rng)
        vp, vn = vp + noise / 2, vn - noise / 2
    codes = convert(model, vp, vn, rng)
    samples = record(codes, q, chop, edges)
    pairs_found = iq.find_pairs(samples, "model record")
    return samples, iq.recover(pairs_found[-1], iq.resolve_transfer_gain(a))
