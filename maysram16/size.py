# Bitcell, sense amplifier and SAEN chain sizing
import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from maysram16.tables import CORNERS, SPICEINIT, sigma_vt

ROOT = Path(__file__).resolve().parent.parent

PASS_GATE = (0.42, 0.15)
PULL_UP = (0.42, 0.15)
BETA_MIN = 2.0
READ_SNM_SPEC = 0.140
# Require 10% over the spec, because the tables hold the pass gate's source at its bulk.
READ_SNM_PICK = 1.1 * READ_SNM_SPEC

# Budget the table offset at its worst gm ratio (fs_cold) at 9 mV. The pair then lands near
# 7 mV at tt, which leaves the split's 10 sigma and cuts the SA nodes' load by half.
OFFSET_BUDGET = 9e-3
OFFSET_LIMIT = 10e-3
PAIR_AREA_MIN = 1.0
SA_NMOS_L_MIN = 0.5

SPLIT_MIN = 0.150
SPLIT_SIGMAS = 10
CHAIN_LOAD_FF = 2.0
# Start the discharge window 20 ps ahead of DWLE, because the selected row crosses the
# pass gate threshold before the dummy row reaches half supply.
WORDLINE_LEAD = 20e-12
CHAIN_MAX = 16


class SizeError(Exception):
    pass


# Tables

def load_device(path):
    path = Path(path)
    if not path.exists():
        raise SizeError(f"missing table {path}: run make tables first")
    try:
        with np.load(path) as data:
            table = {key: data[key] for key in data.files}
    except Exception as error:
        raise SizeError(f"cannot read table {path}: {error}") from None
    needed = ("corners", "vdd", "width", "length", "vgs", "vds", "id", "gm")
    if absent := [key for key in needed if key not in table]:
        raise SizeError(f"table {path} lacks {', '.join(absent)}")
    shape = (len(table["corners"]), len(table["width"]), len(table["vds"]), len(table["vgs"]))
    for key in ("id", "gm"):
        if table[key].shape != shape:
            raise SizeError(f"table {path}: {key} has shape {table[key].shape}, expected {shape}")
    if not np.all(np.isfinite(table["id"])):
        raise SizeError(f"table {path}: id holds values that are not finite")
    table["corners"] = [str(name) for name in table["corners"]]
    return table


def load_inverter(path):
    path = Path(path)
    if not path.exists():
        raise SizeError(f"missing table {path}: run make tables first")
    try:
        with np.load(path) as data:
            table = {key: data[key] for key in data.files}
    except Exception as error:
        raise SizeError(f"cannot read table {path}: {error}") from None
    if absent := [key for key in ("corners", "load_ff", "tphl", "tplh") if key not in table]:
        raise SizeError(f"table {path} lacks {', '.join(absent)}")
    shape = (len(table["corners"]), len(table["load_ff"]))
    if table["tphl"].shape != shape or table["tplh"].shape != shape:
        raise SizeError(f"table {path}: delays must be {shape[0]} corners by {shape[1]} loads")
    table["corners"] = [str(name) for name in table["corners"]]
    return table


def size_index(table, width, length):
    for index, (w, l) in enumerate(zip(table["width"], table["length"])):
        if math.isclose(w, width, abs_tol=1e-6) and math.isclose(l, length, abs_tol=1e-6):
            return index
    raise SizeError(f"table has no device W={width} L={length}")


def lookup(table, key, corner, size, vgs, vds):
    """Bilinear look-up of id or gm, with the bias clipped to the swept range."""
    grid_g, grid_d = table["vgs"], table["vds"]
    vgs = np.clip(np.asarray(vgs, float), grid_g[0], grid_g[-1])
    vds = np.clip(np.asarray(vds, float), grid_d[0], grid_d[-1])
    ig = np.clip(np.searchsorted(grid_g, vgs) - 1, 0, len(grid_g) - 2)
    id_ = np.clip(np.searchsorted(grid_d, vds) - 1, 0, len(grid_d) - 2)
    tg = (vgs - grid_g[ig]) / (grid_g[ig + 1] - grid_g[ig])
    td = (vds - grid_d[id_]) / (grid_d[id_ + 1] - grid_d[id_])
    surface = table[key][corner, size]
    return ((1 - td) * ((1 - tg) * surface[id_, ig] + tg * surface[id_, ig + 1])
            + td * ((1 - tg) * surface[id_ + 1, ig] + tg * surface[id_ + 1, ig + 1]))


# Bitcell

def read_snm(nfet, pfet, corner, pull_down, points=181):
    """Read SNM from the tables, with both bitlines and the wordline at the corner's supply."""
    vdd = float(nfet["vdd"][corner])
    pd = size_index(nfet, *pull_down)
    pg = size_index(nfet, *PASS_GATE)
    pu = size_index(pfet, *PULL_UP)
    vin = np.linspace(0, vdd, points)

    # Solve the storage node of one half cell
    low, high = np.zeros_like(vin), np.full_like(vin, vdd)
    for _ in range(40):
        vq = (low + high) / 2
        excess = (lookup(nfet, "id", corner, pd, vin, vq) - lookup(pfet, "id", corner, pu, vdd - vin, vdd - vq)
                  - lookup(nfet, "id", corner, pg, vdd - vq, vdd - vq))
        high = np.where(excess > 0, vq, high)
        low = np.where(excess > 0, low, vq)
    vq = (low + high) / 2

    # Fit the largest square in one lobe, along the 45 degree diagonal
    root = math.sqrt(2)
    u_forward, v_forward = (vq - vin) / root, (vin + vq) / root
    u_mirror, v_mirror = (vin - vq) / root, (vin + vq) / root
    top = min(u_forward.max(), u_mirror.max())
    grid = np.linspace(0, top, 400)
    gap = np.interp(grid, u_forward[::-1], v_forward[::-1]) - np.interp(grid, u_mirror, v_mirror)
    sign = np.sign(gap[len(gap) // 10])
    crossing = np.nonzero(np.sign(gap[1:]) != sign)[0]
    end = crossing[0] + 1 if len(crossing) else len(gap)
    return float(np.max(np.abs(gap[:end])) / root)


def pick_bitcell(nfet, pfet):
    candidates = sorted(float(w) for w, l in zip(nfet["width"], nfet["length"])
                        if math.isclose(l, PASS_GATE[1]) and w / l >= BETA_MIN * PASS_GATE[0] / PASS_GATE[1] - 1e-9)
    if not candidates:
        raise SizeError(f"no pull-down in the tables reaches beta {BETA_MIN}")
    tried = []
    for width in candidates:
        snm = {name: read_snm(nfet, pfet, index, (width, PASS_GATE[1])) for index, name in enumerate(nfet["corners"])}
        worst = min(snm, key=snm.get)
        tried.append({"width": width, "worst_corner": worst, "read_snm_v": snm[worst]})
        if snm[worst] >= READ_SNM_PICK:
            beta = (width / PASS_GATE[1]) / (PASS_GATE[0] / PASS_GATE[1])
            gamma = (PULL_UP[0] / PULL_UP[1]) / (PASS_GATE[0] / PASS_GATE[1])
            return {"pass_gate": PASS_GATE, "pull_down": (width, PASS_GATE[1]), "pull_up": PULL_UP,
                    "beta": beta, "gamma": gamma, "read_snm_v": snm, "worst_corner": worst, "tried": tried}
    raise SizeError(f"no pull-down width reaches a table read SNM of {1e3 * READ_SNM_PICK:.0f} mV: {tried}")


# Sense amplifier

def trip_gm_ratio(nfet, pfet, corner, nmos, pmos):
    """gm_p / gm_n of a latch half at its trip point, where both devices carry the same current."""
    vdd = float(nfet["vdd"][corner])
    n_index, p_index = size_index(nfet, *nmos), size_index(pfet, *pmos)
    low, high = 0.0, vdd
    for _ in range(40):
        mid = (low + high) / 2
        if lookup(nfet, "id", corner, n_index, mid, mid) > lookup(pfet, "id", corner, p_index, vdd - mid, vdd - mid):
            high = mid
        else:
            low = mid
    trip = (low + high) / 2
    gm_n = float(lookup(nfet, "gm", corner, n_index, trip, trip))
    gm_p = float(lookup(pfet, "gm", corner, p_index, vdd - trip, vdd - trip))
    return gm_p / gm_n, trip


def latch_offset(sigma_n, sigma_p, ratio):
    """Input-referred offset sigma of the latch: each pair gives sqrt(2) sigma(Vt), the PMOS pair
    is referred to the NMOS gates through gm_p/gm_n, and the two add in quadrature."""
    return math.sqrt(2 * sigma_n ** 2 + 2 * (ratio * sigma_p) ** 2)


def worst_ratio(nfet, pfet, nmos, pmos):
    ratios = {}
    for index, name in enumerate(nfet["corners"]):
        ratios[name] = trip_gm_ratio(nfet, pfet, index, nmos, pmos)[0]
    worst = max(ratios, key=ratios.get)
    return ratios[worst], worst


def pick_senseamp(nfet, pfet):
    if list(nfet["corners"]) != list(pfet["corners"]):
        raise SizeError("the NMOS and PMOS tables hold different corners")
    nmos_sizes = [(float(w), float(l)) for w, l in zip(nfet["width"], nfet["length"])
                  if l >= SA_NMOS_L_MIN - 1e-9 and w * l >= PAIR_AREA_MIN - 1e-9]
    pmos_sizes = [(float(w), float(l)) for w, l in zip(pfet["width"], pfet["length"])
                  if w * l >= PAIR_AREA_MIN - 1e-9]
    options = []
    for nmos in nmos_sizes:
        for pmos in pmos_sizes:
            ratio, corner = worst_ratio(nfet, pfet, nmos, pmos)
            sigma_n, sigma_p = sigma_vt("nfet_01v8", *nmos), sigma_vt("pfet_01v8", *pmos)
            offset = latch_offset(sigma_n, sigma_p, ratio)
            area = 2 * nmos[0] * nmos[1] + 2 * pmos[0] * pmos[1]
            options.append({"nmos": nmos, "pmos": pmos, "sigma_vt_n": sigma_n, "sigma_vt_p": sigma_p,
                            "gm_ratio": ratio, "gm_ratio_corner": corner, "offset_sigma": offset, "area": area})
    fitting = [option for option in options if option["offset_sigma"] <= OFFSET_BUDGET]
    if not fitting:
        best = min(options, key=lambda option: option["offset_sigma"], default=None)
        raise SizeError(f"no sense amplifier size meets {1e3 * OFFSET_BUDGET:.0f} mV; best is {best}")

    # Prefer the least area, then short channels, which regenerate faster
    fitting.sort(key=lambda option: (round(option["area"], 6), option["nmos"][1] + option["pmos"][1],
                                     option["offset_sigma"]))
    return fitting[0]


# SAEN chain

def stage_delays(inverter, load_ff=CHAIN_LOAD_FF):
    loads = list(np.asarray(inverter["load_ff"], float))
    matches = [index for index, load in enumerate(loads) if math.isclose(load, load_ff)]
    if not matches:
        raise SizeError(f"inverter table has no load of {load_ff} fF")
    column = matches[0]
    return {name: 0.5 * (float(inverter["tphl"][index][column]) + float(inverter["tplh"][index][column]))
            for index, name in enumerate(inverter["corners"])}


def chain_length(column, stages, target, lead=WORDLINE_LEAD):
    """The fewest even stages whose window gives every corner the target split."""
    corners = [name for name in column if name in stages]
    if absent := [name for name in column if name not in stages]:
        raise SizeError(f"no stage delay for corner {', '.join(absent)}")
    for count in range(2, CHAIN_MAX + 1, 2):
        split = {name: column[name]["iread"] * (count * stages[name] + lead) / column[name]["ceff"] for name in corners}
        worst = min(split, key=split.get)
        if split[worst] >= target:
            return count, worst, split
    raise SizeError(f"no chain of up to {CHAIN_MAX} stages reaches {1e3 * target:.0f} mV")


# Column block runs

def column_deck(bench, corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SizeError("PDK_ROOT is not set")
    lines = Path(bench).read_text().split("\n")[1:]
    text = "\n".join(lines)

    # Make the includes absolute, since the run is elsewhere
    text = re.sub(r"(?im)^(\.inc\w*\s+)['\"]?([^'\"\s]+)['\"]?",
                  lambda match: match[1] + str((Path(bench).parent / match[2]).resolve()), text)
    text, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={corner['vdd']}", text)
    if count != 1:
        raise SizeError(f"{bench} must set .param vdd exactly once")
    header = [f"* column block at {corner['name']}",
              f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner['section']}",
              f".temp {corner['temp']}"]
    return "\n".join(header) + "\n" + text


def parse_column_log(log, where):
    found = {}
    for name in ("ceff_ff", "iread_ua"):
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        try:
            found[name] = float(match[1])
        except (TypeError, ValueError):
            raise SizeError(f"{where}: no value for {name}") from None
    if found["ceff_ff"] <= 0 or found["iread_ua"] <= 0:
        raise SizeError(f"{where}: ceff_ff {found['ceff_ff']} and iread_ua {found['iread_ua']} must be positive")
    return {"ceff": 1e-15 * found["ceff_ff"], "iread": 1e-6 * found["iread_ua"]}


def run_column(bench, corner, work):
    deck = work / f"column_block_{corner['name']}.sp"
    deck.write_text(column_deck(bench, corner))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise SizeError(f"ngspice failed on {deck}, see {deck.with_suffix('.log')}")
    return parse_column_log(log, deck.with_suffix(".log"))


def column_results(bench, work, corners=CORNERS):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {corner["name"]: pool.submit(run_column, bench, corner, work) for corner in corners}
        for name, future in futures.items():
            results[name] = future.result()
            print(f"  column block {name:8s} C_eff {1e15 * results[name]['ceff']:6.2f} fF"
                  f"  I_read {1e6 * results[name]['iread']:6.1f} uA", flush=True)
    return results


# Netlist checks

def read_devices(path):
    path = Path(path)
    if not path.exists():
        raise SizeError(f"missing netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    devices = {}
    for line in text.split("\n"):
        line = line.split(";")[0].split("$ ")[0].strip()
        if not line or line[0] in "*.":
            continue
        name = line.split()[0].upper()
        sizes = {key.upper(): value for key, value in re.findall(r"(?i)\b([wl])\s*=\s*([0-9.eE+-]+)", line)}
        try:
            devices[name] = {key: float(value) for key, value in sizes.items()}
        except ValueError:
            raise SizeError(f"{path}: cannot read the size of {name}") from None
    return devices


def check_sizes(path, devices, wanted):
    problems = []
    for name, (width, length) in wanted.items():
        if name not in devices:
            problems.append(f"{path}: no device {name}")
            continue
        have = devices[name]
        if "W" not in have or "L" not in have:
            problems.append(f"{path}: {name} has no W= and L=")
        elif not (math.isclose(have["W"], width, abs_tol=1e-6) and math.isclose(have["L"], length, abs_tol=1e-6)):
            problems.append(f"{path}: {name} is W={have['W']:g} L={have['L']:g}, the pick is W={width:g} L={length:g}")
    return problems


def check_netlists(cells, bitcell, senseamp, stages):
    cells = Path(cells)
    problems = []

    # Check the bitcell
    path = cells / "bitcell.sp"
    devices = read_devices(path)
    problems += check_sizes(path, devices, {
        "XPGL": bitcell["pass_gate"], "XPGR": bitcell["pass_gate"],
        "XPDL": bitcell["pull_down"], "XPDR": bitcell["pull_down"],
        "XPUL": bitcell["pull_up"], "XPUR": bitcell["pull_up"]})

    # Check the sense amplifier pairs
    path = cells / "senseamp.sp"
    devices = read_devices(path)
    problems += check_sizes(path, devices, {
        "XN1": senseamp["nmos"], "XN2": senseamp["nmos"], "XP1": senseamp["pmos"], "XP2": senseamp["pmos"]})

    # Check the SAEN chain length
    path = cells / "column.sp"
    devices = read_devices(path)
    nmos = sorted(int(name[4:]) for name in devices if re.fullmatch(r"XSCN\d+", name))
    pmos = sorted(int(name[4:]) for name in devices if re.fullmatch(r"XSCP\d+", name))
    expected = list(range(1, stages + 1))
    if nmos != expected or pmos != expected:
        problems.append(f"{path}: SAEN chain has NMOS stages {nmos} and PMOS stages {pmos}, the pick is {stages} stages")
    return problems


# Report

def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the bitcell, sense amplifier and SAEN chain sizes")
    parser.add_argument("--tables", default=ROOT / "build" / "tables", type=Path)
    parser.add_argument("--cells", default=ROOT / "cells", type=Path)
    parser.add_argument("--bench", default=ROOT / "benches" / "column_block.sp", type=Path)
    parser.add_argument("--column", type=Path, help="column block results (JSON) in place of ngspice runs")
    parser.add_argument("--out", default=ROOT / "build" / "size", type=Path)
    args = parser.parse_args(argv)
    try:
        return pick_all(args)
    except SizeError as error:
        print(f"size: {error}", file=sys.stderr)
        return 1


def pick_all(args):
    nfet = load_device(args.tables / "nfet_01v8.npz")
    pfet = load_device(args.tables / "pfet_01v8.npz")
    inverter = load_inverter(args.tables / "inverter.npz")

    # Pick the bitcell
    bitcell = pick_bitcell(nfet, pfet)
    print(f"bitcell: pass gate {bitcell['pass_gate'][0]}/{bitcell['pass_gate'][1]}, the minimum device")
    print(f"bitcell: pull-down {bitcell['pull_down'][0]}/{bitcell['pull_down'][1]}, beta {bitcell['beta']:.2f},"
          f" the narrowest with beta >= {BETA_MIN} and a table read SNM >= {1e3 * READ_SNM_PICK:.0f} mV"
          f" ({1e3 * bitcell['read_snm_v'][bitcell['worst_corner']]:.0f} mV at {bitcell['worst_corner']})")
    for tried in bitcell["tried"][:-1]:
        print(f"  rejected pull-down {tried['width']}: {1e3 * tried['read_snm_v']:.0f} mV at {tried['worst_corner']}")
    print(f"bitcell: pull-up {bitcell['pull_up'][0]}/{bitcell['pull_up'][1]}, gamma {bitcell['gamma']:.2f}")

    # Pick the sense amplifier
    senseamp = pick_senseamp(nfet, pfet)
    print(f"senseamp: NMOS pair {senseamp['nmos'][0]}/{senseamp['nmos'][1]}"
          f" (sigma(Vt) {1e3 * senseamp['sigma_vt_n']:.2f} mV), PMOS pair {senseamp['pmos'][0]}/{senseamp['pmos'][1]}"
          f" (sigma(Vt) {1e3 * senseamp['sigma_vt_p']:.2f} mV)")
    print(f"senseamp: offset sigma {1e3 * senseamp['offset_sigma']:.2f} mV with gm_p/gm_n {senseamp['gm_ratio']:.2f}"
          f" at {senseamp['gm_ratio_corner']}, the least gate area within {1e3 * OFFSET_BUDGET:.0f} mV"
          f" (limit {1e3 * OFFSET_LIMIT:.0f} mV)")

    # Measure the column block
    if args.column:
        try:
            column = json.loads(args.column.read_text())
            column = {name: {"ceff": float(entry["ceff"]), "iread": float(entry["iread"])} for name, entry in column.items()}
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise SizeError(f"cannot read column results {args.column}: {error}") from None
    else:
        if not (args.cells / "column.sp").exists():
            raise SizeError(f"missing netlist {args.cells / 'column.sp'}")
        print("column block runs")
        column = column_results(args.bench, args.out / "runs")

    # Pick the SAEN chain
    stages = stage_delays(inverter)
    target = max(SPLIT_SIGMAS * senseamp["offset_sigma"], SPLIT_MIN)
    count, worst, split = chain_length(column, stages, target)
    print(f"chain: {count} stages, the fewest even count that gives {1e3 * target:.0f} mV at every corner;"
          f" worst {worst} with {1e3 * split[worst]:.0f} mV"
          f" (I_read {1e6 * column[worst]['iread']:.1f} uA, C_eff {1e15 * column[worst]['ceff']:.1f} fF,"
          f" stage {1e12 * stages[worst]:.1f} ps, wordline lead {1e12 * WORDLINE_LEAD:.0f} ps)")

    # Write the picks
    args.out.mkdir(parents=True, exist_ok=True)
    record = {
        "bitcell": {key: value for key, value in bitcell.items()},
        "senseamp": senseamp,
        "chain": {"stages": count, "worst_corner": worst, "split_v": split, "target_v": target,
                  "stage_delay_s": stages, "wordline_lead_s": WORDLINE_LEAD, "load_ff": CHAIN_LOAD_FF},
        "column": column,
        "rules": {"beta_min": BETA_MIN, "read_snm_pick_v": READ_SNM_PICK, "offset_budget_v": OFFSET_BUDGET,
                  "offset_limit_v": OFFSET_LIMIT, "pair_area_min_um2": PAIR_AREA_MIN,
                  "sa_nmos_l_min_um": SA_NMOS_L_MIN, "split_min_v": SPLIT_MIN, "split_sigmas": SPLIT_SIGMAS},
    }
    (args.out / "size.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {args.out / 'size.json'}")

    # Check the netlists against the picks
    problems = check_netlists(args.cells, bitcell, senseamp, count)
    for problem in problems:
        print(f"size: mismatch: {problem}", file=sys.stderr)
    if problems:
        return 1
    print("netlists carry the picks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
