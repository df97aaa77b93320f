"""Tables of a quantity against frequency or common mode, interpolated between their points."""
import numpy as np


def _array(name, values, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ValueError("%s is not a list of numbers" % name) from error
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("%s must be a non-empty list of numbers" % name)
    if not np.all(np.isfinite(array)):
        raise ValueError("%s holds NaN or infinity" % name)
    return array


class Table:
    """y(x) from rising points, linear between them; x outside the points is an error."""

    def __init__(self, x, y, name="table"):
        self.name = name
        self.x = _array("%s abscissa" % name, x)
        self.y = _array("%s values" % name, y, complex if np.iscomplexobj(y) else float)
        if self.x.size != self.y.size:
            raise ValueError("%s has %d abscissae but %d values" % (name, self.x.size, self.y.size))
        if self.x.size < 2:
            raise ValueError("%s needs at least two points" % name)
        if np.any(np.diff(self.x) <= 0):
            raise ValueError("%s abscissae do not rise" % name)

    def _position(self, x):
        return np.asarray(x, dtype=float)

    def at(self, x):
        x = np.asarray(x, dtype=float)
        position = self._position(x)
        low, high = self._position(self.x[0]), self._position(self.x[-1])
        span = high - low
        if np.any(position < low - 1e-9 * span) or np.any(position > high + 1e-9 * span):
            raise ValueError("%s covers %.4g to %.4g, not %.4g to %.4g"
                             % (self.name, self.x[0], self.x[-1], np.min(x), np.max(x)))
        grid = self._position(self.x)
        if np.iscomplexobj(self.y):
            return np.interp(position, grid, self.y.real) + 1j * np.interp(position, grid, self.y.imag)
        return np.interp(position, grid, self.y)


class Spectrum(Table):
    """A quantity against frequency, interpolated over log frequency."""

    def __init__(self, frequency, value, name="spectrum"):
        super().__init__(frequency, value, name)
        if self.x[0] <= 0:
            raise ValueError("%s frequencies must be positive" % name)

    @classmethod
    def flat(cls, value, name="spectrum"):
        """The same value at every frequency from 1 mHz to 1 THz."""
        return cls([1e-3, 1e12], [value, value], name)

    @property
    def frequency(self):
        return self.x

    def _position(self, x):
        x = np.asarray(x, dtype=float)
        if np.any(x <= 0):
            raise ValueError("%s is read at a frequency that is not positive" % self.name)
        return np.log(x)
