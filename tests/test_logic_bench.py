"""Controller logic bench output parsing"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_bench  # noqa: E402
from logic_bench import BenchError, read_input_timing, read_output, summary  # noqa: E402

CTRL_LOG = """ctrl_tb: input setup 3.500 ns, hold 0.100 ns
ctrl_tb: checkerboard, inputs launched one hold time after the edge
FAIL 342.501 ns: RISO_B low outside P0 of a read (PRE_B=1 WLEN=1 RDEN=1 RISO_B=0 WEN=0 PA=0001 PB=0001)
FAIL 346.500 ns: access starting 337.500 ns, P1 {PRE_B,WLEN,RDEN,RISO_B,WEN} is 11100, expected 11110
ctrl_tb: 312 accesses checked, 1 bench failures, 1 phase-rule breaches
failures = 2
"""

RESET_LOG = """reset_tb: reset from power-up with unknown inputs, release 0.625 ns after a rising edge
UNKNOWN 1.001 ns: D_L[0] is x
UNKNOWN 1.001 ns: D_L[1] is z
reset_tb: 4 releases, 0 failures, 0 phase-rule breaches
failures = 0
unknown_outputs = 2
"""

CONSTRAINTS = """set input_hold 0.1
set input_setup 3.42
"""

# Stand-in for iverilog that writes its -o file and nothing else
COMPILES = 'while [ $# -gt 0 ]; do if [ "$1" = -o ]; then touch "$2"; fi; shift; done'


def fake_tool(folder, name, body):
    path = folder / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return str(path)


def test_reads_both_benches():
    assert read_output("ctrl_tb", CTRL_LOG) == {"failures": 2}
    assert read_output("reset_tb", RESET_LOG) == {"failures": 0, "unknown_outputs": 2}


def test_reads_input_timing():
    assert read_input_timing(CONSTRAINTS) == {"input_setup": 3.42, "input_hold": 0.1}


def test_missing_or_garbled_input_timing_fails():
    with pytest.raises(BenchError, match="set no input_setup"):
        read_input_timing("")
    with pytest.raises(BenchError, match="garbled input_hold"):
        read_input_timing(CONSTRAINTS.replace("input_hold 0.1", "input_hold\t0.1"))


def test_summary_adds_failures_of_both_benches():
    results = {"ctrl_tb": {"failures": 2}, "reset_tb": {"failures": 3, "unknown_outputs": 1}}
    assert summary(results) == (5, 1)


def test_missing_bench_fails():
    with pytest.raises(BenchError):
        summary({"ctrl_tb": {"failures": 0}})


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        read_output("ctrl_tb", CTRL_LOG.replace("failures = 2\n", ""))
    with pytest.raises(BenchError):
        read_output("reset_tb", RESET_LOG.replace("unknown_outputs = 2\n", ""))
    with pytest.raises(BenchError):
        read_output("reset_tb", "")


def test_duplicated_figure_fails():
    with pytest.raises(BenchError):
        read_output("ctrl_tb", CTRL_LOG + "failures = 2\n")
    with pytest.raises(BenchError):
        read_output("reset_tb", RESET_LOG + "unknown_outputs = 0\n")


def test_garbled_figure_fails():
    for garbled in ("failures = 2x", "failures = -2", "failures = ", "failures = 2.0", "failures = 2 2",
                    "failures=2", "failures = x"):
        with pytest.raises(BenchError):
            read_output("ctrl_tb", CTRL_LOG.replace("failures = 2", garbled))


def test_unknown_figure_fails():
    with pytest.raises(BenchError):
        read_output("ctrl_tb", CTRL_LOG + "unknown_outputs = 0\n")


def test_unparsed_line_fails():
    with pytest.raises(BenchError):
        read_output("ctrl_tb", "VCD info: dumpfile ctrl_tb.vcd opened for output.\n" + CTRL_LOG)
    with pytest.raises(BenchError):
        read_output("ctrl_tb", CTRL_LOG.replace("ctrl_tb: 312", "reset_tb: 312"))


def test_timeout_fails():
    with pytest.raises(BenchError, match="timed out"):
        read_output("ctrl_tb", CTRL_LOG + "ctrl_tb: timeout after 4000 CLK4 cycles\n")


def test_count_against_failure_lines():
    with pytest.raises(BenchError):
        read_output("ctrl_tb", CTRL_LOG.replace("failures = 2", "failures = 0"))
    with pytest.raises(BenchError):
        read_output("reset_tb", RESET_LOG.replace("unknown_outputs = 2", "unknown_outputs = 0"))


def test_missing_tool_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() == 1
    printed = capsys.readouterr()
    assert "iverilog is not on PATH" in printed.err
    assert " = " not in printed.out


def test_missing_kit_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic_bench, "find_icarus", lambda: ("iverilog", "vvp", "13"))
    assert logic_bench.main() == 1
    printed = capsys.readouterr()
    assert "is missing" in printed.err
    assert " = " not in printed.out


def test_garbled_constraints_fail(monkeypatch, capsys, tmp_path):
    (tmp_path / "flow/ctrl").mkdir(parents=True)
    garbled = CONSTRAINTS.replace("input_setup 3.42", "input_setup 3.x")
    (tmp_path / "flow/ctrl/constraint.sdc").write_text(garbled)
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic_bench, "find_icarus", lambda: ("iverilog", "vvp", "13"))
    monkeypatch.setattr(logic_bench, "input_files", lambda: [])
    assert logic_bench.main() == 1
    printed = capsys.readouterr()
    assert "garbled input_setup" in printed.err
    assert " = " not in printed.out


def test_compiler_gets_bench_parameters(tmp_path):
    compiler = fake_tool(tmp_path, "iverilog", f'echo "$@" > {tmp_path}/argv; {COMPILES}')
    runtime = fake_tool(tmp_path, "vvp", 'echo "failures = 0"')
    logic_bench.run_bench("ctrl_tb", compiler, runtime, [], tmp_path, [("SETUP", 3.42), ("HOLD", 0.1)])
    argv = (tmp_path / "argv").read_text().split()
    assert "-Pctrl_tb.SETUP=3.42" in argv
    assert "-Pctrl_tb.HOLD=0.1" in argv


def test_compile_error_fails(tmp_path):
    compiler = fake_tool(tmp_path, "iverilog", 'echo "ctrl_tb.sv:12: syntax error"; exit 1')
    with pytest.raises(BenchError, match="does not compile"):
        logic_bench.run_bench("ctrl_tb", compiler, "vvp", [], tmp_path)


def test_crash_fails(tmp_path):
    compiler = fake_tool(tmp_path, "iverilog", COMPILES)
    runtime = fake_tool(tmp_path, "vvp", 'echo "failures = 0"; kill -SEGV $$')
    with pytest.raises(BenchError, match="vvp exited"):
        logic_bench.run_bench("ctrl_tb", compiler, runtime, [], tmp_path)


def test_clean_run_passes(tmp_path):
    compiler = fake_tool(tmp_path, "iverilog", COMPILES)
    runtime = fake_tool(tmp_path, "vvp", 'echo "ctrl_tb: random reads and writes"; echo "failures = 0"')
    assert logic_bench.run_bench("ctrl_tb", compiler, runtime, [], tmp_path) == {"failures": 0}


def test_hung_simulation_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench, "RUN_SECONDS", 1)
    compiler = fake_tool(tmp_path, "iverilog", COMPILES)
    runtime = fake_tool(tmp_path, "vvp", "exec sleep 30")
    with pytest.raises(BenchError, match="had not finished"):
        logic_bench.run_bench("ctrl_tb", compiler, runtime, [], tmp_path)
