import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def spice_log(tmp_path_factory):
    """Run a case deck in ngspice once and return the path of its log."""
    folder = tmp_path_factory.mktemp("spice")
    made = {}

    def run(name):
        if name not in made:
            if not shutil.which("ngspice"):
                pytest.fail("ngspice is not on PATH")
            log = folder / f"{name}.log"
            with log.open("w") as out:
                done = subprocess.run(["ngspice", "-b", str(CASES / f"{name}.sp")], cwd=folder, stdout=out,
                                      stderr=subprocess.STDOUT, timeout=300)
            assert done.returncode == 0, log.read_text()[-2000:]
            made[name] = log
        return made[name]

    return run
