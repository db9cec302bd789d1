import pytest

from bulquad import iq

TAGS = ((0, 0), (1, 0), (0, 1), (1, 1))


def timed_lines(delays_ns, edges_ns=None):
    # one sample a microsecond, its code 875 ns later
    lines = []
    for index, delay in enumerate(delays_ns):
        edge = 2000.0 + 1000.0 * index if edges_ns is None else edges_ns[index]
        q, chop = TAGS[index % 4]
        sample = 2000.0 + 1000.0 * index + delay
        lines.append(f"{sample + 875.0:.3f} 600 {q} {chop} {sample:.3f} {edge:.3f}")
    return lines


def test_delays_known():
    samples = iq.parse_record(timed_lines([2.5, 3.25, 2.5, 3.0]))
    assert iq.check_sample_times(samples, 10.0) == pytest.approx(3.25)
    assert samples[1].sample_ns == pytest.approx(3003.25)
    assert samples[1].edge_ns == pytest.approx(3000.0)


@pytest.mark.parametrize("delays", [[2.0, 12.0, 2.0, 2.0], [12.0, 2.0, 2.0, 2.0]])
def test_late_sample_fails_in_either_place(delays):
    samples = iq.parse_record(timed_lines(delays))
    with pytest.raises(ValueError, match="outside 0 to 10"):
        iq.check_sample_times(samples, 10.0)


def test_sample_before_its_edge_fails():
    samples = iq.parse_record(timed_lines([2.0, -1.5, 2.0, 2.0]))
    with pytest.raises(ValueError, match="line 2"):
        iq.check_sample_times(samples, 10.0)


def test_early_sample_of_a_pair_fails():
    # I1 taken at re-arm, 2 us before its edge: the last clk_i edge is then the one of I0
    edges = [2000.0, 3000.0, 2000.0, 5000.0]
    lines = timed_lines([2.0, 2.0, 2.0, 2.0], edges)
    samples = iq.parse_record(lines)
    with pytest.raises(ValueError, match="clk_i edge"):
        iq.check_sample_times(samples, 10.0)


def test_missing_edge_fails():
    lines = timed_lines([2.0, 2.0, 2.0, 2.0], [2000.0, -1.0, 4000.0, 5000.0])
    with pytest.raises(ValueError, match="no rising edge of clk_q"):
        iq.check_sample_times(iq.parse_record(lines), 10.0)


def test_record_without_times_fails_the_check():
    samples = iq.parse_record(["1000.0 600 0 0", "2000.0 610 1 0"])
    assert samples[0].sample_ns is None
    with pytest.raises(ValueError, match="no sample and edge times"):
        iq.check_sample_times(samples, 10.0)


def test_mixed_widths_fail():
    lines = timed_lines([2.0, 2.0]) + ["5000.0 600 0 1"]
    with pytest.raises(ValueError, match="mixes"):
        iq.parse_record(lines)


@pytest.mark.parametrize("line, message", [
    ("2877.0 600 0 0 2002.0 edge", "edge time is not a number"),
    ("2877.0 600 0 0 nan 2000.0", "sample time is not finite"),
    ("2877.0 600 0 0 2002.0", "expected"),
])
def test_garbled_times_fail(line, message):
    with pytest.raises(ValueError, match=message):
        iq.parse_record([line])


def test_empty_record_fails_the_check():
    with pytest.raises(ValueError, match="no samples"):
        iq.check_sample_times([], 10.0)


# command line

def test_command_line_edge_window(tmp_path):
    from test_iq import printed, run_recover

    record = tmp_path / "codes.txt"
    record.write_text("\n".join(timed_lines([2.5, 3.25, 2.5, 3.0])) + "\n")
    result = run_recover(record, "--a", 1.0, "--edge-window", 10)
    assert result.returncode == 0, result.stderr
    assert printed(result)["sample_delay_ns"] == pytest.approx(3.25)

    late = tmp_path / "late.txt"
    late.write_text("\n".join(timed_lines([2.5, 13.0, 2.5, 3.0])) + "\n")
    result = run_recover(late, "--a", 1.0, "--edge-window", 10)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "outside 0 to 10" in result.stderr


def test_release_passes_a_record_from_the_first_edge():
    samples = iq.parse_record(timed_lines([2.0, 2.0, 2.0, 2.0]))
    assert iq.check_release(samples, 1800.0) == pytest.approx(2000.0)


@pytest.mark.parametrize("edges", [[1500.0, 3000.0, 4000.0, 5000.0], [2000.0, 3000.0, 4000.0, 1700.0]])
def test_sample_from_an_edge_in_reset_fails(edges):
    samples = iq.parse_record(timed_lines([2.0, 2.0, 2.0, 2.0], edges))
    with pytest.raises(ValueError, match="before the release"):
        iq.check_release(samples, 1800.0)


def test_first_code_after_reset_must_be_i0():
    lines = timed_lines([2.0, 2.0, 2.0, 2.0, 2.0])[1:]
    with pytest.raises(ValueError, match="not I0"):
        iq.check_release(iq.parse_record(lines), 1800.0)
    with pytest.raises(ValueError, match="no samples"):
        iq.check_release([], 1800.0)


def windowed_lines(tracks_ns, untimed=(0, 0, 0, 0)):
    # samples 2 us apart, each track ending at its sample 3 ns after the edge
    lines = []
    for index, (track, tag) in enumerate(zip(tracks_ns, untimed)):
        q, chop = TAGS[index % 4]
        edge = 10000.0 + 2000.0 * index
        sample = edge + 3.0
        lines.append(f"{sample + 875.0:.3f} 600 {q} {chop} {sample:.3f} {edge:.3f} {tag} {sample - track:.3f}")
    return lines


def test_tracks_known():
    samples = iq.parse_record(windowed_lines([2000.0, 1100.0, 1987.5, 1200.0]))
    pairs = iq.find_pairs(samples)
    assert iq.check_tracks(pairs, 125.0, 2125.0) == pytest.approx([2000.0, 1100.0, 1987.5, 1200.0])
    assert samples[2].untimed == 0
    iq.check_timed(pairs)


@pytest.mark.parametrize("tracks", [[2000.0, 1100.0, 4000.0, 1200.0], [4000.0, 1100.0, 2000.0, 1200.0]])
def test_long_track_fails_in_either_place(tracks):
    pairs = iq.find_pairs(iq.parse_record(windowed_lines(tracks)))
    with pytest.raises(ValueError, match="outside 125.0 to 2125.0"):
        iq.check_tracks(pairs, 125.0, 2125.0)


def test_short_track_fails():
    pairs = iq.find_pairs(iq.parse_record(windowed_lines([2000.0, 60.0, 2000.0, 1200.0])))
    with pytest.raises(ValueError, match="line 2"):
        iq.check_tracks(pairs, 125.0, 2125.0)


@pytest.mark.parametrize("tags", [(1, 0, 0, 0), (0, 0, 0, 1)])
def test_untimed_sample_refuses_its_pair(tags):
    pairs = iq.find_pairs(iq.parse_record(windowed_lines([2000.0] * 4, tags)))
    with pytest.raises(ValueError, match="untimed"):
        iq.check_timed(pairs)


def test_record_without_tags_fails_the_timed_checks():
    pairs = iq.find_pairs(iq.parse_record(timed_lines([2.0, 2.0, 2.0, 2.0])))
    with pytest.raises(ValueError, match="no untimed tags"):
        iq.check_timed(pairs)
    with pytest.raises(ValueError, match="no track start"):
        iq.check_tracks(pairs, 125.0, 2125.0)


@pytest.mark.parametrize("line", [
    "2878.000 600 0 0 2003.000 2000.000 2 3.000",
    "2878.000 600 0 0 2003.000 2000.000 0 2500.000",
    "2878.000 600 0 0 2003.000 2000.000 0 start",
    "2878.000 600 0 0 2003.000 2000.000 0",
])
def test_garbled_window_fields_fail(line):
    with pytest.raises(ValueError):
        iq.parse_record([line])


def test_record_mixing_widths_fails():
    lines = windowed_lines([2000.0] * 2) + timed_lines([2.0])
    with pytest.raises(ValueError, match="mixes lines"):
        iq.parse_record(lines)
