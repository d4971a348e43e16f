"""Eqs. 1, 2 and 4 of the one-stage LNA reference, as the sizer uses them."""

import math


def fom(gain, noise_factor, power_w, freq_hz):
    """Eq. 1, FoM = G f / ((F - 1) P), in Hz per W. Gain and noise factor are linear."""
    if noise_factor <= 1 or power_w <= 0:
        raise ValueError(f"no FoM for a noise factor of {noise_factor:g} and {power_w:g} W")
    return gain * freq_hz / ((noise_factor - 1) * power_w)


def input_capacitance(gm1, gm2, cgs1, cgd1, cex=0.0):
    """Cgs1 + Cex + Cgd1 (1 + gm1/gm2), the capacitance that the input loop resonates in Eq. 2."""
    return cgs1 + cex + cgd1 * (1 + gm1 / gm2)


def gain(gm1, gm2, cgs1, cgd1, freq_hz, cex=0.0):
    """Eq. 2, the transducer gain of the stage with its input and output matched to 50 ohm."""
    return 0.25 * (gm1 / (2 * math.pi * freq_hz * input_capacitance(gm1, gm2, cgs1, cgd1, cex))) ** 2


def power(vdd, current):
    """Eq. 4."""
    return vdd * current
