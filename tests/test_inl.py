# ============================================================================
# test_inl.py: the inl bench's post script
# ============================================================================
import shutil
from pathlib import Path

import pytest

from spot import inl

CASES = Path(__file__).resolve().parent / "cases"
CHARGES = [1000, 10000, 25000, 50000, 75000, 100000]


def use_log(folder, case):
    shutil.copy(CASES / case, folder / "run.log")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = inl.main()
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


def test_straight_line_has_no_inl(tmp_path, monkeypatch, capsys):
    use_log(tmp_path, "inl_straight.log")
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["inl_pct"] < 1e-6
    assert figures["gain_v_per_ke"] == pytest.approx(0.01, rel=1e-4)


def test_one_bent_point_gives_its_share_of_full_scale(tmp_path, monkeypatch, capsys):
    # 20 mV off a 1 V line at 50,000 electrons: the least-squares residual there
    # is 20 mV less the line's own shift, known in closed form.
    outputs = [1e-5 * q for q in CHARGES]
    outputs[3] += 0.02
    use_log(tmp_path, "inl_bent.log")
    code, figures = run(tmp_path, monkeypatch, capsys)
    x = [float(q) for q in CHARGES]
    mean = sum(x) / len(x)
    spread = sum((value - mean) ** 2 for value in x)
    slope = 1e-5 + 0.02 * (x[3] - mean) / spread
    offset = sum(outputs) / len(x) - slope * mean
    residual = outputs[3] - (slope * x[3] + offset)
    assert code == 0
    assert figures["inl_pct"] == pytest.approx(100 * residual / (slope * (x[-1] - x[0])), rel=1e-3)


def test_cycles_read_in_either_order(tmp_path, monkeypatch, capsys):
    use_log(tmp_path, "inl_forward.log")
    first = run(tmp_path, monkeypatch, capsys)[1]["inl_pct"]
    use_log(tmp_path, "inl_reversed.log")
    second = run(tmp_path, monkeypatch, capsys)[1]["inl_pct"]
    assert first == pytest.approx(second, rel=1e-9)
    assert first > 0.5


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_garbled_value_fails(tmp_path, monkeypatch, capsys):
    use_log(tmp_path, "inl_garbled.log")
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_missing_cycle_fails(tmp_path, monkeypatch, capsys):
    use_log(tmp_path, "inl_missing_cycle.log")
    assert run(tmp_path, monkeypatch, capsys)[0] == 1
