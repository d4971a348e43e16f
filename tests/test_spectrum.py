import numpy as np
import pytest

from sitvane import spectrum

FREQUENCY = 2.44e9
STEPS_PER_PERIOD = 64


def grid(frequency=FREQUENCY, periods=4, steps=STEPS_PER_PERIOD, start=6e-9):
    """Time points as ngspice's linearize writes them, over whole periods with the closing sample."""
    step = 1 / (steps * frequency)
    return start + step * np.arange(periods * steps + 1)


def tone(time, amplitude, frequency=FREQUENCY, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


# Tones on whole periods

def test_tone_amplitude_and_mean():
    time = grid()
    values = 1.2 + tone(time, 0.3, phase=0.7) + tone(time, 0.05, 2 * FREQUENCY, 1.9)
    assert spectrum.amplitude(time, values, FREQUENCY) == pytest.approx(0.3, rel=1e-12)
    assert spectrum.amplitude(time, values, 2 * FREQUENCY) == pytest.approx(0.05, rel=1e-12)
    assert spectrum.mean(time, values, 1 / FREQUENCY) == pytest.approx(1.2, rel=1e-12)


def test_closing_sample_is_left_out():
    # The closing sample repeats the first phase of the window, so counting it would weigh that
    # phase twice. A wild value there must move neither figure.
    time = grid()
    values = 1.2 + tone(time, 0.3)
    values[-1] = 100.0
    assert spectrum.amplitude(time, values, FREQUENCY) == pytest.approx(0.3, rel=1e-12)
    assert spectrum.mean(time, values, 1 / FREQUENCY) == pytest.approx(1.2, rel=1e-12)


def test_two_tones_and_their_products_on_a_common_period():
    # The twotone bench's window, 50 ns in 16384 steps, holds whole cycles of every tone on the 20 MHz grid.
    period = 50e-9
    time = 12e-9 + period / 16384 * np.arange(16385)
    parts = {2.40e9: 4.7e-5, 2.42e9: 0.0283, 2.44e9: 0.0281, 2.46e9: 2.3e-5}
    values = 1.2 + sum(tone(time, amplitude, frequency, index) for index, (frequency, amplitude)
                       in enumerate(parts.items()))
    for frequency, amplitude in parts.items():
        assert spectrum.amplitude(time, values, frequency, period) == pytest.approx(amplitude, rel=1e-9)
    assert spectrum.amplitude(time, values, 2.48e9, period) < 1e-12


def test_grid_within_rounding_passes():
    time = grid()
    time[100] += 5e-6 * (time[1] - time[0])
    assert spectrum.amplitude(time, tone(time, 0.3), FREQUENCY) == pytest.approx(0.3, rel=1e-6)

    stretched = 6e-9 + (grid() - 6e-9) * (1 + 5e-6)
    assert spectrum.window(stretched, 1 / FREQUENCY) == 4 * STEPS_PER_PERIOD


# Damaged windows

def damaged(case):
    time = grid()
    values = 1.2 + tone(time, 0.3)
    frequency = FREQUENCY
    if case == "moved sample":
        time[100] += 2e-5 * (time[1] - time[0])
    elif case == "falling":
        time = time[::-1].copy()
    elif case == "part of a period":
        time = grid(periods=1)[:STEPS_PER_PERIOD // 2 + 1]
        values = values[:time.size]
    elif case == "stretched":
        time = 6e-9 + (time - 6e-9) * (1 + 2e-5)
    elif case == "half a period more":
        time = grid(periods=5)[:4 * STEPS_PER_PERIOD + STEPS_PER_PERIOD // 2 + 1]
        values = 1.2 + tone(time, 0.3)
    elif case == "too few":
        time, values = time[:2], values[:2]
    elif case == "nan":
        values[37] = np.nan
    elif case == "inf":
        values[5] = -np.inf
    elif case == "imaginary part":
        values = values + 1e-3j
    elif case == "short values":
        values = values[:-1]
    elif case == "two waveforms":
        values = np.stack([values, values])
    elif case == "off the bins":
        frequency = 1.125 * FREQUENCY
    elif case == "above half the rate":
        frequency = 40 * FREQUENCY
    return time, values, frequency


@pytest.mark.parametrize("case, reason", [
    ("moved sample", "not uniform and rising"),
    ("falling", "not uniform and rising"),
    ("part of a period", "not a whole number"),
    ("stretched", "not a whole number"),
    ("half a period more", "not a whole number"),
    ("too few", "too few for a spectrum"),
    ("nan", "not finite at sample 37"),
    ("inf", "not finite at sample 5"),
    ("imaginary part", "complex, not a real waveform"),
    ("short values", "256 values for 257 time samples"),
    ("two waveforms", "not one waveform"),
    ("off the bins", "does not fit the window a whole number of times"),
    ("above half the rate", "above half the sampling rate"),
])
def test_damaged_window_refused(case, reason):
    time, values, frequency = damaged(case)
    with pytest.raises(spectrum.SpectrumError, match=reason):
        spectrum.amplitude(time, values, frequency, 1 / FREQUENCY)


@pytest.mark.parametrize("case, reason", [
    ("moved sample", "not uniform and rising"),
    ("stretched", "not a whole number"),
    ("nan", "not finite at sample 37"),
    ("short values", "256 values for 257 time samples"),
])
def test_damaged_mean_refused(case, reason):
    time, values, _ = damaged(case)
    with pytest.raises(spectrum.SpectrumError, match=reason):
        spectrum.mean(time, values, 1 / FREQUENCY)


def test_real_waveform_stored_as_complex_passes():
    time = grid()
    values = (1.2 + tone(time, 0.3)).astype(complex)
    assert spectrum.amplitude(time, values, FREQUENCY) == pytest.approx(0.3, rel=1e-12)
