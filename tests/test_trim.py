import os

import pytest

import measure
import trim_post

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    return open(os.path.join(CASES, name)).read()


def points_from(conductances):
    return [(code, value) for code, value in enumerate(conductances)]


CURRENTS = [(code, 1.0 + 0.01 * code) for code in range(64)]


def figures_of(log):
    return trim_post.trim_figures(measure.read_points(log, "trimpoint"), measure.read_points(log, "trimcurrent"))


def test_known_trim_curve():
    figures = figures_of(read("trim_log_good.txt"))
    assert figures["gp_code32_us"] == pytest.approx(10 * 1.006 ** 32)
    assert figures["trim_low_pct"] == pytest.approx((1.006 ** -32 - 1) * 100)
    assert figures["trim_high_pct"] == pytest.approx((1.006 ** 31 - 1) * 100)
    assert figures["trim_step_min_pct"] == pytest.approx(0.6, rel=1e-5)
    assert figures["trim_step_max_pct"] == pytest.approx(0.6, rel=1e-5)
    assert figures["ip_code32_ua"] == pytest.approx(2.6)


def test_ratios_of_known_log():
    ratios = trim_post.read_ratios(read("trim_log_good.txt"))
    assert ratios[("27", "p")] / ratios[("27", "n")] == pytest.approx(1.05)
    assert ratios[("corner", "p")] / ratios[("corner", "n")] == pytest.approx(1.04)


@pytest.mark.parametrize("position", [3, 60])
def test_largest_and_smallest_step_wherever_they_sit(position):
    values = [10.0 * 1.005 ** code for code in range(64)]
    values[position + 1:] = [value * 1.004 for value in values[position + 1:]]
    values[62 - position + 1:] = [value / 1.003 for value in values[62 - position + 1:]]
    figures = trim_post.trim_figures(points_from(values), CURRENTS)
    steps = sorted(figures[name] for name in ("trim_step_min_pct", "trim_step_max_pct"))
    assert figures["trim_step_max_pct"] == pytest.approx((1.005 * 1.004 - 1) * 100, rel=1e-6)
    assert figures["trim_step_max_code"] == position
    assert figures["trim_step_min_pct"] == pytest.approx((1.005 / 1.003 - 1) * 100, rel=1e-6)
    assert steps[0] < steps[1]


def test_falling_step_shows_as_negative():
    values = [10.0 + 0.1 * code for code in range(64)]
    values[40] = values[38]
    figures = trim_post.trim_figures(points_from(values), CURRENTS)
    assert figures["trim_step_min_pct"] < 0


def test_missing_code_fails():
    with pytest.raises(measure.MeasureError):
        figures_of(read("trim_log_missing_code.txt"))


def test_codes_out_of_order_fail():
    points = points_from([10.0 + code for code in range(64)])
    points[5], points[6] = points[6], points[5]
    with pytest.raises(measure.MeasureError):
        trim_post.trim_figures(points, CURRENTS)


def test_missing_current_fails():
    with pytest.raises(measure.MeasureError):
        trim_post.trim_figures(points_from([10.0 + code for code in range(64)]), CURRENTS[:-1])


def test_non_positive_current_fails():
    currents = list(CURRENTS)
    currents[32] = (32, 0.0)
    with pytest.raises(measure.MeasureError):
        trim_post.trim_figures(points_from([10.0 + code for code in range(64)]), currents)


def test_non_positive_conductance_fails():
    values = [10.0 + code for code in range(64)]
    values[0] = 0.0
    with pytest.raises(measure.MeasureError):
        trim_post.trim_figures(points_from(values), CURRENTS)


@pytest.mark.parametrize("text", [
    "trimratio 27 p 1\ntrimratio 27 n 1\ntrimratio corner p 1\n",
    "trimratio 27 p 1\ntrimratio 27 n 1\ntrimratio corner p 1\ntrimratio corner n x\n",
    "trimratio 27 p 1\ntrimratio 27 p 1\ntrimratio 27 n 1\ntrimratio corner p 1\ntrimratio corner n 1\n",
    "trimratio 27 p 1\ntrimratio 27 n 0\ntrimratio corner p 1\ntrimratio corner n 1\n",
    "trimratio 27 q 1\ntrimratio 27 n 1\ntrimratio corner p 1\ntrimratio corner n 1\n",
    "",
])
def test_missing_or_garbled_ratio_fails(text):
    with pytest.raises(measure.MeasureError):
        trim_post.read_ratios(text)


def test_garbled_trimpoint_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_points("trimpoint 3 abc\n", "trimpoint")


def test_post_script_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(read("trim_log_good.txt"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    trim_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["pn_ratio_27c"]) == pytest.approx(1.05, abs=1e-4)
    assert float(printed["trim_step_max_pct"]) == pytest.approx(0.6, abs=1e-4)


def test_post_script_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        trim_post.main()


# the review bench's level-shifter margins, judged only where a cell carries current
import review_post  # noqa: E402


def shifter_point(common, margin_n, margin_p, share_n, share_p):
    return (common, margin_n, margin_n + 0.01, margin_p, margin_p + 0.01, share_n, share_p)


def test_margins_only_where_each_cell_carries():
    points = [
        shifter_point(0.3, -0.5, 0.12, 0.0, 1.5),
        shifter_point(0.6, 0.05, 0.08, 0.3, 0.7),
        shifter_point(0.7, 0.09, 0.03, 0.7, 0.2),
        shifter_point(0.9, 0.11, -0.4, 0.8, 0.0),
    ]
    assert review_post.shifter_margins(points) == pytest.approx((0.05, 0.03))


@pytest.mark.parametrize("order", [1, -1])
def test_margins_pick_the_smallest_in_either_order(order):
    points = [shifter_point(0.6, 0.02, 0.09, 0.8, 1.5), shifter_point(0.7, 0.07, 0.01, 0.8, 1.5)][::order]
    assert review_post.shifter_margins(points) == pytest.approx((0.02, 0.01))


def test_margins_of_a_short_line_fail():
    with pytest.raises(measure.MeasureError):
        review_post.shifter_margins([(0.6, 0.1, 0.1, 0.1, 0.1, 0.5)])


def test_margins_without_current_fail():
    with pytest.raises(measure.MeasureError):
        review_post.shifter_margins([shifter_point(0.6, 0.1, 0.1, 0.0, 1.0)])


@pytest.mark.parametrize("points", [[(0.855, 0.77), (1.71, 0.78)], [(1.71, 0.78), (0.855, 0.77)]])
def test_n_share_at_half_in_either_order(points):
    assert review_post.n_share_at_half(points, 1.71) == pytest.approx(0.77 / 0.78 * 100)


@pytest.mark.parametrize("points", [
    [(0.855, 0.77)],
    [(0.855, 0.77), (1.71, 0.78), (1.71, 0.78)],
    [(0.855, 0.77), (1.5, 0.78)],
    [(0.855, 0.77), (1.71, 0.0)],
    [(0.855, 0.77, 1.0), (1.71, 0.78)],
])
def test_n_share_with_missing_or_garbled_points_fails(points):
    with pytest.raises(measure.MeasureError):
        review_post.n_share_at_half(points, 1.71)
