# ============================================================================
# test_make.py: Makefile steps from a clean environment
# ============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("temp", ["0", "70"])
def test_rtl_builds_with_temp_set(tmp_path, temp):
    """make passes TEMP on to its recipes, and Icarus takes TEMP as its
    temporary folder; the rtl step must build all the same."""
    for tool in ("make", "iverilog"):
        assert shutil.which(tool), f"{tool} is not installed"
    build = tmp_path / "build"
    environment = {"PATH": os.environ["PATH"], "HOME": str(tmp_path)}
    result = subprocess.run(["make", "-C", str(ROOT), "rtl", f"TEMP={temp}", f"BUILD={build}"],
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (build / "rtl" / "spot_seq.vvp").stat().st_size > 0


def test_rtl_fails_on_a_broken_source(tmp_path):
    """A source that does not compile must stop the step."""
    copy = tmp_path / "project"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    source = copy / "rtl" / "spot_seq.sv"
    source.write_text(source.read_text() + "\nthis is not SystemVerilog\n")
    environment = {"PATH": os.environ["PATH"], "HOME": str(tmp_path)}
    result = subprocess.run(["make", "-C", str(copy), "rtl", "TEMP=0"],
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
