import math
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import tones  # noqa: E402


def figures(*arguments):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "tones.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)
    printed = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return done.returncode, printed, done.stderr


# Known tones through ngspice

def test_transmit_levels(spice_log):
    code, printed, _ = figures("tx", "--log", spice_log("tones_tx"))
    assert code == 0
    assert printed["fund_dbm"] == [pytest.approx(10 * math.log10(0.1 ** 2 / 200 / 1e-3), abs=0.02)]
    assert printed["hrr3_db"] == [pytest.approx(40.0, abs=0.05)]
    assert printed["hrr5_db"] == [pytest.approx(20 * math.log10(0.1 / 0.0002), abs=0.05)]
    assert printed["image_dbc"] == [pytest.approx(20 * math.log10(0.003 / 0.1), abs=0.05)]
    assert printed["lo_dbc"] == [pytest.approx(20 * math.log10(0.0005 / 0.1), abs=0.05)]
    assert printed["cpu_s_per_ns"][0] > 0


@pytest.mark.parametrize("case, expected", [("tones_tx", 20 * math.log10(1.5 / 150)), ("tones_image", -40.0)])
def test_follower_takes_the_largest_2flo_product(spice_log, case, expected):
    code, printed, _ = figures("tx", "--log", spice_log(case), "--follower", "vfollow")
    assert code == 0
    assert printed["follower_2flo_dbc"] == [pytest.approx(expected, abs=0.05)]


def test_carrier_is_read_above_the_lo_not_below(spice_log):
    code, printed, _ = figures("tx", "--log", spice_log("tones_image"))
    assert code == 0
    assert printed["fund_dbm"] == [pytest.approx(10 * math.log10(0.05 ** 2 / 200 / 1e-3), abs=0.02)]
    assert printed["image_dbc"] == [pytest.approx(6.02, abs=0.05)]
    assert printed["hrr5_db"] == [pytest.approx(20 * math.log10(0.05 / 0.001), abs=0.05)]


@pytest.mark.parametrize("case, tones_mv", [("tones_im3_low", (60, 40)), ("tones_im3_high", (40, 60))])
def test_intermodulation_takes_the_worse_product_against_the_weaker_tone(spice_log, case, tones_mv):
    code, printed, _ = figures("im3", "--log", spice_log(case))
    assert code == 0
    expected = [10 * math.log10((mv / 1000) ** 2 / 200 / 1e-3) for mv in tones_mv]
    assert printed["tone_dbm"] == [pytest.approx(value, abs=0.02) for value in expected]
    assert printed["im3_dbc"] == [pytest.approx(20 * math.log10(0.4 / 40), abs=0.05)]


# Garbled and missing input

def test_missing_log_fails(tmp_path):
    code, printed, error = figures("tx", "--log", tmp_path / "none.log")
    assert code != 0 and not printed and "no log" in error


def test_log_without_table_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: nothing\nsim_ns = 200\n")
    code, printed, _ = figures("tx", "--log", log)
    assert code != 0 and not printed


@pytest.mark.parametrize("case", ["fourier_truncated.log", "fourier_garbled.log", "fourier_nan.log"])
def test_damaged_table_fails(case):
    code, printed, error = figures("tx", "--log", CASES / case)
    assert code != 0 and not printed, error


def test_tone_off_the_grid_fails():
    table = {frequency * 7e6: 1.0 for frequency in range(500)}
    with pytest.raises(tones.MeasureError, match="grid"):
        tones.transmit(table, 600e6, 10e6)


def test_tone_above_the_table_fails():
    table = {frequency * 10e6: 1.0 for frequency in range(200)}
    with pytest.raises(tones.MeasureError, match="above"):
        tones.transmit(table, 600e6, 10e6)


def test_table_of_another_signal_is_not_taken(spice_log):
    with pytest.raises(tones.MeasureError, match="no Fourier table"):
        tones.read_table(spice_log("tones_tx").read_text(), "v(rfp)")
