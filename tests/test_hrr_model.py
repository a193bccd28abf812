import cmath
import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

WEIGHTS = [2, 3, 2]
UNITS = [5, 7, 5]


def pin(channel, group, path):
    return (path + 6 + group + 2 * channel) % 8


def reference(conductance, gains):
    """Carrier, HRR3 and HRR5 of the staircase by direct sums, with flat responses."""
    def tone(n, sideband):
        total = 0j
        for channel in range(2):
            base = 1 if channel == 0 else 1j
            if sideband < 0:
                base = base.conjugate()
            for group in range(3):
                weights = conductance[channel][group]
                stair = sum(weight * cmath.exp(-1j * n * 2 * math.pi * (pin(channel, group, path) / 8 + 0.25))
                            for path, weight in enumerate(weights)) / sum(weights)
                stair *= 4 / (n * math.pi) * (-1) ** ((n - 1) // 2)
                total += 0.15 * base * stair * gains[channel][group]
        return abs(total)
    carrier = tone(1, 1)
    return (10 * math.log10(carrier ** 2 / 200 / 1e-3), 20 * math.log10(carrier / tone(3, -1)),
            20 * math.log10(carrier / tone(5, 1)))


def run_model(tmp_path, conductance, gains):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus is not on PATH")
    lines = ["flo = 600e6;", "fbb = 10e6;", "biquad_gain_db = 0.0;", "biquad_f0 = 1e15;", "biquad_q = 0.7071;"]
    for channel in range(2):
        for group in range(3):
            for path in range(3):
                lines.append(f"conductance[{channel}][{group}][{path}] = {conductance[channel][group][path]!r};")
                lines.append(f"pin[{channel}][{group}][{path}] = {pin(channel, group, path)};")
            for tone in range(3):
                lines.append(f"response_re[{channel}][{group}][{tone}] = {gains[channel][group]!r};")
                lines.append(f"response_im[{channel}][{group}][{tone}] = 0.0;")
    (tmp_path / "choir_rf_params.svh").write_text("\n".join(lines) + "\n")
    binary = tmp_path / "choir_rf.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(binary), str(ROOT / "model" / "choir_rf.sv")],
                   check=True, capture_output=True, text=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=60)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return float(printed["model_fund_dbm"]), float(printed["hrr3_db"]), float(printed["hrr5_db"])


def ideal():
    conductance = [[[float(weight) for weight in WEIGHTS] for _ in range(3)] for _ in range(2)]
    gains = [[float(units) for units in UNITS] for _ in range(2)]
    return conductance, gains


def test_ideal_weights(tmp_path):
    conductance, gains = ideal()
    carrier, hrr3, hrr5 = run_model(tmp_path, conductance, gains)
    assert hrr3 > 80
    assert hrr5 > 80
    expected = reference(conductance, gains)
    assert carrier == pytest.approx(expected[0], abs=0.001)
    assert hrr3 == pytest.approx(expected[1], abs=0.01)
    assert hrr5 == pytest.approx(expected[2], abs=0.01)


def test_one_driver_group_error(tmp_path):
    conductance, gains = ideal()
    gains[0][0] *= 1.05
    _, hrr3, hrr5 = run_model(tmp_path, conductance, gains)
    expected = reference(conductance, gains)
    assert hrr3 == pytest.approx(expected[1], abs=0.01)
    assert hrr5 == pytest.approx(expected[2], abs=0.01)
    assert hrr3 < run_model(tmp_path, *ideal())[1] - 3


def test_centre_path_open(tmp_path):
    # A group without its centre path keeps only its two outer taps, so HRR3 drops to about 30 dB
    conductance, gains = ideal()
    conductance[0][1][1] = 1e-9
    _, hrr3, _ = run_model(tmp_path, conductance, gains)
    assert hrr3 == pytest.approx(reference(conductance, gains)[1], abs=0.01)
    assert 20 < hrr3 < 40
