import math
from pathlib import Path

import numpy as np
import pytest

from bulquad import blocks, iq, model

LSB = 1.0 / 1024
IDEAL_SNDR_DB = 6.02 * 10 + 1.76 - 1.0


def ideal():
    return model.Parameters.ideal()


# I/Q extraction through the model's record

@pytest.mark.parametrize("phase_deg", [30.0, 60.0, 75.0, 15.0, -120.0])
def test_known_tone(phase_deg):
    samples, tone = model.chopped_tone(ideal(), amplitude=0.4, phase_deg=phase_deg, a=1.0)
    tolerance_mv = 0.5 * LSB * 1e3
    assert tone.i_mv == pytest.approx(400 * math.sin(math.radians(phase_deg)), abs=tolerance_mv)
    assert tone.q_mv == pytest.approx(400 * math.cos(math.radians(phase_deg)), abs=tolerance_mv)
    assert iq.phase_error_deg(tone, phase_deg) < 0.1


def test_i_and_q_in_both_orders():
    _, low = model.chopped_tone(ideal(), amplitude=0.4, phase_deg=20.0, a=1.0)
    _, high = model.chopped_tone(ideal(), amplitude=0.4, phase_deg=70.0, a=1.0)
    assert low.q_mv > 2 * low.i_mv > 0
    assert high.i_mv > 2 * high.q_mv > 0
    assert low.i_mv == pytest.approx(high.q_mv, abs=0.5)
    assert low.q_mv == pytest.approx(high.i_mv, abs=0.5)


def test_chop_sign_of_codes():
    samples, tone = model.chopped_tone(ideal(), amplitude=0.4, phase_deg=30.0, a=1.0)
    pair = iq.find_pairs(samples)[-1]
    # phase 0 puts rxin on topp, phase 1 on topn
    assert pair.i0.code - 511.5 == pytest.approx(200e-3 / LSB, abs=1)
    assert pair.i1.code - 511.5 == pytest.approx(-200e-3 / LSB, abs=1)
    assert pair.q0.code - 511.5 == pytest.approx(346.4e-3 / LSB, abs=1)
    assert pair.q1.code - 511.5 == pytest.approx(-346.4e-3 / LSB, abs=1)


def test_swapped_chop_tags_flip_the_parts():
    samples, tone = model.chopped_tone(ideal(), amplitude=0.4, phase_deg=30.0, a=1.0)
    swapped = [iq.Sample(s.time_ns, s.code, s.q, 1 - s.chop, s.line) for s in samples]
    # put each pair back in I0 Q0 I1 Q1 order
    reordered = swapped[2:4] + swapped[0:2] + swapped[6:8] + swapped[4:6]
    parts = model.demodulate(reordered, 1.0)
    assert parts[-1][0] * 1e3 == pytest.approx(-tone.i_mv)
    assert parts[-1][1] * 1e3 == pytest.approx(-tone.q_mv)


def test_garbled_record_fails():
    samples, _ = model.chopped_tone(ideal(), amplitude=0.4, phase_deg=30.0, a=1.0)
    garbled = samples[:5] + [samples[6], samples[5], samples[7]]
    with pytest.raises(ValueError):
        model.demodulate(garbled, 1.0)
    with pytest.raises(ValueError):
        model.demodulate(samples[:3], 1.0)


def test_recovery_uses_the_committed_gain():
    samples, tone = model.chopped_tone(ideal(), amplitude=0.4, phase_deg=30.0)
    committed = iq.read_transfer_gain()
    assert tone.magnitude_mv == pytest.approx(400 * committed, rel=2e-3)


def test_offset_after_the_swap_cancels_and_before_it_does_not():
    after = ideal().replace(offset_cm=np.array([0.0, 1.0]), offset_v=np.array([3e-3, 3e-3]))
    _, tone = model.chopped_tone(after, amplitude=0.4, phase_deg=30.0, a=1.0)
    assert tone.i_mv == pytest.approx(200.0, abs=0.5)

    before = ideal().replace(buffer_error_v=(2e-3, 2e-3))
    _, tone = model.chopped_tone(before, amplitude=0.4, phase_deg=30.0, a=1.0)
    # vcmb is 2 mV high in both phases, which lowers both parts by 2 mV
    assert tone.i_mv == pytest.approx(198.0, abs=0.5)
    assert tone.q_mv == pytest.approx(344.4, abs=0.5)


# spectrum

def test_analyse_known_record():
    count, signal_bin = 4096, 2003
    n = np.arange(count)
    rng = np.random.default_rng(7)
    amplitude, sigma = 200.0, 2.0
    record = (amplitude * np.sin(2 * np.pi * signal_bin * n / count)
              + 2.0 * np.sin(2 * np.pi * 90 * n / count) + sigma * rng.standard_normal(count))
    spectrum = model.analyse(record, signal_bin)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 + 2.0 ** 2 / 2))
    assert spectrum.sndr_db == pytest.approx(expected, abs=0.2)
    # 2 x 2003 folds to bin 90
    assert spectrum.spur_bin == 90
    assert spectrum.thd_dbc == pytest.approx(-40.0, abs=0.3)


def test_analyse_refuses_a_flat_record():
    with pytest.raises(ValueError):
        model.analyse(np.full(4096, 512), 2003)


# converter cases with known answers

def test_ideal_converter_is_quantisation_limited():
    spectrum = model.sndr(ideal())
    assert spectrum.sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=0.5)


def test_ideal_converter_codes():
    x = np.linspace(-0.499, 0.499, 20001) + 1e-7
    codes = model.convert(ideal(), 0.5 + x / 2, 0.5 - x / 2)
    assert np.array_equal(codes, np.floor(x / LSB).astype(int) + 512)


def test_redundancy_absorbs_an_early_offset():
    # a 20 LSB offset at the first decision only, where the common mode is highest
    shifted = ideal().replace(offset_cm=np.array([0.0, 0.4, 0.6, 1.0]),
                              offset_v=np.array([0.0, 0.0, 20 * LSB, 20 * LSB]))
    x = np.linspace(-0.05, 0.05, 2001)
    codes = model.convert(shifted, 0.55 + x / 2, 0.55 - x / 2)
    assert np.max(np.abs(codes - (np.floor(x / LSB) + 512))) <= 1


@pytest.mark.parametrize("error_units", [4.0, -4.0])
def test_weight_error_spur(error_units):
    # With the first bank at 240 + e units and the correction at 240, the code reads
    # x - e LSB sign(x): a square wave of e LSB, whose third harmonic is 4 e LSB / (3 pi)
    # and whose fundamental is -4 e LSB / pi.
    weights = model.UNITS.astype(float)
    weights[0] += error_units
    wrong = ideal().replace(weights_p=weights, weights_n=weights.copy())
    level_dbfs, signal_bin = -1.0, 2003
    amplitude = 0.5 * 10 ** (level_dbfs / 20)
    delta = abs(error_units) * LSB
    spectrum = model.sndr(wrong, level_dbfs=level_dbfs, signal_bin=signal_bin)
    assert spectrum.spur_bin == (3 * signal_bin) % 4096
    assert spectrum.spur_dbc == pytest.approx(20 * math.log10(4 * delta / (3 * math.pi * amplitude)), abs=0.5)

    codes = model.standalone_codes(wrong, np.random.default_rng(1), signal_bin=signal_bin)
    fundamental = 2 * np.abs(np.fft.rfft(codes)[signal_bin]) / codes.size * LSB
    expected = amplitude - math.copysign(4 * delta / math.pi, error_units)
    assert fundamental == pytest.approx(expected, abs=0.25 * 4 * delta / math.pi)


def test_ron_spread_gives_second_harmonic():
    # tau = (R0 + k v) C; the tracking lag w tau(v) A cos is a second harmonic of
    # amplitude w k C A^2 / 2 relative to A, i.e. w k C A / 2
    levels = np.linspace(0.05, 0.95, 10)
    slope = 400.0
    ron = 200.0 + slope * (levels - 0.5)
    cap = 5e-12
    tracked = ideal().replace(source_ohm=0.0, ron_levels=levels, ron_ohm=ron, sample_cap=cap)
    amplitude = 0.5 * 10 ** (-1 / 20)
    omega = 2 * np.pi * 2003 / 4096 * 1e6
    expected = 20 * math.log10(omega * slope * cap * amplitude / 2)
    spectrum = model.sndr(tracked)
    assert spectrum.spur_bin == 90
    assert spectrum.spur_dbc == pytest.approx(expected, abs=1.0)


def test_injection_changes_gain():
    levels = np.array([0.05, 0.5, 0.95])
    # 20 mV per volt of rxin, opposite at the two plates: a gain of 1.02 on both parts
    injected = ideal().replace(injection_levels=levels,
                               injection_v=np.array([20e-3 * (levels - 0.5), -20e-3 * (levels - 0.5)]))
    _, tone = model.chopped_tone(injected, amplitude=0.4, phase_deg=30.0, a=1.0)
    assert tone.magnitude_mv == pytest.approx(408.0, abs=0.7)
    assert iq.phase_error_deg(tone, 30.0) < 0.1

    # the same injection in both phases is an offset after the swap, and cancels
    same = injected.replace(injection_v=np.array([20e-3 * (levels - 0.5)] * 2))
    _, tone = model.chopped_tone(same, amplitude=0.4, phase_deg=30.0, a=1.0)
    assert tone.magnitude_mv == pytest.approx(400.0, abs=0.7)


# noise

def test_flicker_synthesis_power():
    freq = np.logspace(np.log10(244), 10, 200)
    density = 1e-10 / freq
    rng = np.random.default_rng(3)
    spacing = 1e-6
    samples = np.array([model.flicker(freq, density, 4096, spacing, rng, low=244.140625)
                        for _ in range(200)])
    # 1/f from 1/record to Nyquist
    expected = 1e-10 * math.log(0.5e6 / 244.140625)
    assert samples.var() == pytest.approx(expected, rel=0.1)


def test_above_nyquist():
    freq = np.array([1e3, 1e6, 1e9])
    density = np.array([1.0, 1.0, 1.0])
    assert model.above_nyquist(freq, density, 1e-6) == pytest.approx(1e9 - 5e5)


def test_chop_cancels_chopped_flicker_only():
    # flicker below 1 kHz only, which the 4 us between the two halves of a 250 kHz pair cancels
    freq = np.logspace(1, 10, 300)
    density = 1e-7 / freq / (1 + (freq / 1e3) ** 2)
    base = ideal().replace(white_chopped_v=0.3e-3, flicker_freq=freq)
    quiet = base.replace(flicker_chopped=0 * density, flicker_unchopped=0 * density)
    chopped = base.replace(flicker_chopped=density, flicker_unchopped=0 * density)
    unchopped = base.replace(flicker_chopped=0 * density, flicker_unchopped=density)
    kwargs = dict(frequency=250e3, pairs=1024, trials=60, a=1.0)
    reference = model.dynamic_range(quiet, **kwargs).dr_db
    assert model.dynamic_range(chopped, **kwargs).dr_db == pytest.approx(reference, abs=2.0)
    assert model.dynamic_range(unchopped, **kwargs).dr_db < reference - 8


def test_doubling_white_noise_costs_6_db():
    kwargs = dict(frequency=250e3, pairs=4096, trials=60, a=1.0)
    once = model.dynamic_range(ideal().replace(white_chopped_v=2e-3), **kwargs)
    twice = model.dynamic_range(ideal().replace(white_chopped_v=4e-3), **kwargs)
    quantisation = LSB ** 2 / 12
    expected = 10 * math.log10((16e-6 + quantisation) / (4e-6 + quantisation))
    assert once.dr_db - twice.dr_db == pytest.approx(expected, abs=0.3)

    # rms of one part is sqrt(sigma^2 + q^2) / sqrt(2), averaged over 4096 pairs
    rms = math.sqrt(4e-6 + quantisation) / math.sqrt(2) / 64
    assert once.dr_db == pytest.approx(20 * math.log10(0.5 / rms), abs=1.5)


def test_unchopped_white_noise_counts_like_chopped():
    kwargs = dict(frequency=250e3, pairs=1024, trials=60, a=1.0)
    chopped = model.dynamic_range(ideal().replace(white_chopped_v=2e-3), **kwargs)
    unchopped = model.dynamic_range(ideal().replace(white_unchopped_v=2e-3), **kwargs)
    assert chopped.dr_db == pytest.approx(unchopped.dr_db, abs=1.5)


@pytest.mark.parametrize("frequency", [250e3, 10.0])
def test_pair_edges_follow_the_tone(frequency):
    period = 1 / frequency
    q, chop, edges, grid = model.pair_edges(frequency, pairs=3, first_edge=2e-6)
    assert list(q) == [0, 1, 0, 1] * 3
    assert list(chop) == [0, 0, 1, 1] * 3
    offsets = np.array([0, 0.25, 1, 1.25, 2, 2.25, 3, 3.25, 4, 4.25, 5, 5.25]) * period
    assert edges - 2e-6 == pytest.approx(offsets, rel=1e-12, abs=1e-15)
    assert list(grid) == [0, 1, 4, 5, 8, 9, 12, 13, 16, 17, 20, 21]
    with pytest.raises(ValueError):
        model.pair_edges(0.0, pairs=1)


@pytest.mark.parametrize("frequency", [250e3, 10.0])
def test_known_tone_at_its_own_edges(frequency):
    # a tracking switch of 200 ohm, so the 10 Hz track of up to 75 ms is integrated too
    params = model.Parameters(ron_levels=np.array([0.0, 1.0]), ron_ohm=np.array([200.0, 200.0]))
    _, tone = model.chopped_tone(params, amplitude=0.4, phase_deg=30.0, frequency=frequency, a=1.0)
    tolerance_mv = 0.5 * LSB * 1e3
    # at 250 kHz the 300 ohm, 5 pF track lags by 2 pi f tau = 0.14 deg
    lag = math.radians(360 * frequency * 300 * 5e-12)
    assert tone.i_mv == pytest.approx(400 * math.sin(math.radians(30) - lag), abs=tolerance_mv)
    assert tone.q_mv == pytest.approx(400 * math.cos(math.radians(30) - lag), abs=tolerance_mv)


def test_long_track_starts_from_the_source():
    ohms = lambda volts: np.full_like(np.asarray(volts, dtype=float), 300.0)
    source = lambda t: 0.5 + 0.1 * np.sin(2 * np.pi * 10.0 * t)
    # 10 ms of tracking against 1.5 ns of time constant: the start is forgotten
    held = model.track(source, np.array([0.0, 0.0]), np.array([0.01, 0.01]), np.array([0.0, 1.0]), ohms, 5e-12)
    # a first-order lag of one time constant, which is 7.6 nV here
    assert held == pytest.approx(source(0.01 - 1.5e-9), abs=1e-9)
    assert abs(held[0] - source(0.01)) > 5e-9


def test_averaged_i_of_known_codes():
    codes = [612, 900, 412, 100] * 3
    assert model.averaged_i(codes, 1.0) == pytest.approx(100 * LSB)
    assert model.averaged_i([612, 900, 412, 100, 600, 900, 400, 100], 0.5) == pytest.approx(0.5 * 100 * LSB)
    with pytest.raises(ValueError):
        model.averaged_i(codes[:6], 1.0)


def test_white_noise_alone_does_not_depend_on_the_tone():
    params = ideal().replace(white_chopped_v=0.3e-3, white_unchopped_v=0.2e-3)
    figures = [tone.dr_db for tone in model.dynamic_range_at_tones(params, pairs=1024, trials=30, a=1.0)]
    assert max(figures) - min(figures) < 0.01
    assert [tone.frequency for tone in model.dynamic_range_at_tones(params, pairs=64, trials=2, a=1.0)] \
        == list(model.DR_TONES)


def test_chopped_flicker_above_the_pair_rate_is_not_cancelled():
    # flicker after the swap, below 1 kHz: at 250 kHz the halves of a pair are 4 us apart and cancel
    # it, at 10 mHz they are 100 s apart and what lies above the 0.02 Hz grid's Nyquist stays
    freq = np.logspace(-3, 10, 400)
    density = 1e-7 / freq / (1 + (freq / 1e3) ** 2)
    params = ideal().replace(white_chopped_v=0.3e-3, flicker_freq=freq, flicker_chopped=density,
                             flicker_unchopped=0 * density)
    fast, slow = model.dynamic_range_at_tones(params, tones=(250e3, 10e-3), pairs=1024, trials=40, a=1.0)
    assert fast.dr_db > slow.dr_db + 6

    # 1e-7 ln(1 kHz / 0.02 Hz) of flicker becomes white, and each pair keeps half of its power
    folded = model.dynamic_range(params, 10e-3, pairs=1024, trials=40, a=1.0, use_flicker=False)
    kept = math.sqrt(1e-7 * math.log(1e3 / 0.02) + 0.3e-3 ** 2 + LSB ** 2 / 12)
    assert folded.i_rms_v == pytest.approx(kept / math.sqrt(2) / 32, rel=0.2)

    # below the grid's Nyquist the pair halves, 100 s apart, still keep the flicker near 10 mHz
    below = model.flicker_rms(params, 10e-3, pairs=1024, trials=40)
    assert below > 0.2 * folded.i_rms_v
    assert slow.i_rms_v ** 2 == pytest.approx(folded.i_rms_v ** 2 + below ** 2, rel=0.3)


def test_dynamic_range_at_no_tone_fails():
    with pytest.raises(ValueError):
        model.dynamic_range_at_tones(ideal().replace(white_chopped_v=0.3e-3), tones=())


def test_dynamic_range_refuses_no_variation():
    with pytest.raises(ValueError):
        model.dynamic_range(ideal().replace(vcm=0.5 + 0.3 * LSB), 250e3, pairs=64, trials=4, a=1.0)


def test_design_review_arithmetic():
    # 0.592 mV per conversion with quantisation gives 96.8 dB before flicker
    result = model.dynamic_range(ideal().replace(white_chopped_v=0.592e-3), 250e3, trials=200, a=1.0)
    # the rms over 200 trials is known to about 5 %, so 0.4 dB
    assert result.dr_db == pytest.approx(96.8, abs=1.5)


# block runs: parsing and classification

def test_noise_groups():
    assert blocks.noise_group("xdut.xbuf.xa1") == "chopped"
    assert blocks.noise_group("xdut.xbuf.xm2") == "chopped"
    assert blocks.noise_group("xdut.xbuf.xo1") == "unchopped"
    assert blocks.noise_group("xdut.xbuf.xc3") == "unchopped"
    assert blocks.noise_group("xdut.xbuf.xs1") == "unchopped"
    assert blocks.noise_group("xdut.xref.xn1") == "unchopped"
    assert blocks.noise_group("xdut.xmix.xmsrp") == "chopped"
    assert blocks.noise_group("xdut.xdrv.xmrn9") == "chopped"
    assert blocks.noise_group("rrx") == "unchopped"
    assert blocks.noise_group("rref") == "chopped"
    assert blocks.noise_group("xpre2.xm4") is None


def test_instance_of():
    assert blocks.instance_of("onoise.m.xdut.xbuf.xa1.msky130_fd_pr__pfet_01v8") == "xdut.xbuf.xa1"
    assert blocks.instance_of("onoise_r.xdut.xbuf.xrp.rbody") == "xdut.xbuf.xrp"
    assert blocks.instance_of("onoise_rrx") == "rrx"


def write_raw(path, names, rows):
    lines = ["Title: test", "Date: now", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def noise_case(path, drop=None):
    freq = np.logspace(3, 9, 61)
    pair_flicker = 3e-9 / np.sqrt(freq)
    pair_thermal = np.full_like(freq, 1e-9)
    stage = np.full_like(freq, 2e-9)
    pair_total = np.sqrt(pair_flicker ** 2 + pair_thermal ** 2)
    total = np.sqrt(pair_total ** 2 + stage ** 2)
    device = "onoise.m.xdut.xbuf.xa1.msky130_fd_pr__pfet_01v8"
    columns = {
        "frequency": freq,
        "inoise_spectrum": total,
        device: pair_total,
        device + ".1overf": pair_flicker,
        device + ".id": pair_thermal,
        "onoise_rrx": stage,
        "onoise_rrx_thermal": stage,
        "onoise_rrx_1overf": 0 * stage,
        "onoise_spectrum": total,
    }
    if drop:
        del columns[drop]
    names = list(columns)
    write_raw(path, names, np.array([columns[name] for name in names]).T)
    return freq, pair_flicker, pair_thermal, stage


def test_split_noise(tmp_path):
    freq, flicker, thermal, stage = noise_case(tmp_path / "case.raw")
    spectra = blocks.split_noise(tmp_path / "case.raw")
    assert np.allclose(spectra.flicker["chopped"], flicker ** 2, rtol=1e-6)
    assert np.allclose(spectra.white["chopped"], thermal ** 2, rtol=1e-6)
    assert np.allclose(spectra.white["unchopped"], stage ** 2, rtol=1e-6)
    assert np.allclose(spectra.flicker["unchopped"], 0)


def test_split_noise_refuses_a_missing_device(tmp_path):
    noise_case(tmp_path / "case.raw", drop="onoise_rrx")
    with pytest.raises(blocks.SimulationError):
        blocks.split_noise(tmp_path / "case.raw")


def test_raw_refuses_garbage(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tf\n"
                    "\t1\tonoise_spectrum\tv\nValues:\n 0\t1\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_raw(path)


def fake_setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return blocks.Setup(tmp_path, header, netlist, "typical", 1.8, 0.5, 0.5)


def test_assemble_replaces_cell_includes(tmp_path, monkeypatch):
    # a stand-in for the compiled sequencer, which only make rtl builds
    root = tmp_path / "root"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "sequencer.vvp").write_text("#! stand-in\n")
    monkeypatch.setattr(blocks, "ROOT", root)
    setup = fake_setup(tmp_path)
    text = blocks.assemble(blocks.BENCHES / "channel.sp", setup)
    lines = text.splitlines()
    assert lines[0].startswith("channel:")
    assert lines[1] == f".include {setup.header}"
    assert lines[2] == f".include {setup.netlist}"
    assert not [line for line in lines[3:] if line.startswith(".include")]
    assert sum(line.startswith(".subckt mixer") for line in lines) == 1
    assert not [line for line in lines if line.startswith(".subckt bootswitch")]
    assert (tmp_path / "sequencer.vvp").resolve() == root / "build" / "rtl" / "sequencer.vvp"
    assert any(line.startswith(".subckt bulquad") for line in lines)
    assert any(line.startswith("abridge") for line in lines)


def test_assemble_replaces_the_control_section(tmp_path):
    setup = fake_setup(tmp_path)
    control = tmp_path / "other.control"
    control.write_text(".control\necho other\n.endc\n.end\n")
    text = blocks.assemble(blocks.BENCHES / "noise.sp", setup, control=control)
    assert "echo other" in text
    assert "preamp_50k_mv" not in text
    assert text.count(".control") == 1


def test_mismatch_header(tmp_path):
    setup = fake_setup(tmp_path)
    text = blocks.mismatch_header(setup, 13).read_text()
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=13 reltol=1e-4" in text

    setup.header.write_text(".temp 27\n")
    with pytest.raises(blocks.SimulationError):
        blocks.mismatch_header(setup, 13)


def test_figures_and_missing_ones():
    values = blocks.figures("gain_p = 9.4e-01\nron_mv50 = 112.45\nnoise: text\nx = nan\n")
    assert values == {"gain_p": 0.94, "ron_mv50": 112.45}
    with pytest.raises(blocks.SimulationError):
        blocks.need(values, ["gain_p", "gain_n"], "test")


def test_bow_of_a_line_and_of_a_curve():
    levels = np.array(blocks.COMPARATOR_LEVELS)
    assert blocks.bow(1e-3 + 2e-3 * levels) == pytest.approx(0, abs=1e-12)
    bent = 1e-3 * (levels - 0.25) ** 2 / 0.0484
    assert blocks.bow(bent) > 0.3e-3


def test_flicker_rms_follows_the_chop():
    freq = np.logspace(1, 10, 300)
    density = 1e-7 / freq / (1 + (freq / 1e3) ** 2)
    base = ideal().replace(flicker_freq=freq)
    chopped = model.flicker_rms(base.replace(flicker_chopped=density, flicker_unchopped=0 * density),
                                250e3, pairs=1024, trials=40)
    unchopped = model.flicker_rms(base.replace(flicker_chopped=0 * density, flicker_unchopped=density),
                                  250e3, pairs=1024, trials=40)
    assert unchopped > 20 * chopped
    assert model.flicker_rms(ideal(), 250e3) == 0.0
