"""Tests of tools/yield_run.py"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import yield_run  # noqa: E402
from linearity import SweepError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ladder(errors):
    codes = np.arange(128)
    bits = (codes[:, None] >> np.arange(7)) & 1
    return 1e-7 * bits @ (2.0 ** np.arange(7) * (1 + np.asarray(errors)))


def test_linearity_of_known_msb_error():
    # MSB 1% heavy: 63 to 64 is 1.64 raw LSB, and the endpoint LSB is 127.64/127 raw LSB
    dnl, inl = yield_run.linearity_of(np.array([ladder([0, 0, 0, 0, 0, 0, 0.01])]))
    lsb = 127.64 / 127
    assert dnl[0] == pytest.approx(1.64 / lsb - 1, rel=1e-9)
    assert inl[0] == pytest.approx(64.64 / lsb - 64, rel=1e-6)


def test_linearity_of_each_draw_on_its_own():
    light = ladder([0, 0, 0, 0, 0, 0, -0.005])
    heavy = ladder([0, 0, 0, 0, 0, 0, 0.01])
    dnl, _ = yield_run.linearity_of(np.array([light, heavy]))
    assert dnl[1] > 1.9 * dnl[0]
    dnl_swapped, _ = yield_run.linearity_of(np.array([heavy, light]))
    assert np.allclose(dnl_swapped, dnl[::-1])


def test_linearity_of_a_falling_transfer_fails():
    with pytest.raises(SweepError):
        yield_run.linearity_of(np.array([ladder([0] * 7)[::-1]]))


def test_interval_brackets_the_yield():
    low, high = yield_run.interval(9900, 10000)
    assert low < 0.99 < high
    assert low == pytest.approx(0.9879, abs=5e-4)
    assert high == pytest.approx(0.9919, abs=5e-4)


def test_interval_ends():
    assert yield_run.interval(10000, 10000) == (pytest.approx(0.99963, abs=2e-5), 1.0)
    assert yield_run.interval(0, 10000) == (0.0, pytest.approx(0.00037, abs=2e-5))


def test_summary_counts_dnl_and_inl_failures_apart():
    dnl = np.array([0.2, 0.6, 0.3, 0.7])
    inl = np.array([0.5, 0.4, 1.2, 0.9])
    result = yield_run.summarise(dnl, inl)
    assert result["passed"] == 1
    assert result["dnl_fail"] == 2
    assert result["inl_fail"] == 1
    assert result["dnl_max"] == pytest.approx(0.7)
    assert result["inl_max"] == pytest.approx(1.2)


def test_draws_follow_the_samples():
    rng = np.random.default_rng(3)
    samples = np.column_stack([rng.normal(0.01 * k, 0.001 * (k + 1), 30) for k in range(10)])
    drawn = yield_run.draw(samples, 20000, seed=5)
    assert drawn.shape == (20000, 8)
    assert np.allclose(drawn.mean(axis=0), samples[:, :8].mean(axis=0), atol=3e-4)
    assert np.allclose(drawn.std(axis=0), samples[:, :8].std(axis=0, ddof=1), rtol=0.05)
    alone = yield_run.draw(samples, 20000, seed=5, independent=True)
    assert abs(np.corrcoef(alone[:, 0], alone[:, 6])[0, 1]) < 0.03


def test_missing_batch_fails(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 128\n")
    with pytest.raises(SweepError):
        yield_run.read_batch(str(tmp_path), 2)


def test_garbled_batch_fails(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 128\n")
    with open(os.path.join(CASES, "yield_batch_garbled.txt")) as source:
        (tmp_path / "batch_points.txt").write_text(source.read())
    with pytest.raises(SweepError):
        yield_run.read_batch(str(tmp_path), 2)


def test_batch_currents_are_turned_round(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 128\n")
    codes = np.arange(128.0)
    np.savetxt(tmp_path / "batch_points.txt", np.column_stack([codes, -1e-7 * codes, -2e-7 * codes]))
    currents = yield_run.read_batch(str(tmp_path), 2)
    assert currents.shape == (2, 128)
    assert currents[1, 127] == pytest.approx(2e-7 * 127)


def test_no_samples_found(tmp_path):
    # main() then stops on the missing corners
    assert yield_run.ladder_samples(str(tmp_path)) == {}


def test_variance_bound_of_30_samples():
    # 29 / chi2.ppf(0.025, 29) = 29 / 16.047
    assert yield_run.variance_bound(30) == pytest.approx(1.8072, abs=1e-4)
    assert np.sqrt(yield_run.variance_bound(30)) == pytest.approx(1.344, abs=1e-3)


def test_variance_bound_falls_with_more_samples():
    assert yield_run.variance_bound(10) > yield_run.variance_bound(30) > yield_run.variance_bound(300) > 1


def test_scaled_draws_widen_by_the_root_of_the_scale():
    rng = np.random.default_rng(3)
    samples = np.column_stack([rng.normal(0.01 * k, 0.001 * (k + 1), 30) for k in range(10)])
    plain = yield_run.draw(samples, 20000, seed=5)
    wide = yield_run.draw(samples, 20000, seed=5, scale=1.8)
    assert np.allclose(wide.std(axis=0) / plain.std(axis=0), np.sqrt(1.8), rtol=0.03)
    assert np.allclose(wide.mean(axis=0), samples[:, :8].mean(axis=0), atol=5e-4)


def summary(dnl_max, inl_max, passed=10000):
    dnl = np.full(10000, 0.2)
    inl = np.full(10000, 0.2)
    dnl[0], inl[1] = dnl_max, inl_max
    dnl[2:2 + 10000 - passed] = 0.6
    return yield_run.summarise(dnl, inl)


def test_report_states_what_the_yield_bounds(tmp_path):
    rng = np.random.default_rng(4)
    results = {}
    for corner, worst in (("tt", 0.30), ("ss_cold", 0.44)):
        results[corner] = {"samples": rng.normal(0, 0.01, (30, 10)), "scale": yield_run.variance_bound(30),
                           "joint": summary(0.25, 0.2), "independent": summary(worst, 0.3),
                           "upper": summary(worst + 0.05, 0.35, passed=9990)}
    report = tmp_path / "yield.md"
    yield_run.write_report(str(report), results, "python3 tools/yield_run.py --samples 10000 --jobs 3",
                           "signoff sim ...", "abc1234")
    text = report.read_text()
    assert text.startswith("<!-- generated by tools/yield_run.py")
    assert "10,000 draws of the Verilog-A model" in text
    assert "Gaussian fitted to the mean and covariance of 30 mismatch samples" in text
    assert "not the yield of silicon" in text
    assert "1.34 times low" in text
    assert "## Covariance at its upper bound" in text
    assert "| ss_cold | 10000 | 9990 | 99.90% | 99.82% to 99.95% | 0.490 | 0.600 | 0.200 | 0.350 |" in text
    assert "| tt | 10000 | 9990 | 99.90% |" in text
    assert "10 of 10000 draws at the upper covariance failed" in text
