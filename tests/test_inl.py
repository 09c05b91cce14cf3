# ============================================================================
# test_inl.py: the inl bench's post script
# ============================================================================
import pytest

from spot import inl

CHARGES = [1000, 10000, 25000, 50000, 75000, 100000]


def write_log(folder, outputs, charges=CHARGES):
    lines = ["Circuit: inl", "Doing analysis at TEMP = 27.000000"]
    lines += [f"charge_{k}_e = {q}" for k, q in enumerate(charges)]
    lines += [f"ds_{k} = {v:.6e}" for k, v in enumerate(outputs)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = inl.main()
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


def test_straight_line_has_no_inl(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, [1e-5 * q + 0.002 for q in CHARGES])
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["inl_pct"] < 1e-6
    assert figures["gain_v_per_ke"] == pytest.approx(0.01, rel=1e-4)


def test_one_bent_point_gives_its_share_of_full_scale(tmp_path, monkeypatch, capsys):
    # 20 mV off a 1 V line at 50,000 electrons: the least-squares residual there
    # is 20 mV less the line's own shift, known in closed form.
    outputs = [1e-5 * q for q in CHARGES]
    outputs[3] += 0.02
    write_log(tmp_path, outputs)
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
    outputs = [1e-5 * q for q in CHARGES]
    outputs[1] -= 0.01
    write_log(tmp_path, outputs)
    first = run(tmp_path, monkeypatch, capsys)[1]["inl_pct"]
    write_log(tmp_path, list(reversed(outputs)), list(reversed(CHARGES)))
    second = run(tmp_path, monkeypatch, capsys)[1]["inl_pct"]
    assert first == pytest.approx(second, rel=1e-9)
    assert first > 0.5


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_garbled_value_fails(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, [1e-5 * q for q in CHARGES])
    text = (tmp_path / "run.log").read_text().replace("ds_2 = ", "ds_2 = 0.1x")
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_missing_cycle_fails(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, [1e-5 * q for q in CHARGES[:-1]])
    assert run(tmp_path, monkeypatch, capsys)[0] == 1
