import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def merge(source, target):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(source), str(target)],
                          capture_output=True, text=True, timeout=60)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            values = dict(word.split("=") for word in words[6:])
            found[(words[1], words[2], words[3])] = values
    return found


def test_fingers_of_one_device_merge(tmp_path):
    target = tmp_path / "merged.spice"
    done = merge(CASES / "merge_fingers_array.spice", target)
    assert done.returncode == 0, done.stderr
    merged = devices(target)
    assert len(merged) == 3
    pair = merged[("mid", "inp", "vss")]
    assert pair["ng"] == "2" and float(pair["w"]) == pytest.approx(8e-6)
    # The second finger runs source to drain, so its areas swap sides
    assert float(pair["ad"]) == pytest.approx(5e-12) and float(pair["as"]) == pytest.approx(5e-12)
    assert merged[("mid2", "inp", "vss")]["ng"] == "1"
    assert "C0 rfp vss 1f" in target.read_text()


def test_shorted_dummy_is_dropped(tmp_path):
    target = tmp_path / "merged.spice"
    merge(CASES / "merge_fingers_array.spice", target)
    assert not any(re.match(r"X\S* vss vss vss vss", line) for line in target.read_text().splitlines())


def test_device_without_width_fails(tmp_path):
    source = tmp_path / "broken.spice"
    source.write_text((CASES / "merge_fingers_array.spice").read_text().replace("w=4u l=0.3u", "l=0.3u"))
    done = merge(source, tmp_path / "merged.spice")
    assert done.returncode != 0
