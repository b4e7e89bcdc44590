import numpy as np
import pytest

from hohtap.spice import MeasureError
from hohtap.thd import thd

F = 4000.0


def record(harmonics, cycles=40, seed=1):
    # uneven steps like a simulator's, and a disturbance in the first
    # cycles that must stay outside the analysis
    generator = np.random.default_rng(seed)
    steps = (0.5 + generator.random(cycles * 128)) / (128 * F)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time *= cycles / F / time[-1]
    signal = 1.2 + 0.03 * np.sin(2 * np.pi * F * time + 0.3)
    for order, fraction in harmonics.items():
        phase = generator.uniform(0, 2 * np.pi)
        signal += 0.03 * fraction * np.sin(2 * np.pi * order * F * time + phase)
    signal += 0.02 * np.exp(-time * F / 2) * np.sin(2 * np.pi * 2 * F * time)
    return time, signal


def test_pure_sine():
    assert thd(*record({}), F) < 0.01


def test_third_harmonic():
    assert thd(*record({3: 0.03}), F) == pytest.approx(3.0, abs=0.05)


def test_second_harmonic():
    assert thd(*record({2: 0.05}), F) == pytest.approx(5.0, abs=0.05)


def test_harmonics_add_in_power():
    assert thd(*record({2: 0.04, 3: 0.03}), F) == pytest.approx(5.0, abs=0.05)


def test_ninth_counts_and_tenth_does_not():
    assert thd(*record({9: 0.02}), F) == pytest.approx(2.0, abs=0.05)
    assert thd(*record({10: 0.04}), F) < 0.05


def test_too_short_a_record_fails():
    time, signal = record({}, cycles=8)
    with pytest.raises(MeasureError, match="shorter than 10"):
        thd(time, signal, F)


@pytest.mark.parametrize("cycles", [0, 9.5, -10])
def test_wrong_cycle_count_fails(cycles):
    with pytest.raises(MeasureError, match="whole number"):
        thd(*record({}), F, cycles)


def test_wrong_frequency_fails():
    time, signal = record({3: 0.03})
    with pytest.raises(MeasureError, match="not at"):
        thd(time, signal, 2 * F)


def test_coarse_record_fails():
    time, signal = record({})
    with pytest.raises(MeasureError, match="a cycle needed"):
        thd(time[::16], signal[::16], F)


def test_non_finite_record_fails():
    time, signal = record({})
    signal[-5] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        thd(time, signal, F)
