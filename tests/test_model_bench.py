"""Tests of tools/model_bench.py"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench  # noqa: E402
from linearity import SweepError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LSB = 155e-9


def outputs(offsets=None):
    """Four ideal outputs, with offsets in LSB added at (output, code) places."""
    current = LSB * np.arange(128)
    points = {f"i{k}": current.copy() for k in range(4)}
    for (output, code), lsb in (offsets or {}).items():
        points[f"i{output}"][code] += lsb * LSB
    return points


def test_agreement_of_equal_sweeps_is_zero():
    assert model_bench.agreement(outputs(), outputs()) < 1e-9


@pytest.mark.parametrize("offsets, expected", [
    ({(2, 40): 0.3, (0, 90): -0.1}, 0.3),
    ({(2, 40): -0.1, (0, 90): 0.3}, 0.3),
    ({(3, 100): -0.45}, 0.45),
])
def test_agreement_is_the_worst_miss(offsets, expected):
    assert model_bench.agreement(outputs(), outputs(offsets)) == pytest.approx(expected, rel=1e-6)


def test_agreement_is_in_the_transistors_lsb():
    # a model at twice the current misses code 127 by 127 LSB
    model = {name: 2 * value for name, value in outputs().items()}
    assert model_bench.agreement(outputs(), model) == pytest.approx(127, rel=1e-9)


def write_generator(folder, i0, idd0, ifs, iddfs, slope, log="No. of Data Rows : 15\n"):
    np.savetxt(os.path.join(folder, "model_points.txt"), [[1.8, i0, idd0, ifs, iddfs]])
    vout = np.arange(0.5, 1.2001, 0.05)
    np.savetxt(os.path.join(folder, "model_compliance.txt"),
               np.column_stack([vout, vout, ifs * (1 + slope * (vout - 0.85))]))
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


def test_generator_terms(tmp_path):
    write_generator(tmp_path, 1.5e-9, 27e-6, 19.6e-6, 30e-6, 0.002)
    terms = model_bench.generator_terms(str(tmp_path))
    assert terms["i_fs"] == pytest.approx(19.6e-6)
    assert terms["i_leak"] == pytest.approx(1.5e-9)
    assert terms["idd_0"] == pytest.approx(27e-6)
    assert terms["idd_fs"] == pytest.approx(30e-6)
    assert terms["lambda"] == pytest.approx(0.002, rel=1e-6)


def test_generator_terms_keep_the_sign_of_lambda(tmp_path):
    write_generator(tmp_path, 1.5e-9, 27e-6, 19.6e-6, 30e-6, -0.004)
    assert model_bench.generator_terms(str(tmp_path))["lambda"] == pytest.approx(-0.004, rel=1e-6)


def test_generator_without_full_scale_fails(tmp_path):
    write_generator(tmp_path, 1.5e-9, 27e-6, 0.0, 30e-6, 0.002)
    with pytest.raises(SweepError):
        model_bench.generator_terms(str(tmp_path))


def test_garbled_generator_table_fails(tmp_path):
    write_generator(tmp_path, 1.5e-9, 27e-6, 19.6e-6, 30e-6, 0.002)
    with open(os.path.join(CASES, "model_points_garbled.txt")) as source:
        text = source.read()
    with open(os.path.join(tmp_path, "model_points.txt"), "w") as handle:
        handle.write(text)
    with pytest.raises(SweepError):
        model_bench.generator_terms(str(tmp_path))


def test_missing_model_sweep_fails(tmp_path):
    with open(os.path.join(tmp_path, "run.log"), "w") as handle:
        handle.write("No. of Data Rows : 128\n")
    with pytest.raises(SweepError):
        model_bench.read_model_sweep(str(tmp_path))


def test_deck_keeps_the_top_level_and_drops_listed_cells(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include $ROOT/cells/codebias_ref.spice\n"
                    ".include $ROOT/cells/codebias_core.spice\n"
                    ".include $ROOT/cells/codebias.spice\nvdd VDD 0 {vdd}\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* CODEBIAS_REF, extracted by Magic\n.subckt codebias_ref VDD VSS PB\n.ends\n"
                     ".SUBCKT codebias_ladder TOP NODE\n.ends\n")
    text = model_bench.deck_text(str(deck), "/project", "/run/header.spice", str(cells))
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /run/header.spice", f".include {cells}"]
    assert ".include /project/cells/codebias.spice" in lines
    assert ".include /project/cells/codebias_core.spice" in lines
    assert not any("codebias_ref" in line for line in lines)


def test_deck_with_a_netlist_of_no_cell_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include $ROOT/cells/codebias_core.spice\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* nothing here\n")
    with pytest.raises(SweepError):
        model_bench.deck_text(str(deck), "/project", "/run/header.spice", str(cells))
    with pytest.raises(OSError):
        model_bench.deck_text(str(deck), "/project", "/run/header.spice", str(tmp_path / "none"))


def test_model_card_carries_every_parameter():
    terms = {"i_fs": 19.6e-6, "i_leak": 1e-9, "idd_0": 27e-6, "idd_fs": 30e-6, "lambda": 0.001}
    card = model_bench.model_card(terms, [0.01 * k for k in range(7)], 0.0009, 51.3e-6)
    assert card.startswith(".model codebias_card codebias\n")
    for field in ("i_fs=1.96", "e6=6.0", "g=9.0", "lambda=1.0", "v_out=0.85", "idd_fs=3.0",
                  "tau=5.13"):
        assert field in card


# code step 0 to 64
EDGE = model_bench.STEP_EDGE


def step(tau, before=75e-12, swing=64 * LSB, end=600e-6, points=6001, delay=0.0):
    """A first-order step of OUT0 at the edge, optionally held back by delay."""
    time = np.linspace(0, end, points)
    since = np.clip(time - EDGE - delay, 0, None)
    return time, before + swing * (1 - np.exp(-since / tau))


def test_settling_of_a_first_order_step():
    # 0.25 LSB of a 64 LSB step is left after tau ln(256)
    time, current = step(50e-6)
    assert model_bench.settling(time, current) == pytest.approx(50e-6 * np.log(256), abs=0.2e-6)


def test_settling_counts_from_the_edge():
    time, current = step(20e-6, delay=30e-6)
    assert model_bench.settling(time, current) == pytest.approx(30e-6 + 20e-6 * np.log(256),
                                                                abs=0.2e-6)


def test_settling_is_the_last_exit_from_the_band():
    # a slew to the final level, a 0.4 LSB overshoot and a slow return: the return sets the time
    time = np.linspace(0, 600e-6, 6001)
    ramp = np.clip((time - EDGE) / 180e-6, 0, 1) * 64 * LSB
    overshoot = 0.4 * LSB * np.where(time > 190e-6, np.exp(-(time - 190e-6) / 20e-6), 0)
    expected = 190e-6 + 20e-6 * np.log(0.4 / 0.25) - EDGE
    assert model_bench.settling(time, ramp + overshoot) == pytest.approx(expected, abs=0.2e-6)


def test_time_constant_gives_back_the_settling():
    assert model_bench.time_constant(50e-6 * np.log(256)) == pytest.approx(50e-6, rel=1e-12)
    assert model_bench.time_constant(284.35e-6) == pytest.approx(51.28e-6, rel=1e-3)


def test_faster_and_slower_steps_keep_their_order():
    fast = model_bench.settling(*step(20e-6))
    slow = model_bench.settling(*step(40e-6))
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_falling_step_fails():
    time, current = step(20e-6, before=64 * LSB, swing=-64 * LSB)
    with pytest.raises(SweepError):
        model_bench.settling(time, current)


def test_unsettled_step_fails():
    # tau 200 us leaves 3.2 LSB moving at 600 us
    with pytest.raises(SweepError):
        model_bench.settling(*step(200e-6))


def test_step_without_the_edge_fails():
    time, current = step(20e-6)
    keep = time > 2 * EDGE
    with pytest.raises(SweepError):
        model_bench.settling(time[keep], current[keep])


def write_step(folder, time, current, log="No. of Data Rows : 6001\n"):
    np.savetxt(os.path.join(folder, "model_step_out0.txt"), np.column_stack([time, current]))
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


def test_read_step_gives_the_table(tmp_path):
    write_step(tmp_path, *step(30e-6))
    time, current = model_bench.read_step(str(tmp_path))
    assert len(time) == 6001
    assert model_bench.settling(time, current) == pytest.approx(30e-6 * np.log(256), abs=0.2e-6)


def test_garbled_step_table_fails(tmp_path):
    write_step(tmp_path, *step(30e-6))
    with open(os.path.join(CASES, "model_step_garbled.txt")) as source:
        (tmp_path / "model_step_out0.txt").write_text(source.read())
    with pytest.raises(SweepError):
        model_bench.read_step(str(tmp_path))


def test_missing_step_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 6001\n")
    with pytest.raises(SweepError):
        model_bench.read_step(str(tmp_path))


def test_step_with_a_failed_point_fails(tmp_path):
    write_step(tmp_path, *step(30e-6), log="doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(SweepError):
        model_bench.read_step(str(tmp_path))
