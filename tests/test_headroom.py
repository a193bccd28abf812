import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def headroom(log, switches="headroom_switches"):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "headroom.py"), "--log", str(log),
                           "--switches", str(CASES / f"{switches}.txt")],
                          capture_output=True, text=True, timeout=60)
    values = [float(line.split(" = ")[1]) for line in done.stdout.splitlines() if line.startswith("headroom_min_v")]
    return done.returncode, values, done.stdout + done.stderr


@pytest.mark.parametrize("case, switches, worst, device", [
    ("headroom_worst_late", "headroom_switches", -0.04, "xtail"),
    ("headroom_worst_early", "headroom_no_switches", 0.02, "xload"),
])
def test_smallest_margin_of_conducting_devices(case, switches, worst, device):
    code, values, text = headroom(CASES / f"{case}.log", switches)
    assert code == 0, text
    assert values == [pytest.approx(worst)]
    listed = [line for line in text.splitlines() if "mV" in line]
    assert device in listed[0]
    assert not any("xoff" in line or "xsw" in line for line in listed)


def test_unnamed_device_in_triode_counts():
    code, values, text = headroom(CASES / "headroom_worst_late.log", "headroom_no_switches")
    assert code == 0, text
    assert values == [pytest.approx(-0.10)]
    listed = [line for line in text.splitlines() if "mV" in line]
    assert "xsw" in listed[0]


def test_stale_switch_list_fails():
    code, values, text = headroom(CASES / "headroom_worst_late.log", "headroom_stale_switches")
    assert code != 0 and not values
    assert "xgone" in text


def test_missing_switch_list_fails():
    code, values, _ = headroom(CASES / "headroom_worst_late.log", "headroom_absent")
    assert code != 0 and not values


@pytest.mark.parametrize("case", ["headroom_unknown", "headroom_no_vsat"])
def test_damaged_table_fails(case):
    code, values, _ = headroom(CASES / f"{case}.log")
    assert code != 0 and not values


def test_missing_log_fails(tmp_path):
    code, values, _ = headroom(tmp_path / "run.log")
    assert code != 0 and not values


def test_log_without_transistors_fails():
    code, values, _ = headroom(CASES / "settle_garbled.txt")
    assert code != 0 and not values
