# ============================================================================
# test_logic.py: the logic bench's script
# ============================================================================
import re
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


# ---------------------------------------------------------------- ports across RTL, wrapper and netlist

def rtl_ports(path):
    """(direction, name, width) of a module's ports in declaration order."""
    pattern = re.compile(r"^\s*(input|output)\s+(?:logic|wire)\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?\s*$", re.M)
    return [(direction, name, int(high) + 1 if high else 1)
            for direction, high, name in pattern.findall((logic.ROOT / path).read_text())]


def expanded(ports, direction):
    names = []
    for port_direction, name, width in ports:
        if port_direction == direction:
            names += [name] if width == 1 else [f"{name}{bit}" for bit in reversed(range(width))]
    return names


def joined_lines(path):
    lines = []
    for line in (logic.ROOT / path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    return lines


def test_logic_subcircuit_follows_the_sequencer_ports():
    ports = rtl_ports("rtl/spot_seq.sv")
    lines = joined_lines("spice/spot_logic.spice")
    pins = next(line for line in lines if line.startswith(".subckt spot_logic")).split()[2:]
    pins = [pin for pin in pins if "=" not in pin and pin != "params:"]
    inputs, outputs = expanded(ports, "input"), expanded(ports, "output")
    assert pins[:len(inputs)] == inputs
    assert [pin.lower().removesuffix("_lv") for pin in pins[len(inputs):-2]] == outputs
    assert pins[-2:] == ["VDDLV", "VSS"]


def test_cosim_vectors_match_the_sequencer():
    ports = rtl_ports("rtl/spot_seq.sv")
    wrapper = {direction: width for direction, _, width in rtl_ports("rtl/spot_seq_cosim.sv")}
    assert wrapper["input"] == len(expanded(ports, "input"))
    assert wrapper["output"] == len(expanded(ports, "output"))
    model = next(line for line in joined_lines("spice/spot_logic.spice") if line.startswith("ASEQ"))
    vectors = re.findall(r"\[([^\]]*)\]", model)
    assert [len(vector.split()) for vector in vectors] == [wrapper["input"], wrapper["output"]]


def test_wrapper_connects_every_port_in_vector_order():
    text = (logic.ROOT / "rtl/spot_seq_cosim.sv").read_text()
    bits = {"inputs": [], "outputs": []}
    for name, vector, high, low in re.findall(r"\.(\w+)\s*\((inputs|outputs)\[(\d+)(?::(\d+))?\]\)", text):
        bits[vector] += [(name, bit) for bit in range(int(high), int(low or high) - 1, -1)]
    ports = rtl_ports("rtl/spot_seq.sv")
    for vector, direction in (("inputs", "input"), ("outputs", "output")):
        assert [bit for _, bit in bits[vector]] == list(reversed(range(len(bits[vector]))))
        names = [name for name, _ in bits[vector]]
        assert list(dict.fromkeys(names)) == [name for port_direction, name, _ in ports
                                              if port_direction == direction]


def test_ts_code_fault_applies_to_the_sequencer(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(logic.ROOT / "rtl", project / "rtl")
    result = subprocess.run(["git", "apply", "--check", str(logic.ROOT / "tests/faults/ts_code_reloaded.patch")],
                            cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
