# Read-failure model of the sense path
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from maysram16.size import latch_offset
from maysram16.tables import CORNERS as CORNER_LIST, SPICEINIT, sigma_vt

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"

# Process corners of the specification, by process name and by corner name
CORNERS = {corner["section"]: corner for corner in CORNER_LIST}
CORNER_NAMES = {corner["name"]: process for process, corner in CORNERS.items()}

COLUMN_ROWS = 16
WORD_BITS = 16
MARGIN_TARGET = 10

# Bitline ramp of benches/model_column.sp, start and end, in seconds, in each of its runs
RAMP = (1.0e-9, 1.2e-9)
COLUMN_RUNS = ("isolation_on", "bitline_alone", "row_on")
# Swings below 20 mV are left out, where the charge over the swing divides two small numbers
GRID_TOP = 0.02
GRID_STEP = 0.005
GRID_BOTTOM_SHARE = 0.25

GATE_STEP = 0.01
SOLVE_TOLERANCE = 1e-5
SOLVE_STEPS = 100


class ModelError(Exception):
    pass


# Equations

def split_at_saen(i_read, t_s, c_eff):
    """dV = I_read t_s / C_eff."""
    for name, value in (("I_read", i_read), ("t_s", t_s), ("C_eff", c_eff)):
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite: {value}")
    if c_eff <= 0 or t_s < 0:
        raise ModelError(f"C_eff {c_eff} and t_s {t_s} must be positive")
    return i_read * t_s / c_eff


def normal_tail_log10(x):
    """log10 of P(Z > x) for a standard normal Z, finite far past double precision."""
    if not math.isfinite(x):
        raise ModelError(f"normal tail of a non-finite value {x}")
    if x < 30:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))

    # asymptotic series of the Mills ratio, exact to 1e-9 in the log here
    series = 1 - 1 / x ** 2 + 3 / x ** 4 - 15 / x ** 6 + 105 / x ** 8
    natural = -x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)
    return natural / math.log(10)


def normal_quantile(p):
    """z with P(Z > z) = p, by bisection on the tail."""
    if not 0 < p < 1:
        raise ModelError(f"tail probability {p} must lie between 0 and 1")
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def failure_log10(split, split_sigma, offset_sigma):
    """log10 of the chance that the offset beats the split, both Gaussian."""
    total = math.hypot(split_sigma, offset_sigma)
    if not total > 0:
        raise ModelError(f"split sigma {split_sigma} and offset sigma {offset_sigma} give no spread")
    return normal_tail_log10(split / total)


def any_of_log10(single_log10, count):
    """log10 of the chance that at least one of count independent trials fails."""
    single = 10.0 ** single_log10
    if single < 1e-12:
        return math.log10(count) + single_log10
    return math.log10(-math.expm1(count * math.log1p(-single)))


def swing_average(grid, values, swing, vdd):
    """Mean of a curve over VDD - swing to VDD, the curve held flat above its grid."""
    if swing <= 0:
        raise ModelError(f"swing {swing} must be positive")
    bottom = vdd - swing
    if bottom < grid[0] - 1e-12:
        raise ModelError(f"a swing of {1e3 * swing:.0f} mV leaves the measured range down to {grid[0]:.3f} V")
    points = np.linspace(bottom, vdd, 401)
    return float(np.mean(np.interp(points, grid, values)))


def solve_split(curves, t_s, rows, leak_cell):
    """Solve dV = (I_read - (rows - 1) I_leak) t_s / C_eff for the bitline's fall, I_read
    averaged over it and C_eff the charge over it; the split is the part of it that BLB
    does not follow."""
    vdd = curves["vdd"]
    swing = split_at_saen(curves["i_read"][-1], t_s, curves["c_eff"][-1])
    capacitance = column_capacitance(curves, rows)
    for _ in range(SOLVE_STEPS):
        swing = max(swing, curves["swing"][0])
        if swing > curves["swing"][-1] + 1e-12:
            raise ModelError(f"a swing of {1e3 * swing:.0f} mV leaves the measured range of"
                             f" {1e3 * curves['swing'][-1]:.0f} mV")
        i_read = swing_average(curves["grid"], curves["i_read"], swing, vdd)
        c_eff = float(np.interp(swing, curves["swing"], capacitance))
        current = i_read - (rows - 1) * leak_cell
        new = split_at_saen(current, t_s, c_eff)
        if new <= 0:
            raise ModelError(f"leakage of {rows - 1} rows ({1e6 * (rows - 1) * leak_cell:.2f} uA) "
                             f"outweighs the read current ({1e6 * i_read:.1f} uA)")
        if abs(new - swing) < SOLVE_TOLERANCE:
            coupling = float(np.interp(new, curves["swing"], curves["coupling"]))
            return {"split": (1 - coupling) * new, "bitline_fall": new, "coupling": coupling,
                    "i_read": i_read, "c_eff": c_eff, "current": current}
        swing = new
    raise ModelError(f"the split did not settle in {SOLVE_STEPS} steps")


def column_capacitance(curves, rows):
    """C_eff with the bitline part scaled from the drawn rows to rows."""
    bitline = curves["c_bitline"]
    return curves["c_eff"] - bitline + bitline * rows / COLUMN_ROWS


def read_spread(cell, sizes, swing, vdd):
    """Relative sigma of the read current from the pass gate's and pull-down's sigma(Vt)."""
    grid = cell["grid"]
    nominal = swing_average(grid, cell["nominal"], swing, vdd)
    if nominal <= 0:
        raise ModelError(f"cell read current {nominal} must be positive")
    sensitivity = {
        part: (swing_average(grid, cell[part], swing, vdd) - nominal) / (GATE_STEP * nominal)
        for part in ("pass_gate", "pull_down")}
    sigma = {part: sigma_vt("nfet_01v8", *sizes[part]) for part in ("pass_gate", "pull_down")}
    spread = math.hypot(sensitivity["pass_gate"] * sigma["pass_gate"],
                        sensitivity["pull_down"] * sigma["pull_down"])
    return spread, sensitivity, sigma


def evaluate(parameters, rows, delay=None):
    """Split, margin and failure estimate at one SAEN delay, row at VDD/2 to SAEN at VDD/2."""
    delay = parameters["chain"] if delay is None else delay
    saen = parameters["saen"] - parameters["chain"] + delay
    t_s = effective_time(parameters["wordline"], parameters["ratio"], saen)
    vdd = parameters["curves"]["vdd"]
    solved = solve_split(parameters["curves"], t_s, rows, parameters["leak_cell"])
    split = solved["split"]
    spread, sensitivity, sigma = read_spread(parameters["cell"], parameters["cell_sizes"],
                                             solved["bitline_fall"], vdd)

    # spread of the read-current part of the split
    split_sigma = spread * solved["i_read"] * t_s / solved["c_eff"] * (1 - solved["coupling"])
    offset = parameters["offset_sigma"]
    cells = rows * WORD_BITS
    slowest = split - normal_quantile(1 / cells) * split_sigma
    bit_log10 = failure_log10(split, split_sigma, offset)
    return {
        "delay": delay, "t_s": t_s, "rows": rows, **solved, "split": split, "read_spread": spread, "sensitivity": sensitivity,
        "sigma_vt": sigma, "split_sigma": split_sigma, "slowest_split": slowest,
        "margin": slowest / offset, "bit_log10": bit_log10,
        "word_log10": any_of_log10(bit_log10, WORD_BITS),
        "macro_log10": any_of_log10(bit_log10, cells),
    }


def pick_worst(results):
    """The corner whose margin is least."""
    if not results:
        raise ModelError("no corner results to compare")
    for name, result in results.items():
        if not math.isfinite(result["margin"]):
            raise ModelError(f"{name}: margin is not finite")
    return min(results, key=lambda name: results[name]["margin"])


# Block results

def read_figure(log, name, where):
    matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(matches) != 1:
        raise ModelError(f"{where}: expected one value of {name}, found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise ModelError(f"{where}: {name} = {matches[0]} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {name} = {matches[0]} is not finite")
    return value


def read_table(path, columns):
    """A wrdata table with one scale column and its vector names as header."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split() if lines else []
    if len(header) != columns or any(re.fullmatch(r"[-+0-9.eE]+", name) for name in header):
        raise ModelError(f"{path}: expected {columns} named columns, found header {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ModelError(f"{path}:{number}: expected {columns} values, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled line {line.strip()!r}") from None
    data = np.array(rows)
    if len(data) < 3:
        raise ModelError(f"{path}: {len(data)} points are too few")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: holds values that are not finite")
    return data


def read_columns(path, names):
    """The scale and the named vectors of a wrdata table, in the order of names."""
    path = Path(path)
    header = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
    missing = [name for name in names if name not in header]
    if not header or missing:
        raise ModelError(f"{path}: no vectors {', '.join(missing or names)} in header {header}")
    data = read_table(path, len(header))
    return data[:, [0] + [header.index(name) for name in names]]


def ramp_curves(tables, vdd, leak=0.0):
    """Charge-based C_eff and its bitline part, and the share of the fall that BLB follows,
    against the swing; the read current against the bitline voltage. All from the ramps down."""
    grid = np.arange(GRID_BOTTOM_SHARE * vdd, vdd - GRID_TOP + 1e-9, GRID_STEP)
    swing = np.arange(GRID_TOP, (1 - GRID_BOTTOM_SHARE) * vdd + 1e-9, GRID_STEP)
    ramps = {}
    for name in COLUMN_RUNS:
        if name not in tables:
            raise ModelError(f"the column run {name} is missing")
        data = tables[name]
        if data.shape[1] != 4:
            raise ModelError(f"the column run {name} gives {data.shape[1]} columns, expected time, BL, its current and BLB")
        time, voltage, current, other = data[:, 0], data[:, 1], -data[:, 2], data[:, 3]
        # allow for time stamps a rounding error off the ramp's corners
        inside = (time >= RAMP[0] - 1e-13) & (time <= RAMP[1] + 1e-13)
        if inside.sum() < 20:
            raise ModelError(f"ramp {name} holds {inside.sum()} points from {RAMP[0]} to {RAMP[1]}")
        t, v, i, w = time[inside], voltage[inside], current[inside], other[inside]
        if v[0] < grid[-1] or v[-1] > grid[0]:
            raise ModelError(f"ramp {name} spans {v[0]:.3f} to {v[-1]:.3f} V, short of the grid")
        if np.any(np.diff(v) > 1e-4):
            raise ModelError(f"ramp {name} does not fall steadily")

        # charge that the column gives up from the ramp's start, leakage taken out
        given = -np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1] - 2 * leak) * np.diff(t))])
        drop = v[0] - v
        ramps[name] = {"charge": np.interp(swing, drop, given), "current": np.interp(grid, v[::-1], i[::-1]),
                       "follow": np.interp(swing, drop, w[0] - w)}

    # the column charge over the swing that it fell, with the isolation on and with it off
    curves = {"vdd": vdd, "grid": grid, "swing": swing,
              "c_eff": ramps["isolation_on"]["charge"] / swing,
              "c_bitline": ramps["bitline_alone"]["charge"] / swing,
              "i_read": ramps["row_on"]["current"] - ramps["isolation_on"]["current"],
              "coupling": ramps["isolation_on"]["follow"] / swing}
    if np.any(curves["c_eff"] <= 0) or np.any(curves["c_bitline"] <= 0):
        raise ModelError("a measured capacitance is not positive")
    if np.any(curves["i_read"] <= 0):
        raise ModelError("the measured read current is not positive over the swing")
    if np.any(np.abs(curves["coupling"]) >= 0.5):
        raise ModelError("BLB follows BL by half its fall or more, so the column run is not a read")
    return curves


def cell_curves(tables, vdd):
    """Read current of the lone cell, nominal and with each device lifted by GATE_STEP."""
    grid = None
    curves = {}
    for part, data in tables.items():
        voltage, q, current = data[:, 0], data[:, 1], -data[:, 2]
        if np.any(q > vdd / 2):
            raise ModelError(f"cell sweep {part}: Q rose past VDD/2, so the cell lost its state")
        if grid is None:
            grid = voltage
        elif len(voltage) != len(grid) or np.any(np.abs(voltage - grid) > 1e-9):
            raise ModelError(f"cell sweep {part} does not share the nominal sweep's points")
        curves[part] = current
    curves["grid"] = grid
    if np.any(curves["nominal"] <= 0):
        raise ModelError("the lone cell's read current is not positive")
    return curves


def wordline_ratio(data, vdd):
    """Lone cell's read current against the wordline voltage, over its value at VDD."""
    voltage, q, current = data[:, 0], data[:, 1], -data[:, 2]
    if np.any(q > vdd / 2):
        raise ModelError("wordline sweep: Q rose past VDD/2, so the cell lost its state")
    if voltage[0] > 0 or voltage[-1] < vdd:
        raise ModelError(f"wordline sweep spans {voltage[0]:.2f} to {voltage[-1]:.2f} V, short of 0 to VDD")
    full = float(np.interp(vdd, voltage, current))
    if full <= 0:
        raise ModelError("the lone cell's read current at VDD is not positive")
    return {"voltage": voltage, "ratio": np.maximum(current, 0.0) / full}


def effective_time(wordline, ratio, saen):
    """t_s = integral of I_read(V_WL(t)) dt / I_read(VDD), from the run's start to SAEN."""
    time, voltage = wordline[:, 0], wordline[:, 1]
    if not time[0] <= saen <= time[-1]:
        raise ModelError(f"SAEN at {1e12 * saen:.0f} ps lies outside the chain run")
    points = np.append(time[time < saen], saen)
    weight = np.interp(np.interp(points, time, voltage), ratio["voltage"], ratio["ratio"])
    return float(np.sum(0.5 * (weight[1:] + weight[:-1]) * np.diff(points)))


# Netlist sizes

def subcircuit(text, name, where):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends", text)
    if not match:
        raise ModelError(f"{where} holds no subcircuit {name}")
    return match[1]


def devices(body):
    found = []
    for line in body.split("\n"):
        fields = line.split()
        if not fields or not fields[0][0] in "xXmM":
            continue
        model = next((field for field in fields[1:] if "__nfet_" in field or "__pfet_" in field), None)
        if model is None:
            continue
        position = fields.index(model)
        nets = [net.lower() for net in fields[1:position]]
        values = dict(re.findall(r"(?i)\b(w|l)\s*=\s*([0-9.eE+-]+)", " ".join(fields[position + 1:])))
        values = {key.lower(): value for key, value in values.items()}
        try:
            size = (float(values["w"]), float(values["l"]))
        except (KeyError, ValueError):
            raise ModelError(f"device without W and L: {line.strip()}") from None
        found.append({"name": fields[0].lower(), "model": model, "nets": nets, "size": size})
    return found


def cell_sizes(text, where):
    """Pass gate and pull-down of the bitcell, by their nets."""
    found = {"pass_gate": set(), "pull_down": set()}
    for device in devices(subcircuit(text, "bitcell", where)):
        drain, gate, source = device["nets"][:3]
        if "nfet" not in device["model"]:
            continue
        if gate == "wl":
            found["pass_gate"].add(device["size"])
        elif "vss" in (drain, source):
            found["pull_down"].add(device["size"])
    for part, sizes in found.items():
        if len(sizes) != 1:
            raise ModelError(f"{where}: the bitcell's {part.replace('_', ' ')}s have sizes {sorted(sizes)}")
    return {part: sizes.pop() for part, sizes in found.items()}


def senseamp_sizes(path):
    """Sizes of XN1, XP1 and XTAIL in the senseamp schematic."""
    where = str(path)
    body = subcircuit(Path(path).read_text(), "senseamp", where)
    by_name = {device["name"]: device["size"] for device in devices(body)}
    sizes = {}
    for part, name in (("nmos", "xn1"), ("nmos_other", "xn2"), ("pmos", "xp1"), ("pmos_other", "xp2"),
                       ("tail", "xtail")):
        if name not in by_name:
            raise ModelError(f"{where}: no device {name.upper()}")
        sizes[part] = by_name[name]
    if sizes["nmos"] != sizes.pop("nmos_other") or sizes["pmos"] != sizes.pop("pmos_other"):
        raise ModelError(f"{where}: the two halves of a pair differ in size")
    return sizes


# Simulation

def block_sources(text, where):
    """Extracted or schematic, for each block of signoff's netlist, from its heading lines."""
    sources = {}
    for name in ("bitcell", "senseamp", "column"):
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            continue
        extracted = re.search(rf"(?im)^\*\s*{name},\s*extracted\b", text)
        sources[name] = "extracted" if extracted else "schematic"
    for name in ("bitcell", "column"):
        if name not in sources:
            raise ModelError(f"{where} holds no subcircuit {name}")
    return sources


class Simulator:
    """Runs decks at one corner, on signoff's header and netlists, on the extracted column
    and bitcell, or on the schematics."""

    def __init__(self, corner, work, header=None, netlist=None, extracted=None):
        self.corner = corner
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT")
        if not pdk or not Path(pdk, "sky130A").is_dir():
            raise ModelError("PDK_ROOT does not hold sky130A, so no block can be simulated")
        library = Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
        cells = Path(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        for path in (library, cells):
            if not path.is_file():
                raise ModelError(f"{path} is missing")

        # The bench drivers are kit buffers, which signoff's netlist of the blocks leaves out.
        if header and netlist:
            for path in (header, netlist):
                if not Path(path).is_file():
                    raise ModelError(f"{path} is missing")
            self.lines = [f".include {header}", f".include {cells}", f".include {netlist}"]
            self.netlist_text = Path(netlist).read_text()
            self.sources = block_sources(self.netlist_text, netlist)
            self.netlist_where = str(netlist)
        else:
            if extracted:
                blocks = [Path(extracted) / name for name in ("bitcell.spice", "column.spice")]
            else:
                blocks = [CELLS / name for name in ("bitcell.sp", "senseamp.sp", "column.sp")]
            self.lines = [f".lib {library} {corner['section']}", f".include {cells}",
                          f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
            self.lines += [f".include {path}" for path in blocks]
            self.netlist_text = "\n".join(path.read_text() for path in blocks)
            self.sources = block_sources(self.netlist_text, ", ".join(map(str, blocks)))
            self.netlist_where = ", ".join(map(str, blocks))
        (self.work / ".spiceinit").write_text(SPICEINIT)

    def deck(self, bench, params=None):
        lines = Path(bench).read_text().split("\n")
        body = [line for line in lines[1:] if not re.match(r"(?i)^\s*\.(include|inc|lib)\b", line)]
        text = "\n".join(body)

        # Magic flattens the extracted column, so a cell's node xcol.xc15.q becomes xcol.xc15_q
        if self.sources.get("column") == "extracted":
            text = re.sub(r"(?i)\bxcol\.(xc\d+)\.(\w+)", r"xcol.\1_\2", text)

        for name, value in (params or {}).items():
            text, count = re.subn(rf"(?im)^(\.param\b.*?\b{name}\s*=\s*)\S+", rf"\g<1>{value:.6g}", text)
            if count != 1:
                raise ModelError(f"{bench} must set .param {name} exactly once")
        return "\n".join([lines[0], *self.lines, text])

    def run(self, bench, params=None):
        bench = Path(bench)
        name = bench.stem
        deck = self.work / f"{name}.sp"
        deck.write_text(self.deck(bench, params))
        print(f"model: simulating {name} at {self.corner['name']}", flush=True)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work, capture_output=True,
                                  text=True, timeout=1800)
        except FileNotFoundError:
            raise ModelError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"ngspice ran past 30 minutes on {deck}") from None
        log = done.stdout + done.stderr
        deck.with_suffix(".log").write_text(log)
        if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|singular matrix", log):
            raise ModelError(f"ngspice failed on {deck}, see {deck.with_suffix('.log')}")
        return log


def gather(simulator):
    """Every parameter of the model from the block runs at one corner."""
    corner = simulator.corner
    vdd = corner["vdd"]

    # column block: charge and read current over the swing
    log = simulator.run(BENCHES / "model_column.sp")
    leak = 1e-6 * read_figure(log, "leak_ua", "model_column")
    if leak < -1e-9:
        raise ModelError(f"model_column: the idle column gives {1e9 * -leak:.1f} nA back to the bitline")
    tables = {name: read_table(simulator.work / f"model_column_{name}.dat", 4) for name in COLUMN_RUNS}
    curves = ramp_curves(tables, vdd, leak)

    # read of the far cell: row and SAEN timing, and the transistors' split to compare with
    log = simulator.run(BENCHES / "column_read.sp", {"dump": 1})
    chain = 1e-12 * read_figure(log, "wl_to_saen_ps", "column_read")
    saen = read_figure(log, "t_saen_zero", "column_read")
    transistor_split = 1e-3 * read_figure(log, "split_zero_mv", "column_read")
    if chain <= 0:
        raise ModelError(f"SAEN crosses VDD/2 {-1e12 * chain:.0f} ps before the row does")
    wordline = read_columns(simulator.work / "column_read_waves.dat", ["v(wl15)"])

    # lone bitcell: read-current sensitivities
    simulator.run(BENCHES / "model_cell.sp")
    tables = {part: read_table(simulator.work / f"model_cell_{part}.dat", 3)
              for part in ("nominal", "pass_gate", "pull_down")}
    cell = cell_curves(tables, vdd)
    ratio = wordline_ratio(read_table(simulator.work / "model_cell_wordline.dat", 3), vdd)
    sizes = cell_sizes(simulator.netlist_text, simulator.netlist_where)

    # sense pair at its trip point
    pair = senseamp_sizes(CELLS / "senseamp.sp")
    log = simulator.run(BENCHES / "model_sense.sp", {
        "nwidth": pair["nmos"][0], "nlength": pair["nmos"][1], "pwidth": pair["pmos"][0],
        "plength": pair["pmos"][1], "twidth": pair["tail"][0], "tlength": pair["tail"][1]})
    gm_n = read_figure(log, "gm_n_us", "model_sense")
    gm_p = read_figure(log, "gm_p_us", "model_sense")
    if gm_n <= 0 or gm_p <= 0:
        raise ModelError(f"model_sense: gm_n {gm_n} and gm_p {gm_p} uS must be positive")
    sigma_n = sigma_vt("nfet_01v8", *pair["nmos"])
    sigma_p = sigma_vt("pfet_01v8", *pair["pmos"])
    offset = latch_offset(sigma_n, sigma_p, gm_p / gm_n)

    # a leakage within 1 nA below zero is the operating point's noise, taken as none
    return {"corner": corner, "curves": curves, "leak_cell": max(leak, 0.0) / COLUMN_ROWS,
            "chain": chain, "saen": saen, "wordline": wordline, "ratio": ratio, "cell": cell,
            "cell_sizes": sizes, "pair": pair, "gm_ratio": gm_p / gm_n,
            "sigma_vt_pair": (sigma_n, sigma_p), "offset_sigma": offset,
            "transistor_split": transistor_split, "sources": simulator.sources}


# Report

def report(parameters, result, sweep):
    column = parameters["sources"]["column"]
    bitcell = parameters["sources"]["bitcell"]
    corner = parameters["corner"]
    pair = parameters["pair"]
    print(f"model: corner {corner['name']} ({corner['section']}, {corner['vdd']} V, {corner['temp']} C), "
          f"{result['rows']} rows")
    print("model: parameters and where they come from")
    curves = parameters["curves"]
    bitline = float(np.interp(result["split"], curves["swing"], curves["c_bitline"]))
    print(f"  C_eff, charge / swing  {1e15 * result['c_eff']:7.2f} fF  column block run, {column} column"
          f" (bitline part {1e15 * bitline:.2f} fF with RISO_B high)")
    print(f"  I_read over the swing  {1e6 * result['i_read']:7.2f} uA  column block run, {column} column")
    print(f"  leakage a cell         {1e9 * parameters['leak_cell']:7.3f} nA  column block run, {column} column,"
          " every row off, all of it counted against the cells")
    print(f"  SAEN delay             {1e12 * result['delay']:7.1f} ps  row at VDD/2 to SAEN at VDD/2, column read run,"
          f" {column} column")
    print(f"  t_s                    {1e12 * result['t_s']:7.1f} ps  cell current integrated over the row's rise"
          f" until SAEN, over its full value; column read run and lone bitcell run")
    print(f"  read current spread    {100 * result['read_spread']:7.2f} %   lone bitcell run, {bitcell} bitcell;"
          f" sensitivities {result['sensitivity']['pass_gate']:.2f} and {result['sensitivity']['pull_down']:.2f} /V,"
          f" sigma(Vt) {1e3 * result['sigma_vt']['pass_gate']:.1f} and {1e3 * result['sigma_vt']['pull_down']:.1f} mV"
          " (pass gate, pull-down; kit expression)")
    print(f"  SA offset sigma        {1e3 * parameters['offset_sigma']:7.2f} mV  kit sigma(Vt) expression on the"
          f" schematic pair sizes, NMOS {pair['nmos'][0]}/{pair['nmos'][1]} and PMOS {pair['pmos'][0]}/{pair['pmos'][1]},"
          f" gm_p/gm_n {parameters['gm_ratio']:.3f} from the pair at its trip point")
    print("model: results")
    print(f"  bitline fall at SAEN   {1e3 * result['bitline_fall']:7.1f} mV")
    print(f"  BLB follows            {100 * result['coupling']:7.1f} %   of the fall, column block run, {column} column")
    print(f"  split at SAEN          {1e3 * result['split']:7.1f} mV")
    print(f"  split sigma            {1e3 * result['split_sigma']:7.2f} mV")
    print(f"  slowest of {result['rows'] * WORD_BITS} cells      {1e3 * result['slowest_split']:7.1f} mV")
    print(f"  margin                 {result['margin']:7.1f}     slowest cell's split over the offset sigma,"
          f" at least {MARGIN_TARGET}")
    print(f"  failure, one bit read  10^{result['bit_log10']:.1f}")
    print(f"  failure, word read     10^{result['word_log10']:.1f}")
    print(f"  failure, any cell      10^{result['macro_log10']:.1f}")
    print("model: failure against SAEN delay")
    print("  delay (ps)   t_s (ps)   split (mV)   margin   log10 failure a bit")
    for point in sweep:
        print(f"  {1e12 * point['delay']:10.1f}   {1e12 * point['t_s']:8.1f}   {1e3 * point['split']:10.1f}   {point['margin']:6.1f}"
              f"   {point['bit_log10']:8.1f}")


def delay_sweep(parameters, rows, shares=(0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 1.25, 1.5)):
    points = []
    for share in shares:
        try:
            points.append(evaluate(parameters, rows, share * parameters["chain"]))
        except ModelError as error:
            print(f"model: SAEN delay {share:.2f} of the design's: {error}")
    return points


def corner_from_arguments(args, name):
    if name not in CORNERS and name not in CORNER_NAMES:
        raise ModelError(f"unknown corner {name}; use one of {', '.join(dict.fromkeys([*CORNERS, *CORNER_NAMES]))}")
    corner = dict(CORNERS[CORNER_NAMES.get(name, name)])
    if args.temp is not None:
        corner["temp"] = args.temp
    if args.vdd is not None:
        corner["vdd"] = args.vdd
    if not (1.0 <= corner["vdd"] <= 2.2 and -60 <= corner["temp"] <= 150):
        raise ModelError(f"{corner['vdd']} V and {corner['temp']} C lie outside the models' range")
    return corner


def corner_from_signoff():
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"--signoff needs {', '.join(missing)}")
    try:
        corner = {"name": os.environ["SIGNOFF_CORNER"], "section": os.environ["SIGNOFF_PROCESS"],
                  "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    except ValueError:
        raise ModelError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    return corner


def run_corner(simulator, rows):
    """Gather, evaluate and print one corner; returns the result."""
    print(f"model: run folder {simulator.work}", flush=True)
    parameters = gather(simulator)
    result = evaluate(parameters, rows)
    report(parameters, result, delay_sweep(parameters, rows))

    # figures for signoff
    print(f"model_split_mv = {1e3 * result['split']:.2f}")
    print(f"margin = {result['margin']:.2f}")
    print(f"failure_log10 = {result['bit_log10']:.2f}")
    print(f"word_failure_log10 = {result['word_log10']:.2f}")
    transistors = parameters["transistor_split"]
    print(f"transistor_split_mv = {1e3 * transistors:.2f}")
    print(f"transistor_t_s_ps = {1e12 * parameters['chain']:.1f}")
    if rows == COLUMN_ROWS:
        print(f"split_error_pct = {100 * abs(result['split'] - transistors) / transistors:.2f}")
    else:
        print(f"model: the column read has {COLUMN_ROWS} rows, so no split error is given for {rows}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bitline split at SAEN and read-failure estimate")
    parser.add_argument("--corner", default="tt",
                        help="process (tt ss ff sf fs) or corner name, or several joined by commas")
    parser.add_argument("--temp", type=float, help="temperature in C, default the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V, default the corner's")
    parser.add_argument("--rows", type=int, default=COLUMN_ROWS, help="rows on a bitline")
    parser.add_argument("--work", help="run folder, default a new temporary one")
    netlists = parser.add_mutually_exclusive_group()
    netlists.add_argument("--extracted", metavar="DIR",
                          help="folder with the extracted column.spice and bitcell.spice, default"
                               " build/extracted, which make extract builds when it is missing")
    netlists.add_argument("--schematic", action="store_true",
                          help="simulate the schematics, which carry no wiring and read the split high")
    parser.add_argument("--signoff", action="store_true",
                        help="run as signoff's command bench, on its header and netlists")
    args = parser.parse_args(argv)

    try:
        if not 2 <= args.rows <= 256:
            raise ModelError(f"--rows {args.rows} lies outside 2 to 256")
        if args.signoff:
            corner = corner_from_signoff()
            simulator = Simulator(corner, os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                  os.environ["SIGNOFF_NETLIST"])
            run_corner(simulator, args.rows)
            return 0

        corners = [corner_from_arguments(args, name) for name in args.corner.split(",")]
        pdk = os.environ.get("PDK_ROOT")
        if not pdk or not Path(pdk, "sky130A").is_dir():
            raise ModelError("PDK_ROOT does not hold sky130A, so no block can be simulated")

        # Build the default extraction when it is missing. The schematics lost the wire loads
        # when the column was drawn, so they are taken only on --schematic.
        extracted = None
        if not args.schematic:
            extracted = Path(args.extracted or ROOT / "build" / "extracted")
            blocks = [extracted / name for name in ("column.spice", "bitcell.spice")]
            missing = [str(path) for path in blocks if not path.is_file()]
            if missing and args.extracted:
                raise ModelError(f"no extraction {' or '.join(missing)}")
            if missing:
                print(f"model: no extraction in {extracted}, so running make extract in {ROOT}", flush=True)
                try:
                    done = subprocess.run(["make", "extract", f"PYTHON={sys.executable}"], cwd=ROOT)
                except FileNotFoundError:
                    raise ModelError("make is not installed, so the extraction cannot be built") from None
                if done.returncode:
                    raise ModelError(f"make extract failed with exit {done.returncode}, so there is no"
                                     f" extraction to simulate; --schematic runs the schematics instead")
                missing = [str(path) for path in blocks if not path.is_file()]
                if missing:
                    raise ModelError(f"make extract wrote no {' or '.join(missing)}")

        work = Path(args.work or tempfile.mkdtemp(prefix="maysram16_model_"))
        results = {}
        for corner in corners:
            simulator = Simulator(corner, work / corner["name"] if len(corners) > 1 else work,
                                  extracted=extracted)

            # Refuse an extraction folder that holds schematics
            if extracted:
                schematics = [name for name in ("column", "bitcell") if simulator.sources[name] != "extracted"]
                if schematics:
                    raise ModelError(f"{simulator.netlist_where}: the {' and '.join(schematics)} netlists"
                                     " carry no extraction heading")
                print(f"model: extracted netlists {simulator.netlist_where}")
            else:
                print(f"model: schematic netlists {simulator.netlist_where}, which carry no wiring"
                      " and read the split high")
            results[corner["name"]] = run_corner(simulator, args.rows)
        if len(results) > 1:
            worst = pick_worst(results)
            print(f"model: worst corner {worst}, margin {results[worst]['margin']:.1f},"
                  f" failure a bit 10^{results[worst]['bit_log10']:.1f}")
    except ModelError as error:
        sys.exit(f"model: error: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
