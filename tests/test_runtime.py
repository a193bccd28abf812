import subprocess
import sys

from conftest import ROOT


def runtime(folder):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "runtime.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, figures, done.stdout


def write(folder, bench, corner, text, log="run.log"):
    (folder / bench / corner).mkdir(parents=True)
    (folder / bench / corner / log).write_text(text)


def test_totals_and_longest_first(tmp_path):
    write(tmp_path, "tx", "tt", "sim_ns = 200\nTotal analysis time (seconds) = 600\n")
    write(tmp_path, "im3", "tt", "Total analysis time (seconds) = 10\nsim_ns = 535\nTotal analysis time (seconds) = 1800\n")
    write(tmp_path, "op", "tt", "no timing here\n")
    code, figures, text = runtime(tmp_path)
    assert code == 0, text
    assert figures["runs"] == "3" and figures["runs_without_analysis_time"] == "1"
    assert float(figures["cpu_minutes_total"]) == 40
    assert float(figures["cpu_minutes_longest"]) == 30
    assert float(figures["simulated_ns_total"]) == 735
    rows = [line for line in text.splitlines() if line.startswith(("tx", "im3"))]
    assert rows[0].startswith("im3") and rows[1].startswith("tx")


def test_command_bench_counts_its_last_total(tmp_path):
    # a chain of two decks: each ngspice log, then the chain's own total of both
    write(tmp_path, "mm_comparator", "tt_sample_1", "Total analysis time (seconds) = 1\n"
          "Total analysis time (seconds) = 29\nTotal analysis time (seconds) = 30\n", log="command.log")
    write(tmp_path, "tx", "tt", "sim_ns = 200\nTotal analysis time (seconds) = 600\n")
    code, figures, text = runtime(tmp_path)
    assert code == 0, text
    assert figures["runs"] == "2" and float(figures["cpu_minutes_total"]) == 10.5


def test_empty_folder_fails(tmp_path):
    code, figures, _ = runtime(tmp_path)
    assert code != 0 and not figures


def test_garbled_time_fails(tmp_path):
    write(tmp_path, "tx", "tt", "sim_ns = 200\nTotal analysis time (seconds) = lots\n")
    code, figures, _ = runtime(tmp_path)
    assert code != 0 and not figures
