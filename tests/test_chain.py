import os
import shutil
import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "chain"


def chain(tmp_path, *decks):
    for tool in ("ngspice", "tclsh"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run(["tclsh", str(ROOT / "scripts" / "chain.tcl")] + [str(CASES / deck) for deck in decks],
                          capture_output=True, text=True, timeout=120, env=env, cwd=ROOT)
    return done.returncode, done.stdout


def test_figures_pass_to_the_next_deck(tmp_path):
    code, text = chain(tmp_path, "first.sp", "second.sp")
    assert code == 0, text
    twice = [line for line in text.splitlines() if line.startswith("twice = ")]
    assert twice and float(twice[-1].split(" = ")[1]) == 4
    assert text.splitlines()[-1].startswith("Total analysis time (seconds) = ")


def test_an_error_fails(tmp_path):
    code, text = chain(tmp_path, "unknown_cell.sp", "second.sp")
    assert code == 1 and "chain:" in text


def test_a_deck_without_figures_fails(tmp_path):
    code, text = chain(tmp_path, "silent.sp")
    assert code == 1 and "printed no figure" in text


def test_no_deck_fails(tmp_path):
    code, text = chain(tmp_path)
    assert code == 1
