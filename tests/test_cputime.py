import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def cputime(folder):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "cputime.py")], capture_output=True, text=True,
                          timeout=60, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    values = [float(line.split(" = ")[1]) for line in done.stdout.splitlines() if line.startswith("cpu_s_per_ns")]
    return done.returncode, values


def test_time_per_nanosecond(tmp_path):
    (tmp_path / "run.log").write_text("sim_ns = 2.000000e+02\nTotal analysis time (seconds) = 860.5\n")
    assert cputime(tmp_path) == (0, [pytest.approx(4.3025)])


def test_last_analysis_time_is_taken(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1.0\nsim_ns = 1.6e+02\n"
                                      "Total analysis time (seconds) = 640\n")
    assert cputime(tmp_path) == (0, [pytest.approx(4.0)])


def test_missing_log_fails(tmp_path):
    code, values = cputime(tmp_path)
    assert code != 0 and not values


def test_log_without_time_fails(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "settle_garbled.txt").read_text())
    code, values = cputime(tmp_path)
    assert code != 0 and not values
