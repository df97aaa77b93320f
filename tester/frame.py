"""Pad waveforms (sclk, sdi, rst_n) that put the filter into test mode."""
import math
from dataclasses import dataclass

KEY = 0xA5C6
KEY_BITS = 16
EDGE = 5e-9


@dataclass
class Waveform:
    times: list
    values: list

    def pwl(self):
        """The waveform as an ngspice PWL source value."""
        pairs = " ".join("%.12g %.6g" % point for point in zip(self.times, self.values))
        return "pwl(%s)" % pairs


@dataclass
class Frame:
    sclk: Waveform
    sdi: Waveform
    rst_n: Waveform
    stop_time: float
    end_time: float


def key_bits():
    return [(KEY >> (KEY_BITS - 1 - index)) & 1 for index in range(KEY_BITS)]


class _Pad:
    """A pad driven from 0 V, with every change a ramp of one edge time."""

    def __init__(self, edge):
        self.edge = edge
        self.times = [0.0]
        self.values = [0.0]

    def drive(self, time, value):
        if value == self.values[-1]:
            return
        if time <= self.times[-1]:
            raise ValueError("pad changes at %g s, before its previous edge ended" % time)
        self.times += [time, time + self.edge]
        self.values += [self.values[-1], value]

    def waveform(self):
        return Waveform(list(self.times), list(self.values))


def _check_timing(vdd, bit_period, edge):
    for name, value in (("vdd", vdd), ("bit_period", bit_period), ("edge", edge)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError("%s must be a positive number, not %r" % (name, value))
    # A last bit of 1 needs sdi to fall and rise again inside one high phase.
    if bit_period < 8 * edge:
        raise ValueError("bit period %g s is under 8 edges of %g s" % (bit_period, edge))


def make_frame(bits, vdd, bit_period, release, start, stop=True, exit_time=None, edge=EDGE):
    """Drive bits MSB first from start, each in one bit period.

    sdi changes at the start of a bit, and sclk is high over its middle half.
    The stop rises in the last bit's high phase, and rst_n is released at
    release and asserted again at exit_time if one is given.
    """
    _check_timing(vdd, bit_period, edge)
    bits = list(bits)
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    if stop and not bits:
        raise ValueError("a stop needs a clock high phase, so at least one bit")
    if not 0 < release <= start - edge:
        raise ValueError("rst_n must be released after 0 s and before the first bit")

    sclk, sdi, rst_n = _Pad(edge), _Pad(edge), _Pad(edge)
    rst_n.drive(release, vdd)

    quarter = bit_period / 4
    for index, bit in enumerate(bits):
        begin = start + index * bit_period
        sdi.drive(begin, bit * vdd)
        sclk.drive(begin + quarter, vdd)
        sclk.drive(begin + 3 * quarter, 0.0)

    stop_time = None
    end_time = start + len(bits) * bit_period
    if stop:
        last = start + (len(bits) - 1) * bit_period
        stop_time = last + 2 * quarter
        if bits[-1]:
            sdi.drive(last + 1.5 * quarter, 0.0)
        sdi.drive(stop_time, vdd)
        sdi.drive(end_time, 0.0)
        end_time += edge

    if exit_time is not None:
        if exit_time <= end_time:
            raise ValueError("exit at %g s comes before the frame ends at %g s" % (exit_time, end_time))
        rst_n.drive(exit_time, 0.0)

    return Frame(sclk.waveform(), sdi.waveform(), rst_n.waveform(), stop_time, end_time)


def key_frame(vdd, bit_period, release, start, exit_time=None, edge=EDGE):
    """The 16-bit key and its stop, which enters test mode."""
    return make_frame(key_bits(), vdd, bit_period, release, start, True, exit_time, edge)


def wrong_frame(bits, vdd, bit_period, release, start, stop=True, exit_time=None, edge=EDGE):
    """Any frame but the key with a stop, which locks the controller out."""
    if stop and list(bits) == key_bits():
        raise ValueError("these bits are the key")
    return make_frame(bits, vdd, bit_period, release, start, stop, exit_time, edge)
