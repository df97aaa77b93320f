"""P trim of gm_in: the tester's successive approximation, and the same search as ngspice commands."""
import argparse
import sys

import numpy as np

from tester import fit

BITS = 6
TOP = 2**BITS - 1
UNTRIMMED = 32
STEPS_V = (-0.05, -0.025, 0.0, 0.025, 0.05)
RAIL_MARGIN_V = 0.3
SEARCH_TEMP_C = 27
SEARCH_VDD_V = 1.8


def linear_weights(steps=STEPS_V):
    """Weights w with G = sum(w_k I_k), the linear term of the tester's cubic fit over the steps."""
    unit = np.eye(len(steps))
    return [fit.gm_from_steps(steps, row) for row in unit]


def code_bits(code):
    """ptrim0 first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= TOP:
        raise ValueError("a trim code is a whole number from 0 to %d, not %r" % (TOP, code))
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def _ratio(value, code):
    return fit._positive("G_P/G_N at code %d" % code, value)


def search(ratio_at):
    """Find the code whose G_P/G_N lies nearest 1.

    ratio_at(code) applies a code and returns the measured G_P/G_N. Each bit from the top is
    kept if the ratio with it stays at or under 1, which leaves the largest such code; the
    code above it is then measured too and the nearer of the two is taken, so the residual
    is half a step. Returns (code, saturated, untrimmed ratio, ratio at the code).
    """
    code = 0
    untrimmed = None
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        ratio = _ratio(ratio_at(trial), trial)
        if untrimmed is None:
            untrimmed = ratio
        if ratio <= 1:
            code = trial

    low = _ratio(ratio_at(code), code)
    best, best_ratio = code, low
    if code < TOP:
        high = _ratio(ratio_at(code + 1), code + 1)
        if abs(high - 1) < abs(low - 1):
            best, best_ratio = code + 1, high
    return best, best in (0, TOP), untrimmed, best_ratio


# The same procedure in ngspice's control language. The bench defines the sources vdd, vcmin
# (input common mode) and vdiff (half the differential input, with inn following it inverted),
# vptrim0 to vptrim5 and the two pad sources that hold gm_in's outputs, and its header gives
# .temp. The search leaves the corner's temperature, supply and pad voltages as it found them,
# with the code applied. Each value it keeps is a vector of the const plot, which `let`
# updates from any plot.
def _apply_code():
    return "\n".join(
        "let trim_level = (floor(trim_code / %d) - 2 * floor(trim_code / %d)) * trim_supply\n"
        "alter vptrim%d dc = $&trim_level" % (2**bit, 2**(bit + 1), bit) for bit in range(BITS))


def _measure(pads, common):
    """G as the small-signal slope at one common mode: the limit of the fit's linear term.

    The bench's vdiff carries an AC magnitude of 0.5, 1 V differential. One operating point
    and one AC point stand in for the tester's five DC steps, each of which costs an operating
    point of the whole filter here.
    """
    return """alter vcmin dc = %g
ac lin 1 1k 1k
let trim_i = real(i(%s) - i(%s))
let trim_g = trim_i / 2
destroy $curplot""" % (common, pads[0], pads[1])


def _to_search(pads, mode):
    lines = ["option temp=%g" % SEARCH_TEMP_C, "alter vdd dc = %g" % SEARCH_VDD_V,
             "alter %s dc = %g" % (pads[0], SEARCH_VDD_V / 2), "alter %s dc = %g" % (pads[1], SEARCH_VDD_V / 2)]
    return "\n".join(lines + ["alter %s dc = %g" % (mode, SEARCH_VDD_V) if mode else ""])


def _to_corner(pads, mode):
    lines = ["alter %s dc = 0" % mode if mode else "", "alter vdd dc = $&trim_corner_supply",
             "alter %s dc = $&trim_pad_p" % pads[0], "alter %s dc = $&trim_pad_n" % pads[1],
             "option temp=$&trim_corner_temp", "let trim_supply = trim_corner_supply", _apply_code()]
    return "\n".join(lines)


def _indent(text, depth):
    return "\n".join(" " * depth + line for line in text.splitlines())


def control(pads, mode=None):
    """ngspice .control text of the search; mode names the source that enters test mode, if any.

    The corner's supply, temperature and pad voltages are read from the sources and from .temp
    rather than from an operating point, and a ratio measured once is not measured again, so
    that the search costs eight operating points of the whole filter at most.
    """
    low = RAIL_MARGIN_V
    high = SEARCH_VDD_V - RAIL_MARGIN_V
    ratio = "\n".join(["let trim_supply = %g" % SEARCH_VDD_V, _apply_code(),
                        _measure(pads, low), "let trim_ratio = trim_g / trim_gn",
                        "let trim_seen[trim_code] = trim_ratio"])
    cached = """if trim_seen[trim_code] > 0
  let trim_ratio = trim_seen[trim_code]
else
%s
end""" % _indent(ratio, 2)
    names = ("trim_corner_supply trim_corner_temp trim_pad_p trim_pad_n trim_code trim_keep trim_trial "
             "trim_mask trim_untrimmed trim_gn trim_g trim_i trim_ratio trim_low trim_final "
             "trim_saturated trim_level trim_supply").split()
    return """
* P trim search, written by tester/trim.py
.control
set num_threads=1
* Every operating point of this run starts from gmin stepping: the idle P cells leave nodes
* that plain Newton iteration never settles, and its failed first try costs a third of the time.
option noopiter
setplot const
%(declare)s
let trim_seen = vector(%(codes)d) * 0
let trim_corner_supply = @vdd[dc]
let trim_corner_temp = $temp
let trim_pad_p = @%(pad_p)s[dc]
let trim_pad_n = @%(pad_n)s[dc]

* 27 C and 1.8 V, pads at half the supply
%(enter)s

* G_N once, near the top rail
%(measure_n)s
let trim_gn = trim_g

* successive approximation from the top bit
let trim_mask = %(top_mask)d
while trim_mask >= 1
  let trim_keep = trim_code
  let trim_trial = trim_code + trim_mask
  let trim_code = trim_trial
%(ratio_loop)s
  let trim_code = trim_keep
  if trim_untrimmed = 0
    let trim_untrimmed = trim_ratio
  end
  if trim_ratio <= 1
    let trim_code = trim_trial
  end
  let trim_mask = floor(trim_mask / 2)
end

* the largest code at or under 1, against the one above it
%(cached)s
let trim_low = trim_ratio
let trim_final = trim_ratio
if trim_code < %(top)d
  let trim_keep = trim_code
  let trim_code = trim_code + 1
%(cached_loop)s
  if abs(trim_ratio - 1) < abs(trim_low - 1)
    let trim_final = trim_ratio
  else
    let trim_code = trim_keep
  end
end
if trim_code = 0
  let trim_saturated = 1
end
if trim_code = %(top)d
  let trim_saturated = 1
end
echo "trim_code = $&trim_code"
echo "trim_saturated = $&trim_saturated"
echo "trim_untrimmed_ratio = $&trim_untrimmed"
echo "trim_ratio = $&trim_final"

* back to the corner, the code applied at its supply
%(leave)s
.endc
""" % {"declare": "\n".join("let %s = 0" % name for name in names), "codes": TOP + 1,
       "pad_p": pads[0], "pad_n": pads[1], "enter": _to_search(pads, mode),
       "leave": _to_corner(pads, mode), "measure_n": _measure(pads, high), "top_mask": 2**(BITS - 1),
       "ratio_loop": _indent(ratio, 2), "cached": cached, "cached_loop": _indent(cached, 2), "top": TOP}


def recheck(pads, mode=None):
    """ngspice .control text that measures G_P/G_N again at the found code, at 27 C and 1.8 V.

    It runs after the bench's own measurement. A ratio equal to the search's final one shows
    that the search and the measurement saw the same mismatch draw.
    """
    high = SEARCH_VDD_V - RAIL_MARGIN_V
    return """
* the search's last ratio measured again, written by tester/trim.py
.control
setplot const
%(enter)s
let trim_supply = %(vdd)g
%(apply)s
%(measure_n)s
let trim_gn = trim_g
%(measure_p)s
let trim_ratio = trim_g / trim_gn
echo "trim_recheck_ratio = $&trim_ratio"
%(leave)s
.endc
""" % {"vdd": SEARCH_VDD_V, "enter": _to_search(pads, mode), "leave": _to_corner(pads, mode),
       "apply": _apply_code(), "measure_n": _measure(pads, high), "measure_p": _measure(pads, RAIL_MARGIN_V)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the P trim search as ngspice commands")
    parser.add_argument("--pads", nargs=2, required=True, metavar=("POSITIVE", "NEGATIVE"),
                        help="the sources that hold gm_in's outputs, whose currents are read")
    parser.add_argument("--mode", help="the source that puts the filter into test mode")
    parser.add_argument("--recheck", action="store_true",
                        help="write the second measurement at the found code instead of the search")
    arguments = parser.parse_args(argv)
    write = recheck if arguments.recheck else control
    sys.stdout.write(write(arguments.pads, arguments.mode))
    return 0


if __name__ == "__main__":
    sys.exit(main())
