"""Tests of tools/ladder_trim.py"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ladder_trim  # noqa: E402


def binary(errors):
    return 2.0 ** np.arange(7) * (1 + np.asarray(errors, dtype=float))


def test_ideal_ladder_is_linear():
    assert ladder_trim.linearity(binary([0] * 7)) == pytest.approx((0, 0, 0), abs=1e-12)
    assert ladder_trim.weight_errors(binary([0] * 7)) == pytest.approx(np.zeros(6), abs=1e-12)


def test_msb_high_by_three_tenths_percent():
    dnl, dnl64, inl = ladder_trim.linearity(binary([0, 0, 0, 0, 0, 0, 0.003]))
    lsb = (127 + 64 * 0.003) / 127
    assert dnl64 == pytest.approx((1 + 64 * 0.003) / lsb - 1, rel=1e-9)
    assert dnl == pytest.approx(dnl64, rel=1e-9)
    assert inl == pytest.approx(63 * (1 - 1 / lsb) + 0, abs=0.01)


def test_msb_low_gives_negative_step():
    _, dnl64, _ = ladder_trim.linearity(binary([0, 0, 0, 0, 0, 0, -0.003]))
    assert dnl64 == pytest.approx((1 - 64 * 0.003) / ((127 - 64 * 0.003) / 127) - 1, rel=1e-9)


@pytest.mark.parametrize("errors", [[0, 0.2, 0, 0, 0, 0, 0.004], [0, 0, 0, 0, 0, 0.004, 0.2]])
def test_worst_in_both_orders(errors):
    currents = binary(errors)
    codes = np.arange(128)
    current = ((codes[:, None] >> np.arange(7)) & 1) @ currents
    lsb = (current[-1] - current[0]) / 127
    expected = np.max(np.abs(np.diff(current) / lsb - 1))
    assert ladder_trim.linearity(currents)[0] == pytest.approx(expected, rel=1e-12)


def test_weight_error_of_one_bit():
    errors = ladder_trim.weight_errors(binary([0, 0, 0, 0.02, 0, 0, 0]))
    assert errors[2] == pytest.approx(np.log(1.02), rel=1e-12)
    assert np.delete(errors, 2) == pytest.approx(np.zeros(5), abs=1e-12)


def test_trim_finds_known_scales():
    # bit k grows with the square root of its switch scale, and starts off by a known error
    errors = np.array([0.01, -0.05, 0.03, -0.06, 0.02, -0.01, 0.04])

    def measure(scale):
        return binary(errors) * np.sqrt(scale)

    scale = ladder_trim.trim(measure, tolerance=1e-9)
    expected = ((1 + errors[0]) / (1 + errors)) ** 2
    assert scale[0] == 1
    assert scale == pytest.approx(expected, rel=1e-6)


def test_trim_gives_up():
    with pytest.raises(ladder_trim.TrimError):
        ladder_trim.trim(lambda scale: binary([0, 0.1, 0, 0, 0, 0, 0]) * (1 + 0 * scale), steps=2)


def test_parse_bits():
    text = "Circuit: ladder split\nbits 1e-7 2e-7 4e-7 8e-7 1.6e-6 3.2e-6 6.4e-6\n"
    assert ladder_trim.parse_bits(text) == pytest.approx(1e-7 * 2.0 ** np.arange(7))


@pytest.mark.parametrize("text", [
    "",
    "bits 1e-7 2e-7 4e-7\n",
    "bits 1e-7 2e-7 4e-7 8e-7 1.6e-6 3.2e-6 garbled\n",
    "bits 1e-7 2e-7 4e-7 8e-7 1.6e-6 3.2e-6 -6.4e-6\n",
    "Error: no such vector i(vd3)\nbits 1e-7 2e-7 4e-7 8e-7 1.6e-6 3.2e-6 6.4e-6\n",
    "Note: Transient op started\nbits 1e-7 2e-7 4e-7 8e-7 1.6e-6 3.2e-6 6.4e-6\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(ladder_trim.TrimError):
        ladder_trim.parse_bits(text)


def test_unknown_process_fails():
    with pytest.raises(ladder_trim.TrimError):
        ladder_trim.kit_section("nokit")


def test_deck_holds_ladder_and_switches():
    text = ladder_trim.deck("tt", 48, 9.6, np.ones(7))
    assert text.count("sky130_fd_pr__pfet_01v8_lvt") == 29
    assert "vd6 d6 0 0.225" in text
