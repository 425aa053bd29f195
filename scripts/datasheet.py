"""maysram16 datasheet writer"""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as plots  # noqa: E402
from layout import array, bitcell, column, floorplan  # noqa: E402
from maysram16 import snm  # noqa: E402

CONFIGS = ["maysram16", "column", "bitcell", "senseamp"]
MAIN = "maysram16"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
NOT_IN_RUN = "not in this run"

# Rows shown outside the electrical table
TIMING_ROWS = ["read_access", "read_access_fast", "precharge_release", "input_setup", "input_hold"]
POWER_ROWS = ["power", "power_errors"]
LOGIC_ROWS = ["logic_bench", "logic_reset", "flow_violations", "flow_slack_slow", "flow_slack_fast",
              "ctrl_netlist"]

# What the read access figures were taken with: the access bench's Q load, and the controller's kit
# cells from the PDK's SPICE netlists, which give each device only W and L
ACCESS_CAVEAT = ("Read access was taken with each Q loaded by a kit flip-flop's D input and 5 fF, and with the"
                 " controller's kit cells from the PDK's SPICE netlists, which lack junction areas and layout"
                 " capacitance, so the figures are optimistic: the drawn controller gives a longer access.")

# Power breakdown that make power-breakdown writes
BREAKDOWN = ROOT / "runs" / "power_breakdown.md"
BREAKDOWN_ROW = re.compile(rf"^\| (column|decoder|sum) \|([^|]*)\| ({NUMBER}) \| ({NUMBER}) \| ({NUMBER}) \|$")
BREAKDOWN_SIGNOFF = re.compile(rf"signoff's own run of the bench gave ({NUMBER}) uW")
BREAKDOWN_SHOWN = 0.05

# Input timing that the flow bench prints for each of its corners
FLOW_CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}

# Command benches that simulate no cell of the run
COMMAND_NETLISTS = {
    "logic": "RTL in Icarus",
    "flow": "routed controller",
}

# Model bench printout
MODEL_TITLE = "model: failure against SAEN delay"
MODEL_COLUMNS = ["t_s (ps)", "split (mV)", "margin", "log10 failure a bit"]
MODEL_DELAY = "delay (ps)"
MODEL_FIGURES = ["model_split_mv", "margin", "failure_log10"]
MODEL_CORNER = "ss_cold"

# Plots in doc/
WAVES_PNG = "read_waves.png"
ACCESS_PNG = "access_split.png"
BUTTERFLY_PNG = "read_snm_butterfly.png"
OFFSET_PNG = "sa_offset_histogram.png"
MODEL_PNG = "model_failure.png"
LAYOUT_PNG = "column_layout.png"


class DatasheetError(Exception):
    pass


@dataclass
class Where:
    point: str
    corner: str
    changes: dict
    statistic: str = ""
    samples: int = 0

    @property
    def folder(self):
        """The run folder's name, as signoff makes it from the point."""
        return re.sub(r"[^\w.+-]", "_", self.point)

    def words(self, with_corner=True):
        parts = [self.corner] if with_corner else []
        if "temp" in self.changes:
            parts.append(f"{self.changes['temp']:g} C")
        if "vdd" in self.changes:
            parts.append(f"{self.changes['vdd']:g} V")
        parts += [f"{name}={value}" for name, value in self.changes.items() if name not in ("temp", "vdd")]
        if self.statistic:
            parts.append(f"{self.statistic} of {self.samples} samples")
        return ", ".join(parts)


@dataclass
class Row:
    name: str
    config: str
    about: str
    bench: str
    unit: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    statistic: str = "worst"
    status: str = ""
    values: list = field(default_factory=list)
    netlist: str = ""

    @property
    def judged(self):
        return bool(self.values)

    def margin(self, value):
        bars = [value - self.low] if self.low is not None else []
        bars += [self.high - value] if self.high is not None else []
        return min(bars, default=0.0)

    def limit_words(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        text = " and ".join(parts) or "none"
        return text + " (stretch)" * self.stretch


# Input files

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error.strerror}") from None


def load_config(path):
    """A signoff configuration with its included files merged."""
    try:
        data = tomllib.loads(read_text(path, "the configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} does not parse: {error}") from None
    if "include" in data:
        included = load_config(ROOT / data.pop("include"))
        for key, value in included.items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    return data


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def parse_table(path):
    """Status by row text from signoff's spec/table.md."""
    lines = [line for line in read_text(path, "the table").splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not signoff's table header")
    status = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number}: not a row of {len(TABLE_HEADER)} cells")
        if not STATUS.fullmatch(cells[-1]):
            raise DatasheetError(f"{path} line {number}: unknown status {cells[-1]!r}")
        status[cells[0]] = cells[-1]
    return status


def parse_where(text, corners):
    match = re.fullmatch(r"(([\w+-]+)((?: [\w.+-]+=[^ ,]+)*)(?: sample \d+)?)"
                         r"(?:, ([\w/]+) of (\d+) samples)?", text)
    if not match or match[2] not in corners:
        raise DatasheetError(f"{text!r} names no corner of the configuration")
    changes = {}
    for pair in match[3].split():
        name, value = pair.split("=", 1)
        changes[name] = float(value) if re.fullmatch(NUMBER, value) else value
    return Where(match[1], match[2], changes, match[4] or "", int(match[5] or 0))


def parse_values(path, corners):
    """[(row, value, Where, netlist)] from signoff's spec/values.csv."""
    text = read_text(path, "the values")
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    found = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, value, _, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {value} is not finite")
        try:
            found.append((name, value, parse_where(where, corners), netlist))
        except DatasheetError as error:
            raise DatasheetError(f"{path} line {number}: {error}") from None
    return found


def parse_figures(path, what):
    """{name: [values]} of the 'name = number' lines of a run log."""
    figures = {}
    for line in read_text(path, what).splitlines():
        if match := FIGURE_LINE.match(line):
            figures.setdefault(match[1].lower(), []).append(float(match[2]))
    return figures


def one_figure(path, name, what):
    values = parse_figures(path, what).get(name)
    if not values or len(set(values)) != 1:
        raise DatasheetError(f"{path}: {what} prints {name} {len(values or [])} times, not once")
    return values[0]


def parse_pending(path):
    """[(key, reason)] from signoff/pending."""
    items = []
    for number, line in enumerate(read_text(path, "the pending list").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if len(reason.split()) < 3:
            raise DatasheetError(f"{path} line {number}: {key} has no reason")
        items.append((key, reason.strip()))
    return items


def parse_model_log(path):
    """The failure sweep as [{column: value}], the design's figures and its point from a model run log.

    The sweep runs against SAEN delay where the log has a delay column, and against t_s otherwise.
    """
    lines = read_text(path, "the model log").splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == MODEL_TITLE]
    if len(starts) != 1:
        raise DatasheetError(f"{path}: {len(starts)} lines read {MODEL_TITLE!r}, not one")
    start = starts[0] + 1
    columns = re.split(r"\s{2,}", lines[start].strip()) if start < len(lines) else []
    if any(name not in columns for name in MODEL_COLUMNS) or len(set(columns)) != len(columns) \
            or set(columns) - {*MODEL_COLUMNS, MODEL_DELAY}:
        raise DatasheetError(f"{path} line {start + 1}: not the column header of the failure table")
    axis = MODEL_DELAY if MODEL_DELAY in columns else "t_s (ps)"

    # Read the indented rows under the header; the table ends at the first unindented line
    table = []
    for line in lines[start + 1:]:
        if not line.startswith(" "):
            break
        fields = line.split()
        if len(fields) != len(columns) or not all(re.fullmatch(NUMBER, word) for word in fields):
            raise DatasheetError(f"{path}: not {len(columns)} numbers in the failure table: {line.strip()}")
        table.append(dict(zip(columns, map(float, fields))))
    if len(table) < 2:
        raise DatasheetError(f"{path}: the failure table has {len(table)} rows, at least 2 expected")
    if any(later[axis] <= earlier[axis] for earlier, later in zip(table, table[1:])):
        raise DatasheetError(f"{path}: {axis} does not rise along the failure table")
    figures = {name: one_figure(path, name, "the model log") for name in MODEL_FIGURES}

    # Find the design's point, which the sweep holds at the design's own delay
    matches = [point for point in table if abs(point["split (mV)"] - figures["model_split_mv"]) <= 0.051
               and abs(point["margin"] - figures["margin"]) <= 0.051]
    if len(matches) != 1:
        raise DatasheetError(f"{path}: {len(matches)} rows of the failure table match model_split_mv "
                             f"{figures['model_split_mv']} and margin {figures['margin']}, not one")
    return table, figures, axis, matches[0]


def parse_readme(path):
    """The block diagram, the port table and the interface timing table of the README."""
    text = read_text(path, "the README")
    diagram = re.search(r"^```\n(.*?)^```", text, re.S | re.M)
    if not diagram or "CLK4" not in diagram[1]:
        raise DatasheetError(f"{path}: no block diagram in a fenced block")
    section = re.search(r"^## Interface\n(.*?)(?=^## )", text, re.S | re.M)
    if not section:
        raise DatasheetError(f"{path}: no section '## Interface'")
    tables = []
    for block in re.findall(r"((?:^\|.*\|\n)+)", section[1], re.M):
        rows = [split_cells(line) for line in block.splitlines()]
        if any(row is None for row in rows) or len(rows) < 3:
            raise DatasheetError(f"{path}: a table of the Interface section does not parse")
        tables.append([rows[0]] + rows[2:])
    ports = [table for table in tables if table[0][0] == "Port"]
    timing = [table for table in tables if table[0][0].startswith("Timing")]
    if len(ports) != 1 or len(timing) != 1:
        raise DatasheetError(f"{path}: the Interface section needs one port table and one timing table")
    return diagram[1].rstrip("\n"), ports[0], timing[0]


# Run folders

def run_folder(spec, bench, where):
    folder = spec / bench / where.folder
    if not folder.is_dir():
        raise DatasheetError(f"no run folder of bench {bench} at {where.point} in {spec / bench}")
    return folder


def netlist_words(folder):
    """Which blocks a run took from extraction and which from their schematics."""
    text = read_text(folder / "cells.spice", "the run's cells")
    extracted, schematic = [], []
    headers = re.findall(r"^\* (\S+?)(, extracted by Magic)?\n\.subckt (\S+)", text, re.M | re.I)
    for name, flag, subcircuit in headers:
        if name.lower() == subcircuit.lower() and not name.startswith("sky130_"):
            (extracted if flag else schematic).append(name)
    if not extracted and not schematic:
        raise DatasheetError(f"{folder}/cells.spice names none of the project's blocks")
    words = [f"extracted {', '.join(extracted)}"] if extracted else []
    words += [f"schematic {', '.join(schematic)}"] if schematic else []
    return ", ".join(words)


def bench_netlist(spec, bench):
    folders = sorted(path.parent for path in (spec / bench).glob("*/cells.spice"))
    if not folders:
        raise DatasheetError(f"no run of bench {bench} in {spec}")
    kinds = {netlist_words(folder) for folder in folders}
    if len(kinds) != 1:
        raise DatasheetError(f"the runs of bench {bench} in {spec} differ in their netlists:"
                             f" {', '.join(sorted(kinds))}")
    words = kinds.pop()
    return f"model ({words} block runs)" if bench == "model" else words


def check_no_noise(spec):
    """The datasheet says that no bench runs .noise, so fail if one did."""
    for deck in spec.rglob("*.sp"):
        if re.search(r"^\s*\.?noise\b", deck.read_text(), re.M | re.I):
            raise DatasheetError(f"{deck} runs a noise analysis, which the datasheet does not report yet")


# Rows of the run

def rows_of(name, config, corners, runs):
    folder = runs / name
    spec = folder / "spec"
    print(f"datasheet: reading {spec}", flush=True)
    if not (folder / "report.json").is_file():
        raise DatasheetError(f"{folder}/report.json is missing, so that signoff run did not finish")
    status = parse_table(spec / "table.md")
    values = parse_values(spec / "values.csv", corners)
    rows = []
    for entry in config.get("spec", []):
        bench = entry.get("figure", "").rpartition(".")[0]
        row = Row(entry["name"], name, entry.get("about") or entry["name"], bench, entry.get("unit", ""),
                  entry.get("min"), entry.get("max"), entry.get("stretch", False), entry.get("statistic", "worst"))
        row.status = status.get(row.about, "")
        row.values = [(value, where) for row_name, value, where, _ in values if row_name == row.name]

        # Hold the two files of the run to each other
        if row.values and (not row.status or row.status.startswith("not measured")):
            raise DatasheetError(f"{spec}: {row.name} has values but the table says {row.status or 'nothing'}")
        if row.status and not row.status.startswith("not measured") and not row.values:
            raise DatasheetError(f"{spec}: the table says {row.name} is {row.status} but values.csv has none")
        if row.values:
            row.netlist = COMMAND_NETLISTS.get(bench) or bench_netlist(spec, bench)
        rows.append(row)
    known = {row.about for row in rows}
    for about in status:
        if about not in known:
            print(f"datasheet: {spec}/table.md holds {about!r}, which the configuration no longer has;"
                  " it is left out", flush=True)
    return rows


def worst(row, values):
    return min(values, key=lambda pair: row.margin(pair[0]))


def format_value(value):
    return f"{value:.5g}"


def row_cells(row):
    """Min, typical and max of a row, each with where it was found."""
    if not row.judged:
        return [NOT_IN_RUN] * 3
    values = row.values
    if row.statistic != "worst":
        values = [worst(row, values)]
    typical = [pair for pair in values if pair[1].corner == "tt"]
    cells = []
    if typical:
        value, where = worst(row, typical)
        detail = where.words(with_corner=False)
        cells.append(format_value(value) + f" ({detail})" * bool(detail))
    else:
        cells.append("not judged at tt")
    if len(values) < 2:
        return ["", cells[0], ""]
    low, high = min(values, key=lambda pair: pair[0]), max(values, key=lambda pair: pair[0])
    if low[0] == high[0]:
        same = f"{format_value(low[0])} (all {len(values)} values)"
        return [same, cells[0], same]
    return [f"{format_value(low[0])} ({low[1].words()})", cells[0],
            f"{format_value(high[0])} ({high[1].words()})"]


def row_table(rows):
    lines = ["| Row | Limit | Unit | Min | Typical | Max | Status | Netlist | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        low, typical, high = row_cells(row)
        status = row.status if row.judged else NOT_IN_RUN
        run = f"{row.bench}, {row.config}" if row.bench else ""
        lines.append(f"| {row.about} | {row.limit_words()} | {row.unit} | {low} | {typical} | {high} | "
                     f"{status} | {row.netlist if row.judged else ''} | {run} |")
    return lines


def find_row(rows, name, config=MAIN):
    for row in rows:
        if row.name == name and row.config == config:
            return row
    raise DatasheetError(f"signoff/{config}.toml has no row {name}")


# Plots

def butterfly_plot(rows, runs, doc, run_name):
    row = find_row(rows, "read_snm")
    if not row.judged:
        raise DatasheetError("read_snm is not in this run, so there is no butterfly to draw")
    value, where = worst(row, row.values)
    folder = run_folder(runs / MAIN / "spec", "snm", where)
    print(f"datasheet: butterflies from {folder}", flush=True)
    try:
        figures, curves = snm.compute(str(folder))
    except snm.SnmDataError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    if abs(figures["read_snm_mv"] - value) > 0.051:
        raise DatasheetError(f"{folder}: the curves give a read SNM of {figures['read_snm_mv']:.1f} mV,"
                             f" and values.csv {value}")
    path = doc / BUTTERFLY_PNG
    try:
        snm.plot(curves, figures, str(path))
    except snm.SnmDataError as error:
        raise DatasheetError(str(error)) from None
    plots.tag_png(path, {"Source": f"snm bench, {MAIN}, {where.words()}, in {run_name}",
                         "Netlist": row.netlist})
    print(f"datasheet: wrote {path}", flush=True)
    return (f"Hold, read and write butterflies at {where.words()}, the point of the least read SNM"
            f" ({format_value(value)} mV), from the snm bench of the {MAIN} configuration in {run_name}"
            f" ({row.netlist}).")


def access_plot(rows, runs, corners, doc, run_name):
    access, split = find_row(rows, "read_access"), find_row(rows, "split")
    if not access.judged or not split.judged:
        raise DatasheetError("read_access and split must both be in this run for the corner plot")
    spec = runs / MAIN / "spec"
    judged = [(where.words().replace(", ", "\n"), value, True) for value, where in access.values]
    others = []
    for name, corner in corners.items():
        if any(where.corner == name for _, where in access.values):
            continue
        log = run_folder(spec, "access", Where(name, name, {})) / "run.log"
        others.append((name, one_figure(log, "t_access_ns", "the access bench"), False))
    by_corner = {}
    for value, where in split.values:
        by_corner.setdefault(where.corner, []).append(value)
    splits = [(name, min(by_corner[name])) for name in corners if name in by_corner]
    path = doc / ACCESS_PNG
    plots.plot_access_split(judged + others, splits, path, f"access bench, {MAIN}, in {run_name}",
                            access.netlist, (access.high, split.low))
    return (f"Read access and the least split at SAEN of the 16 columns at each corner, from the access bench of"
            f" the {MAIN} configuration in {run_name} ({access.netlist}). Filled points are judged by the"
            f" read_access row. Open points are the same bench's read access at the other corners' own points,"
            f" printed by the split row's runs and judged by no row. {ACCESS_CAVEAT}")


def offset_plot(rows, runs, doc, run_name):
    row = find_row(rows, "sa_offset_sigma")
    if not row.judged:
        raise DatasheetError("sa_offset_sigma is not in this run, so there is no histogram to draw")
    logs = sorted((runs / MAIN / "spec" / "sa_offset").glob("*_sample_*/run.log"))
    samples = [one_figure(log, "offset_mv", "the sa_offset bench") for log in logs]
    sigma, where = row.values[0]
    if len(samples) != where.samples:
        raise DatasheetError(f"found {len(samples)} sa_offset sample logs, and the row took {where.samples}")
    if not math.isclose(statistics.stdev(samples), sigma, rel_tol=1e-6):
        raise DatasheetError(f"the sample logs give a sigma of {statistics.stdev(samples):.4f} mV,"
                             f" and values.csv {sigma:.4f}")
    path = doc / OFFSET_PNG
    plots.plot_offset_histogram(samples, sigma, path, f"sa_offset bench, {MAIN}, in {run_name}",
                                row.netlist, row.high)
    return (f"Input offset of the sense amplifier over the {len(samples)} mismatch samples at {where.corner},"
            f" from the sa_offset bench of the {MAIN} configuration in {run_name} ({row.netlist})."
            f" Each sample's figure is read from its run log.")


def model_plot(runs, doc, run_name):
    log = runs / MAIN / "spec" / "model" / MODEL_CORNER / "command.log"
    table, figures, axis, design = parse_model_log(log)
    label = "SAEN delay" if axis == MODEL_DELAY else "split build time t_s"
    path = doc / MODEL_PNG
    plots.plot_model_failure([(point[axis], point["log10 failure a bit"]) for point in table],
                             (design[axis], figures["failure_log10"]), f"{label}, row to SAEN [ps]", path,
                             f"model bench, {MAIN}, {MODEL_CORNER}, in {run_name}",
                             bench_netlist(runs / MAIN / "spec", "model"))
    return (f"The model's read-failure estimate for one bit against the {label} at"
            f" {MODEL_CORNER}, from the model bench of the {MAIN} configuration in {run_name}."
            f" The star marks the design's point ({design[axis]:g} ps), where the model's split is"
            f" {figures['model_split_mv']:g} mV, its margin {figures['margin']:g} and the log10 of its"
            f" failure estimate {figures['failure_log10']:g}. These figures come from the model, whose"
            f" parameters come from block runs at the same corner, and not from a transistor read.")


def waves_caption(doc):
    path = doc / WAVES_PNG
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; make waves draws it")
    tags = plots.read_png_tags(path)
    if missing := [key for key in plots.SOURCE_TAGS if not tags.get(key)]:
        raise DatasheetError(f"{path} does not say its {' and '.join(missing)}; redraw it with make waves")
    return (f"One column's two reads of its far cell (row 15), first of a 0 and then of a 1, from `make waves`"
            f" ({tags['Source']}) on the {tags['Netlist']}. The bench drives the phase controls through kit"
            f" buffers in place of the controller. This run is separate from the sign-off run.")


# Document

def image(name, alt, caption):
    return [f"![{alt}]({name})", "", f"*{caption}*", ""]


def write_datasheet(runs, doc, run_name, allow_no_model=False, breakdown_path=BREAKDOWN):
    readme = parse_readme(ROOT / "README.md")
    pending = parse_pending(ROOT / "signoff" / "pending")
    configs = {name: load_config(ROOT / "signoff" / f"{name}.toml") for name in CONFIGS}
    corners = {corner["name"]: corner for corner in configs[MAIN].get("corner", [])}
    if not corners:
        raise DatasheetError(f"signoff/{MAIN}.toml defines no corner")
    rows = []
    for name in CONFIGS:
        rows += rows_of(name, configs[name], corners, runs)
        check_no_noise(runs / name / "spec")

    # Check the model log before any plot is redrawn
    model_log = runs / MAIN / "spec" / "model" / MODEL_CORNER / "command.log"
    if not model_log.exists() and not allow_no_model:
        raise DatasheetError(f"{model_log} is missing, so the model's failure plot cannot be drawn"
                             " (--no-model writes the datasheet without it)")

    # Draw the plots from the run
    doc.mkdir(parents=True, exist_ok=True)
    captions = {
        "waves": waves_caption(doc),
        "access": access_plot(rows, runs, corners, doc, run_name),
        "butterfly": butterfly_plot(rows, runs, doc, run_name),
        "offset": offset_plot(rows, runs, doc, run_name),
    }
    if model_log.exists():
        captions["model"] = model_plot(runs, doc, run_name)
    else:
        print(f"datasheet: no model log at {model_log}, so the datasheet says that the model is not in the run",
              flush=True)

    # Power figures that no row judges
    power = find_row(rows, "power")
    vddc = None
    if power.judged:
        folder = run_folder(runs / MAIN / "spec", "power", power.values[0][1])
        vddc = one_figure(folder / "run.log", "vddc_power_uw", "the power bench")

    # Area from the layout's floorplan and the run's LVS box
    area = layout_area(runs)

    # Input setup and hold that the flow's timing gives at each corner
    flow_inputs = None
    flow = find_row(rows, "flow_slack_slow")
    if flow.judged:
        folder = run_folder(runs / MAIN / "spec", "flow", flow.values[0][1])
        flow_inputs = flow_input_timing(folder / "command.log")

    text = compose(readme, rows, corners, captions, pending, run_name, vddc, area, flow_inputs,
                   read_breakdown(breakdown_path))
    path = doc / "datasheet.md"
    path.write_text("\n".join(text) + "\n")
    print(f"datasheet: wrote {path}", flush=True)
    return path


def layout_area(runs):
    boxes = {}
    for name in ("column", "bitcell"):
        path = runs / name / "report.json"
        try:
            figures = json.loads(read_text(path, "the report"))["figures"]
        except (json.JSONDecodeError, KeyError):
            raise DatasheetError(f"{path} does not parse as signoff's report") from None
        key = f"{name}.area_um2"
        if not isinstance(figures.get(key), (int, float)):
            raise DatasheetError(f"{path} has no figure {key}")
        boxes[name] = figures[key]
    return {"pitch": floorplan.PITCH, "height": column.HEIGHT, "row_pitch": bitcell.ROW_PITCH,
            "rows": array.ROWS, "boxes": boxes}


def compose(readme, rows, corners, captions, pending, run_name, vddc, area, flow_inputs, breakdown):
    diagram, ports, timing = readme
    by_name = {(row.config, row.name): row for row in rows}
    shown = set()

    def take(names):
        chosen = [by_name[(MAIN, name)] for name in names if (MAIN, name) in by_name]
        shown.update(id(row) for row in chosen)
        return chosen

    timing_rows, power_rows, logic_rows = take(TIMING_ROWS), take(POWER_ROWS), take(LOGIC_ROWS)
    electrical = [row for row in rows if id(row) not in shown]
    missing = [row for row in rows if not row.judged]

    text = [
        "<!-- Generated by scripts/datasheet.py (make datasheet). Edit the script, not this file. -->",
        "",
        "# maysram16 datasheet",
        "",
        f"This datasheet was generated by `scripts/datasheet.py` from {run_name}.",
        "",
        "maysram16 is a 16-word by 16-bit single-port 6T SRAM macro for a microcontroller's scratchpad, built"
        " from the SKY130 PDK's nfet_01v8 and pfet_01v8 devices. It runs from 1.62 to 1.98 V and from -40 to"
        " 85 C. Each word is one row, so every access reads or writes all 16 columns and there is no column"
        " multiplexer. A latch sense amplifier in each column is fired by a self-timed sense enable (SAEN),"
        " which an inverter chain raises once the far end of a dummy wordline has risen. The wordline's own"
        " delay is therefore inside the sense timing at every corner. A controller built from the PDK's"
        " standard cells turns CLK4, a clock at four times the access rate, into the precharge, wordline,"
        " isolation and write phases.",
        "",
        "```",
        diagram,
        "```",
        "",
        "## Ports",
        "",
    ]
    text += table_lines(ports)
    text += [
        "",
        "## Operation",
        "",
        "One access takes four CLK4 periods, P0 to P3, and starts at the CLK4 rising edge that begins P0."
        " The wordline rises in P0. In a read, the sense amplifiers fire and Q is updated within P0, and in"
        " a write the cells are written by the end of P1. The wordline falls in P2, and P3 precharges the"
        " bitlines and the sense amplifier nodes. A, WE and D are captured at the CLK4 falling edge in the"
        " middle of P3, half a period before the access starts, so you can launch the next access's inputs"
        " from registers clocked at the access rate by the edge that starts the present access. Q holds the"
        " last read data through writes and precharge.",
        "",
        "RST_N clears the controller at once when it falls and parks it in precharge with every enable off."
        " Its release passes a two-flip-flop synchroniser, so it may come at any time. The first P0 starts"
        " at the second CLK4 rising edge after RST_N rises if it rises while CLK4 is high, and at the third"
        " if it rises while CLK4 is low. The inputs of that first access are captured at the falling edge"
        " just before it, with the same setup and hold as every access.",
        "",
    ]
    text += image(WAVES_PNG, "Read waveforms of one column", captions["waves"])
    text += [
        "## Timing",
        "",
        "The inputs must meet these requirements at the CLK4 rising edge that starts P0.",
        "",
    ]
    text += timing_lines(timing, by_name)
    text += [""]
    text += flow_input_lines(flow_inputs, run_name)
    text += [
        "",
        f"The timing rows below come from {run_name}. Min, Typical and Max are the least value, the value at"
        " tt and the greatest value over the corners that the row judges, each with its corner. A supply or"
        f" temperature is named where the row sets its own. {ACCESS_CAVEAT}",
        "",
    ]
    text += row_table(timing_rows)
    text += [""]
    text += image(ACCESS_PNG, "Read access and split against corner", captions["access"])

    text += ["## Electrical characteristics", ""]
    text += [
        "Every row is judged at these corners unless it names fewer.",
        "",
        "| Corner | Process | Supply | Temperature |",
        "|---|---|---|---|",
    ]
    text += [f"| {name} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C |"
             for name, corner in corners.items()]
    text += [
        "",
        "In sf the NMOS is fast and the PMOS slow, and fs is the reverse. Netlist names the blocks that each"
        " run took from its layout extraction and those that it took from their schematics. The extraction"
        " is capacitance only, and the wire resistances are estimated in layout/wires.md. The"
        " controller's gate netlist, the PDK's standard cells and the testbenches' own drivers and loads"
        " are always SPICE netlists. The PDK's SPICE netlists of its standard cells carry no junction areas"
        " and no layout capacitance, so the controller's delay, read access and the VDDC power in these runs"
        " are lower than the drawn cells give. Run names the bench and the signoff configuration"
        " (`signoff/NAME.toml`) that made the row. A status of \"on the schematic\" is signoff's word for a"
        " run in which some cell has no layout, be it the decoder or a kit buffer of the testbench. An empty"
        " Min or Max means that the row is judged at one point.",
        "",
    ]
    text += row_table(electrical)
    text += [""]
    text += image(BUTTERFLY_PNG, "Butterflies at the worst read SNM point", captions["butterfly"])
    text += image(OFFSET_PNG, "Sense amplifier offset histogram", captions["offset"])
    if "model" in captions:
        text += image(MODEL_PNG, "Model failure estimate against SAEN delay", captions["model"])
    else:
        text += [f"The model's failure estimate against SAEN delay is not shown, because the model bench is not"
                 f" in {run_name}.", ""]

    text += ["## Power", ""]
    text += row_table(power_rows)
    text += [""]
    power = by_name.get((MAIN, "power"))
    if power is not None and power.judged:
        text += [
            f"The power row takes VDD alone, with reads and writes alternating at 50 MHz. The controller draws"
            f" a further {format_value(vddc)} uW from VDDC in the same run, with its kit cells from the"
            f" PDK's netlists, which have no junction areas or layout capacitance, so the drawn controller"
            f" draws more. The row excludes it."
            + (" The row is not met, and it stands in the pending list below." if power.status.startswith("missed")
               else ""),
            "",
        ]
        text += breakdown_lines(breakdown, power.values[0][0], run_name)

    text += ["## Controller logic", ""]
    text += row_table(logic_rows)
    text += [""]

    text += [
        "## Area",
        "",
        "Only the column, the bitcell and the sense amplifier are drawn. The decoder and the controller are"
        " not drawn, so the macro's own area is not known yet.",
        "",
        "| Drawn block | Size at its pitch | Area | Area a bit |",
        "|---|---|---|---|",
        f"| bitcell, at its row pitch in the array | {area['pitch']:g} x {area['row_pitch']:g} um"
        f" | {area['pitch'] * area['row_pitch']:.2f} um2 | {area['pitch'] * area['row_pitch']:.2f} um2 |",
        f"| column, {area['rows']} bitcells and the whole column periphery"
        f" | {area['pitch']:g} x {area['height']:g} um | {area['pitch'] * area['height']:.1f} um2"
        f" | {area['pitch'] * area['height'] / area['rows']:.1f} um2 |",
        "",
        "These sizes are those of the layout's floorplan, at which the columns abut. signoff's LVS check"
        " measures each cell's bounding box, which includes layers that reach past the pitch. In"
        f" {run_name} it gave {area['boxes']['column']:.4g} um2 for the column and"
        f" {area['boxes']['bitcell']:.4g} um2 for the bitcell drawn alone.",
        "",
    ]
    text += image(LAYOUT_PNG, "Drawn column",
                  "The drawn column, with zooms on the bitcell rows and on the sense amplifier, plotted by"
                  " `make plot` from the layout script's GDS. It is a drawing, not a run.")

    text += [
        "## What was not run",
        "",
        "No noise analysis was run. ngspice has no periodic noise analysis, and its devices make no noise"
        " in a transient, so the noise of the clocked sense amplifier could only be estimated from .noise."
        " No bench in this run performs a .noise analysis, so the datasheet gives no noise figure.",
        "",
        "No stability or start-up check was run, because the macro has no feedback amplifier and no"
        " self-biased block. The sense amplifier is a clocked latch with no bias current, and every other"
        " block is static CMOS logic.",
        "",
    ]
    if missing:
        text += [f"These rows are not in {run_name}, so their cells above read \"{NOT_IN_RUN}\":", ""]
        text += [f"- {row.name} ({row.about})" for row in missing]
        text += [""]

    text += [
        "## Pending items",
        "",
        "These items stand open in the project's pending list. A key with a colon is a row of a signoff"
        " configuration, and a key without one is the project's own item, either a part of the design that"
        " is not finished or a check that signoff cannot make (its reason starts with 'tool:').",
        "",
        "| Item | Reason |",
        "|---|---|",
    ]
    text += [f"| {key} | {reason.replace('|', '/')} |" for key, reason in pending]
    return text


def read_breakdown(path):
    """Groups [(block, group, uW)] of the power breakdown, its sum, and the signoff figure it names."""
    groups, total, signoff = [], None, None
    for line in read_text(path, "the power breakdown").splitlines():
        if match := BREAKDOWN_SIGNOFF.search(line):
            signoff = float(match[1])
        if not line.startswith(("| column |", "| decoder |", "| sum |")):
            continue
        match = BREAKDOWN_ROW.match(line)
        if not match:
            raise DatasheetError(f"{path}: breakdown line does not parse: {line!r}")
        if match[1] == "sum":
            total = float(match[3])
        else:
            groups.append((match[1], match[2].strip(), float(match[3])))
    if not groups or total is None or signoff is None:
        raise DatasheetError(f"{path} holds no group table, sum or signoff figure")
    if not math.isclose(sum(power for _, _, power in groups), total, abs_tol=0.05):
        raise DatasheetError(f"{path}: the groups add up to {sum(p for _, _, p in groups):.2f} uW, not {total}")
    return groups, total, signoff


def breakdown_lines(breakdown, power, run_name):
    """The power row's split by function, from the instrumented rerun of a power deck."""
    groups, total, signoff = breakdown
    same = math.isclose(signoff, power, abs_tol=0.01)
    if same:
        source = (f" of {run_name} with an ammeter on the VDD terminals of every group. The groups add up to"
                  f" {total:.1f} uW, against {format_value(power)} uW in the row, because the ammeters move the"
                  f" time steps a little.")
    else:
        source = (f" of another run with an ammeter on the VDD terminals of every group. That run's power row"
                  f" read {format_value(signoff)} uW and its groups add up to {total:.1f} uW, against"
                  f" {format_value(power)} uW in the row of {run_name}, so the table does not describe this"
                  f" run's design exactly.")
    lines = [
        f"The table splits the VDD power by function. It comes from `make power-breakdown`"
        f" (`runs/power_breakdown.md`), which reruns the power bench's deck" + source
        + f" Groups under {BREAKDOWN_SHOWN} uW are left out.",
        "",
        "| Block | Group | Power (uW) |",
        "|---|---|---|",
    ]
    lines += [f"| {block} | {group} | {value:.1f} |" for block, group, value in groups
              if abs(value) >= BREAKDOWN_SHOWN]
    return lines + [f"| sum | | {total:.1f} |", ""]


def flow_input_timing(path):
    """{corner: (setup, hold)} in ns that A, WE and D need at the cycle's edge, from the flow bench."""
    figures = parse_figures(path, "the flow bench")
    timing = {}
    for corner in FLOW_CORNERS:
        pair = []
        for kind in ("setup", "hold"):
            values = figures.get(f"input_{kind}_{corner}_ns")
            if not values or len(values) != 1:
                raise DatasheetError(f"{path}: the flow bench prints input_{kind}_{corner}_ns"
                                     f" {len(values or [])} times, not once")
            pair.append(values[0])
        timing[corner] = tuple(pair)
    return timing


def flow_input_lines(flow_inputs, run_name):
    """What the inputs need at each of the flow's corners, against the datasheet's values."""
    if flow_inputs is None:
        return [f"The flow bench is not in {run_name}, so the inputs' own setup and hold are not given."]
    lines = [
        f"The setup and hold above are the constraints of the controller's flow. Its timing of the routed"
        f" controller in {run_name}, with a 5% derate, gives what A, WE and D need at the cycle's edge at each"
        f" of its corners. A negative hold means that the inputs may change before the edge.",
        "",
        "| Flow corner | Liberty | Setup needed | Hold needed |",
        "|---|---|---|---|",
    ]
    for corner, (setup, hold) in flow_inputs.items():
        lines.append(f"| {corner} | {FLOW_CORNERS[corner]} | {setup:.3f} ns | {hold:.3f} ns |")
    return lines


def table_lines(table):
    lines = ["| " + " | ".join(table[0]) + " |", "|" + "---|" * len(table[0])]
    return lines + ["| " + " | ".join(row) + " |" for row in table[1:]]


def timing_lines(timing, by_name):
    """The README's interface timing with the rows that check each line."""
    checks = [
        ("setup", ["flow_slack_slow", "flow_slack_fast", "input_setup"],
         "the flow's timing at both corners, and the access bench, whose first read takes A, WE and D exactly"
         " one setup time before its edge", ""),
        ("hold", ["flow_slack_slow", "flow_slack_fast", "input_hold"],
         "the flow's timing at both corners, and the access bench, whose second read holds A, WE and D until"
         " one hold time after its edge", ""),
        ("rst_n rising", ["logic_reset"], "the reset test, which releases RST_N at four points a quarter period"
         " apart", ""),
        ("first p0", ["function", "logic_reset"],
         "the reset test, and the whole-macro benches, which release RST_N in the high half of a CLK4 period and"
         " start their first access on the second rising edge after it", ""),
        ("read access", ["read_access"], "the access bench", "in the timing rows below"),
    ]
    lines = ["| Requirement | Value | Checked by | Result |", "|---|---|---|---|"]
    for label, value in timing[1:]:
        found = [check for check in checks if check[0] in label.lower()]
        if len(found) != 1:
            raise DatasheetError(f"the README's timing line {label!r} matches no known check")
        _, names, words, shown = found[0]
        results = []
        for name in names:
            row = by_name.get((MAIN, name))
            if row is None:
                raise DatasheetError(f"signoff/{MAIN}.toml has no row {name}")
            results.append(f"{row.name} {row.status if row.judged else NOT_IN_RUN}")
        lines.append(f"| {label} | {shown or value} | {words} | {', '.join(results) or 'not checked in this run'} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last signoff run")
    parser.add_argument("--runs", default="build/signoff",
                        help="signoff's output folder, holding one folder a configuration")
    parser.add_argument("--run-name", help="words that name the run, default the folder")
    parser.add_argument("--doc", default="doc", help="folder of the datasheet and its plots")
    parser.add_argument("--no-model", action="store_true",
                        help="write the datasheet without the model plot when the run has no model bench")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    run_name = args.run_name or f"the last signoff run in `{args.runs}`"
    try:
        write_datasheet(runs, Path(args.doc), run_name, args.no_model)
    except (DatasheetError, plots.PlotError) as error:
        sys.exit(f"datasheet: error: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
