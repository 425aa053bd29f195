#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow"""

import argparse
import filecmp
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from constraints import ConstraintError, input_timing  # noqa: E402
from ctrl_spice import NetlistError, parse_netlist  # noqa: E402

FLOW_DIR = ROOT / "flow" / "ctrl"
SDC = FLOW_DIR / "constraint.sdc"
SYNTH_SCRIPT = ROOT / "scripts" / "synth_ctrl.tcl"
SYNTH_TIMEOUT = 300

# Netlist that the transistor decks simulate, converted into build/ctrl/ctrl.sp
DECK_NETLIST = ROOT / "build" / "ctrl" / "ctrl_final.v"
KIT_LIB = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
KIT_RCX = Path("sky130A/libs.tech/openlane")

# Stock flow targets, in order, with their time-outs in seconds
# The synth target only copies the project's netlist. The flow's own `make lvs` fails as
# installed, so it is left out and the routed layout is not compared with its netlist here.
STAGES = [("synth", 600), ("floorplan", 600), ("place", 900), ("cts", 900),
          ("route", 1800), ("finish", 900), ("drc", 900)]
LVS_SKIPPED = "make lvs is not run, because the flow's LVS fails as installed"

# Corners timed one at a time on the routed design: Liberty and RC rules
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}
STA_TIMEOUT = 600

# Every stage is pinned to two CPUs, because the kit's KLayout DRC deck starts four threads
CPUS = 2

# OpenSTA reports a slack of 1e30 s where no path is constrained
UNCONSTRAINED_NS = 1e3

FIGURE_LINE = re.compile(r"sta_corner: (\w+) = (\S+)")
SLACK_FIGURES = ("setup_ns", "hold_ns")
COUNT_FIGURES = ("slew", "cap", "fanout", "unpowered")
PATH_LINE = re.compile(r"sta_corner: worst (setup|hold) (\w+) from (\S+) to (\S+) slack (\S+)")
PATH_KINDS = ("setup", "hold")
PATH_GROUPS = ("all", "WE", "A", "D")
INPUT_GROUPS = ("WE", "A", "D")
SETUP_BEGIN = "sta_corner: check_setup begin"
SETUP_END = "sta_corner: check_setup end"
ROUTE_LINE = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"Found (\d+) (net|pin) violations\.")


class FlowError(Exception):
    pass


def log(message):
    print(f"flow_ctrl: {message}", flush=True)


def corner_figures(text):
    """Slacks (ns) and slew, capacitance and fanout violation counts of one STA log."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("sta_corner: ") or line in (SETUP_BEGIN, SETUP_END):
            continue
        if line.startswith("sta_corner: worst "):
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            raise FlowError(f"figure line does not parse: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"two {name} figures")
        if name in SLACK_FIGURES:
            number = slack_number(value, name)
        elif name in COUNT_FIGURES:
            if not value.isdigit():
                raise FlowError(f"{name} count {value!r} is not a whole number")
            number = int(value)
        else:
            raise FlowError(f"unknown figure {name}")
        figures[name] = number
    for name in SLACK_FIGURES + COUNT_FIGURES:
        if name not in figures:
            raise FlowError(f"no {name} figure")
    return figures


def worst_slack(figures):
    """Worst of the setup and hold slack of one corner, in ns."""
    return min(figures[name] for name in SLACK_FIGURES)


def slack_number(text, what):
    """A slack in ns; an unparsed, infinite or unconstrained value fails."""
    try:
        number = float(text)
    except ValueError:
        raise FlowError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(number) or abs(number) >= UNCONSTRAINED_NS:
        raise FlowError(f"{what} {text} means that no path is constrained")
    return number


def worst_paths(text):
    """Worst setup and hold path of the design and of each data input bus of one STA log.

    Returns {(kind, group): (start point, end point, slack in ns)}."""
    paths = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("sta_corner: worst "):
            continue
        match = PATH_LINE.fullmatch(line)
        if not match:
            raise FlowError(f"path line does not parse: {line!r}")
        kind, group, start, end, slack = match.groups()
        if group not in PATH_GROUPS:
            raise FlowError(f"unknown path group {group}: {line!r}")
        if (kind, group) in paths:
            raise FlowError(f"two worst {kind} paths of {group}")
        paths[kind, group] = (start, end, slack_number(slack, f"{kind} slack of {group}"))
    for kind in PATH_KINDS:
        for group in PATH_GROUPS:
            if (kind, group) not in paths:
                raise FlowError(f"no worst {kind} path of {group}")
    return paths


def input_slacks(paths):
    """Worst setup and hold slack (ns) over the data inputs WE, A and D."""
    return tuple(min(paths[kind, group][2] for group in INPUT_GROUPS) for kind in PATH_KINDS)


def check_worst_paths(figures, paths, tolerance=1e-3):
    """Fail when the worst path of the design is not the corner's worst slack."""
    for kind, name in zip(PATH_KINDS, SLACK_FIGURES):
        slack = paths[kind, "all"][2]
        if abs(slack - figures[name]) > tolerance:
            raise FlowError(f"worst {kind} path slack {slack} differs from {name} {figures[name]}")
        for group in INPUT_GROUPS:
            if paths[kind, group][2] < slack - tolerance:
                raise FlowError(f"{group} {kind} slack {paths[kind, group][2]} is below the "
                                f"worst {kind} slack {slack}")


def sdc_inputs(text):
    """input_setup and input_hold (ns) of the constraints, one line each."""
    try:
        return input_timing(text)
    except ConstraintError as error:
        raise FlowError(str(error)) from None


def datasheet_inputs(input_setup, input_hold, setup_slack, hold_slack):
    """Setup and hold (ns) that the inputs need at the cycle's edge, from the input slacks."""
    return input_setup - setup_slack, input_hold - hold_slack


def netlist_cells(path):
    """Instance to cell master of a gate netlist."""
    if not path.is_file():
        raise FlowError(f"netlist is missing: {path}")
    try:
        _, _, instances = parse_netlist(path)
    except NetlistError as error:
        raise FlowError(f"{path}: {error}") from None
    cells = {}
    for master, name, _ in instances:
        if name in cells:
            raise FlowError(f"{path}: instance {name} appears twice")
        cells[name] = master
    if not cells:
        raise FlowError(f"{path} holds no instance")
    return cells


def netlist_differences(ours, theirs):
    """Instances missing from either netlist or with another master, sorted."""
    names = sorted(set(ours) | set(theirs))
    return [(name, ours.get(name), theirs.get(name)) for name in names
            if ours.get(name) != theirs.get(name)]


def setup_warnings(text):
    """Lines that check_setup printed between its markers; an empty list is clean."""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(SETUP_BEGIN) != 1 or lines.count(SETUP_END) != 1:
        raise FlowError("check_setup section missing or repeated")
    begin, end = lines.index(SETUP_BEGIN), lines.index(SETUP_END)
    if end < begin:
        raise FlowError("check_setup section out of order")
    return [line for line in lines[begin + 1:end] if line]


def route_violations(text):
    """Detailed routing and antenna violations from the detailed routing log."""
    routed = None
    antenna = {}
    for line in text.splitlines():
        if "Number of violations" in line:
            match = ROUTE_LINE.search(line)
            if not match:
                raise FlowError(f"routing count does not parse: {line.strip()!r}")
            routed = int(match[1])
        elif "net violations" in line or "pin violations" in line:
            match = ANTENNA_LINE.search(line)
            if not match:
                raise FlowError(f"antenna count does not parse: {line.strip()!r}")
            antenna[match[2]] = int(match[1])
    if routed is None:
        raise FlowError("no 'Number of violations' line in the detailed routing log")
    for kind in ("net", "pin"):
        if kind not in antenna:
            raise FlowError(f"no antenna {kind} count in the detailed routing log")
    return routed, antenna["net"], antenna["pin"]


def drc_count(text):
    """Violation count that the flow's KLayout DRC writes."""
    value = text.strip()
    if not value.isdigit():
        raise FlowError(f"KLayout DRC count does not parse: {value!r}")
    return int(value)


def read(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def run_logged(command, log_path, timeout, cwd, env, cpus):
    """Run a command into its log on the given CPUs; fail on a non-zero exit or a time-out."""
    with open(log_path, "w") as handle:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout,
                                    preexec_fn=lambda: os.sched_setaffinity(0, cpus),
                                    start_new_session=True)
        except subprocess.TimeoutExpired:
            raise FlowError(f"timed out after {timeout} s, log {log_path}") from None
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-25:]
        for line in tail:
            print(f"  | {line}", file=sys.stderr)
        raise FlowError(f"exit {result.returncode}, log {log_path}")


def check_setup():
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    paths = {}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        value = os.environ.get(name)
        if not value or not Path(value).is_dir():
            raise FlowError(f"{name} is not set to a folder")
        paths[name] = Path(value)
    makefile = paths["FLOW_HOME"] / "Makefile"
    needed = [makefile, FLOW_DIR / "config.mk", SDC, FLOW_DIR / "keep_cells.tcl",
              FLOW_DIR / "release_cells.tcl", FLOW_DIR / "clock_tree.tcl",
              FLOW_DIR / "sta_corner.tcl", ROOT / "rtl" / "ctrl.sv", SYNTH_SCRIPT]
    for lib, rules in CORNERS.values():
        needed += [paths["PDK_ROOT"] / KIT_LIB / lib, paths["PDK_ROOT"] / KIT_RCX / rules]
    for path in needed:
        if not path.is_file():
            raise FlowError(f"missing {path}")
    return makefile, paths["PDK_ROOT"]


def synthesise(work, cpus):
    """The project's synthesis into the work folder; its cell-set checks gate the flow."""
    synth = work / "synth"
    synth.mkdir()
    env = dict(os.environ, TMPDIR="/tmp", CTRL_SYNTH_DIR=str(synth))
    start = time.monotonic()
    log("synthesis (scripts/synth_ctrl.tcl) ...")
    run_logged(["yosys", "-q", "-l", str(synth / "synth.log"), "-c", str(SYNTH_SCRIPT)],
               work / "yosys.log", SYNTH_TIMEOUT, ROOT, env, cpus)
    netlist = synth / "ctrl_synth.v"
    read(netlist, "synthesised netlist")
    log(f"synthesis done in {time.monotonic() - start:.0f} s, {netlist}")
    return netlist


def flow_environment(**settings):
    """The caller's environment for the stock flow, without a parent make's job flags.

    Under `make -jN` the flow's own make would run its stages' steps in parallel, and the
    floorplan stage then asks for a file that a sibling step has not written yet.
    """
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(TMPDIR="/tmp", **settings)
    return env


def run_flow(makefile, work, netlist, results, cpus):
    env = flow_environment(CTRL_SYNTH_NETLIST=str(netlist))
    for stage, timeout in STAGES:
        command = ["make", f"--file={makefile}", "--no-print-directory",
                   f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}", stage]
        # With a given netlist the synth target never writes its canonical RTLIL, so every
        # later make call would redo all stages from synthesis unless that file counts as old.
        if stage != "synth":
            command.append(f"--old-file={results / '1_1_yosys_canonicalize.rtlil'}")
        start = time.monotonic()
        log(f"{stage} ...")
        run_logged(command, work / f"make_{stage}.log", timeout, work, env, cpus)
        log(f"{stage} done in {time.monotonic() - start:.0f} s")
    log(LVS_SKIPPED)


def time_corner(corner, pdk_root, work, results, cpus):
    lib, rules = CORNERS[corner]
    env = dict(os.environ,
               CTRL_LIB=str(pdk_root / KIT_LIB / lib),
               CTRL_ODB=str(results / "6_final.odb"),
               CTRL_SDC=str(SDC),
               CTRL_RCX_RULES=str(pdk_root / KIT_RCX / rules),
               CTRL_SPEF=str(work / f"ctrl_{corner}.spef"))
    log_path = work / f"sta_{corner}.log"
    log(f"timing at the {corner} corner ({lib}, {rules}) ...")
    command = ["openroad", "-exit", "-no_init", "-threads", str(len(cpus)),
               str(FLOW_DIR / "sta_corner.tcl")]
    run_logged(command, log_path, STA_TIMEOUT, work, env, cpus)
    text = read(log_path, f"{corner} STA log")

    # Refuse unconstrained or unclocked paths
    warnings = setup_warnings(text)
    if warnings:
        for line in warnings:
            print(f"  | {line}", file=sys.stderr)
        raise FlowError(f"check_setup is not clean at the {corner} corner, log {log_path}")

    figures = corner_figures(text)
    paths = worst_paths(text)
    check_worst_paths(figures, paths)
    log(f"{corner}: setup {figures['setup_ns']:.4f} ns, hold {figures['hold_ns']:.4f} ns, "
        f"slew {figures['slew']}, cap {figures['cap']}, fanout {figures['fanout']} violations, "
        f"{figures['unpowered']} unconnected supply pins")
    for kind in PATH_KINDS:
        for group in PATH_GROUPS:
            start, end, slack = paths[kind, group]
            what = "worst" if group == "all" else f"worst {group}"
            log(f"{corner}: {what} {kind} path {start} to {end}, slack {slack:.4f} ns")
    return (worst_slack(figures), sum(figures[name] for name in COUNT_FIGURES),
            input_slacks(paths))


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        help="work folder, emptied first (default $SIGNOFF_DIR/flow, "
                        "or build/flow outside signoff)")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--final", type=Path,
                        help="copy the final netlist here, for the transistor decks")
    action.add_argument("--compare", type=Path, default=DECK_NETLIST,
                        help="netlist that the transistor decks simulate, compared with the "
                        f"final netlist (default {DECK_NETLIST.relative_to(ROOT)})")
    args = parser.parse_args()
    if args.work is None:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        args.work = (Path(signoff_dir) / "flow") if signoff_dir else ROOT / "build" / "flow"
    return args


def main():
    start = time.monotonic()
    args = parse_args()
    work = args.work.resolve()
    cpus = set(sorted(os.sched_getaffinity(0))[:CPUS])
    try:
        makefile, pdk_root = check_setup()
        input_setup, input_hold = sdc_inputs(read(SDC, "constraints"))
        if args.final is None:
            read(args.compare, "netlist that the transistor decks simulate (make ctrl)")

        # Start from an empty work folder, and leave no stale copy of the final netlist
        if args.final is not None and args.final.exists():
            args.final.unlink()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        log(f"work folder {work}, CPUs {sorted(cpus)}")

        logs = work / "logs" / "sky130hd" / "ctrl" / "base"
        reports = work / "reports" / "sky130hd" / "ctrl" / "base"
        results = work / "results" / "sky130hd" / "ctrl" / "base"
        netlist = synthesise(work, cpus)
        run_flow(makefile, work, netlist, results, cpus)

        # Check that the flow placed the project's netlist
        placed = results / "1_2_yosys.v"
        read(placed, "flow's input netlist")
        if not filecmp.cmp(netlist, placed, shallow=False):
            raise FlowError(f"the flow's input netlist {placed} is not {netlist}")
        log(f"the flow placed {netlist}")

        # Collect the flow's violation counts
        routed, antenna_nets, antenna_pins = route_violations(
            read(logs / "5_2_route.log", "detailed routing log"))
        klayout = drc_count(read(reports / "6_drc_count.rpt", "KLayout DRC count"))
        log(f"detailed routing {routed}, antenna {antenna_nets} nets and {antenna_pins} pins, "
            f"KLayout DRC {klayout} violations")

        # Time each corner on its own
        slow, slow_electrical, slow_inputs = time_corner("slow", pdk_root, work, results, cpus)
        fast, fast_electrical, fast_inputs = time_corner("fast", pdk_root, work, results, cpus)

        # Count the final netlist, then keep it for the decks or compare it with theirs
        final = results / "6_final.v"
        cells = netlist_cells(final)
        log(f"final netlist {final}, {len(cells)} cells")
        if args.final is not None:
            args.final.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(final, args.final)
            log(f"copied the final netlist to {args.final}")
            differences = None
        else:
            differences = netlist_differences(cells, netlist_cells(args.compare))
            for name, ours, theirs in differences[:20]:
                log(f"netlist difference: {name} is {ours} here and {theirs} in {args.compare}")
            log(f"{len(differences)} instances differ from {args.compare}")
    except (FlowError, OSError) as error:
        print(f"flow_ctrl: FAILED: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"wall {(time.monotonic() - start) / 60:.1f} min, "
        f"CPU {(used.ru_utime + used.ru_stime) / 60:.1f} min")
    violations = (routed + antenna_nets + antenna_pins + klayout
                  + slow_electrical + fast_electrical)
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    for corner, slacks in (("slow", slow_inputs), ("fast", fast_inputs)):
        setup, hold = datasheet_inputs(input_setup, input_hold, *slacks)
        print(f"input_setup_{corner}_ns = {setup:.4f}")
        print(f"input_hold_{corner}_ns = {hold:.4f}")
    print(f"cells = {len(cells)}")
    if differences is not None:
        print(f"netlist_differences = {len(differences)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
