"""Fit of the trim loop parameters from block runs, and the run of a failing deck."""

import math
import shutil

import pytest

from conftest import ROOT

import importlib.util

SPEC = importlib.util.spec_from_file_location("lrr", ROOT / "scripts" / "lrr.py")
lrr = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lrr)


LOADS = {"ia": (0.96, 1.0), "ib": (0.97, 1.0), "ic": (1.0, 0.96),
         "qa": (1.0, 0.95), "qb": (1.0, 0.97), "qc": (0.95, 1.0)}


def block_runs(axis_i=40.0, axis_q=130.0, lag=20.0, step_mv=0.8, offsets=(0.1e-3, -0.2e-3),
               half_mv=-0.4, group_steps=None, bit_currents=None):
    """Figures that the three decks would print for a known plant. Each group's value with the LO
    running is its open-circuit value times the mean of its load factors in states B and C."""
    top = {}
    for group in lrr.GROUPS:
        base = -20.0 if group.startswith("i") else -12.0
        step = step_mv * (group_steps or {}).get(group, 1.0)
        load_b, load_c = LOADS[group]
        scale = 2 / (load_b + load_c)
        for code in lrr.CODES:
            top[f"net {group} b{code}"] = load_b * scale * (base + step * code)
        for code in (0, 63):
            top[f"net {group} c{code}"] = load_c * scale * (base + step * code)
        top[f"net {group} den32"] = load_b * scale * (base + step * 32 + half_mv)
    for channel in "iq":
        for bit in range(6):
            top[f"ibit {channel} {bit}"] = 0.1 * 2 ** bit * (bit_currents or {}).get((channel, bit), 1.0)
    top.update(path_i_re=100.0, path_i_im=-100.0, path_q_re=100.0, path_q_im=-100.0,
               source_i=1000.0, source_q=500.0, bb_gain_i=0.9, bb_gain_q=0.8,
               detector_level=0.75)

    # Held differences: direct steps at 0, 90 and 180 deg of tone delay, then 0 swapped
    amplitude, stage_gain, peak = 4e-3, 50.0, 10e-3
    direct, swapped = offsets
    held = []
    for axis, frame in ((axis_i, 0.0), (axis_q, 90.0)):
        relative = math.radians(axis - frame - lag)
        held += [direct + amplitude * math.cos(math.radians(phase) - relative) for phase in (0, 90, 180)]
        held.append(swapped - amplitude * math.cos(-relative))
    held += [stage_gain, lag, peak]
    detector = {f"held {k}": value for k, value in enumerate(held)}
    return top, detector, {"comparator_offset_mv": -3.5}


def test_known_plant():
    print("fitting a plant with known axes, gains, offsets and group loads")
    parameters, figures = lrr.fit(*block_runs())
    assert parameters["axis_i_deg"] == pytest.approx(40.0, abs=1e-9)
    assert parameters["axis_q_deg"] == pytest.approx(130.0, abs=1e-9)
    assert parameters["det_i_gain"] == pytest.approx(20.0)
    assert parameters["det_q_gain"] == pytest.approx(20.0)
    assert parameters["det_i_offset_direct_mv"] == pytest.approx(5.0)
    assert parameters["det_i_offset_swapped_mv"] == pytest.approx(-10.0)
    assert parameters["det_q_offset_swapped_mv"] == pytest.approx(-10.0)
    spread = 1 + 10 / 7 * math.cos(math.pi / 4)
    assert parameters["path_i_gain"] == pytest.approx(4 / math.pi * spread * math.sqrt(2) * 0.1)
    assert parameters["path_q_gain"] == pytest.approx(2 * parameters["path_i_gain"])
    assert parameters["path_i_lag_deg"] == pytest.approx(45.0)
    assert parameters["path_q_lag_deg"] == pytest.approx(135.0)
    assert parameters["carrier_i_v"] == pytest.approx(0.27)
    assert parameters["carrier_q_v"] == pytest.approx(0.24)
    assert parameters["step_ib_3"] == pytest.approx(6.4)
    assert parameters["base_qc"] == pytest.approx(-12.0)
    assert parameters["half_ia"] == pytest.approx(-0.4)
    assert parameters["half_qc"] == pytest.approx(-0.4)
    assert parameters["comparator_offset_mv"] == -3.5
    assert figures["lsb_net_mv"] == pytest.approx(0.8)
    assert figures["det_offset_split_mv"] == pytest.approx(7.5)

    # One LSB on every group of a channel moves its centre value by one LSB, so at A - B it is
    # the path gain, the detector gain and the cosine of the angle between leak and axis
    along = math.cos(math.radians(parameters["axis_i_deg"] - parameters["path_i_lag_deg"]))
    expected = 1000 * 20.0 * 1e-3 * parameters["path_i_gain"] * 0.8 * abs(along)
    assert figures["lsb_step_ab_mv"] == pytest.approx(expected)
    assert figures["det_offset_split_mv"] == pytest.approx(1000 * 50.0 * 0.15e-3)
    assert figures["det_offset_split_lsb"] == pytest.approx(figures["det_offset_split_mv"] / expected)


def test_frozen_state_alone_is_not_used():
    # State B alone would read group ia's steps 2 % low; the fit takes the mean of B and C
    top, detector, comparator = block_runs()
    parameters, _ = lrr.fit(top, detector, comparator)
    frozen = (top["net ia b63"] - top["net ia b0"]) / 63
    print(f"state B alone {frozen:.4f} mV, fitted {parameters['step_ia_0']:.4f} mV")
    assert frozen == pytest.approx(0.8 * 0.96 / 0.98)
    assert parameters["step_ia_0"] == pytest.approx(0.8)


@pytest.mark.parametrize("group, factor, fails", [("ib", 1.02, True), ("qc", 0.98, True),
                                                  ("ia", 1.008, False)])
def test_group_step_difference(group, factor, fails):
    # A channel's three group full-scale steps must agree within 1 %
    print(f"group {group}'s steps scaled by {factor}")
    runs = block_runs(group_steps={group: factor})
    if fails:
        with pytest.raises(lrr.Failure, match="differ by"):
            lrr.fit(*runs)
    else:
        lrr.fit(*runs)


def test_bit_steps_follow_their_currents():
    # Bit 2 of the I DAC 10 % strong and bit 0 of the Q DAC 10 % weak: the full-scale step holds
    # and each bit takes its current's share of it
    currents = {("i", 2): 1.1, ("q", 0): 0.9}
    top, detector, comparator = block_runs(bit_currents=currents)
    for group in lrr.GROUPS:
        total = 63.4 if group.startswith("i") else 62.9
        top[f"net {group} b32"] = top[f"net {group} b0"] + (top[f"net {group} b63"] - top[f"net {group} b0"]) * 32 / total
    parameters, _ = lrr.fit(top, detector, comparator)
    print(f"I steps {[round(parameters[f'step_ib_{bit}'], 4) for bit in range(6)]} mV")
    assert sum(parameters[f"step_ib_{bit}"] for bit in range(6)) == pytest.approx(0.8 * 63)
    assert parameters["step_ib_2"] / parameters["step_ib_1"] == pytest.approx(2 * 1.1)
    assert parameters["step_qa_0"] / parameters["step_qa_1"] == pytest.approx(0.9 / 2)


def test_axes_in_every_quadrant():
    # Unequal axes in both sets, one past 180 deg, so a swapped sine or cosine shows
    for axis_i, axis_q in ((-70.0, 95.0), (170.0, 300.0)):
        print(f"fitting axes {axis_i} and {axis_q} deg")
        parameters, _ = lrr.fit(*block_runs(axis_i=axis_i, axis_q=axis_q))
        assert math.cos(math.radians(parameters["axis_i_deg"] - axis_i)) == pytest.approx(1.0)
        assert math.cos(math.radians(parameters["axis_q_deg"] - axis_q)) == pytest.approx(1.0)


def test_missing_figure_fails():
    top, detector, comparator = block_runs()
    del top["net qa b32"]
    with pytest.raises(lrr.Failure, match="net qa b32"):
        lrr.fit(top, detector, comparator)
    top, detector, comparator = block_runs()
    del top["ibit q 4"]
    with pytest.raises(lrr.Failure, match="ibit q 4"):
        lrr.fit(top, detector, comparator)
    top, detector, comparator = block_runs()
    with pytest.raises(lrr.Failure, match="comparator_offset_mv"):
        lrr.fit(top, detector, {})


def test_garbled_figure_fails():
    top, detector, comparator = block_runs()
    detector["held 5"] = float("nan")
    with pytest.raises(lrr.Failure, match="held 5"):
        lrr.fit(top, detector, comparator)


def test_bits_that_do_not_add_up_fail():
    top, detector, comparator = block_runs()
    top["net ib b63"] += 0.5
    with pytest.raises(lrr.Failure, match="do not add up"):
        lrr.fit(top, detector, comparator)


@pytest.mark.parametrize("deck", ["unknown_cell.sp", "silent.sp"])
def test_failing_deck(tmp_path, deck):
    # A deck that ngspice rejects, or one that prints no figure, stops the run
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    with pytest.raises(lrr.Failure):
        lrr.run_deck(ROOT / "tests" / "cases" / "chain" / deck, {}, tmp_path,
                     tmp_path / "header.spice", tmp_path / "cells.spice")
