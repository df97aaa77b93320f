"""The gm-C biquad: node equations, cutoff, gain over common mode and input noise."""
import math
from dataclasses import dataclass
from typing import Optional

import numpy as np

from .spectrum import Spectrum, Table

HALF_POWER = 0.5


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise ValueError("%s must be a number, not %r" % (name, value))
    if not math.isfinite(value) or value <= 0:
        raise ValueError("%s must be positive and finite, not %r" % (name, value))
    return float(value)


def _spectrum(name, value, zero=False):
    if isinstance(value, Spectrum):
        return value
    if isinstance(value, (complex, np.complexfloating)):
        return Spectrum.flat(value, name)
    if zero and value == 0:
        return Spectrum.flat(0.0, name)
    return Spectrum.flat(_positive(name, value), name)


@dataclass
class Transconductor:
    """One gm_r2r as the filter sees it.

    conductance is G (outp current per volt of inp - inn) against frequency, complex so that
    the excess phase is kept. noise is the power density of the differential output current,
    (i_outp - i_outn) / 2, in A^2/Hz.
    """
    conductance: Spectrum
    noise: Optional[Spectrum] = None
    name: str = "transconductor"

    def __post_init__(self):
        self.conductance = _spectrum("%s conductance" % self.name, self.conductance)
        if self.noise is not None:
            self.noise = _spectrum("%s noise" % self.name, self.noise, zero=True)

    def at(self, frequency):
        return self.conductance.at(frequency)

    def current_noise(self, frequency):
        if self.noise is None:
            raise ValueError("%s has no noise density" % self.name)
        return np.real(self.noise.at(frequency))

    def input_noise(self, frequency):
        """Input-referred voltage noise density of the transconductor alone, V^2/Hz."""
        return self.current_noise(frequency) / np.abs(self.at(frequency)) ** 2


@dataclass
class Biquad:
    """Node 1: C1 s V1 = G_in Vin - G_fb V2 - G_d V1.  Node 2: C2 s V2 = G_fw V1.

    C1 and C2 are the differential node totals: MIM, parasitics, and half of any grounded
    load on each side.
    """
    input: Transconductor
    forward: Transconductor
    feedback: Transconductor
    damping: Transconductor
    c1: float
    c2: float
    source_resistance: float = 0.0
    temperature_c: float = 27.0

    def __post_init__(self):
        self.c1 = _positive("C1", self.c1)
        self.c2 = _positive("C2", self.c2)
        if not (math.isfinite(self.source_resistance) and self.source_resistance >= 0):
            raise ValueError("source resistance must be finite and not negative")

    def _conductances(self, frequency):
        return (self.input.at(frequency), self.forward.at(frequency),
                self.feedback.at(frequency), self.damping.at(frequency))

    def response(self, frequency):
        """H = G_fw G_in / (C1 C2 s^2 + G_d C2 s + G_fw G_fb)."""
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * math.pi * frequency
        g_in, g_fw, g_fb, g_d = self._conductances(frequency)
        return g_fw * g_in / (self.c1 * self.c2 * s ** 2 + g_d * self.c2 * s + g_fw * g_fb)

    def frequency_range(self):
        tables = [self.input.conductance, self.forward.conductance,
                  self.feedback.conductance, self.damping.conductance]
        return max(table.x[0] for table in tables), min(table.x[-1] for table in tables)

    def cutoff(self, reference=None, points=2000):
        """First frequency above `reference` where |H|^2 falls to half its value there."""
        low, high = self.frequency_range()
        reference = max(low, 1.0) if reference is None else reference
        if not low <= reference < high:
            raise ValueError("reference %.4g Hz lies outside %.4g to %.4g Hz" % (reference, low, high))
        passband = abs(self.response(reference)) ** 2

        def excess(frequency):
            return abs(self.response(frequency)) ** 2 / passband - HALF_POWER

        grid = np.geomspace(reference, high, points)
        below = np.flatnonzero(excess(grid) <= 0)
        if below.size == 0 or below[0] == 0:
            raise ValueError("the response does not fall 3 dB between %.4g and %.4g Hz" % (reference, high))
        lower, upper = grid[below[0] - 1], grid[below[0]]
        for _ in range(60):
            middle = math.sqrt(lower * upper)
            if excess(middle) > 0:
                lower = middle
            else:
                upper = middle
        return math.sqrt(lower * upper)

    def natural_frequency(self, frequency):
        """f0 = sqrt(G_fw G_fb / (C1 C2)) / 2 pi, with the magnitudes of G at `frequency`."""
        _, g_fw, g_fb, _ = self._conductances(frequency)
        return math.sqrt(abs(g_fw) * abs(g_fb) / (self.c1 * self.c2)) / (2 * math.pi)

    def input_noise(self, frequency):
        """Input-referred noise density in V^2/Hz.

        Node 1 takes the noise of gm_in, gm_fb and the damping copy, node 2 that of gm_fw:
        Vn = i1 / G_in + i2 (C1 s + G_d) / (G_fw G_in), plus the source resistance.
        gm_fw's two outputs are taken as uncorrelated.
        """
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * math.pi * frequency
        g_in, g_fw, _, g_d = self._conductances(frequency)
        node1 = (self.input.current_noise(frequency) + self.feedback.current_noise(frequency)
                 + self.damping.current_noise(frequency))
        node2 = self.forward.current_noise(frequency)
        source = 4 * BOLTZMANN * (self.temperature_c + ZERO_CELSIUS) * self.source_resistance
        return (source + node1 / np.abs(g_in) ** 2
                + node2 * np.abs(self.c1 * s + g_d) ** 2 / np.abs(g_fw * g_in) ** 2)


BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def gain_deviation_db(common_mode_gain: Table, reference):
    """Largest |20 log10(G_in(vcm) / G_in(reference))| over the sweep.

    The filter's DC gain is G_in / G_fb, and only G_in moves with the input common mode.
    """
    values = np.real(common_mode_gain.y)
    if np.any(values <= 0):
        raise ValueError("a transconductance over common mode is not positive")
    middle = float(np.real(common_mode_gain.at(reference)))
    return float(np.max(np.abs(20 * np.log10(values / middle))))
