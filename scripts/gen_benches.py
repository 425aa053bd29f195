#!/usr/bin/env python3
"""Whole-macro testbench writer"""

import math
import os
import sys
from pathlib import Path

from constraints import ConstraintError
from constraints import input_timing as constraint_timing
from gen_netlists import body

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CONSTRAINTS = ROOT / "flow" / "ctrl" / "constraint.sdc"

CLOCK_NS = 5.0
CYCLE_NS = 4 * CLOCK_NS
EDGE_NS = 0.05
RESET_RELEASE_NS = 1.25
SAMPLE_NS = 14.0
STOP_MARGIN_NS = 1.0
WORDS = 16
BITS = 16


class TimingError(Exception):
    pass


def input_timing(path=None):
    """Input setup and hold to the cycle's rising edge, in ns, as the constraints give them."""
    path = path or CONSTRAINTS
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    try:
        setup, hold = constraint_timing(text)
    except ConstraintError as error:
        raise TimingError(f"{path}: {error}") from None
    if not 0 < setup < first_p0() - EDGE_NS or setup + hold >= CYCLE_NS:
        raise TimingError(f"{path}: input_setup {setup} and input_hold {hold} ns do not fit a {CYCLE_NS:g} ns"
                          f" cycle whose first edge is at {first_p0():g} ns")
    return setup, hold


def first_p0(release=RESET_RELEASE_NS):
    """The first P0 is the second CLK4 rising edge after a release in the high half of a period."""
    start = math.floor(release / CLOCK_NS) * CLOCK_NS
    if not EDGE_NS < release - start < CLOCK_NS / 2 - EDGE_NS:
        raise TimingError(f"the reset release at {release:g} ns is not in the high half of a CLK4 period")
    return start + 2 * CLOCK_NS


def checkerboard(word, bit):
    return (word + bit) % 2


def edge(n):
    return first_p0() + CYCLE_NS * n


def pwl(points):
    text = " ".join(f"{t:.3f}n {v}" for t, v in points)
    return f"pwl({text})"


def level_text(bit, texts=None):
    if texts:
        return texts[bit]
    return "{vdd}" if bit else "0"


def steps_pwl(first, steps, stop_ns, texts=None):
    """Level first from time 0, then each (time, level) step as a ramp centred on its time."""
    points = [(0.0, level_text(first, texts))]
    level = first
    for time, new in steps:
        if new != level:
            points += [(time - EDGE_NS / 2, level_text(level, texts)), (time + EDGE_NS / 2, level_text(new, texts))]
            level = new
    points.append((stop_ns, level_text(level, texts)))
    return pwl(points)


def host_pwl(levels, stop_ns, texts=None):
    """D of a host register: levels[k] is what it launches at CLK4 edge k (edge k at 5k ns).

    D changes in mid-period, so every launch is clean.
    """
    steps = [(CLOCK_NS * k - CLOCK_NS / 2, levels[k]) for k in range(1, len(levels))]
    return steps_pwl(levels[0], steps, stop_ns, texts)


def launches(values, mode):
    """Per CLK4 edge, what the host register launches for each cycle value.

    mode "window": cycle n's value only at the edge that starts its P3, the complement at the
    cycle's own edge and the two after it, so new data arrives one clk-to-q after the edge.
    mode "once": cycle n's value from the edge that starts cycle n-1, as a host running at the
    access rate would.
    """
    edges = int(edge(len(values)) / CLOCK_NS) + 2
    last = len(values) - 1
    levels = []
    for k in range(edges):
        t = k * CLOCK_NS
        if mode == "once":
            n = 0 if t < edge(0) else int((t - edge(0)) // CYCLE_NS) + 1
            levels.append(values[min(n, last)])
        elif t < edge(0) - CLOCK_NS:
            levels.append(1 - values[0])
        else:
            m = int((t - edge(0) + CLOCK_NS) // CYCLE_NS)
            own_p3 = abs(t - (edge(m) - CLOCK_NS)) < 1e-6
            levels.append(values[min(m, last)] if own_p3 else 1 - values[min(m, last)])
    return levels


def clock_pulse():
    """CLK4 high from time 0, its rising edges centred on multiples of the period."""
    low = CLOCK_NS / 2 - EDGE_NS
    return (f"pulse({{vdd}} 0 {CLOCK_NS / 2 - EDGE_NS / 2:.3f}n {EDGE_NS * 1e3:g}p {EDGE_NS * 1e3:g}p"
            f" {low:.3f}n {CLOCK_NS:g}n)")


def header(title, stop_ns):
    """Supplies, clock and reset through kit buffers."""
    release = RESET_RELEASE_NS
    lines = [title, "", ".include ../cells/maysram16.sp", ""]
    lines += ["* go straight to gmin stepping: plain Newton never finds the whole macro's operating",
              "* point, and its 100 failed iterations cost up to a minute a run",
              ".option noopiter", ""]
    lines += ["* supplies",
              "* the macro, its controller and the bench drivers each have their own source",
              "Vdd vdd 0 {vdd}", "Vddc vddc 0 {vdd}", "Vbench vbench 0 {vdd}", ""]
    lines += ["* clock and reset",
              "* RST_N is low at the operating point, which clears every controller flip-flop, and rises",
              f"* in the high half of the first CLK4 period, so the first P0 starts at {first_p0():g} ns",
              f"Vclk clk_src 0 {clock_pulse()}",
              f"Vrst rst_src 0 pwl(0 0 {release - EDGE_NS / 2:.3f}n 0 {release + EDGE_NS / 2:.3f}n {{vdd}})",
              "Xbclk clk_src 0 0 vbench vbench clk4 sky130_fd_sc_hd__clkbuf_2",
              "Xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2", ""]
    return lines


def input_signals(cycles):
    """(name, value in each cycle) of WE, A and D."""
    signals = [("we", [1 if c[0] == "w" else 0 for c in cycles])]
    signals += [(f"a{bit}", [(c[1] >> bit) & 1 for c in cycles]) for bit in range(4)]
    signals += [(f"d{bit}", [(c[2] >> bit) & 1 for c in cycles]) for bit in range(BITS)]
    return signals


def host_inputs(cycles, mode, stop_ns, data_levels=None):
    """WE, A and D from kit flip-flops clocked by the CLK4 pin."""
    if mode == "window":
        lines = ["* inputs from host registers on the CLK4 pin",
                 "* each value is launched at the edge that starts its P3 and replaced on the cycle's",
                 "* own edge, so an input captured outside P3 reads the complement"]
    else:
        lines = ["* inputs from host registers on the CLK4 pin, launched once a cycle"]
    for name, values in input_signals(cycles):
        texts = data_levels if name.startswith("d") else None
        source = host_pwl(launches(values, mode), stop_ns, texts)
        lines.append(f"V{name} {name}_next 0 {source}")
        lines.append(f"Xh{name} clk4 {name}_next 0 0 vbench vbench {name} sky130_fd_sc_hd__dfxtp_1")
    return lines + [""]


def macro_and_loads():
    # The macro's body stands at the deck's top level, as the top-level subcircuit holds it,
    # because signoff maps the inner nets of a drawn column (xcol0.xc0.q) to its extraction
    # only for a column instantiated in the deck itself.
    lines = ["* macro, the body of the maysram16 subcircuit on the bench's nets"]
    lines += body(vss="0") + [""]
    lines.append("* output loads, a flip-flop D pin and 5 fF of wire")
    for bit in range(BITS):
        lines.append(f"Xlq{bit} 0 q{bit} 0 0 vbench vbench lq{bit} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"Cq{bit} q{bit} 0 5f")
    lines.append("")
    return lines


def initial_state(cell_value, output_value):
    """Start every storage node from a known value; a failed operating point leaves latches metastable."""
    lines = ["* initial state"]
    for column in range(BITS):
        for word in range(WORDS):
            q, qb = cell_value(word, column)
            lines.append(f".ic v(xcol{column}.xc{word}.q)={q}")
            lines.append(f".ic v(xcol{column}.xc{word}.qb)={qb}")
        ql, qlb = output_value(column)
        lines.append(f".ic v(xcol{column}.ql)={ql}")
        lines.append(f".ic v(xcol{column}.qlb)={qlb}")
    lines.append("")
    return lines


def word_value(word, inverse=False):
    value = 0
    for bit in range(BITS):
        if checkerboard(word, bit) ^ inverse:
            value |= 1 << bit
    return value


def control_start(stop_ns, saves, step_ps=None, quiet_ps=100):
    """Open the control block; step_ps caps the time step where a figure is read at an edge,
    and quiet_ps is the longest step elsewhere."""
    if step_ps:
        run = [f"* cap the step at {step_ps} ps, since times and the split are read at edges",
               f"tran {step_ps}p {stop_ns:.1f}n 0 {step_ps}p"]
    elif quiet_ps != 100:
        run = [f"* let quiet stretches take {quiet_ps} ps steps, since only levels and counts are read",
               f"tran {quiet_ps}p {stop_ns:.1f}n"]
    else:
        run = [f"tran 100p {stop_ns:.1f}n"]
    return [".control", "set num_threads=1", "save " + " ".join(saves)] + run + ["",
            "* thresholds from the supply itself",
            "meas tran vsupply find v(vdd) at=1n",
            "let half = vsupply/2", ""]


def wordline_sum():
    return "let wlsum = " + " + ".join(f"v(wl{r})" for r in range(WORDS))


def wordline_checks(n, address):
    """The addressed row must rise in the cycle and no other row may."""
    t0 = edge(n)
    return [f"meas tran wlsel{n} max v(wl{address}) from={t0:.3f}n to={t0 + 12:.3f}n",
            f"let others = wlsum - v(wl{address})",
            f"meas tran wloth{n} max others from={t0:.3f}n to={t0 + CYCLE_NS - 0.5:.3f}n",
            f"let wordline_errors = wordline_errors + (((wlsel{n} lt half) + (wloth{n} gt half)) gt 0)"]


def read_checks(n, expected_bit, label="errors"):
    t = edge(n) + SAMPLE_NS
    lines = []
    for bit in range(BITS):
        lines.append(f"meas tran q{n}_{bit} find v(q{bit}) at={t:.3f}n")
        lines.append(f"let {label} = {label} + abs((q{n}_{bit} gt half) - {expected_bit(bit)})")
    return lines


def macro():
    cycles = [("w", w, word_value(w)) for w in range(WORDS)]
    cycles += [("r", w, word_value(w ^ 1)) for w in range(WORDS)]
    title = "maysram16 checkerboard write and read-back"
    # data level pair (for a 0 bit, for a 1 bit) follows the inverse-pattern switch
    levels = {0: "{vdd*inverse}", 1: "{vdd*(1-inverse)}"}
    stop_ns = edge(len(cycles)) + STOP_MARGIN_NS
    lines = header(title, stop_ns)
    lines = lines[:2] + [".param inverse=0", ""] + lines[2:]
    lines += host_inputs(cycles, "window", stop_ns, levels)
    lines += macro_and_loads()
    lines += ["* pattern switch, read back by the checks",
              "Vinverse inverse_level 0 {inverse}", "Rinverse inverse_level 0 1k", ""]

    def cell_value(word, column):
        first = checkerboard(word, column)
        q = "{vdd*inverse}" if first else "{vdd*(1-inverse)}"
        qb = "{vdd*(1-inverse)}" if first else "{vdd*inverse}"
        return q, qb

    lines += initial_state(cell_value, lambda column: ("0", "{vdd}"))
    saves = ([f"v(q{i})" for i in range(BITS)] + [f"v(wl{r})" for r in range(WORDS)]
             + ["v(vdd)", "v(inverse_level)"])
    lines += control_start(stop_ns, saves, quiet_ps=500)
    lines += ["meas tran inverse find v(inverse_level) at=1n", wordline_sum(),
              "let errors = 0", "let wordline_errors = 0", ""]
    for n, (kind, address, _) in enumerate(cycles):
        lines.append(f"* cycle {n}, {'write' if kind == 'w' else 'read'} word {address}")
        lines += wordline_checks(n, address)
        if kind == "r":
            lines += read_checks(n, lambda bit, a=address: f"abs({checkerboard(a, bit)} - inverse)")
    lines += ["", "* every wrong row counts as an error of the function too",
              'echo "bit_errors = $&errors"',
              "let errors = errors + wordline_errors",
              'echo "wordline_errors = $&wordline_errors"',
              'echo "errors = $&errors"', ".endc", ".end", ""]
    return "\n".join(lines)


def access(setup, hold):
    far = WORDS - 1
    pattern = word_value(0)
    inverse = pattern ^ 0xFFFF
    reads = [("r", far, pattern), ("r", 0, inverse)]
    stop_ns = edge(1) + SAMPLE_NS + STOP_MARGIN_NS
    lines = header("maysram16 read access and split at SAEN", stop_ns)

    # setup case, then hold case
    lines += ["* inputs through kit buffers",
              f"* the sources switch from the complement to the word {far} read exactly {setup:g} ns before its edge,",
              f"* and hold the word 0 read until {hold:g} ns after its edge, then switch to the complement"]
    names = []
    for name, (first, second) in input_signals(reads):
        steps = [(edge(0) - setup, first), (edge(0) + hold, second), (edge(1) + hold, 1 - second)]
        lines.append(f"V{name} {name}_src 0 {steps_pwl(1 - first, steps, stop_ns)}")
        lines.append(f"Xb{name} {name}_src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
        names.append(name)
    lines.append("")
    lines += macro_and_loads()

    # word 15 and word 0 hold complementary data, the rest the checkerboard
    def cell_value(word, column):
        value = {far: pattern, 0: inverse}.get(word, word_value(word))
        return ("{vdd}", "0") if (value >> column) & 1 else ("0", "{vdd}")

    # start Q opposite to the first read, so every bit switches on both reads
    def output_value(column):
        bit = (pattern >> column) & 1
        return ("0", "{vdd}") if bit else ("{vdd}", "0")

    lines += initial_state(cell_value, output_value)
    saves = ([f"v(q{i})" for i in range(BITS)] + [f"v({name})" for name in names]
             + ["v(clk4)", "v(vdd)", "v(wlenc)", "v(pre_b)", "v(wl0)", f"v(wl{far})", "v(dwl)"]
             + [f"v(xcol{c}.{node})" for c in range(BITS)
                for node in ("saen", "bl", "blb", "sao", "saob")])
    lines += control_start(stop_ns, saves, step_ps=10)
    lines += ["let setup_errors = 0", "let read_errors = 0", "let tmax = 0", "let smin = 10"]
    for n, label in ((0, "setup_errors"), (1, "read_errors")):
        _, address, value = reads[n]
        t0 = edge(n)
        lines += ["", f"* read of word {address}",
                  f"meas tran tedge{n} when v(clk4)=half rise=1 td={t0 - 1:.3f}n"]
        for bit in range(BITS):
            lines.append(f"meas tran tq{n}_{bit} when v(q{bit})=half cross=1 td={t0:.3f}n")
            lines.append(f"let tmax = max(tmax, tq{n}_{bit} - tedge{n})")
        for column in range(BITS):
            lines.append(f"meas tran ts{n}_{column} when v(xcol{column}.saen)=half rise=1 td={t0:.3f}n")
            lines.append(f"let split = abs(v(xcol{column}.bl) - v(xcol{column}.blb))")
            lines.append(f"meas tran sp{n}_{column} find split at=ts{n}_{column}")
            lines.append(f"let smin = min(smin, sp{n}_{column})")
        lines += read_checks(n, lambda bit, v=value: str((v >> bit) & 1), label)

    # setup and hold as the macro's pins see them, after the bench's buffers
    lines += ["", "* input setup and hold at the pins", "let last_in = 0", "let first_out = 1"]
    for name in names:
        lines += [f"meas tran tin_{name} when v({name})=half cross=1 td={max(0.0, edge(0) - setup - 1):.3f}n",
                  f"let last_in = max(last_in, tin_{name})",
                  f"meas tran tout_{name} when v({name})=half cross=1 td={edge(1):.3f}n",
                  f"let first_out = min(first_out, tout_{name})"]

    # stage times of the word 0 read, far column 15
    t0 = edge(1)
    lines += ["", "* stage times of the word 0 read, far column",
              f"meas tran t_wlenc when v(wlenc)=half rise=1 td={t0:.3f}n",
              f"meas tran t_wl when v(wl0)=half rise=1 td={t0:.3f}n",
              f"meas tran t_wl_start when v(wl0)=0.1*vsupply rise=1 td={t0:.3f}n",
              f"meas tran t_pre when v(pre_b)=0.9*vsupply rise=1 td={t0 - 1:.3f}n",
              f"meas tran t_saen when v(xcol15.saen)=half rise=1 td={t0:.3f}n",
              "let sasum = v(xcol15.sao) + v(xcol15.saob)",
              f"meas tran t_sa when sasum=1.5*vsupply fall=1 td={t0:.3f}n",
              "let t_access_ns = tmax*1e9",
              "let split_mv = smin*1e3",
              "let pin_setup_ns = (tedge0 - last_in)*1e9",
              "let pin_hold_ns = (first_out - tedge1)*1e9",
              "let clk_to_wlen_ns = (t_wlenc - tedge1)*1e9",
              "let wlen_to_wl_ns = (t_wl - t_wlenc)*1e9",
              "let wl_to_saen_ns = (t_saen - t_wl)*1e9",
              "let saen_to_sa_ns = (t_sa - t_saen)*1e9",
              "let sa_to_q_ns = (tedge1 + tmax - t_sa)*1e9",
              "let pre_to_wl_ns = (t_wl_start - t_pre)*1e9",
              'echo "t_access_ns = $&t_access_ns"',
              'echo "split_mv = $&split_mv"',
              'echo "setup_errors = $&setup_errors"',
              'echo "read_errors = $&read_errors"',
              'echo "pin_setup_ns = $&pin_setup_ns"',
              'echo "pin_hold_ns = $&pin_hold_ns"',
              'echo "clk_to_wlen_ns = $&clk_to_wlen_ns"',
              'echo "wlen_to_wl_ns = $&wlen_to_wl_ns"',
              'echo "wl_to_saen_ns = $&wl_to_saen_ns"',
              'echo "saen_to_sa_ns = $&saen_to_sa_ns"',
              'echo "sa_to_q_ns = $&sa_to_q_ns"',
              'echo "pre_to_wl_ns = $&pre_to_wl_ns"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def power():
    # every write flips its 16 cells and every read flips Q, the most activity a pair can have
    words = [0, 5, 10, 15, 3, 12]
    patterns = [word_value(0), word_value(1)]
    written = {}
    cycles = []
    for index, word in enumerate(words):
        value = patterns[index % 2]
        written[word] = value
        cycles += [("w", word, value), ("r", word, value)]
    stop_ns = edge(len(cycles)) + STOP_MARGIN_NS
    lines = header("maysram16 supply power, alternating write and read", stop_ns)
    lines += host_inputs(cycles, "once", stop_ns)
    lines += macro_and_loads()

    def cell_value(word, column):
        bit = (written.get(word, 0) >> column) & 1
        return ("0", "{vdd}") if bit else ("{vdd}", "0")

    def output_value(column):
        bit = (patterns[1] >> column) & 1
        return ("{vdd}", "0") if bit else ("0", "{vdd}")

    lines += initial_state(cell_value, output_value)
    saves = [f"v(q{i})" for i in range(BITS)] + ["v(vdd)", "i(vdd)", "i(vddc)"]
    lines += control_start(stop_ns, saves)
    first, last = 2, len(cycles)
    start, stop = edge(first), edge(last)
    lines += ["let errors = 0",
              f"* power over cycles {first} to {last - 1}, whole read-write pairs",
              f"meas tran energy integ i(vdd) from={start:.3f}n to={stop:.3f}n",
              f"meas tran energy_c integ i(vddc) from={start:.3f}n to={stop:.3f}n",
              f"let power_uw = -energy*vsupply/{(stop - start) * 1e-9:.3e}*1e6",
              f"let vddc_power_uw = -energy_c*vsupply/{(stop - start) * 1e-9:.3e}*1e6"]
    for n, (kind, address, value) in enumerate(cycles):
        if kind == "r":
            lines.append(f"* read of word {address}")
            lines += read_checks(n, lambda bit, v=value: str((v >> bit) & 1))
        elif n > 1:
            previous = cycles[n - 1][2]
            t0 = edge(n)
            lines.append(f"* write of word {address}, Q must hold the last read")
            for bit in range(BITS):
                level = (previous >> bit) & 1
                statistic = "min" if level else "max"
                compare = "lt" if level else "gt"
                lines.append(f"meas tran h{n}_{bit} {statistic} v(q{bit}) from={t0:.3f}n to={t0 + CYCLE_NS:.3f}n")
                lines.append(f"let errors = errors + (h{n}_{bit} {compare} half)")
    lines += ['echo "power_uw = $&power_uw"', 'echo "vddc_power_uw = $&vddc_power_uw"',
              'echo "errors = $&errors"', ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        setup, hold = input_timing()
    except TimingError as error:
        sys.exit(f"gen_benches: error: {error}")
    print(f"gen_benches: input setup {setup:g} ns and hold {hold:g} ns from {os.path.relpath(CONSTRAINTS, ROOT)},"
          f" first P0 at {first_p0():g} ns")
    note = "* Generated by scripts/gen_benches.py; edit the script, not this file.\n"
    for name, text in (("macro", macro()), ("access", access(setup, hold)), ("power", power())):
        title, rest = text.split("\n", 1)
        path = BENCHES / f"{name}.sp"
        path.write_text(title + "\n" + note + rest)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
