"""Controller flow report parsing"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from flow_ctrl import (FlowError, check_worst_paths, corner_figures,  # noqa: E402
                       datasheet_inputs, drc_count, flow_environment, input_slacks, netlist_cells,
                       netlist_differences, read, route_violations, sdc_inputs,
                       setup_warnings, worst_paths, worst_slack)

STA_LOG = """sta_corner: check_setup begin
sta_corner: check_setup end
Startpoint: A[3] (input port clocked by HOST)
Endpoint: PB_2__reg (falling edge-triggered flip-flop clocked by CLK4)
   0.9184   slack (MET)

sta_corner: setup_ns = 0.9184
sta_corner: hold_ns = 0.0731
sta_corner: slew = 0
sta_corner: cap = 2
sta_corner: fanout = 0
sta_corner: unpowered = 0
sta_corner: worst setup all from A[3] to PB_2__reg/D slack 0.9184
sta_corner: worst setup WE from WE to we_q_reg/D slack 1.2500
sta_corner: worst setup A from A[3] to PB_2__reg/D slack 0.9184
sta_corner: worst setup D from D[2] to D_L_2__reg/D slack 1.1000
sta_corner: worst hold all from run_reg/Q to riso_q_reg/RESET_B slack 0.0731
sta_corner: worst hold WE from WE to we_q_reg/D slack 2.0000
sta_corner: worst hold A from A[1] to PA_3__reg/D slack 2.1500
sta_corner: worst hold D from D[12] to D_L_12__reg/D slack 1.9500
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def figures_with(setup, hold):
    return corner_figures(STA_LOG.replace("= 0.9184", f"= {setup}")
                          .replace("= 0.0731", f"= {hold}"))


# Figures of a clean log

def test_corner_figures():
    assert corner_figures(STA_LOG) == {"setup_ns": pytest.approx(0.9184),
                                       "hold_ns": pytest.approx(0.0731),
                                       "slew": 0, "cap": 2, "fanout": 0, "unpowered": 0}


def test_worst_slack_takes_hold_when_smaller():
    assert worst_slack(corner_figures(STA_LOG)) == pytest.approx(0.0731)


def test_worst_slack_either_order():
    assert worst_slack(figures_with(0.35, -0.12)) == pytest.approx(-0.12)
    assert worst_slack(figures_with(-0.12, 0.35)) == pytest.approx(-0.12)


# Missing or garbled figures

@pytest.mark.parametrize("line", ["sta_corner: hold_ns = 0.0731",
                                  "sta_corner: setup_ns = 0.9184",
                                  "sta_corner: cap = 2",
                                  "sta_corner: unpowered = 0"])
def test_missing_figure_fails(line):
    with pytest.raises(FlowError):
        corner_figures(STA_LOG.replace(line, ""))


@pytest.mark.parametrize("old, new", [("hold_ns = 0.0731", "hold_ns = 0.07x1"),
                                      ("hold_ns = 0.0731", "hold_ns ="),
                                      ("hold_ns = 0.0731", "hold_ns = nan"),
                                      ("cap = 2", "cap = 2.5"),
                                      ("cap = 2", "cap = -2"),
                                      ("fanout = 0", "fanout_count = 0")])
def test_garbled_figure_fails(old, new):
    print(f"checking {new!r}")
    with pytest.raises(FlowError):
        corner_figures(STA_LOG.replace(old, new))


def test_repeated_figure_fails():
    with pytest.raises(FlowError):
        corner_figures(STA_LOG + "sta_corner: hold_ns = 0.5000\n")


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError):
        corner_figures(STA_LOG.replace("setup_ns = 0.9184", "setup_ns = 1e+21"))
    with pytest.raises(FlowError):
        corner_figures(STA_LOG.replace("setup_ns = 0.9184", "setup_ns = inf"))


def test_empty_log_fails():
    with pytest.raises(FlowError):
        corner_figures("")
    with pytest.raises(FlowError):
        setup_warnings("")


# check_setup section

def test_clean_setup_section():
    assert setup_warnings(STA_LOG) == []


def test_setup_warnings_are_returned():
    text = STA_LOG.replace("check_setup begin\n",
                           "check_setup begin\nWarning: There are 2 unconstrained endpoints.\n")
    assert setup_warnings(text) == ["Warning: There are 2 unconstrained endpoints."]


@pytest.mark.parametrize("text", [STA_LOG.replace("sta_corner: check_setup end\n", ""),
                                  STA_LOG.replace("sta_corner: check_setup begin\n", ""),
                                  STA_LOG + "sta_corner: check_setup end\n",
                                  "sta_corner: check_setup end\nsta_corner: check_setup begin\n"])
def test_broken_setup_section_fails(text):
    with pytest.raises(FlowError):
        setup_warnings(text)


# Routing and DRC counts

def test_route_violations_take_the_last_iteration():
    assert route_violations(ROUTE_LOG) == (0, 0, 1)


def test_route_log_without_antenna_check_fails():
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG.replace("Found 0 net", "Checked 0 net"))


def test_route_log_without_routing_fails():
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG.replace("Number of violations", "Violations"))
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG.replace("= 0.", "= many."))


def test_drc_count():
    assert drc_count("3\n") == 3
    assert drc_count("0\n") == 0


@pytest.mark.parametrize("text", ["", "grep: no such file\n", "-1\n", "3 4\n"])
def test_garbled_drc_count_fails(text):
    with pytest.raises(FlowError):
        drc_count(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read(tmp_path / "6_drc_count.rpt", "KLayout DRC count")


# Worst paths

def test_worst_paths():
    paths = worst_paths(STA_LOG)
    assert len(paths) == 8
    assert paths["setup", "all"] == ("A[3]", "PB_2__reg/D", pytest.approx(0.9184))
    assert paths["hold", "all"] == ("run_reg/Q", "riso_q_reg/RESET_B", pytest.approx(0.0731))
    assert paths["hold", "D"] == ("D[12]", "D_L_12__reg/D", pytest.approx(1.95))


def test_input_slacks_take_the_worst_input():
    assert input_slacks(worst_paths(STA_LOG)) == (pytest.approx(0.9184), pytest.approx(1.95))


def paths_with(setups, holds):
    """Worst paths of a log whose WE, A and D paths have the given setup and hold slacks."""
    lines = []
    for line in STA_LOG.splitlines():
        for group, setup, hold in zip(("WE", "A", "D"), setups, holds):
            if line.startswith(f"sta_corner: worst setup {group} "):
                line = line.rsplit(" ", 1)[0] + f" {setup}"
            if line.startswith(f"sta_corner: worst hold {group} "):
                line = line.rsplit(" ", 1)[0] + f" {hold}"
        lines.append(line)
    return worst_paths("\n".join(lines))


@pytest.mark.parametrize("setups, holds, worst", [
    (("0.5", "0.9", "1.3"), ("2.2", "2.0", "1.8"), (0.5, 1.8)),
    (("1.3", "0.9", "0.5"), ("1.8", "2.0", "2.2"), (0.5, 1.8)),
    (("0.9", "-0.2", "0.1"), ("2.0", "1.5", "2.5"), (-0.2, 1.5)),
])
def test_input_slacks_either_order(setups, holds, worst):
    assert input_slacks(paths_with(setups, holds)) == (pytest.approx(worst[0]),
                                                       pytest.approx(worst[1]))


@pytest.mark.parametrize("line", [
    "sta_corner: worst setup all from A[3] to PB_2__reg/D slack 0.9184",
    "sta_corner: worst hold WE from WE to we_q_reg/D slack 2.0000",
    "sta_corner: worst setup D from D[2] to D_L_2__reg/D slack 1.1000"])
def test_missing_worst_path_fails(line):
    with pytest.raises(FlowError):
        worst_paths(STA_LOG.replace(line + "\n", ""))


@pytest.mark.parametrize("old, new", [("slack 2.0000", "slack 2.0x00"),
                                      ("slack 2.0000", "slack"),
                                      ("slack 2.0000", "slack inf"),
                                      ("slack 2.0000", "slack 1e+30"),
                                      ("hold WE from WE to", "hold WE from WE onto"),
                                      ("hold WE from", "hold CLK from"),
                                      ("worst hold WE", "worst removal WE")])
def test_garbled_worst_path_fails(old, new):
    print(f"checking {new!r}")
    with pytest.raises(FlowError):
        worst_paths(STA_LOG.replace(old, new))


def test_repeated_worst_path_fails():
    with pytest.raises(FlowError):
        worst_paths(STA_LOG + "sta_corner: worst hold A from A[0] to PA_0__reg/D slack 2.5\n")


def test_worst_path_lines_leave_the_figures_alone():
    assert corner_figures(STA_LOG)["setup_ns"] == pytest.approx(0.9184)


def test_worst_paths_agree_with_the_figures():
    check_worst_paths(corner_figures(STA_LOG), worst_paths(STA_LOG))


@pytest.mark.parametrize("old, new", [("setup_ns = 0.9184", "setup_ns = 0.8000"),
                                      ("hold_ns = 0.0731", "hold_ns = 0.0500"),
                                      ("hold D from D[12] to D_L_12__reg/D slack 1.9500",
                                       "hold D from D[12] to D_L_12__reg/D slack 0.0100")])
def test_worst_paths_that_disagree_fail(old, new):
    text = STA_LOG.replace(old, new)
    with pytest.raises(FlowError):
        check_worst_paths(corner_figures(text), worst_paths(text))


# Datasheet inputs

SDC_TEXT = """set period 5.0
# The datasheet's setup and hold
set input_setup 3.4
set input_hold 0.1
set_input_delay -clock HOST -max [expr {$access_period - $input_setup}] $data_inputs
"""


def test_sdc_inputs():
    assert sdc_inputs(SDC_TEXT) == (pytest.approx(3.4), pytest.approx(0.1))


@pytest.mark.parametrize("old, new", [
    ("set input_setup 3.4\n", ""),
    ("set input_hold 0.1", "set input_hold [expr 0.1]")])
def test_garbled_sdc_inputs_fail(old, new):
    print(f"checking {new!r}")
    with pytest.raises(FlowError):
        sdc_inputs(SDC_TEXT.replace(old, new))


def test_datasheet_inputs():
    setup, hold = datasheet_inputs(3.4, 0.1, 0.0595, 1.9658)
    assert setup == pytest.approx(3.3405)
    assert hold == pytest.approx(-1.8658)
    setup, hold = datasheet_inputs(3.4, 0.1, -0.25, -0.05)
    assert setup == pytest.approx(3.65)
    assert hold == pytest.approx(0.15)


# Netlist comparison

NETLIST = """module ctrl (CLK4, WE, A);
 input CLK4;
 input WE;
 input [3:0] A;

 wire clk;
 sky130_fd_sc_hd__clkbuf_4 clock_buffer (.A(CLK4),
    .X(clk));
 sky130_fd_sc_hd__mux2_1 _85_ (.A0(net1),
    .A1(WE),
    .S(load),
    .X(net2));
 sky130_fd_sc_hd__dfrtn_1 we_q_reg (.CLK_N(clk),
    .D(net2),
    .RESET_B(run),
    .Q(net1));
endmodule
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_netlist_cells(tmp_path):
    assert netlist_cells(write(tmp_path, "a.v", NETLIST)) == {
        "clock_buffer": "sky130_fd_sc_hd__clkbuf_4", "_85_": "sky130_fd_sc_hd__mux2_1",
        "we_q_reg": "sky130_fd_sc_hd__dfrtn_1"}


def test_equal_netlists_have_no_differences(tmp_path):
    ours = netlist_cells(write(tmp_path, "a.v", NETLIST))
    theirs = netlist_cells(write(tmp_path, "b.v", NETLIST.replace(".X(net2)", ".X(net2) ")))
    assert netlist_differences(ours, theirs) == []


@pytest.mark.parametrize("old, new, count", [
    ("mux2_1 _85_", "mux2_2 _85_", 1),
    ("mux2_1 _85_", "mux2_1 _86_", 2),
    ("clkbuf_4 clock_buffer", "clkbuf_8 clock_buffer", 1),
])
def test_netlist_differences_either_way(tmp_path, old, new, count):
    ours = netlist_cells(write(tmp_path, "a.v", NETLIST))
    theirs = netlist_cells(write(tmp_path, "b.v", NETLIST.replace(old, new)))
    assert len(netlist_differences(ours, theirs)) == count
    assert len(netlist_differences(theirs, ours)) == count


def test_netlist_with_an_extra_cell_differs(tmp_path):
    extra = NETLIST.replace("endmodule",
                            " sky130_fd_sc_hd__buf_2 place1 (.A(run), .X(run1));\nendmodule")
    ours = netlist_cells(write(tmp_path, "a.v", NETLIST))
    theirs = netlist_cells(write(tmp_path, "b.v", extra))
    assert netlist_differences(ours, theirs) == [("place1", None, "sky130_fd_sc_hd__buf_2")]
    assert netlist_differences(theirs, ours) == [("place1", "sky130_fd_sc_hd__buf_2", None)]


@pytest.mark.parametrize("text", ["", "module ctrl (A);\n input A;\nendmodule\n",
                                  NETLIST.replace("module ctrl", "module other"),
                                  NETLIST.replace(" (.A(CLK4),", " .A(CLK4),"),
                                  NETLIST + NETLIST.replace("module ctrl", "module ctrl2"),
                                  NETLIST.replace("_85_", "we_q_reg")])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(FlowError):
        netlist_cells(write(tmp_path, "a.v", text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FlowError):
        netlist_cells(tmp_path / "ctrl_final.v")


def test_flow_environment_drops_make_job_flags(monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", " -j4 --jobserver-auth=3,4")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    env = flow_environment(CTRL_SYNTH_NETLIST="ctrl_synth.v")
    assert "MAKEFLAGS" not in env and "MAKELEVEL" not in env
    assert env["PDK_ROOT"] == "/kit" and env["TMPDIR"] == "/tmp"
    assert env["CTRL_SYNTH_NETLIST"] == "ctrl_synth.v"
