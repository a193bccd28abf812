import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def headroom(log):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "headroom.py"), "--log", str(log)],
                          capture_output=True, text=True, timeout=60)
    values = [float(line.split(" = ")[1]) for line in done.stdout.splitlines() if line.startswith("headroom_min_v")]
    return done.returncode, values, done.stdout + done.stderr


@pytest.mark.parametrize("case, worst, device", [("headroom_worst_late", -0.04, "xtail"), ("headroom_worst_early", 0.02, "xload")])
def test_smallest_margin_of_conducting_devices(case, worst, device):
    code, values, text = headroom(CASES / f"{case}.log")
    assert code == 0, text
    assert values == [pytest.approx(worst)]
    listed = [line for line in text.splitlines() if "mV" in line]
    assert device in listed[0]
    assert not any("xoff" in line or "xsw" in line for line in listed)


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
