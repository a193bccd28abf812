import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def leakers(folder):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "leakers.py"), "--dir", str(folder)],
                          capture_output=True, text=True, timeout=60)
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    return done.returncode, values, done.stdout + done.stderr


@pytest.fixture(scope="module")
def stage_run(tmp_path_factory):
    """The leakers case deck run in ngspice, in a folder of its own."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("leakers")
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "leakers" / name, folder / name)
    with (folder / "run.log").open("w") as out:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              timeout=300)
    assert done.returncode == 0, (folder / "run.log").read_text()[-2000:]
    return folder


def test_supply_current_adds_up_to_the_source(stage_run):
    code, values, text = leakers(stage_run)
    assert code == 0, text
    source = [float(line.split(" = ")[1]) for line in (stage_run / "run.log").read_text().splitlines()
              if line.startswith("supply_ua")]
    assert source and values["supply_devices_ua"] == pytest.approx(source[0], rel=1e-3)


def test_resistor_and_pmos_draw_from_the_supply(stage_run):
    code, values, text = leakers(stage_run)
    assert code == 0, text
    drawn = text.split("largest currents drawn from the supply")[1].split("largest drain currents")[0]
    assert "xdut.xr1" in drawn and "xdut.xp1" in drawn


def test_device_missing_from_the_log_fails(stage_run, tmp_path):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(stage_run / name, tmp_path / name)
    log = (stage_run / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("n.xoff.xn2.nsg13_lv_nmos:", "n.xoff.xn9.nsg13_lv_nmos:"))
    code, values, text = leakers(tmp_path)
    assert code != 0 and not values
    assert "xoff.xn2" in text
