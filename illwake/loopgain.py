# ------------------------------------------------------------------------------
# loopgain.py    sampled loop gain, crossover and phase margin
# ------------------------------------------------------------------------------
"""The frequency-locked loop as a sampled system, one sample a CKV cycle.

Cycle n moves the control voltage by g_m * T * (VHOLD - VREF) / C_out, which moves the
frequency by K_vco times that. The branch charges VSC by ISC * T_n, so a frequency error shows
on VSC as -VREF / f0 per Hz, and VSC keeps a share b of its last error. A hold node that keeps
a share h of its own adds a second pole. So the loop gain is

    L(z) = k * 1 / (z - 1) * (1 - b) / (1 - b / z) * (1 - h) / (1 - h / z),
    k    = g_m * K_vco * VREF / (C_out * f0^2),

with K_vco in Hz/V. The 1 / (z - 1) holds the integrator and one cycle of sampling delay.
"""

import numpy as np


class LoopError(Exception):
    """Figures that give no crossover."""


def gain(theta, k, branch=0.0, hold=0.0):
    """Open-loop gain at the angle theta = 2 pi f T of one cycle."""
    z = np.exp(1j * np.asarray(theta, float))
    return k / (z - 1) * (1 - branch) / (1 - branch / z) * (1 - hold) / (1 - hold / z)


def constant(gm, cout, kvco_hz_per_v, vref, f0):
    """The loop constant k, the gain that one cycle of error gives."""
    return gm * kvco_hz_per_v * vref / (cout * f0 ** 2)


def margin(k, branch=0.0, hold=0.0, points=200001):
    """Crossover as a share of f0 and the phase margin in degrees."""
    if k <= 0 or not 0 <= branch < 1 or not 0 <= hold < 1:
        raise LoopError(f"no loop with k = {k:g}, branch share {branch:g}, hold share {hold:g}")
    theta = np.linspace(1e-6, np.pi, points)
    magnitude = np.abs(gain(theta, k, branch, hold))
    below = np.flatnonzero(magnitude < 1)
    if not len(below) or below[0] == 0:
        raise LoopError("the loop gain does not cross unity below half the sample rate")
    crossing = theta[below[0]]
    late = np.exp(-1j * crossing)
    phase = -crossing / 2 - np.pi / 2 - np.angle(1 - branch * late) - np.angle(1 - hold * late)
    return crossing / (2 * np.pi), 180 + np.degrees(phase)
