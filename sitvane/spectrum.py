"""Tone amplitudes of transient windows on a uniform time grid, for the compression and twotone benches."""

import numpy as np

# ngspice hands a deck's computed step and stop times to the analysis with six significant digits,
# so a window or a step within this fraction of the whole counts as exact. A window one period too
# long or too short is off by an eighth or more in every window that the benches write.
ROUNDING = 1e-5


class SpectrumError(ValueError):
    pass


def samples(name, values):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise SpectrumError(f"{name} is complex, not a real waveform")
        values = values.real
    values = values.astype(float)
    if values.ndim != 1:
        raise SpectrumError(f"{name} is not one waveform")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise SpectrumError(f"{name} is not finite at sample {bad[0]}")
    return values


def window(time, period):
    """The samples of a uniform grid that make up whole periods, the closing sample left out.

    The grid must run over a whole number of periods, with its last sample on the end of the
    last one, as ngspice's linearize writes it."""
    time = samples("time", time)
    if time.size < 3:
        raise SpectrumError(f"the window holds {time.size} samples, too few for a spectrum")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.any(np.abs(steps - step) > ROUNDING * step):
        raise SpectrumError("the time grid is not uniform and rising")

    length = time[-1] - time[0]
    cycles = length / period
    if round(cycles) < 1 or abs(cycles - round(cycles)) > ROUNDING * cycles:
        raise SpectrumError(f"the window of {length * 1e9:.6g} ns is {cycles:.6g} periods of "
                            f"{period * 1e9:.6g} ns, not a whole number")
    return time.size - 1


def amplitude(time, values, frequency, period=None):
    """Peak amplitude of the tone at frequency over a window of whole periods.

    The period is that of the tone unless a longer common period is given, as for two tones."""
    period = 1 / frequency if period is None else period
    count = window(time, period)
    time = samples("time", time)
    values = samples("the waveform", values)
    if values.shape != time.shape:
        raise SpectrumError(f"{values.size} values for {time.size} time samples")

    # A tone that fits the window whole lands on one bin of the transform.
    cycles = frequency * (time[-1] - time[0])
    index = round(cycles)
    if abs(cycles - index) > ROUNDING * cycles:
        raise SpectrumError(f"{frequency / 1e9:.6g} GHz does not fit the window a whole number of times")
    if not 0 < index < count / 2:
        raise SpectrumError(f"{frequency / 1e9:.6g} GHz is above half the sampling rate of the window")
    return 2 * abs(np.fft.rfft(values[:count])[index]) / count


def mean(time, values, period):
    """Mean of a waveform over a window of whole periods."""
    count = window(time, period)
    values = samples("the waveform", values)
    if values.shape != np.shape(time):
        raise SpectrumError(f"{values.size} values for {np.size(time)} time samples")
    return float(np.mean(values[:count]))
