# ============================================================================
# phase_noise.py   Oscillator frequency noise for the edge-by-edge model
# ============================================================================

import math

import numpy as np

FIT_LOW = 1e4
FIT_HIGH = 1e8


def fit_frequency_noise(noise, source="total"):
    """White and flicker frequency noise behind a phase noise L(f).

    L(f) = h2 / f^2 + h3 / f^3 (linear, per Hz) is fitted in relative terms to
    the points from 10 kHz to 100 MHz. h2 is then the phase diffusion of the
    oscillator in cycles^2 per second, and the flicker frequency noise has the
    one-sided spectrum 2 h3 / f in Hz^2/Hz.
    """
    offsets = np.asarray(noise["offsets_hz"], dtype=float)
    level = np.asarray(noise[source], dtype=float)
    keep = (offsets >= FIT_LOW) & (offsets <= FIT_HIGH)
    if keep.sum() < 2:
        raise ValueError("phase noise needs two points from 10 kHz to 100 MHz")
    f = offsets[keep]
    y = 10 ** (level[keep] / 10) * f ** 2

    # Relative least squares, each side held at zero or above
    basis = np.column_stack((np.ones_like(f), 1 / f)) / y[:, None]
    (h2, h3), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if h3 < 0:
        h2, h3 = float(np.mean(y)), 0.0
    elif h2 < 0:
        h2, h3 = 0.0, float(np.mean(y * f))
    return float(h2), float(h3)


class FlickerSource:
    """Flicker frequency noise as a sum of first-order processes.

    One process a decade from 1 kHz to 100 MHz, each holding the power that
    2 h3 / f has over a decade, gives 1/f within about 1 dB.
    """

    CORNERS = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)

    def __init__(self, h3, gaussian):
        self.sigma = math.sqrt(2 * h3 * math.log(10))
        self.gaussian = gaussian
        self.state = [self.sigma * gaussian() for _ in self.CORNERS]

    def step(self, dt):
        total = 0.0
        for index, corner in enumerate(self.CORNERS):
            rho = math.exp(-2 * math.pi * corner * dt)
            value = rho * self.state[index] + math.sqrt(1 - rho * rho) * self.sigma * self.gaussian()
            self.state[index] = value
            total += value
        return total
