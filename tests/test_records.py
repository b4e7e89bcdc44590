import numpy as np
import pytest

from hohtap import records
from hohtap.linear import section_response
from hohtap.spice import MeasureError


def simulator_time(stop, steps, seed=3):
    # uneven steps like a simulator's
    generator = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(0.5 + generator.random(steps))])
    return time * stop / time[-1]


def band_power(time, values, start, stop, f, width=150.0):
    inside = (time >= start) & (time < stop)
    spectrum = np.abs(np.fft.rfft(values[inside] * np.hanning(np.count_nonzero(inside)))) ** 2
    freq = np.fft.rfftfreq(np.count_nonzero(inside), time[1] - time[0])
    return spectrum[np.abs(freq - f) < width].sum()


# signals

def test_chirp_passes_1_khz_halfway():
    time = np.arange(int(records.RATE * records.DURATION) + 1) / records.RATE
    values = records.log_chirp(time, 0.01)
    assert values[0] == 0 and values[-1] == pytest.approx(0, abs=1e-12)
    assert np.abs(values).max() == pytest.approx(0.01, rel=1e-3)

    middle = (time > 0.49) & (time < 0.51)
    rising = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0) & middle[:-1])
    assert np.mean(np.diff(time[rising])) == pytest.approx(1e-3, rel=0.01)
    assert records.chirp_frequency(0.5) == pytest.approx(1000.0)
    assert records.chirp_time(1000.0) == pytest.approx(0.5)


def test_speech_repeats_with_its_seed():
    time, first = records.speech_like(0.03)
    _, again = records.speech_like(0.03)
    _, other = records.speech_like(0.03, seed=records.SPEECH_SEED + 1)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    assert np.abs(first).max() == pytest.approx(0.03)
    assert np.all(first[time < 0.05] == 0)
    assert np.all(first[(time > 0.67) & (time < 0.72)] == 0)


def test_vowels_carry_their_formants():
    time, values = records.speech_like(0.03)
    a, i = (0.1, 0.25), (0.47, 0.62)
    assert band_power(time, values, *a, 730) > 5 * band_power(time, values, *a, 300)
    assert band_power(time, values, *i, 300) > 5 * band_power(time, values, *i, 730)
    assert band_power(time, values, *a, 1090) > 5 * band_power(time, values, *a, 2290)
    assert band_power(time, values, *i, 2290) > 5 * band_power(time, values, *i, 1090)


def test_pwl_lines_hold_every_pair():
    lines = records.pwl_lines("vsig", "vsig", np.arange(20) * 1e-5, np.full(20, 1.14))
    assert lines[0] == "vsig vsig 0 pwl("
    pairs = " ".join(line[2:] for line in lines[1:-1]).split()
    assert len(pairs) == 40 and float(pairs[-2]) == pytest.approx(1.9e-4)


# tones and peaks

def test_tone_finds_the_fundamental():
    f = 500.0
    time = simulator_time(60 / f, 60 * 128)
    values = 1.14 + 0.2 * np.sin(2 * np.pi * f * time + 0.4) + 0.02 * np.sin(6 * np.pi * f * time)
    assert records.tone(time, values, f) == pytest.approx(0.2, rel=1e-3)
    assert records.settled_tone(time, values, f) == pytest.approx(0.2, rel=1e-3)
    gain, distortion = records.tap_tone(time, values, f, 0.04)
    assert gain == pytest.approx(20.0, abs=0.01)
    assert distortion == pytest.approx(10.0, abs=0.05)


def test_a_growing_tone_is_not_settled():
    f = 500.0
    time = simulator_time(60 / f, 60 * 128)
    values = 0.2 * (1 + time * f / 60) * np.sin(2 * np.pi * f * time)
    with pytest.raises(MeasureError, match="not settled"):
        records.settled_tone(time, values, f)


def test_a_truncated_tone_fails():
    f = 500.0
    time = simulator_time(8 / f, 8 * 128)
    with pytest.raises(MeasureError, match="does not hold"):
        records.tone(time, np.sin(2 * np.pi * f * time), f)


def test_peak_of_a_second_order_section():
    q = 2.8
    freq = 10 ** (np.arange(200, 401) / 100)
    f, gain = records.response_peak(freq, section_response(freq, 1000.0, q))
    assert f == pytest.approx(1000.0 * np.sqrt(1 - 1 / (2 * q * q)), rel=2e-3)
    assert gain == pytest.approx(20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q))), abs=0.01)


def test_a_peak_at_the_sweep_end_fails():
    freq = 10 ** (np.arange(200, 301) / 100)
    with pytest.raises(MeasureError, match="end of the sweep"):
        records.response_peak(freq, section_response(freq, 1e5, 2.8))


# compression

def soft_limit(levels, corner, gain=20.0):
    return gain - 10 * np.log10(1 + (levels / corner) ** 2)


def test_compression_point_of_a_known_curve():
    levels = records.LEVELS_MVPP
    expected = 10.0 * np.sqrt(10 ** 0.1 - 1)
    assert records.compression_input(levels, soft_limit(levels, 10.0), 20.0) == pytest.approx(expected, rel=0.01)
    assert records.compression_input(levels, soft_limit(levels, 40.0), 20.0) == pytest.approx(4 * expected, rel=0.01)


def test_compression_counts_from_the_reference():
    levels = records.LEVELS_MVPP
    # half a dB of loss already at the reference moves the point down
    earlier = records.compression_input(levels, soft_limit(levels, 10.0), 20.5)
    assert earlier == pytest.approx(10.0 * np.sqrt(10 ** 0.05 - 1), rel=0.03)


def test_compressed_output():
    assert records.compressed_output_rms(2 * np.sqrt(2), 0.0) == pytest.approx(10 ** (-1 / 20))
    assert records.compressed_output_rms(2 * np.sqrt(2), 20.0) == pytest.approx(10 ** (19 / 20))


def test_compression_out_of_the_sweep_fails():
    levels = records.LEVELS_MVPP
    with pytest.raises(MeasureError, match="short of"):
        records.compression_input(levels, soft_limit(levels, 1e4), 20.0)
    with pytest.raises(MeasureError, match="lowest level"):
        records.compression_input(levels, soft_limit(levels, 0.1), 20.0)


@pytest.mark.parametrize("damage", ["nan", "short", "falling"])
def test_compression_refuses_bad_data(damage):
    levels = records.LEVELS_MVPP.copy()
    gains = soft_limit(levels, 10.0)
    if damage == "nan":
        gains[3] = np.nan
    elif damage == "short":
        gains = gains[:-2]
    else:
        levels = levels[::-1]
    with pytest.raises(MeasureError):
        records.compression_input(levels, gains, 20.0)


# envelopes

def test_envelope_of_a_tone_burst():
    f, stop = 2000.0, 0.1
    time = simulator_time(stop, 40000)
    window = np.sin(np.pi * time / stop) ** 2
    values = 1.14 + 0.05 * window * np.sin(2 * np.pi * f * time)
    grid, found = records.envelope(time, values, 50e3)
    middle = (grid > 0.02) & (grid < 0.08)
    expected = 0.05 * np.sin(np.pi * grid / stop) ** 2
    assert np.max(np.abs(found[middle] - expected[middle])) < 0.5e-3
    assert grid[np.argmax(found)] == pytest.approx(stop / 2, abs=2e-3)


def test_envelope_refuses_bad_records():
    time = simulator_time(0.01, 1000)
    values = np.sin(2 * np.pi * 1000 * time)
    broken = values.copy()
    broken[10] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        records.envelope(time, broken, 50e3)
    with pytest.raises(MeasureError, match="samples"):
        records.envelope(time[:20], values[:20], 50e3)
    with pytest.raises(MeasureError, match="differ"):
        records.envelope(time, values[:-1], 50e3)


# noise

def test_noise_total_is_read(tmp_path):
    path = tmp_path / "noise1.txt"
    path.write_text("onoise_total = 5.031059583251e-04\n")
    assert records.read_noise_total(path) == pytest.approx(503.1059583251e-6)


@pytest.mark.parametrize("text", ["", "onoise_total = nan\n", "inoise_total = 1e-4\n", "onoise_total = 1e-4 V\n"])
def test_noise_total_refuses_other_text(tmp_path, text):
    path = tmp_path / "noise1.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        records.read_noise_total(path)


def test_noise_total_needs_its_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        records.read_noise_total(tmp_path / "noise1.txt")
