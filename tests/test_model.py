import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
import model_spreads  # noqa: E402
import model_sweep  # noqa: E402
from measure import MeasureError  # noqa: E402


def core_rows(a, b, temps=(0, 10, 20, 27, 40, 55, 70)):
    rows = []
    for temp in temps:
        delta = temp - 27
        for code in range(64):
            vcore = model.polyval(a, delta) + model.polyval(b, delta) * math.log(5 + code)
            rows.append([temp, vcore, code])
    return rows


# FITS

def test_polyfit_recovers_a_quadratic():
    xs = [-3, -1, 0, 2, 5]
    coefficients = model.polyfit(xs, [0.5 - 2 * x + 0.25 * x * x for x in xs], 2)
    assert coefficients == pytest.approx([0.5, -2, 0.25], abs=1e-9)


def test_polyfit_needs_enough_points():
    with pytest.raises(MeasureError):
        model.polyfit([1, 1, 1], [1, 2, 3], 1)


def test_fit_core_recovers_known_coefficients():
    a, b = [0.61, -4e-4, -6e-7], [0.031, 1.3e-4, 2.5e-7]
    a_fit, b_fit, residual = model.fit_core(core_rows(a, b))
    assert a_fit == pytest.approx(a, rel=1e-6, abs=1e-12)
    assert b_fit == pytest.approx(b, rel=1e-6, abs=1e-12)
    assert residual < 1e-9


def test_fit_core_reports_a_broken_law():
    rows = core_rows([0.61, 0, 0], [0.031, 0, 0])
    for row in rows:
        if row[2] == 20:
            row[1] += 0.005
    assert model.fit_core(rows)[2] > 0.004


def test_fit_core_needs_every_code_and_three_temperatures():
    rows = core_rows([0.61, 0, 0], [0.031, 0, 0])
    with pytest.raises(MeasureError):
        model.fit_core([row for row in rows if row[2] != 17])
    with pytest.raises(MeasureError):
        model.fit_core([row for row in rows if row[0] in (0, 70)])


def first_order(corner, freqs):
    return [-10 * math.log10(1 + (f / corner) ** 2) for f in freqs]


def test_corner_frequency_of_a_first_order_response():
    freqs = [10 ** (k / 20) for k in range(0, 141)]
    assert model.corner_frequency(freqs, first_order(1234.0, freqs)) == pytest.approx(1234.0, rel=0.01)
    assert model.corner_frequency(freqs, first_order(56.0, freqs)) == pytest.approx(56.0, rel=0.01)


def test_corner_frequency_fails_when_the_gain_never_falls():
    freqs = [10 ** (k / 20) for k in range(0, 41)]
    with pytest.raises(MeasureError):
        model.corner_frequency(freqs, first_order(1e6, freqs))
    with pytest.raises(MeasureError):
        model.corner_frequency([1.0], [0.0])


def test_source_limit_of_a_linear_droop():
    currents = [k * 1e-6 for k in range(0, 101)]
    values = [0.7 - 0.7e-3 * k for k in range(0, 101)]
    assert model.source_limit(currents, values) == pytest.approx(10e-6, rel=1e-6)


def test_source_limit_fails_without_a_drop_or_a_zero_start():
    currents = [k * 1e-6 for k in range(0, 11)]
    with pytest.raises(MeasureError):
        model.source_limit(currents, [0.7] * 11)
    with pytest.raises(MeasureError):
        model.source_limit(currents[1:], [0.7 - 0.01 * k for k in range(10)])


def test_match_pct_takes_the_worst_code_in_either_order():
    transistors = [0.70, 0.71, 0.72]
    assert model.match_pct([0.70, 0.7171, 0.72], transistors) == pytest.approx(1.0)
    assert model.match_pct([0.70, 0.71, 0.7128], transistors) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        model.match_pct([0.7], transistors)


def test_model_parameters_needs_every_fit():
    with pytest.raises(MeasureError):
        model.model_parameters({"A0": 0.6})


def test_run_model_in_a_relative_folder(tmp_path, monkeypatch):
    # make model-sweep passes a relative work folder, and the tools run inside it
    fit = {"A0": 0.60852, "A1": -3.9355e-4, "A2": -5.7904e-7, "B0": 0.030812, "B1": 1.3069e-4, "B2": 2.4497e-7,
           "FILTER_TAU": 1.29e-3, "O0": 3.1203e-4, "O1": 2.8988e-7, "O2": -2.4319e-9, "BUFFER_TAU": 4.04e-6,
           "SOURCE_LIMIT": 41.3e-6, "CMP_OFFSET": -5e-5}
    monkeypatch.chdir(tmp_path)
    (tmp_path / "work").mkdir()
    text = model.run_model(fit, "work", "relative", [[0.0, 0.0, 0.0]], ["+vdd=1.8", "+target=0.7"])
    assert "samples 1" in text.splitlines()
    assert (tmp_path / "work" / "relative.vvp").exists()


# SWEEP

def fit_log(tmp_path, skip=None, twice=None):
    lines = []
    for line in list(model_sweep.FIT_LINES) + ["trim_match_pct", "sweep_match_pct", "core_fit_residual_mv"]:
        if line != skip:
            lines.append(f"{line} = 1.5")
        if line == twice:
            lines.append(f"{line} = 2.5")
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_fit_scales_to_the_model_units(tmp_path):
    fit, figures = model_sweep.read_fit(fit_log(tmp_path))
    assert fit["A0"] == 1.5
    assert fit["FILTER_TAU"] == pytest.approx(1.5e-3)
    assert fit["BUFFER_TAU"] == pytest.approx(1.5e-6)
    assert fit["CMP_OFFSET"] == pytest.approx(1.5e-3)
    assert figures["sweep_match_pct"] == 1.5


@pytest.mark.parametrize("skip, twice", [("fit_b1", None), (None, "fit_o2"), ("sweep_match_pct", None)])
def test_read_fit_fails_on_a_missing_or_repeated_line(tmp_path, skip, twice):
    with pytest.raises(MeasureError):
        model_sweep.read_fit(fit_log(tmp_path, skip, twice))


def test_draws_have_the_given_covariance():
    covariance = [[4e-6, 1e-8, 0], [1e-8, 1e-8, 0], [0, 0, 9e-8]]
    draws = model_sweep.draw(covariance, 20000, 1)
    assert draws == model_sweep.draw(covariance, 20000, 1)
    sigma = [math.sqrt(sum(row[k] ** 2 for row in draws) / len(draws)) for k in range(3)]
    assert sigma == pytest.approx([2e-3, 1e-4, 3e-4], rel=0.03)


def test_draw_fails_on_a_covariance_that_is_not_positive_definite():
    with pytest.raises(MeasureError):
        model_sweep.draw([[1e-6, 2e-6], [2e-6, 1e-6]], 10, 1)


def test_summary_counts_the_window_and_the_worst_errors():
    temps = {celsius: 0.700 for celsius in model_sweep.TEMPS}
    hot = {**temps, 70: 0.707}
    results = [{"code": 13, "vref": 0.700, "temps": temps},
               {"code": 63, "vref": 0.7112, "temps": temps},
               {"code": 20, "vref": 0.6993, "temps": hot}]
    figures = model_sweep.summary(results)
    assert figures["inside"] == 2
    assert figures["saturated"] == 1
    assert figures["worst_27"] == pytest.approx(1.6, rel=1e-6)
    assert figures["worst_all"] == pytest.approx(1.0, rel=1e-6)
    assert figures["box_max"] == pytest.approx(0.007 / (0.700 + 0.007 / 15) / 70 * 1e6, rel=1e-6)


def test_read_spreads_fails_on_a_missing_quantity(tmp_path):
    path = tmp_path / "spreads.csv"
    path.write_text("# generated\nset,commit,samples,failed,quantity,mean,cov_a,cov_b,cov_offset\n"
                    "one,abc,5,0,a,0.6,1e-6,0,0\none,abc,5,0,b,0.03,0,1e-8,0\n")
    with pytest.raises(MeasureError):
        model_sweep.read_spreads(path, "one")
    with pytest.raises(MeasureError):
        model_sweep.read_spreads(tmp_path / "missing.csv", "one")


# SPREADS

def sample_folder(path, a, b, offset_mv="-0.1496"):
    path.mkdir()
    lines = [f" {code:.7e}  {a + b * math.log(5 + code):.7e}  {code:.7e}  {5e-8:.7e} " for code in range(64)]
    (path / "vref_test_off.txt").write_text("\n".join(lines) + "\n")
    if offset_mv is not None:
        (path / "post.log").write_text(f"offset_mv = {offset_mv}\ncode = 20\n")
    return path


def test_sample_figures_of_a_known_sweep(tmp_path):
    a, b, offset = model_spreads.sample_figures(sample_folder(tmp_path / "sample_1", 0.61, 0.0308))
    assert (a, b) == pytest.approx((0.61, 0.0308), rel=1e-6)
    assert offset == pytest.approx(-0.1496e-3)


def test_sample_figures_fail_without_an_offset(tmp_path):
    with pytest.raises(MeasureError):
        model_spreads.sample_figures(sample_folder(tmp_path / "sample_1", 0.61, 0.0308, None))


def test_statistics_of_known_rows():
    means, covariance = model_spreads.statistics([[1, 2], [3, 2], [5, 8]])
    assert means == pytest.approx([3, 4])
    assert covariance[0][0] == pytest.approx(4)
    assert covariance[1][1] == pytest.approx(12)
    assert covariance[0][1] == pytest.approx(6)
    with pytest.raises(MeasureError):
        model_spreads.statistics([[1, 2], [3, 4]])
