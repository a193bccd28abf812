"""Trim loop model: the DR5 case, the detector axes at the band edges, and the logic bench."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "choir_trim_loop.sv"
LOGIC = ROOT / "rtl" / "choir_trim.sv"
GROUPS = ("ia", "ib", "ic", "qa", "qb", "qc")


def plant(lsb_mv, null_i, null_q, lag_i, axis_error_deg=0.0, comparator_offset_mv=0.0,
          carrier_v=0.3, split_mv=0.0):
    """Parameters of an ideal plant: equal groups, binary bits, a half-unit cell of half an LSB,
    unit path gains. split_mv is half the detector's direct offset less its swapped one."""
    parameters = {}
    for group in GROUPS:
        null = null_i if group.startswith("i") else null_q
        parameters[f"base_{group}"] = -lsb_mv * null
        parameters[f"half_{group}"] = -lsb_mv / 2
        for bit in range(6):
            parameters[f"step_{group}_{bit}"] = lsb_mv * 2 ** bit
    parameters.update(
        path_i_gain=1.0, path_q_gain=1.0, path_i_lag_deg=lag_i, path_q_lag_deg=lag_i + 90.0,
        carrier_i_v=carrier_v, carrier_q_v=carrier_v,
        axis_i_deg=lag_i + axis_error_deg, axis_q_deg=lag_i + 90.0 + axis_error_deg,
        det_i_gain=30.0, det_q_gain=30.0,
        det_i_offset_direct_mv=split_mv, det_i_offset_swapped_mv=-split_mv,
        det_q_offset_direct_mv=split_mv, det_q_offset_swapped_mv=-split_mv,
        detector_level_v=0.7, comparator_offset_mv=comparator_offset_mv)
    return parameters


def run_model(parameters, folder):
    """Write the parameter file that the fit would write, then run the model with choir_trim."""
    lines = [f"localparam real {name} = {value:.9e};" for name, value in sorted(parameters.items())]
    (folder / "lrr_parameters.svh").write_text("\n".join(lines) + "\n")
    image = folder / "choir_trim_loop.vvp"
    print("compiling the model with choir_trim")
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), str(MODEL),
                    str(LOGIC)], check=True)
    print("running the model")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    print(run.stdout)
    assert run.returncode == 0 and "ERROR" not in run.stdout
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", run.stdout, re.MULTILINE))
    codes = re.search(r"codes (\d+) (\d+) after trim", run.stdout)
    assert codes, "the model printed no codes"
    return {name: float(value) for name, value in figures.items()}, tuple(map(int, codes.groups()))


def test_dr5_residual(tmp_path):
    # Both axes 0.97 LSB above a code, no comparator offset, the LSB 9 % above 1.1 mV as at
    # slow_cold. A sign-only search would stop at the code below and leave 0.97 LSB on each axis;
    # judged half an LSB low, every trial ends at the nearer code, 0.03 LSB from the null.
    lsb = 1.1 * 1.09
    figures, codes = run_model(plant(lsb, 20.97, 40.97, lag_i=40.0), tmp_path)
    assert codes == (21, 41)
    expected = 20 * math.log10(300.0 / (math.sqrt(2) * 0.03 * lsb))
    print(f"LRR {figures['lrr_db']:.2f} dB, expected {expected:.2f} dB")
    assert figures["lrr_db"] == pytest.approx(expected, abs=0.01)
    assert figures["lrr_db"] >= 40.0


@pytest.mark.parametrize("comparator_lsb, split_lsb", [(1 / 3, 0.0), (-1 / 3, 0.0), (0.0, -1 / 3),
                                                      (0.0, 1 / 3), (1 / 6, -1 / 6)])
@pytest.mark.parametrize("null_i, null_q", [(20.17, 40.83), (33.5, 29.52), (12.82, 51.18)])
def test_one_sided_offsets(tmp_path, comparator_lsb, split_lsb, null_i, null_q):
    # One-sided offsets of a third of one LSB's step at A - B: the comparator's offset, the
    # detector's direct-against-swapped offset, or both. Each axis must end within 0.83 LSB.
    lsb = 1.05
    step_ab_mv = 30.0 * lsb
    figures, codes = run_model(plant(lsb, null_i, null_q, lag_i=67.0,
                                     comparator_offset_mv=comparator_lsb * step_ab_mv,
                                     split_mv=split_lsb * step_ab_mv), tmp_path)
    errors = (codes[0] - null_i, codes[1] - null_q)
    print(f"codes {codes}, errors {errors[0]:+.2f} and {errors[1]:+.2f} LSB, "
          f"LRR {figures['lrr_db']:.1f} dB")
    assert max(abs(error) for error in errors) <= 0.5 + 1 / 3 + 1e-6


def recorded_axes():
    """Detector axes at 432 and 864 MHz from runs/long.txt; without it, the 600 MHz axes."""
    long_runs = ROOT / "runs" / "long.txt"
    if long_runs.exists():
        axes = [float(value) for value in
                re.findall(r"axis_[iq]_deg\s*=\s*([-+0-9.eE]+)", long_runs.read_text())]
        if axes:
            print(f"band-edge axes from runs/long.txt: {axes}")
            return axes
    readme = (ROOT / "README.md").read_text()
    row = re.search(r"^\| detector axis.*\| det_axis \|(.*)$", readme, re.MULTILINE)
    assert row, "no detector axis recorded"
    axes = [float(value) for value in re.findall(r"[-+]?\d+\.\d+", row.group(1))]
    print(f"runs/long.txt holds no band-edge axis, so the 600 MHz axes are used: {axes}")
    return axes


@pytest.mark.parametrize("lag_error_deg", [-24.0, 24.0])
def test_band_edge_axes(tmp_path, lag_error_deg):
    # Each recorded axis with the leak's direction 24 degrees to either side, the band edges'
    # budget, from an untrimmed leak near the end of the DAC's range on both axes: three passes
    # must reach 40 dB
    for index, axis in enumerate(recorded_axes()):
        folder = tmp_path / f"axis{index}"
        folder.mkdir()
        lag = axis + lag_error_deg
        figures, codes = run_model(plant(1.1, 57.3, 8.6, lag_i=lag, axis_error_deg=-lag_error_deg,
                                         comparator_offset_mv=2.0), folder)
        print(f"axis {axis} deg, leak at {lag} deg: codes {codes}, LRR {figures['lrr_db']:.1f} dB")
        assert figures["lrr_db"] >= 40.0


def test_logic_bench(tmp_path):
    # The logic bench around the model passes and leaves no output unknown
    image = tmp_path / "logic_bench.vvp"
    sources = [LOGIC, MODEL, ROOT / "tests" / "logic" / "logic_bench.sv"]
    print("compiling the logic bench")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-DCHOIR_PLANT_ONLY", "-o", str(image),
                    *map(str, sources)], check=True)
    print("running the logic bench")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    for line in run.stdout.splitlines():
        if not line.startswith("  ok"):
            print(line)
    assert re.search(r"^failures = 0$", run.stdout, re.MULTILINE)
    assert re.search(r"^unknown_outputs = 0$", run.stdout, re.MULTILINE)
