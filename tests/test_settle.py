import math
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

START = 10e-9


def write_run(path, constants, finals=(0.5, 0.8), stop=3e-6, steps=3000):
    """Nodes stepping from 0 V at START to their finals, each with its own time constant."""
    with path.open("w") as out:
        for step in range(steps + 1):
            time = stop * step / steps
            words = []
            for constant, final in zip(constants, finals):
                value = 0.0 if time < START else final * (1 - math.exp(-(time - START) / constant))
                words += [f"{time:.9e}", f"{value:.9e}"]
            out.write(" ".join(words) + "\n")


def settle(folder, *files, names="nb,cm"):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "settle.py"), *files, "--names", names,
                           "--start", str(START)], capture_output=True, text=True, cwd=folder, timeout=60,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    values = [float(line.split(" = ")[1]) for line in done.stdout.splitlines() if line.startswith("settle_ns")]
    return done.returncode, values, done.stdout + done.stderr


@pytest.mark.parametrize("constants, slowest", [((100e-9, 300e-9), "cm"), ((300e-9, 100e-9), "nb")])
def test_slowest_node_sets_the_time(tmp_path, constants, slowest):
    write_run(tmp_path / "run.txt", constants)
    code, values, text = settle(tmp_path, "run.txt")
    assert code == 0, text
    assert values == [pytest.approx(300e-9 * math.log(100) * 1e9, rel=0.01)]
    assert f": {slowest}" in text


def test_each_run_is_printed(tmp_path):
    write_run(tmp_path / "zero.txt", (100e-9, 200e-9))
    write_run(tmp_path / "rails.txt", (400e-9, 100e-9), stop=6e-6, steps=6000)
    code, values, text = settle(tmp_path, "zero.txt", "rails.txt")
    assert code == 0, text
    assert values == [pytest.approx(200 * math.log(100), rel=0.01), pytest.approx(400 * math.log(100), rel=0.01)]


def test_missing_file_fails(tmp_path):
    code, values, _ = settle(tmp_path, "none.txt")
    assert code != 0 and not values


def test_still_moving_fails(tmp_path):
    write_run(tmp_path / "run.txt", (100e-9, 2e-6))
    code, values, text = settle(tmp_path, "run.txt")
    assert code != 0 and not values and "still moving" in text


def test_node_at_zero_fails(tmp_path):
    write_run(tmp_path / "run.txt", (100e-9, 100e-9), finals=(0.5, 0.0))
    code, values, _ = settle(tmp_path, "run.txt")
    assert code != 0 and not values


def test_garbled_file_fails(tmp_path):
    (tmp_path / "run.txt").write_text((CASES / "settle_garbled.txt").read_text())
    code, values, text = settle(tmp_path, "run.txt")
    assert code != 0 and not values and "line" in text


def test_wrong_column_count_fails(tmp_path):
    write_run(tmp_path / "run.txt", (100e-9, 100e-9))
    code, values, text = settle(tmp_path, "run.txt", names="nb,cm,vgdrv")
    assert code != 0 and not values and "values" in text
