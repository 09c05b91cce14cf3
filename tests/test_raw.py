# ============================================================================
# test_raw.py: ngspice raw reader on real and damaged files
# ============================================================================
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from spot.raw import RawError, read_plot, read_raw

RC = 1e3 * 1e-9

CASES = Path(__file__).resolve().parent / "cases"
DAMAGE = tomllib.loads((CASES / "raw_damage.toml").read_text())


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "raw_rc.sp", folder / "rc.sp")
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


# ============================================================================
# Good files
# ============================================================================

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_transient_values(raws, kind):
    plot = read_plot(raws / f"tran_{kind}.raw")
    assert not plot.complex
    time = plot["time"]
    assert np.interp(RC, time, plot["v(out)"]) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert np.interp(3 * RC, time, plot["out"]) == pytest.approx(1 - np.exp(-3), abs=2e-3)
    assert np.interp(2e-6, time, plot["v(mid)"]) == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ac_complex_values(raws, kind):
    plot = read_plot(raws / f"ac_{kind}.raw")
    assert plot.complex
    frequency = plot["frequency"]
    assert frequency.dtype == float and frequency[0] == pytest.approx(1e3)
    expected = 1 / (1 + 2j * np.pi * frequency * RC)
    np.testing.assert_allclose(plot["v(out)"], expected, rtol=1e-6)
    assert np.all(plot["v(out)"].imag < 0)


def test_binary_and_ascii_agree(raws):
    binary = read_plot(raws / "tran_binary.raw")
    ascii_ = read_plot(raws / "tran_ascii.raw")
    np.testing.assert_allclose(binary["v(out)"], ascii_["v(out)"], rtol=1e-12, atol=1e-15)


def test_several_plots(raws):
    plots = read_raw(raws / "both.raw")
    assert [plot.complex for plot in plots] == [False, True]
    assert read_plot(raws / "both.raw", "ac").name.lower().startswith("ac")
    with pytest.raises(RawError):
        read_plot(raws / "both.raw")


# ============================================================================
# Bad files
# ============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")


def test_missing_vector(raws):
    with pytest.raises(RawError):
        read_plot(raws / "tran_binary.raw")["v(nowhere)"]


@pytest.mark.parametrize("source", DAMAGE["truncated"]["sources"])
def test_truncated_file(raws, tmp_path, source):
    blob = (raws / source).read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-DAMAGE["truncated"]["drop_bytes"]])
    with pytest.raises(RawError):
        read_raw(tmp_path / "cut.raw")


def test_garbled_ascii_value(raws, tmp_path):
    edit = DAMAGE["garbled_value"]
    text = (raws / edit["source"]).read_text()
    head, values = text.split("Values:\n")
    lines = values.splitlines()
    lines[edit["line"]] = edit["text"]
    (tmp_path / "garbled.raw").write_text(head + "Values:\n" + "\n".join(lines) + "\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "garbled.raw")


def test_garbled_header(raws, tmp_path):
    edit = DAMAGE["garbled_header"]
    blob = (raws / edit["source"]).read_bytes()
    (tmp_path / "garbled.raw").write_bytes(blob.replace(edit["old"].encode(), edit["new"].encode(), 1))
    with pytest.raises(RawError):
        read_raw(tmp_path / "garbled.raw")


def test_extra_bytes(raws, tmp_path):
    edit = DAMAGE["extra_bytes"]
    blob = (raws / edit["source"]).read_bytes()
    (tmp_path / "long.raw").write_bytes(blob + b"\x00" * edit["zero_bytes"])
    with pytest.raises(RawError):
        read_raw(tmp_path / "long.raw")


def test_not_a_raw_file():
    with pytest.raises(RawError):
        read_raw(CASES / "not_raw.bin")
