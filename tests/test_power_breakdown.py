# Power breakdown tests
import math
import os
import shutil
from pathlib import Path

import pytest

from maysram16 import power_breakdown as pb

CASES = Path(__file__).parent / "cases"

RC_CELLS = """* RC load
.subckt load VDD VSS
R1 VDD mid 10k
C1 mid VSS 100f
.ends load
"""

RC_DECK = """rc charge from a supply step
.include cells.spice
Vdd vdd 0 pwl(0 0 1p 1.8)
Xload vdd 0 load
.control
save v(vdd) i(vdd) v(xload.mid)
tran 2p 20n
meas tran vsupply find v(vdd) at=1n
meas tran energy integ i(vdd) from=0 to=20n
let power_uw = -energy*vsupply/2e-08*1e6
.endc
.end
"""

RC_BLOCKS = {"load": ("nets", [("resistor", "series resistor", "mid")])}


def bench_folder(path):
    """The test bench and its cells, with the kit's models after the title."""
    pdk = os.environ.get("PDK_ROOT", "")
    library = Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    assert library.is_file(), f"PDK_ROOT must hold sky130A for this test, found {pdk!r}"
    path.mkdir(parents=True, exist_ok=True)
    title, rest = (CASES / "power_breakdown_bench.sp").read_text().split("\n", 1)
    (path / "run.sp").write_text(f"{title}\n.lib {library} tt\n{rest}")
    shutil.copy(CASES / "power_breakdown_cells.spice", path / pb.CELLS_NAME)
    return path


# Known answer

def test_rc_charge_known_answer(tmp_path):
    print("power breakdown: 100 fF charged to 1.8 V through 10 kohm")
    cells, groupings = pb.instrument_cells(RC_CELLS, RC_BLOCKS)
    assert groupings["load"]["assigned"] == {"r1": "resistor"}
    instances = pb.bench_instances(RC_DECK, groupings)
    measures = pb.plan_measures(instances, groupings)
    integrals = {name: vector for *_, name, vector in measures}
    integrals["heat"] = "(v(vdd)-v(xload.mid))*v.xload.vpb_resistor#branch"
    pb.simulate(tmp_path, pb.instrument_deck(RC_DECK, integrals), cells)
    values = pb.read_results(tmp_path / pb.RESULTS_NAME, list(integrals))

    # C V^2 from the supply, half of it spent in the resistor
    full = 100e-15 * 1.8 ** 2
    supplied = values["q_xload_resistor"] * values["vsupply"]
    assert supplied == pytest.approx(full, rel=0.03)
    assert values["heat"] == pytest.approx(full / 2, rel=0.03)
    assert -values["energy"] * values["vsupply"] == pytest.approx(supplied, rel=1e-6)


# Grouping

def test_case_netlist_groups_every_element():
    _, groupings = pb.instrument_cells((CASES / "power_breakdown_cells.spice").read_text())
    column = groupings["column"]["assigned"]
    decoder = groupings["decoder"]["assigned"]
    print(f"power breakdown: {len(column)} column and {len(decoder)} decoder elements on VDD")
    assert len(column) == 51 and len(decoder) == 23
    for name, (_, groups) in pb.BLOCKS.items():
        assert set(groupings[name]["used"]) == {key for key, _, _ in groups}, f"{name} leaves a group empty"

    expected = {"x0": "bitcells", "x2": "bitcells", "cw3": "bitcells", "cw14": "bitcells",
                "x12": "precharge", "x13": "precharge", "cw2": "precharge", "cw0": "precharge",
                "x15": "dummy", "cw11": "dummy", "cw12": "saen", "x20": "saen", "x30": "saen",
                "x24": "isolation", "cw19": "isolation", "x31": "senseamp", "x32": "senseamp",
                "x40": "senseamp", "x56": "latch", "x48": "latch", "cw7": "latch", "cw20": "write",
                "cw6": "write", "cw5": "coupling", "cw15": "floating"}
    assert {name: column[name] for name in expected} == expected
    expected = {"xr0p1": "rows", "xr1wp": "rows", "xlprebp": "pre_b", "xrdlp": "wlen_rden",
                "xlrdenap": "wlen_rden", "xrdp1": "dummy_row", "xrdwp": "dummy_row", "xlwenbp": "riso_wen",
                "xlpa0bp": "predecode", "xld1bp": "data"}
    assert {name: decoder[name] for name in expected} == expected


def test_case_groups_add_up(tmp_path):
    print("power breakdown: test bench with two columns and a decoder")
    result = pb.measure(bench_folder(tmp_path / "source"), tmp_path / "run")
    assert result["cycles"] == 2
    assert len(result["rows"]) == sum(len(groups) for _, groups in pb.BLOCKS.values())
    assert result["total"] == pytest.approx(result["bench_uw"], rel=1e-4)
    assert sum(row["share"] for row in result["rows"]) == pytest.approx(1.0, rel=1e-9)
    assert result["bench_uw"] > 10


def test_isolation_pair_goes_to_the_sense_amplifier_in_both_orders():
    compiled = pb.compile_groups(pb.COLUMN_GROUPS)
    for nodes in (["bl", "iso_b", "sao", "VDD"], ["sao", "iso_b", "bl", "VDD"],
                  ["saob", "iso_b", "blb", "VDD"], ["blb", "iso_b", "saob", "VDD"]):
        item = {"name": "x1", "kind": "x", "nodes": nodes, "model": "sky130_fd_pr__pfet_01v8"}
        assert pb.group_by_nets(item, compiled) == ("senseamp", True)


def test_gate_breaks_the_tie_between_supplies():
    compiled = pb.compile_groups(pb.COLUMN_GROUPS)
    item = {"name": "x1", "kind": "x", "nodes": ["VDD", "DWL", "VDD", "VSS"], "model": "sky130_fd_pr__nfet_01v8"}
    assert pb.group_by_nets(item, compiled) == ("dummy", False)
    item["nodes"] = ["VDD", "VDD", "VDD", "VSS"]
    assert pb.group_by_nets(item, compiled) == (None, False)


def test_unassigned_elements_fail():
    text = (CASES / "power_breakdown_cells.spice").read_text()
    driven = "X98 mystery saen VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    for line in ("X99 mystery saen VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", driven + "Cw99 VDD mystery 1f",
                 "X99 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", "D99 VDD bl diode"):
        broken = text.replace(".ends column", f"{line}\n.ends column")
        with pytest.raises(pb.BreakdownError, match="no group takes"):
            pb.instrument_cells(broken)


def test_resistance_extraction_fails():
    text = (CASES / "power_breakdown_cells.spice").read_text().replace("X0 xc0_q xc0_qb VDD", "X0 xc0_q xc0_qb VDD__3")
    with pytest.raises(pb.BreakdownError, match="resistance"):
        pb.instrument_cells(text)


def test_stranger_on_vdd_fails():
    text = (CASES / "power_breakdown_cells.spice").read_text()
    _, groupings = pb.instrument_cells(text)
    deck = (CASES / "power_breakdown_bench.sp").read_text()
    assert pb.bench_instances(deck, groupings)["column"] == ["xcol0", "xcol1"]
    with pytest.raises(pb.BreakdownError, match="outside"):
        pb.bench_instances(deck.replace("Cq0 q0 0 5f", "Cq0 q0 vdd 5f"), groupings)


def test_rows_follow_the_table_in_any_measure_order():
    values = {"vsupply": 1.8, "q_xcol0_bitcells": 2e-12, "q_xcol1_bitcells": 1e-12, "q_xcol0_precharge": 5e-12}
    measures = [("column", "bitcells", "xcol0", "q_xcol0_bitcells", ""),
                ("column", "bitcells", "xcol1", "q_xcol1_bitcells", ""),
                ("column", "precharge", "xcol0", "q_xcol0_precharge", "")]
    for order in (measures, measures[::-1]):
        rows, total = pb.breakdown(values, order, (0.0, 1e-7), 5)
        assert [row["key"] for row in rows] == ["precharge", "bitcells"]
        assert rows[1]["power_uw"] == pytest.approx(1e6 * 3e-12 * 1.8 / 1e-7)
        assert rows[1]["capacitance_ff"] == pytest.approx(1e15 * 3e-12 / 1.8 / 5)
        assert total == pytest.approx(1e6 * 8e-12 * 1.8 / 1e-7)


# Bench window and clock

def test_window_is_the_energy_measure_in_both_orders():
    energy = "meas tran energy integ i(vdd) from=50.000n to=250.000n"
    other = "meas tran energy_c integ i(vddc) from=10.000n to=90.000n"
    for lines in ([energy, other], [other, energy]):
        start, stop, window = pb.bench_window("\n".join(["title", ".control", *lines, ".endc"]))
        assert (start, stop) == ("50.000n", "250.000n")
        assert window == pytest.approx((50e-9, 250e-9))
    with pytest.raises(pb.BreakdownError):
        pb.bench_window("\n".join([energy, energy]))
    with pytest.raises(pb.BreakdownError):
        pb.bench_window(other)


def test_clock_period_and_cycles():
    deck = (CASES / "power_breakdown_bench.sp").read_text()
    period = pb.clock_period(deck)
    assert period == pytest.approx(2e-9)
    assert pb.window_cycles((2e-9, 18e-9), period) == 2
    with pytest.raises(pb.BreakdownError):
        pb.window_cycles((2e-9, 19e-9), period)
    assert pb.clock_period("Vclk clk_src 0 pulse({vdd} 0 2.475n 50p 50p 2.450n 5n)") == pytest.approx(5e-9)


@pytest.mark.parametrize("line", [
    "Vclk clk 0 pwl(0 0 1n 0 1.05n 1.8 2n 1.8 2.05n 0 3n 0 3.05n 1.8)",
    "Vclk clk 0 pulse(0 1.8 1n 50p 50p 0.95n)",
    "Vclk clk 0 pulse(0 1.8 1n 50p 50p 0.95n period)",
    "Vclk clk 0 pulse(0 1.8 1n 50p 50p 2.5n 2n)",
    "Vclk clk 0 pulse(0 1.8 1n 50p 50p 0.95n 0)",
    "Vother clk 0 pulse(0 1.8 1n 50p 50p 0.95n 2n)",
])
def test_missing_or_garbled_clock_fails(line):
    with pytest.raises(pb.BreakdownError):
        pb.clock_period(line)


def test_spice_numbers():
    assert pb.spice_number("50.000n") == pytest.approx(50e-9)
    assert pb.spice_number("2meg") == pytest.approx(2e6)
    assert pb.spice_number("1.5e-3") == pytest.approx(1.5e-3)
    with pytest.raises(pb.BreakdownError):
        pb.spice_number("abc")


# Results files

def test_good_results():
    values = pb.read_results(CASES / "power_breakdown_good.results", ["vsupply", "power_uw", "q_xcol0_bitcells"])
    assert values["q_xcol0_bitcells"] == pytest.approx(1e-14)


@pytest.mark.parametrize("name", ["power_breakdown_nan.results", "power_breakdown_garbled.results",
                                  "power_breakdown_truncated.results", "power_breakdown_short.results"])
def test_bad_results_fail(name):
    with pytest.raises(pb.BreakdownError):
        pb.read_results(CASES / name, ["vsupply", "power_uw", "q_xcol0_bitcells"])


def test_missing_results_fail(tmp_path):
    with pytest.raises(pb.BreakdownError, match="missing"):
        pb.read_results(tmp_path / "absent.results", ["vsupply"])


def test_ngspice_error_fails(tmp_path):
    deck = RC_DECK.replace("meas tran vsupply find v(vdd) at=1n", "meas tran vsupply find v(nowhere) at=1n")
    cells, groupings = pb.instrument_cells(RC_CELLS, RC_BLOCKS)
    measures = pb.plan_measures(pb.bench_instances(deck, groupings), groupings)
    with pytest.raises(pb.BreakdownError, match="ngspice failed"):
        pb.simulate(tmp_path, pb.instrument_deck(deck, {name: vector for *_, name, vector in measures}), cells)


# Sum check and command line

def test_sum_check_holds_within_two_percent():
    result = {"total": 101.0, "bench_uw": 100.0}
    assert pb.sum_check(result)[1]
    assert not pb.sum_check({"total": 97.0, "bench_uw": 100.0})[1]
    assert not pb.sum_check(result, signoff_uw=110.0)[1]
    lines, holds = pb.sum_check(result, signoff_uw=100.5)
    assert holds and len(lines) == 2


def test_missing_run_folder_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as stop:
        pb.main(["--from", str(tmp_path), "--work", str(tmp_path / "work"), "--markdown", str(tmp_path / "t.md")])
    assert "run.sp" in str(stop.value.code)


def test_schematic_column_fails():
    with pytest.raises(pb.BreakdownError, match="schematic"):
        pb.column_source("* column\n.subckt column A VDD VSS\n.ends column\n")
    assert pb.column_source((CASES / "power_breakdown_cells.spice").read_text()) == "extracted"
