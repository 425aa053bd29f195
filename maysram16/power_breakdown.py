# Supply power by function
import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from maysram16 import model
from maysram16.tables import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/maysram16.toml"
BENCH = "power"
CELLS_NAME = "cells.spice"
DECK_NAME = "breakdown.sp"
RESULTS_NAME = "breakdown.results"
RESULTS_END = "results_end"

# Stands for a net that no device and no port touches, such as an unlabelled piece of metal
# that signoff ties to ground through its 1e15 ohm resistor
FLOATING = "(floating)"

# Column groups, by the nets on a device's drain and source other than VDD and VSS, and by its
# gate where both are supplies. A capacitor goes to the group of its other net. A device whose
# nets fall to two groups goes to the first of them here, so the sense amplifier takes its
# isolation pair from the bitlines. Each pattern must match a whole net name, in any case.
COLUMN_GROUPS = [
    ("senseamp", "sense amplifier, isolation pair and its precharge", r"sao saob xsa_tail"),
    ("precharge", "bitline precharge and equaliser", r"bl blb pre_b"),
    ("saen", "SAEN chain and tail delay", r"sc1 saen td1 saet dwle"),
    ("isolation", "isolation gate, ISO_B = RISO_B or SAEN", r"iso igm iso_b riso_b"),
    ("latch", "output latch and Q buffer", r"set rst ql qlb l1m l2m qbuf q"),
    ("write", "write driver", r"dn wbl wblb d wen"),
    ("bitcells", "bitcells and their rows", r"xc\d+_q xc\d+_qb wl\d+"),
    ("dummy", "dummy row load", r"dwl"),
    ("coupling", "VDD to VSS wiring", r"vss"),
    ("floating", "floating metal", FLOATING),
]

# Decoder groups, by instance name. The first pattern that matches a whole name wins.
DECODER_GROUPS = [
    ("rows", "decoder rows", r"xr\d+\w*"),
    ("pre_b", "PRE_B line driver", r"xlpre\w*"),
    ("wlen_rden", "WLEN and RDEN line drivers, RDEN load", r"xlwlen\w* xlrden\w* xrdl\w*"),
    ("dummy_row", "dummy row driver", r"xrd\w*"),
    ("riso_wen", "RISO_B and WEN line drivers", r"xlriso\w* xlwen\w*"),
    ("predecode", "predecode line drivers", r"xlp[ab]\d+\w*"),
    ("data", "data line drivers", r"xld\d+\w*"),
]

# Blocks of the macro on VDD, each with how its elements are grouped
BLOCKS = {
    "column": ("nets", COLUMN_GROUPS),
    "decoder": ("names", DECODER_GROUPS),
}

SUPPLY = "vdd"
GROUNDS = {"vss", "0", "gnd"}

# A cycle is four CLK4 periods, the controller's four phases
CLOCK_SOURCE = "vclk"
CLOCK_PHASES = 4

SUM_TOLERANCE = 0.02
SIGNOFF_MINUTES = 40
NGSPICE_MINUTES = 40

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class BreakdownError(Exception):
    pass


# Netlist text

def spice_number(text):
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip())
    if not match:
        raise BreakdownError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_element(line):
    stripped = line.strip()
    return bool(stripped) and stripped[0].isalpha()


def element(line):
    """Name, kind, nodes and model of one element line, and its fields for rewriting."""
    fields = re.sub(r"\s*=\s*", "=", line.strip()).split()
    name = fields[0]
    kind = name[0].lower()
    words = fields[1:]
    if kind == "x":
        plain = []
        for word in words:
            if "=" in word or word.lower() == "params:":
                break
            plain.append(word)
        if len(plain) < 2:
            raise BreakdownError(f"instance without nodes or subcircuit: {line.strip()}")
        nodes, model = plain[:-1], plain[-1]
    elif kind == "m":
        nodes, model = words[:4], words[4] if len(words) > 4 else None
    elif kind in "rcl":
        nodes, model = words[:2], None
    else:
        # Any other kind is never rewritten, so every plain word counts for the VDD check.
        nodes, model = [word for word in words if "=" not in word], None
    return {"name": name, "kind": kind, "nodes": nodes, "model": model, "fields": fields}


def is_transistor(item):
    return item["kind"] == "m" or (item["kind"] == "x" and bool(re.search(r"(?i)[np]fet", item["model"])))


def subcircuits(lines):
    """{name: (header index, .ends index, ports)} of the subcircuits in a list of logical lines."""
    found = {}
    current = None
    for index, line in enumerate(lines):
        header = re.match(r"(?i)^\s*\.subckt\s+(\S+)\s*(.*)", line)
        if header:
            if current:
                raise BreakdownError(f"subcircuit {header[1]} opens inside {current[0]}")
            ports = [word.lower() for word in header[2].split() if "=" not in word]
            current = (header[1].lower(), index, ports)
        elif re.match(r"(?i)^\s*\.ends\b", line):
            if not current:
                raise BreakdownError(f"line {index + 1}: .ends without .subckt")
            found[current[0]] = (current[1], index, current[2])
            current = None
    if current:
        raise BreakdownError(f"subcircuit {current[0]} has no .ends")
    return found


# Grouping

def compile_groups(groups):
    return [(key, [pattern if pattern == FLOATING else re.compile(pattern, re.I) for pattern in patterns.split()])
            for key, _, patterns in groups]


def matches(pattern, word, floating):
    if pattern == FLOATING:
        return word in floating
    return bool(pattern.fullmatch(word))


def net_group(net, compiled, floating=frozenset()):
    for key, patterns in compiled:
        if any(matches(pattern, net, floating) for pattern in patterns):
            return key
    return None


def floating_nets(body, ports):
    """Nets of a block that only capacitors and resistors touch, and no port."""
    touched, devices = set(), set(ports)
    for line in body:
        if is_element(line):
            item = element(line)
            nodes = {node.lower() for node in item["nodes"]}
            touched |= nodes
            if item["kind"] not in "rc":
                devices |= nodes
    return touched - devices - GROUNDS - {SUPPLY}


def group_by_nets(item, compiled, floating=frozenset()):
    """Group key of one element by its nets (None where no group takes it), and whether they
    span two groups."""
    nodes = [node.lower() for node in item["nodes"]]
    if is_transistor(item):
        if len(nodes) < 4:
            return None, False
        drain, gate, source = nodes[:3]
        supplies = GROUNDS | {SUPPLY}
        nets = [net for net in (drain, source) if net not in supplies]
        if not nets and gate not in supplies:
            nets = [gate]
    elif item["kind"] in "rc" and len(nodes) == 2:
        nets = [net for net in nodes if net != SUPPLY]
        if len(nets) != 1:
            return None, False
    else:
        return None, False
    keys = [net_group(net, compiled, floating) for net in nets]
    if not keys or None in keys:
        return None, False
    order = [key for key, _ in compiled]
    return min(keys, key=order.index), len(set(keys)) > 1


def group_by_name(item, compiled):
    for key, patterns in compiled:
        if any(matches(pattern, item["name"], frozenset()) for pattern in patterns):
            return key
    return None


def group_block(name, body, mode, groups, ports=()):
    """Groups of the elements of one block that touch VDD. Unassigned ones are listed, never dropped."""
    compiled = compile_groups(groups)
    floating = floating_nets(body, ports)
    assigned, spanning, unassigned = {}, [], []
    for line in body:
        if not is_element(line):
            continue
        item = element(line)
        nodes = [node.lower() for node in item["nodes"]]
        split = [node for node in nodes if node.startswith(SUPPLY + "__")]
        if split:
            raise BreakdownError(f"{name}: {item['name']} sits on {split[0]}, a piece of a VDD split by"
                                 " resistance extraction, and the breakdown needs the capacitance-only extraction")
        if SUPPLY not in nodes:
            continue
        if mode == "nets":
            key, spans = group_by_nets(item, compiled, floating)
        else:
            key, spans = group_by_name(item, compiled), False
        if key is None or item["kind"] not in "xmrcl":
            unassigned.append(f"{item['name']} ({' '.join(item['nodes'])})")
            continue
        if item["name"].lower() in assigned:
            raise BreakdownError(f"{name}: element {item['name']} appears twice")
        assigned[item["name"].lower()] = key
        if spans:
            spanning.append(f"{item['name']} ({' '.join(item['nodes'])})")
    return {"assigned": assigned, "spanning": spanning, "unassigned": unassigned}


def ammeter(key):
    return f"vpb_{key}", f"vdd_pb_{key}"


def instrument_block(name, lines, span, grouping, groups):
    """The block's lines with each grouped element's VDD terminals on its group's net, behind
    a 0 V source from VDD."""
    start, end, ports = span
    if SUPPLY not in ports:
        raise BreakdownError(f"subcircuit {name} has no port {SUPPLY.upper()}")
    used = [key for key, _, _ in groups if key in grouping["assigned"].values()]
    taken = set()
    for line in lines[start + 1:end]:
        if is_element(line):
            item = element(line)
            taken.add(item["name"].lower())
            taken.update(node.lower() for node in item["nodes"])
    for key in used:
        clash = [word for word in ammeter(key) if word in taken]
        if clash:
            raise BreakdownError(f"{name} already holds {clash[0]}, the name of an ammeter")

    body = []
    for line in lines[start + 1:end]:
        if is_element(line) and element(line)["name"].lower() in grouping["assigned"]:
            item = element(line)
            net = ammeter(grouping["assigned"][item["name"].lower()])[1]
            fields = list(item["fields"])
            for position, node in enumerate(item["nodes"], start=1):
                if node.lower() == SUPPLY:
                    fields[position] = net
            body.append(" ".join(fields))
        else:
            body.append(line)
    meters = [f"{ammeter(key)[0]} {SUPPLY.upper()} {ammeter(key)[1]} 0" for key in used]
    return [lines[start], "* power breakdown ammeters", *meters, *body, lines[end]], used


def instrument_cells(text, blocks=BLOCKS):
    """The cells file with every block rewritten, and each block's grouping."""
    lines = logical_lines(text)
    spans = subcircuits(lines)
    missing = [name for name in blocks if name not in spans]
    if missing:
        raise BreakdownError(f"the cells file holds no subcircuit {', '.join(missing)}")

    groupings = {}
    problems = []
    for name, (mode, groups) in blocks.items():
        start, end, ports = spans[name]
        grouping = group_block(name, lines[start + 1:end], mode, groups, ports)
        problems += [f"{name}: {entry}" for entry in grouping["unassigned"]]
        groupings[name] = grouping
    if problems:
        raise BreakdownError("elements on VDD that no group takes:\n  " + "\n  ".join(problems))

    out = []
    position = 0
    for name, (start, end, ports) in sorted(spans.items(), key=lambda entry: entry[1][0]):
        out += lines[position:start]
        if name in blocks:
            block, used = instrument_block(name, lines, (start, end, ports), groupings[name], blocks[name][1])
            groupings[name]["used"] = used
            groupings[name]["ports"] = ports
            out += block
        else:
            out += lines[start:end + 1]
        position = end + 1
    out += lines[position:]
    return "\n".join(out), groupings


# Bench deck

def top_level(lines):
    """Logical lines of a deck outside its subcircuits and its control block."""
    inside = False
    control = False
    for line in lines:
        if re.match(r"(?i)^\s*\.subckt\b", line):
            inside = True
        elif re.match(r"(?i)^\s*\.ends\b", line):
            inside = False
        elif re.match(r"(?i)^\s*\.control\b", line):
            control = True
        elif re.match(r"(?i)^\s*\.endc\b", line):
            control = False
        elif not inside and not control:
            yield line


def bench_instances(deck_text, groupings):
    """Instances of each block on the bench's VDD. Anything else on VDD fails."""
    instances = {name: [] for name in groupings}
    supply = []
    strangers = []
    for line in list(top_level(logical_lines(deck_text)))[1:]:
        if not is_element(line):
            continue
        item = element(line)
        nodes = [node.lower() for node in item["nodes"]]
        if SUPPLY not in nodes:
            continue
        if item["kind"] == "v" and item["name"].lower() == SUPPLY:
            supply.append(item["name"])
            continue
        model = (item["model"] or "").lower()
        if item["kind"] == "x" and model in groupings:
            ports = groupings[model]["ports"]
            if len(nodes) != len(ports):
                raise BreakdownError(f"{item['name']} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
            if nodes[ports.index(SUPPLY)] != SUPPLY:
                raise BreakdownError(f"{item['name']} has VDD on a port other than its own VDD")
            instances[model].append(item["name"].lower())
            continue
        strangers.append(line.strip()[:120])
    if len(supply) != 1:
        raise BreakdownError(f"the deck must feed VDD from one source named Vdd, found {len(supply)}")
    if strangers:
        raise BreakdownError("elements on VDD outside the grouped blocks:\n  " + "\n  ".join(strangers))
    empty = [name for name, found in instances.items() if not found]
    if empty:
        raise BreakdownError(f"the deck has no instance of {', '.join(empty)} on VDD")
    return instances


def bench_window(deck_text):
    """From and to of the bench's own energy measure, as written and in seconds."""
    matches = re.findall(r"(?im)^\s*meas\s+tran\s+energy\s+integ\s+i\(vdd\)\s+from=(\S+)\s+to=(\S+)\s*$", deck_text)
    if len(matches) != 1:
        raise BreakdownError(f"expected one measure 'energy integ i(vdd)' in the deck, found {len(matches)}")
    start, stop = matches[0]
    window = (spice_number(start), spice_number(stop))
    if not window[1] > window[0]:
        raise BreakdownError(f"the energy window from {start} to {stop} is empty")
    return start, stop, window


def clock_period(deck_text):
    """Period of the bench's clock source, the last field of its PULSE."""
    found = [re.match(rf"(?i)^\s*{CLOCK_SOURCE}\s+\S+\s+\S+\s+pulse\s*\((.*)\)\s*$", line)
             for line in top_level(logical_lines(deck_text))]
    found = [match for match in found if match]
    name = CLOCK_SOURCE.capitalize()
    if len(found) != 1:
        raise BreakdownError(f"expected one PULSE source {name} in the deck, found {len(found)}")
    words = found[0][1].replace(",", " ").split()
    if len(words) != 7:
        raise BreakdownError(f"the PULSE of {name} must give V1 V2 TD TR TF PW PER, found {len(words)} fields")
    rise, fall, width, period = (spice_number(word) for word in words[3:])
    if not period > 0 or min(rise, fall, width) < 0 or rise + fall + width > period:
        raise BreakdownError(f"the PULSE of {name} has edges and width that do not fit its period of {period:.4g} s")
    return period


def window_cycles(window, period):
    cycles = (window[1] - window[0]) / (CLOCK_PHASES * period)
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise BreakdownError(f"the window of {window[1] - window[0]:.4g} s holds {cycles:.4f} cycles, not a whole number")
    return round(cycles)


def plan_measures(instances, groupings):
    """One measure for each group of each instance: (block, key, instance, name, vector)."""
    measures = []
    for block, names in instances.items():
        for instance in names:
            for key in groupings[block]["used"]:
                meter = ammeter(key)[0]
                measures.append((block, key, instance, f"q_{instance}_{key}", f"v.{instance}.{meter}#branch"))
    return measures


def instrument_deck(deck_text, integrals, cells_name=CELLS_NAME, results_name=RESULTS_NAME, source=None):
    """The deck with its ammeters saved, each integral measured over the bench's window and every
    figure printed to the results file. integrals maps a name to a vector or an expression."""
    start, stop, _ = bench_window(deck_text)
    lines = logical_lines(deck_text)
    opens = [index for index, line in enumerate(lines) if re.match(r"(?i)^\s*\.control\b", line)]
    closes = [index for index, line in enumerate(lines) if re.match(r"(?i)^\s*\.endc\b", line)]
    if len(opens) != 1 or len(closes) != 1 or closes[0] < opens[0]:
        raise BreakdownError("the deck must have exactly one .control block")
    control = lines[opens[0]:closes[0]]
    runs = [index for index, line in enumerate(control) if re.match(r"(?i)^\s*tran\b", line)]
    if len(runs) != 1:
        raise BreakdownError(f"the deck's control block must run one tran, found {len(runs)}")

    # point includes other than the cells file at the source folder
    for index, line in enumerate(lines):
        include = re.match(r"(?i)^(\s*\.(?:include|inc|lib)\s+)(\"?)([^\s\"]+)(\"?)(.*)$", line)
        if include and source and include[3] != cells_name and not Path(include[3]).is_absolute():
            lines[index] = f"{include[1]}{include[2]}{Path(source, include[3]).resolve()}{include[4]}{include[5]}"

    # Save the ammeters only where the deck saves a list, because without one ngspice saves every branch.
    vectors = [vector for vector in integrals.values() if re.fullmatch(r"[\w.#()]+", vector)]
    saves = [index for index, line in enumerate(control[:runs[0]]) if re.match(r"(?i)^\s*save\b", line)]
    added = []
    if saves:
        added = [f"save {' '.join(vectors[index:index + 8])}" for index in range(0, len(vectors), 8)]

    measures = ["* power breakdown measures", "set numdgt=10"]
    for name, vector in integrals.items():
        if vector not in vectors:
            measures.append(f"let {name}_power = {vector}")
            vector = f"{name}_power"
        measures.append(f"meas tran {name} integ {vector} from={start} to={stop}")
    names = ["vsupply", "energy", "power_uw", *integrals]
    measures.append(f"print {' '.join(names[:3])} > {results_name}")
    measures += [f"print {' '.join(names[index:index + 8])} >> {results_name}" for index in range(3, len(names), 8)]
    measures += [f"let {RESULTS_END} = 1", f"print {RESULTS_END} >> {results_name}"]

    at = opens[0] + runs[0]
    return "\n".join(lines[:at] + added + lines[at:closes[0]] + measures + lines[closes[0]:])


# Simulation and results

NGSPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|singular matrix|timestep too small|"
                           r"failed!\s*$|no such vector|unable to open|is not a valid .* line|interrupted due to error")


def simulate(work, deck_text, cells_text, deck_name=DECK_NAME, minutes=NGSPICE_MINUTES):
    """Run ngspice on the deck and its cells in the work folder, and return the log."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / CELLS_NAME).write_text(cells_text)
    deck = work / deck_name
    deck.write_text(deck_text)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / RESULTS_NAME).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                              timeout=60 * minutes)
    except FileNotFoundError:
        raise BreakdownError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BreakdownError(f"ngspice ran past {minutes} minutes on {deck}") from None
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    found = NGSPICE_ERROR.search(log)
    if done.returncode or found:
        where = f" ({found[0].strip()})" if found else f" (exit code {done.returncode})"
        raise BreakdownError(f"ngspice failed on {deck}{where}, see {deck.with_suffix('.log')}")
    return log


def read_results(path, names):
    """{name: value} from the results file, in which every line must read 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise BreakdownError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BreakdownError(f"{path}:{number}: garbled line {line.strip()[:80]!r}")
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise BreakdownError(f"{path}:{number}: {name} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise BreakdownError(f"{path}:{number}: {name} = {match[2]} is not finite")
        if name in values:
            raise BreakdownError(f"{path}:{number}: {name} appears twice")
        values[name] = value
    if RESULTS_END not in values:
        raise BreakdownError(f"{path} is truncated: it does not end with {RESULTS_END}")
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BreakdownError(f"{path} lacks {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    return values


def breakdown(values, measures, window, cycles, blocks=BLOCKS):
    """Rows of block, key, title, power, share and switched capacitance, in table order."""
    vsupply = values["vsupply"]
    if not vsupply > 0:
        raise BreakdownError(f"the bench's supply reads {vsupply} V")
    duration = window[1] - window[0]
    charge = {}
    for block, key, _, name, _ in measures:
        charge[block, key] = charge.get((block, key), 0.0) + values[name]
    rows = []
    for block, (_, groups) in blocks.items():
        for key, title, _ in groups:
            if (block, key) in charge:
                rows.append({"block": block, "key": key, "title": title,
                             "power_uw": 1e6 * charge[block, key] * vsupply / duration,
                             "capacitance_ff": 1e15 * charge[block, key] / vsupply / cycles})
    total = sum(row["power_uw"] for row in rows)
    if not total > 0:
        raise BreakdownError(f"the groups add up to {total:.4g} uW")
    for row in rows:
        row["share"] = row["power_uw"] / total
    return rows, total


def measure(source, work, blocks=BLOCKS, deck_name="run.sp"):
    """Instrument the deck in source with its cells file, simulate it in work and break its VDD
    energy down."""
    source, work = Path(source), Path(work)
    deck_path, cells_path = source / deck_name, source / CELLS_NAME
    for path in (deck_path, cells_path):
        if not path.is_file():
            raise BreakdownError(f"{path} is missing")
    deck_text = deck_path.read_text()
    if not re.search(rf"(?im)^\s*\.include\s+\"?{re.escape(CELLS_NAME)}\"?\s*$", deck_text):
        raise BreakdownError(f"{deck_path} does not include {CELLS_NAME}")

    # group and rewire the blocks
    cells_text, groupings = instrument_cells(cells_path.read_text(), blocks)
    for name, grouping in groupings.items():
        print(f"breakdown: {name}: {len(grouping['assigned'])} elements on VDD in {len(grouping['used'])} groups",
              flush=True)
        for entry in grouping["spanning"]:
            print(f"breakdown: {name}: {entry} spans two groups and goes to the first in the table")
        idle = [key for key, _, _ in blocks[name][1] if key not in grouping["used"]]
        if idle:
            print(f"breakdown: {name}: no element falls to {', '.join(idle)}")

    # add the measures to the bench
    instances = bench_instances(deck_text, groupings)
    _, _, window = bench_window(deck_text)
    cycles = window_cycles(window, clock_period(deck_text))
    measures = plan_measures(instances, groupings)
    integrals = {name: vector for _, _, _, name, vector in measures}
    deck_text = instrument_deck(deck_text, integrals, source=source)
    counts = ", ".join(f"{len(names)} {name}" for name, names in instances.items())
    print(f"breakdown: {len(measures)} ammeters over {counts} instances, window {1e9 * window[0]:g} to"
          f" {1e9 * window[1]:g} ns, {cycles} cycles", flush=True)

    # simulate and read back
    started = time.monotonic()
    print(f"breakdown: simulating {work / DECK_NAME}", flush=True)
    simulate(work, deck_text, cells_text)
    print(f"breakdown: ngspice took {(time.monotonic() - started) / 60:.1f} minutes", flush=True)
    values = read_results(work / RESULTS_NAME, ["vsupply", "energy", "power_uw", *integrals])
    rows, total = breakdown(values, measures, window, cycles, blocks)
    return {"rows": rows, "total": total, "bench_uw": values["power_uw"], "vsupply": values["vsupply"],
            "window": window, "cycles": cycles, "instances": instances}


# Signoff run

def build_inputs():
    """Draw the column and synthesise the controller where they are missing or stale."""
    print(f"breakdown: make gds ctrl in {ROOT}", flush=True)
    try:
        done = subprocess.run(["make", "gds", "ctrl", f"PYTHON={sys.executable}"], cwd=ROOT)
    except FileNotFoundError:
        raise BreakdownError("make is not installed, so the layout cannot be drawn") from None
    if done.returncode:
        raise BreakdownError(f"make gds ctrl failed with exit {done.returncode}")

    # Check the layout too, since without it signoff quietly simulates the column's schematic.
    for path in (ROOT / "build" / "gds" / "column.gds", ROOT / "build" / "ctrl" / "ctrl.sp"):
        if not path.is_file():
            raise BreakdownError(f"make gds ctrl wrote no {path}")


def signoff_folder(work, corner):
    build_inputs()
    out = Path(work) / "signoff"
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, BENCH, "--corner", corner, "--out", str(out)]
    log = Path(work) / "signoff.log"
    print(f"breakdown: {' '.join(command)} (about 8 minutes), log in {log}", flush=True)
    started = time.monotonic()
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=60 * SIGNOFF_MINUTES)
    except FileNotFoundError:
        raise BreakdownError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise BreakdownError(f"signoff sim ran past {SIGNOFF_MINUTES} minutes") from None
    print(f"breakdown: signoff sim took {(time.monotonic() - started) / 60:.1f} minutes", flush=True)

    # signoff exits with 1 for a missed row as well as for a failed run, so the run's own log decides.
    if done.returncode not in (0, 1):
        raise BreakdownError(f"signoff sim exited with {done.returncode}, see {log}")
    for line in log.read_text().split("\n"):
        if line.startswith("row "):
            print(f"breakdown: signoff: {line}")
    return out


def run_folder(folder, corner):
    folder = Path(folder)
    for candidate in (folder, folder / "spec" / BENCH / corner):
        if (candidate / "run.sp").is_file():
            return candidate
    raise BreakdownError(f"{folder} holds no run.sp, nor spec/{BENCH}/{corner}/run.sp")


def read_figure(text, name, where):
    try:
        return model.read_figure(text, name, where)
    except model.ModelError as error:
        raise BreakdownError(str(error)) from None


def column_source(cells_text):
    if re.search(r"(?im)^\*\s*column,\s*extracted\b", cells_text):
        return "extracted"
    raise BreakdownError("the deck's column is its schematic, not the extracted layout, so run make gds and the"
                         " signoff run again")


# Report

def deck_conditions(deck_text):
    temp = re.search(r"(?im)^\s*\.temp\s+(\S+)", deck_text)
    vdd = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", deck_text)
    return (vdd[1] if vdd else "?"), (temp[1] if temp else "?")


def table_lines(result):
    lines = [f"  {'block':8} {'group':50} {'power (uW)':>10} {'share (%)':>9} {'C per cycle (fF)':>16}"]
    for row in result["rows"]:
        lines.append(f"  {row['block']:8} {row['title']:50} {row['power_uw']:10.2f} {100 * row['share']:9.1f}"
                     f" {row['capacitance_ff']:16.1f}")
    capacitance = sum(row["capacitance_ff"] for row in result["rows"])
    lines.append(f"  {'sum':8} {'':50} {result['total']:10.2f} {100.0:9.1f} {capacitance:16.1f}")
    return lines


def sum_check(result, signoff_uw=None):
    """Lines comparing the groups' sum with the bench's figures, and whether it holds."""
    bench = result["bench_uw"]
    difference = (result["total"] - bench) / bench
    holds = abs(difference) <= SUM_TOLERANCE
    lines = [f"sum of groups {result['total']:.2f} uW, bench power_uw {bench:.2f} uW in the same run,"
             f" difference {100 * difference:+.3f} % (at most {100 * SUM_TOLERANCE:g} %): {'pass' if holds else 'FAIL'}"]
    if signoff_uw is not None:
        other = (result["total"] - signoff_uw) / signoff_uw
        lines.append(f"signoff's own run of the bench gave {signoff_uw:.2f} uW, difference {100 * other:+.3f} %"
                     f" (at most {100 * SUM_TOLERANCE:g} %): {'pass' if abs(other) <= SUM_TOLERANCE else 'FAIL'}")
        holds = holds and abs(other) <= SUM_TOLERANCE
    return lines, holds


def git_revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--"], cwd=ROOT)
    except FileNotFoundError:
        raise BreakdownError("git is not installed") from None
    if head.returncode:
        raise BreakdownError(f"git rev-parse failed: {head.stderr.strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.returncode else "")


def write_markdown(path, result, corner, conditions, check, reused=None):
    vdd, temp = conditions
    window = result["window"]
    period = (window[1] - window[0]) / result["cycles"]
    columns = len(result["instances"].get("column", []))
    origin = f" The deck was taken from the earlier signoff run in {reused}." if reused else ""
    lines = [
        "# Supply power breakdown", "",
        "Written by `make power-breakdown` (maysram16/power_breakdown.py); rerun it rather than edit this file.", "",
        f"The power bench was run on {datetime.date.today().isoformat()} at commit {git_revision()}, at {corner}"
        f" ({vdd} V, {temp} C), with an ammeter on every group's VDD terminals.{origin} The column is the extracted"
        " layout and the decoder is its schematic. Each group's current from VDD is integrated over the bench's own"
        f" window of {1e9 * window[0]:g} to {1e9 * window[1]:g} ns, which holds {result['cycles']} cycles of"
        f" {1e9 * period:g} ns.", "",
        f"The switched capacitance is E/VDD^2 a cycle, for all {columns} columns together.", "",
        "| Block | Group | Power (uW) | Share (%) | Switched capacitance a cycle (fF) |",
        "|---|---|---|---|---|",
    ]
    for row in result["rows"]:
        lines.append(f"| {row['block']} | {row['title']} | {row['power_uw']:.2f} | {100 * row['share']:.1f} |"
                     f" {row['capacitance_ff']:.1f} |")
    capacitance = sum(row["capacitance_ff"] for row in result["rows"])
    lines += [f"| sum | | {result['total']:.2f} | 100.0 | {capacitance:.1f} |", "",
              "The sum of the groups is checked against the bench's own figure:", "",
              *[f"- {line}" for line in check], ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="VDD power of the power bench, split by function")
    parser.add_argument("--corner", default="tt", help="signoff corner name (default tt)")
    parser.add_argument("--from", dest="source", help="an existing signoff sim folder of the power bench, or its run folder")
    parser.add_argument("--work", default=str(ROOT / "build" / "power_breakdown"), help="work folder")
    parser.add_argument("--markdown", default=str(ROOT / "runs" / "power_breakdown.md"), help="table as markdown")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        work = Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        folder = run_folder(args.source or signoff_folder(work, args.corner), args.corner)
        print(f"breakdown: deck from {folder}", flush=True)
        for name in ("run.sp", CELLS_NAME, "run.log"):
            if not (folder / name).is_file():
                raise BreakdownError(f"{folder / name} is missing")
        column_source((folder / CELLS_NAME).read_text())
        signoff_log = (folder / "run.log").read_text()
        found = NGSPICE_ERROR.search(signoff_log)
        if found:
            raise BreakdownError(f"the signoff run failed ({found[0].strip()}), see {folder / 'run.log'}")
        signoff_uw = read_figure(signoff_log, "power_uw", folder / "run.log")
        conditions = deck_conditions((folder / "run.sp").read_text())

        result = measure(folder, work / "run")
        print(f"breakdown: VDD power by group at {args.corner}, {conditions[0]} V, {conditions[1]} C,"
              f" column extracted, decoder schematic")
        for line in table_lines(result):
            print(line)
        check, holds = sum_check(result, signoff_uw)
        for line in check:
            print(f"breakdown: {line}")
        write_markdown(args.markdown, result, args.corner, conditions, check, args.source and folder)
        print(f"breakdown: table in {args.markdown}")
        print(f"breakdown: wall time {(time.monotonic() - started) / 60:.1f} minutes")
        if not holds:
            raise BreakdownError(f"the groups differ from the bench's power by more than {100 * SUM_TOLERANCE:g} %")
    except BreakdownError as error:
        sys.exit(f"breakdown: error: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
