# ============================================================================
# test_logic.py: the logic bench's script
# ============================================================================
import shutil
import subprocess
import sys

import pytest

from spot import logic

LOG = """VCD info: none
mismatch at tick 155: sel is 0, model 1
signal_reads = 3000
logic.failures = 17
"""


def test_figure_is_read():
    assert logic.read_figure(LOG, "logic.failures") == 17
    assert logic.read_figure("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_other_names_are_not_taken_for_the_figure():
    with pytest.raises(logic.LogicError, match="missing"):
        logic.read_figure("failures = 0\nlogic.failures_seen = 0\n", "logic.failures")


@pytest.mark.parametrize("text", [
    "",
    "logic.failures = \n",
    "logic.failures = x\n",
    "logic.failures = -1\n",
    "logic.failures = 3.5\n",
    "logic.failures = 0\nlogic.failures = 0\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_figure(text, "logic.failures")


def copy_project(tmp_path):
    project = tmp_path / "project"
    for folder in ("spot", "tb", "rtl"):
        shutil.copytree(logic.ROOT / folder, project / folder)
    return project


def run_script(project, folder):
    return subprocess.run([sys.executable, "-m", "spot.logic"], cwd=project,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, timeout=120)


def test_script_fails_when_the_testbench_does_not_compile(tmp_path):
    project = copy_project(tmp_path)
    bench = project / "tb" / "spot_seq_reset_tb.sv"
    bench.write_text(bench.read_text().replace("endmodule", ""))
    result = run_script(project, tmp_path / "out")
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


def test_script_fails_when_a_figure_is_not_printed(tmp_path):
    # the reset test stops before its figure, as it does when PD never moves
    project = copy_project(tmp_path)
    bench = project / "tb" / "spot_seq_reset_tb.sv"
    text = bench.read_text()
    assert '$display("reset_unknowns' in text
    bench.write_text(text.replace('$display("reset_unknowns', '$display("unknowns'))
    main_bench = project / "tb" / "spot_seq_tb.sv"
    main_bench.write_text(main_bench.read_text().replace("CYCLES     = 3000", "CYCLES     = 20"))
    result = run_script(project, tmp_path / "out")
    assert result.returncode != 0
    assert "reset_unknowns is missing" in result.stderr
