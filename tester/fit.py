"""Transconductance and cutoff from test-mode pad currents."""
import math

import numpy as np

FIT_ORDER = 3


def _samples(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("%s is not a list of numbers" % name) from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError("%s must be a non-empty list of numbers" % name)
    if not np.all(np.isfinite(array)):
        raise ValueError("%s holds NaN or infinity" % name)
    return array


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise ValueError("%s must be a number, not %r" % (name, value))
    if not math.isfinite(value) or value <= 0:
        raise ValueError("%s must be positive and finite, not %r" % (name, value))
    return float(value)


def gm_from_steps(dv, i_diff):
    """G from differential steps dv (V) and pad currents I_tstp - I_tstn (A).

    I_tstp - I_tstn = a0 + a1 dv + a2 dv^2 + a3 dv^3 by least squares, and
    a linear cell gives +G dv on outp and -G dv on outn, so G = a1 / 2.
    """
    dv = _samples("dv", dv)
    i_diff = _samples("i_diff", i_diff)
    if dv.size != i_diff.size:
        raise ValueError("%d steps but %d currents" % (dv.size, i_diff.size))
    if np.unique(dv).size <= FIT_ORDER:
        raise ValueError("a cubic fit needs at least %d distinct steps" % (FIT_ORDER + 1))

    # Fit in dv / span so that the columns are of one size.
    span = np.max(np.abs(dv))
    powers = np.vander(dv / span, FIT_ORDER + 1, increasing=True)
    scaled, _, _, _ = np.linalg.lstsq(powers, i_diff, rcond=None)
    a1 = scaled[1] / span
    return a1 / 2


def predict_fc(g, c1, c2):
    """f0 = G / (2 pi sqrt(C1 C2)), from the total node capacitances."""
    g = _positive("G", g)
    c1 = _positive("C1", c1)
    c2 = _positive("C2", c2)
    return g / (2 * math.pi * math.sqrt(c1 * c2))


def fc_error_pct(predicted, simulated):
    """|predicted - simulated| / simulated, in percent."""
    predicted = _positive("predicted cutoff", predicted)
    simulated = _positive("simulated cutoff", simulated)
    return 100 * abs(predicted - simulated) / simulated
