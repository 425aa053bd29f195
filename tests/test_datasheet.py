"""Datasheet writer tests"""

import json
import shutil
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
import datasheet_plots  # noqa: E402
from maysram16 import snm  # noqa: E402

MODEL_LOG = CASES / "datasheet_model_sample.log"
MODEL_DELAY_LOG = CASES / "datasheet_model_delay_sample.log"
CORNERS = {name: {"name": name, "process": name[:2], "vdd": 1.62, "temp": -40}
           for name in ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")}
TABLE_HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
              "|---|---|---|---|---|---|---|---|\n")
VDD = 1.62


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Model log

def test_model_log_sample():
    table, figures, axis, design = datasheet.parse_model_log(MODEL_LOG)
    assert axis == "t_s (ps)"
    assert len(table) == 8
    assert table[0] == {"t_s (ps)": 21.0, "split (mV)": 64.0, "margin": 8.9, "log10 failure a bit": -18.7}
    assert table[-1]["log10 failure a bit"] == -4740.2
    assert figures == {"model_split_mv": 640.0, "margin": 98.5, "failure_log10": -2110.4}
    assert design["t_s (ps)"] == 210.0


def test_model_log_with_delay():
    table, figures, axis, design = datasheet.parse_model_log(MODEL_DELAY_LOG)
    assert axis == "delay (ps)"
    assert [point["delay (ps)"] for point in table] == [50.0, 100.0, 200.0, 250.0, 300.0]
    assert (design["delay (ps)"], design["t_s (ps)"]) == (250.0, 180.0)
    assert figures["failure_log10"] == -34.5


HEADER = "  t_s (ps)   split (mV)   margin   log10 failure a bit"


@pytest.mark.parametrize("old, new, words", [
    ("model: failure against SAEN delay\n", "", "not one"),
    (HEADER, "  t_s (ps)   split (mV)   failure", "column header"),
    (HEADER, HEADER + "   t_s (ps)", "column header"),
    (HEADER, HEADER.replace("margin", "margin   sigma"), "column header"),
    ("     157.5        480.0     73.9    -1187.3", "     157.5        480.0     nan    -1187.3", "4 numbers"),
    ("     157.5        480.0     73.9    -1187.3", "     157.5        480.0    -1187.3", "4 numbers"),
    ("     262.5        800.0    123.1    -3294.7", "     62.5        800.0    123.1    -3294.7", "does not rise"),
    ("failure_log10 = -2110.40\n", "", "failure_log10"),
    ("margin = 98.50\n", "margin = 98.50\nmargin = 99.00\n", "margin"),
    ("model_split_mv = 640.00", "model_split_mv = 641.00", "match"),
])
def test_model_log_garbled(tmp_path, old, new, words):
    text = MODEL_LOG.read_text()
    assert old in text
    path = write(tmp_path / "command.log", text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.parse_model_log(path)


def test_model_log_short_table(tmp_path):
    lines = MODEL_LOG.read_text().splitlines()
    start = lines.index("model: failure against SAEN delay") + 2
    path = write(tmp_path / "command.log", "\n".join(lines[:start] + lines[start + 8:]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="0 rows"):
        datasheet.parse_model_log(path)


def test_model_log_delay_garbled(tmp_path):
    text = MODEL_DELAY_LOG.read_text().replace("       200.0      130.0", "       200.0      130.0      0.0")
    with pytest.raises(datasheet.DatasheetError, match="not 5 numbers"):
        datasheet.parse_model_log(write(tmp_path / "command.log", text))
    text = MODEL_DELAY_LOG.read_text().replace("       250.0      180.0", "        90.0      180.0")
    with pytest.raises(datasheet.DatasheetError, match="delay .ps. does not rise"):
        datasheet.parse_model_log(write(tmp_path / "command.log", text))


def test_model_log_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.parse_model_log(tmp_path / "command.log")


# signoff's table and values

def test_table_status(tmp_path):
    path = write(tmp_path / "table.md", TABLE_HEAD
                 + r"| Split \| at SAEN | at least 100 | 800 | mV | tt | 800 | 900 | met on the schematic |" + "\n"
                 + "| Read access | at most 5 |  | ns |  |  |  | not measured |\n")
    assert datasheet.parse_table(path) == {"Split | at SAEN": "met on the schematic", "Read access": "not measured"}


@pytest.mark.parametrize("text, words", [
    ("", "table header"),
    ("| Row | Limit | Worst |\n|---|---|---|\n", "table header"),
    (TABLE_HEAD + "| Split | at least 100 | 800 | mV | tt | 800 | met |\n", "cells"),
    (TABLE_HEAD + "| Split | at least 100 | 800 | mV | tt | 800 | 900 | fine |\n", "unknown status"),
    (TABLE_HEAD + "Split at least 100\n", "cells"),
])
def test_table_garbled(tmp_path, text, words):
    path = write(tmp_path / "table.md", text)
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.parse_table(path)


def test_values_read(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                 "read_access,ss_cold temp=-40 vdd=1.62,2.695,ns,schematic\n"
                 "sa_offset_sigma,\"tt, sigma of 50 samples\",4.99,mV,configured\n"
                 "read_snm_3sigma,\"tt vdd=1.62, 3sigma of 50 samples\",311.0,mV,configured\n")
    found = datasheet.parse_values(path, CORNERS)
    assert [(name, value) for name, value, _, _ in found] == [
        ("read_access", 2.695), ("sa_offset_sigma", 4.99), ("read_snm_3sigma", 311.0)]
    access, offset, snm_spread = (where for _, _, where, _ in found)
    assert (access.corner, access.changes, access.folder) == ("ss_cold", {"temp": -40.0, "vdd": 1.62},
                                                              "ss_cold_temp_-40_vdd_1.62")
    assert (offset.corner, offset.statistic, offset.samples) == ("tt", "sigma", 50)
    assert (snm_spread.point, snm_spread.statistic) == ("tt vdd=1.62", "3sigma")


@pytest.mark.parametrize("text, words", [
    ("", "first line"),
    ("row,where,value\nsplit,tt,800\n", "first line"),
    ("row,where,value,unit,netlist\nsplit,tt,800,mV\n", "4 fields"),
    ("row,where,value,unit,netlist\nsplit,tt,eight hundred,mV,configured\n", "not a number"),
    ("row,where,value,unit,netlist\nsplit,tt,nan,mV,configured\n", "not finite"),
    ("row,where,value,unit,netlist\nsplit,ss_hot,800,mV,configured\n", "no corner"),
    ("row,where,value,unit,netlist\nsplit,tt temp,800,mV,configured\n", "no corner"),
])
def test_values_garbled(tmp_path, text, words):
    path = write(tmp_path / "values.csv", text)
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.parse_values(path, CORNERS)


def test_values_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.parse_values(tmp_path / "values.csv", CORNERS)


# Run logs, pending list and README

def test_one_figure(tmp_path):
    path = write(tmp_path / "run.log", "Note: no compatibility mode\npower_uw = 335.4\nvddc_power_uw = 121.4\n")
    assert datasheet.one_figure(path, "vddc_power_uw", "the power bench") == 121.4
    with pytest.raises(datasheet.DatasheetError, match="0 times"):
        datasheet.one_figure(path, "errors", "the power bench")
    write(path, "offset_mv = 3.1\noffset_mv = 3.2\n")
    with pytest.raises(datasheet.DatasheetError, match="2 times"):
        datasheet.one_figure(path, "offset_mv", "the sa_offset bench")


def test_pending(tmp_path):
    path = write(tmp_path / "pending", "# Open items\n\nmaysram16:spec:power    335.4 uW against at most 300\n"
                 "datasheet   the datasheet is not written yet\n")
    assert datasheet.parse_pending(path) == [("maysram16:spec:power", "335.4 uW against at most 300"),
                                             ("datasheet", "the datasheet is not written yet")]
    write(path, "maysram16:spec:power\n")
    with pytest.raises(datasheet.DatasheetError, match="no reason"):
        datasheet.parse_pending(path)


def test_readme_sections():
    diagram, ports, timing = datasheet.parse_readme(ROOT / "README.md")
    assert "CLK4" in diagram
    assert ports[0] == ["Port", "Direction", "Description"]
    assert any(row[0] == "Q[15:0]" for row in ports)
    assert any("setup" in row[0] for row in timing)


def test_readme_without_interface(tmp_path):
    text = (ROOT / "README.md").read_text().replace("## Interface", "## Pins")
    with pytest.raises(datasheet.DatasheetError, match="Interface"):
        datasheet.parse_readme(write(tmp_path / "README.md", text))


# PNG tags

def test_png_tags(tmp_path):
    plt = datasheet_plots.pyplot()
    fig, ax = plt.subplots(figsize=(1, 1))
    path = tmp_path / "plot.png"
    datasheet_plots.save(fig, path, "snm bench, sf_hot", "extracted bitcell")
    tags = datasheet_plots.read_png_tags(path)
    assert tags["Source"] == "snm bench, sf_hot"
    assert tags["Netlist"] == "extracted bitcell"


def test_png_truncated(tmp_path):
    path = tmp_path / "plot.png"
    path.write_bytes(datasheet_plots.PNG_SIGNATURE + b"\0\0\0\x10IHDR")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_png_tags(path)


# Flow bench's input timing

FLOW_LOG = """flow_ctrl: slow: setup 0.0595 ns
violations = 0
slack_slow_ns = 0.0595
slack_fast_ns = 0.1853
input_setup_slow_ns = 3.3405
input_hold_slow_ns = -1.8658
input_setup_fast_ns = 2.6045
input_hold_fast_ns = -2.2506
"""


def test_flow_input_timing(tmp_path):
    path = write(tmp_path / "command.log", FLOW_LOG)
    timing = datasheet.flow_input_timing(path)
    assert timing == {"slow": (3.3405, -1.8658), "fast": (2.6045, -2.2506)}


@pytest.mark.parametrize("old, new", [
    ("input_hold_fast_ns = -2.2506\n", ""),
    ("input_setup_slow_ns = 3.3405", "input_setup_slow_ns = 3.3.405"),
    ("input_setup_slow_ns = 3.3405\n", "input_setup_slow_ns = 3.3405\ninput_setup_slow_ns = 3.1\n"),
])
def test_flow_input_timing_garbled(tmp_path, old, new):
    path = write(tmp_path / "command.log", FLOW_LOG.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match="flow bench"):
        datasheet.flow_input_timing(path)


def test_flow_input_timing_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.flow_input_timing(tmp_path / "command.log")


# Power breakdown

BREAKDOWN = """# Supply power breakdown

| Block | Group | Power (uW) | Share (%) | Switched capacitance a cycle (fF) |
|---|---|---|---|---|
| column | bitline precharge and equaliser | 43.33 | 18.6 | 267.5 |
| column | dummy row load | -0.01 | -0.0 | -0.0 |
| decoder | PRE_B line driver | 21.01 | 9.0 | 129.7 |
| sum | | 64.33 | 100.0 | 397.2 |

- signoff's own run of the bench gave 64.71 uW, difference -0.594 % (at most 2 %): pass
"""


def test_breakdown_read(tmp_path):
    path = write(tmp_path / "breakdown.md", BREAKDOWN)
    groups, total, signoff = datasheet.read_breakdown(path)
    assert groups == [("column", "bitline precharge and equaliser", 43.33), ("column", "dummy row load", -0.01),
                      ("decoder", "PRE_B line driver", 21.01)]
    assert (total, signoff) == (64.33, 64.71)


def test_breakdown_lines_name_the_run():
    breakdown = ([("column", "bitline precharge", 43.33), ("column", "dummy row load", -0.01)], 43.32, 64.71)
    same = "\n".join(datasheet.breakdown_lines(breakdown, 64.71, "the test run"))
    assert "deck of the test run" in same and "| column | bitline precharge | 43.3 |" in same
    assert "dummy row load" not in same
    other = "\n".join(datasheet.breakdown_lines(breakdown, 70.0, "the test run"))
    assert "of another run with an ammeter" in other and "power row read 64.71 uW" in other


@pytest.mark.parametrize("old, new", [
    ("| 43.33 |", "| 43.3.3 |"),
    ("| sum | | 64.33 |", "| sum | | 70.00 |"),
    ("signoff's own run of the bench gave 64.71 uW", "signoff gave 64.71 uW"),
    ("| sum | | 64.33 | 100.0 | 397.2 |\n", ""),
])
def test_breakdown_garbled(tmp_path, old, new):
    path = write(tmp_path / "breakdown.md", BREAKDOWN.replace(old, new))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_breakdown(path)


def test_breakdown_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_breakdown(tmp_path / "breakdown.md")


# A whole run

def step_butterfly(trip_a, trip_b):
    """Step inverters through the rails, with curve A from Q and curve B from QB."""
    count = 41
    sweep = [VDD * index / (count - 1) for index in range(count)]
    inverter_a = sorted([(v, VDD if v < trip_a else 0.0) for v in sweep] + [(trip_a, VDD), (trip_a, 0.0)],
                        key=lambda point: (point[0], -point[1]))
    inverter_b = sorted([(v, VDD if v < trip_b else 0.0) for v in sweep] + [(trip_b, VDD), (trip_b, 0.0)],
                        key=lambda point: (point[0], -point[1]))
    return [(x, y) for x, y in inverter_a], [(y, x) for x, y in inverter_b]


def write_curves(folder, butterflies):
    for condition, (curve_a, curve_b) in butterflies.items():
        for forced, points in (("q", curve_a), ("qb", curve_b)):
            lines = [" v-sweep  v(xc.q)  v(xc.qb)"]
            lines += [f" {(q if forced == 'q' else qb) / VDD:.7e}  {q:.7e}  {qb:.7e}" for q, qb in points]
            write(Path(snm.curve_path(str(folder), condition, forced)), "\n".join(lines) + "\n")


def cells(bench, blocks):
    lines = [f"* The cells of bench {bench}"]
    for name, extracted in blocks:
        lines += [f"* {name}" + ", extracted by Magic" * extracted, f".subckt {name} A B", ".ends"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def run(tmp_path):
    """A sign-off run folder with the rows that the datasheet draws, and no model bench."""
    runs, doc = tmp_path / "signoff", tmp_path / "doc"
    configs = {name: datasheet.load_config(ROOT / "signoff" / f"{name}.toml") for name in datasheet.CONFIGS}
    corners = [corner["name"] for corner in configs["maysram16"]["corner"]]
    about = {(name, entry["name"]): entry.get("about") or entry["name"]
             for name, config in configs.items() for entry in config["spec"]}
    column = [("column", True), ("decoder", False)]
    values = {name: [] for name in datasheet.CONFIGS}

    # Read access at ss_cold and the other corners' access from their split runs
    for temp, access in ((-40, 2.7), (85, 2.6)):
        values["maysram16"].append(("read_access", f"ss_cold temp={temp} vdd=1.62", access, "ns"))
    for index, corner in enumerate(corners):
        values["maysram16"].append(("split", corner, 900.0 + 10 * index, "mV"))
        spec = runs / "maysram16" / "spec" / "access" / corner
        write(spec / "run.log", f"t_access_ns = {1.5 + 0.1 * index}\nsplit_mv = {900 + 10 * index}\n")
        write(spec / "cells.spice", cells("access", column))
    for temp in (-40, 85):
        write(runs / "maysram16" / "spec" / "access" / f"ss_cold_temp_{temp}_vdd_1.62" / "cells.spice",
              cells("access", column))

    # Read SNM with its least value at sf_hot, 85 C
    curves = {"hold": step_butterfly(0.8, 0.8), "read": step_butterfly(0.3, 0.3), "write": step_butterfly(1.4, 0.2)}
    for corner in corners:
        for temp in (-40, 85):
            folder = runs / "maysram16" / "spec" / "snm" / f"{corner}_temp_{temp}_vdd_1.62"
            write(folder / "cells.spice", cells("snm", [("bitcell", True)]))
            if (corner, temp) == ("sf_hot", 85):
                write_curves(folder, curves)
                least = snm.compute(str(folder))[0]["read_snm_mv"]
                values["maysram16"].append(("read_snm", f"{corner} temp={temp} vdd=1.62", least, "mV"))
            else:
                values["maysram16"].append(("read_snm", f"{corner} temp={temp} vdd=1.62", 400.0, "mV"))

    # Offset samples
    offsets = [((index * 7) % 11 - 5) * 1.1 for index in range(50)]
    for index, offset in enumerate(offsets):
        folder = runs / "maysram16" / "spec" / "sa_offset" / f"tt_sample_{index + 1}"
        write(folder / "run.log", f"offset_mv = {offset}\n")
        write(folder / "cells.spice", cells("sa_offset", [("senseamp", True)]))
    values["maysram16"].append(("sa_offset_sigma", "tt, sigma of 50 samples", statistics.stdev(offsets), "mV"))

    # Power at tt
    write(runs / "maysram16" / "spec" / "power" / "tt" / "run.log",
          "power_uw = 335.4\nvddc_power_uw = 121.4\nerrors = 0\n")
    write(runs / "maysram16" / "spec" / "power" / "tt" / "cells.spice", cells("power", column))
    values["maysram16"].append(("power", "tt", 335.4, "uW"))

    # Flow bench with unequal input timing at its two corners
    write(runs / "maysram16" / "spec" / "flow" / "tt" / "command.log", FLOW_LOG)
    for name, value in (("flow_violations", 0), ("flow_slack_slow", 0.06), ("flow_slack_fast", 0.19)):
        values["maysram16"].append((name, "tt", value, "ns"))

    # Drawn blocks alone
    write(runs / "column" / "spec" / "column_read" / "tt" / "cells.spice", cells("column_read", [("column", True)]))
    values["column"].append(("column_split", "tt", 662.5, "mV"))
    write(runs / "bitcell" / "spec" / "snm" / "tt_temp_85_vdd_1.62" / "cells.spice",
          cells("snm", [("bitcell", True)]))
    values["bitcell"].append(("read_snm", "tt temp=85 vdd=1.62", 375.3, "mV"))
    write(runs / "senseamp" / "spec" / "sa_offset" / "tt_sample_1" / "cells.spice",
          cells("sa_offset", [("senseamp", True)]))
    values["senseamp"].append(("sa_offset_sigma", "tt, sigma of 50 samples", 4.98, "mV"))

    # Write the tables and reports
    for name in datasheet.CONFIGS:
        judged = {row for row, _, _, _ in values[name]}
        table = TABLE_HEAD
        for (config, row), text in about.items():
            if config == name:
                status = ("missed" if row == "power" else "met") if row in judged else "not measured"
                table += f"| {text} | limit |  |  |  |  |  | {status} |\n"
        write(runs / name / "spec" / "table.md", table)
        csv = "row,where,value,unit,netlist\n" + "".join(
            f"{row},\"{where}\",{value!r},{unit},configured\n" for row, where, value, unit in values[name])
        write(runs / name / "spec" / "values.csv", csv)
        figures = {"column": {"column.area_um2": 377.6}, "bitcell": {"bitcell.area_um2": 9.73}}.get(name, {})
        write(runs / name / "report.json", json.dumps({"verdict": "OPEN", "figures": figures}))

    # Take the committed waveform plot, which make waves draws
    doc.mkdir()
    shutil.copy(ROOT / "doc" / datasheet.WAVES_PNG, doc / datasheet.WAVES_PNG)
    return runs, doc


def test_run_without_model_fails(run):
    runs, doc = run
    with pytest.raises(datasheet.DatasheetError, match="model"):
        datasheet.write_datasheet(runs, doc, "the test run")


def test_run_written(run):
    runs, doc = run
    text = datasheet.write_datasheet(runs, doc, "the test run", allow_no_model=True).read_text()
    lines = text.splitlines()
    assert "scripts/datasheet.py" in lines[0]
    for name in (datasheet.ACCESS_PNG, datasheet.BUTTERFLY_PNG, datasheet.OFFSET_PNG):
        assert (doc / name).is_file()
        assert "the test run" in datasheet_plots.read_png_tags(doc / name)["Source"]

    # Rows that the run judged carry its numbers and netlists
    access = next(line for line in lines if line.startswith("| Read access, cycle's rising edge"))
    assert "2.6 (ss_cold, 85 C, 1.62 V)" in access and "2.7 (ss_cold, -40 C, 1.62 V)" in access
    assert "extracted column, schematic decoder" in access
    assert "| 121.4 uW" not in text and "121.4 uW from VDDC" in text
    assert "| slow | ss_n40C_1v60 | 3.341 ns | -1.866 ns |" in text
    assert "| fast | ff_n40C_1v95 | 2.604 ns | -2.251 ns |" in text

    # Rows that it did not judge say so and carry no number
    for about in ("Model's bitline split at SAEN", "Self-checking controller bench", "Checkerboard written to all"):
        line = next(line for line in lines if line.startswith(f"| {about}"))
        assert line.count(datasheet.NOT_IN_RUN) == 4
    assert "model bench is not in the test run" in text
    for key, _ in datasheet.parse_pending(ROOT / "signoff" / "pending"):
        assert f"| {key} |" in text


@pytest.mark.parametrize("log, words", [
    (MODEL_LOG, "split build time t_s at ss_cold"),
    (MODEL_DELAY_LOG, "SAEN delay at ss_cold"),
])
def test_run_with_model(run, log, words):
    runs, doc = run
    folder = runs / "maysram16" / "spec" / "model" / "ss_cold"
    write(folder / "command.log", log.read_text())
    write(folder / "cells.spice", cells("model", [("column", True), ("bitcell", True)]))
    text = datasheet.write_datasheet(runs, doc, "the test run").read_text()
    assert datasheet_plots.read_png_tags(doc / datasheet.MODEL_PNG)["Netlist"].startswith("model")
    assert words in text
    assert "model bench is not in" not in text


@pytest.mark.parametrize("part", [
    "maysram16/spec/values.csv",
    "maysram16/spec/table.md",
    "bitcell/report.json",
    "maysram16/spec/power/tt/run.log",
    "maysram16/spec/sa_offset/tt_sample_7/run.log",
    "maysram16/spec/snm/sf_hot_temp_85_vdd_1.62/snm_read_q.dat",
])
def test_run_missing_part(run, part):
    runs, doc = run
    (runs / part).unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write_datasheet(runs, doc, "the test run", allow_no_model=True)


def test_run_values_without_status(run):
    runs, doc = run
    path = runs / "maysram16" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| met |", "| not measured |", 1))
    with pytest.raises(datasheet.DatasheetError, match="has values but the table says"):
        datasheet.write_datasheet(runs, doc, "the test run", allow_no_model=True)


def test_run_sigma_differs(run):
    runs, doc = run
    write(runs / "maysram16" / "spec" / "sa_offset" / "tt_sample_3" / "run.log", "offset_mv = 40.0\n")
    with pytest.raises(datasheet.DatasheetError, match="sigma"):
        datasheet.write_datasheet(runs, doc, "the test run", allow_no_model=True)


def test_run_without_waves(run):
    runs, doc = run
    (doc / datasheet.WAVES_PNG).unlink()
    with pytest.raises(datasheet.DatasheetError, match="make waves"):
        datasheet.write_datasheet(runs, doc, "the test run", allow_no_model=True)
