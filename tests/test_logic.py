"""Trim sequencer testbench in Icarus."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "choir_trim.sv", ROOT / "tests" / "logic" / "tb_choir_trim.sv"]


def test_trim_bench(tmp_path):
    # Compile the sequencer with its testbench
    image = tmp_path / "tb_choir_trim.vvp"
    print("compiling", *[source.name for source in SOURCES])
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                   check=True)

    # Run it and keep the log
    print("running", image.name)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (tmp_path / "tb_choir_trim.log").write_text(log)
    for line in log.splitlines():
        if not line.startswith("  ok"):
            print(line)
    assert run.returncode == 0, "vvp stopped with an error"

    # Judge the summary and every failure line
    failures = [line for line in log.splitlines() if "FAIL" in line]
    assert not failures, "\n".join(failures)
    unknown = re.search(r"^unknown_outputs = (\d+)$", log, re.MULTILINE)
    assert unknown, "the bench printed no count of unknown outputs"
    assert int(unknown.group(1)) == 0, "outputs unknown after reset"
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    assert summary, "the bench printed no summary"
    passed, failed = map(int, summary[-1])
    assert failed == 0 and passed > 0, f"{passed} passed, {failed} failed"
