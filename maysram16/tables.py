# Device and inverter tables
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"

CORNERS = [
    {"name": "tt", "section": "tt", "vdd": 1.80, "temp": 27},
    {"name": "ss_cold", "section": "ss", "vdd": 1.62, "temp": -40},
    {"name": "ff_hot", "section": "ff", "vdd": 1.98, "temp": 85},
    {"name": "sf_hot", "section": "sf", "vdd": 1.62, "temp": 85},
    {"name": "fs_cold", "section": "fs", "vdd": 1.62, "temp": -40},
]

# Bitcell, logic and sense amplifier candidates, (W, L) in um
SIZES = {
    "nfet_01v8": [(0.42, 0.15), (0.84, 0.15), (1.0, 0.15), (1.26, 0.15),
                  (2.0, 0.5), (2.0, 1.0), (4.0, 0.5), (4.0, 1.0), (8.0, 0.5)],
    "pfet_01v8": [(0.42, 0.15), (0.84, 0.15),
                  (1.0, 1.0), (2.0, 1.0), (4.0, 0.5), (4.0, 1.0), (8.0, 0.5)],
}

VGS_STEP = 0.02
VDS_STEP = 0.06
SWEEP_MAX = 1.98

INVERTER = {"wn": 0.42, "wp": 0.84, "l": 0.15}
LOADS_FF = [0.0, 2.0, 5.0, 10.0, 20.0]

# Matching constants in V um, from models_global.spice
AVT = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def sigma_vt(device, width, length):
    """One device's sigma(Vt) in volts, W and L in um."""
    sigma = AVT[device] / math.sqrt(width * length)
    if device == "nfet_01v8":
        sigma *= (0.064 / length + 0.992) * (0.245 / width + 0.965) * (0.056 / (width * length) + 0.999)
    return sigma


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def model_lib(section):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("tables: PDK_ROOT is not set")
    return f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {section}"


def sweep_deck(device, corner, data):
    sign = -1 if device.startswith("p") else 1
    lines = [f"* {device} sweep at {corner['name']}", model_lib(corner["section"]), f".temp {corner['temp']}",
             "VG g 0 0", "VD d 0 0"]
    for index, (width, length) in enumerate(SIZES[device]):
        lines.append(f"VM{index} d d{index} 0")
        lines.append(f"XM{index} d{index} g 0 0 sky130_fd_pr__{device} W={width} L={length} {junctions(width)}")
    probes = " ".join(f"i(vm{index})" for index in range(len(SIZES[device])))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {sign * SWEEP_MAX} {sign * VGS_STEP} vd 0 {sign * SWEEP_MAX} {sign * VDS_STEP}",
              f"wrdata {data} {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_deck(corner):
    wn, wp, length = INVERTER["wn"], INVERTER["wp"], INVERTER["l"]
    vdd = corner["vdd"]

    def inverter(name, inp, out):
        return [f"XN{name} {out} {inp} 0 0 sky130_fd_pr__nfet_01v8 W={wn} L={length} {junctions(wn)}",
                f"XP{name} {out} {inp} vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={length} {junctions(wp)}"]

    lines = [f"* inverter delay at {corner['name']}", model_lib(corner["section"]), f".temp {corner['temp']}",
             f"VDD vdd 0 {vdd}",
             f"VIN in 0 pwl(0 0 0.5n 0 0.52n {vdd} 2.5n {vdd} 2.52n 0)"]
    for index, load in enumerate(LOADS_FF):
        lines += inverter(f"S{index}", "in", f"a{index}")
        lines += inverter(f"D{index}", f"a{index}", f"y{index}")
        lines += inverter(f"L{index}", f"y{index}", f"z{index}")
        if load:
            lines.append(f"CL{index} y{index} 0 {load}f")
    lines.append(".tran 1p 4.5n")
    half = vdd / 2
    for index in range(len(LOADS_FF)):
        lines.append(f".meas tran tphl{index} trig v(a{index}) val={half} rise=1 targ v(y{index}) val={half} fall=1")
        lines.append(f".meas tran tplh{index} trig v(a{index}) val={half} fall=1 targ v(y{index}) val={half} rise=1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path):
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck_path.with_suffix(".log").write_text(log)
    fatal = re.search(r"(?im)^\s*(error|fatal)\b.*$", log)
    if done.returncode or fatal:
        reason = fatal[0].strip() if fatal else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed on {deck_path}: {reason}")
    return log


def read_sweep(device, data):
    sign = -1 if device.startswith("p") else 1
    raw = np.loadtxt(data, skiprows=1, ndmin=2)
    vgs = np.round(np.arange(0, SWEEP_MAX + VGS_STEP / 2, VGS_STEP), 6)
    vds = np.round(np.arange(0, SWEEP_MAX + VDS_STEP / 2, VDS_STEP), 6)
    if raw.shape != (len(vgs) * len(vds), 1 + len(SIZES[device])):
        raise RuntimeError(f"{data}: {raw.shape} points, expected {len(vgs) * len(vds)} by {1 + len(SIZES[device])}")
    current = sign * raw[:, 1:].T.reshape(len(SIZES[device]), len(vds), len(vgs))
    return vgs, vds, current


def read_delays(log):
    found = {name: float(value) for name, value in re.findall(r"(?m)^(tp[hl]{2}\d+)\s*=\s*(\S+)", log)}
    missing = [f"{kind}{index}" for kind in ("tphl", "tplh") for index in range(len(LOADS_FF))
               if f"{kind}{index}" not in found]
    if missing:
        raise RuntimeError(f"inverter measures failed: {', '.join(missing)}")
    return ([found[f"tphl{index}"] for index in range(len(LOADS_FF))],
            [found[f"tplh{index}"] for index in range(len(LOADS_FF))])


def save_device(device, vgs, vds, currents):
    current = np.maximum(np.array(currents), 0.0)
    gm = np.gradient(current, vgs, axis=-1)
    gm_id = gm / np.maximum(current, 1e-15)
    sizes = np.array(SIZES[device])
    path = OUT / f"{device}.npz"
    np.savez(path, device=device, corners=[corner["name"] for corner in CORNERS],
             vdd=[corner["vdd"] for corner in CORNERS], temp=[corner["temp"] for corner in CORNERS],
             width=sizes[:, 0], length=sizes[:, 1], vgs=vgs, vds=vds, id=current, gm=gm, gm_id=gm_id)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the device and inverter tables")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    work = OUT / "runs"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)

    # Print the mismatch of every size
    print("sigma(Vt), kit matching expression")
    for device, sizes in SIZES.items():
        for width, length in sizes:
            print(f"  {device} W={width:<5g} L={length:<5g} sigma(Vt) = {1e3 * sigma_vt(device, width, length):6.2f} mV")

    # Write the decks
    jobs = {}
    for corner in CORNERS:
        for device in SIZES:
            deck = work / f"{device}_{corner['name']}.sp"
            deck.write_text(sweep_deck(device, corner, deck.with_suffix(".dat").name))
            jobs[deck] = ("sweep", device, corner)
        deck = work / f"inverter_{corner['name']}.sp"
        deck.write_text(inverter_deck(corner))
        jobs[deck] = ("inverter", None, corner)

    # Run them two at a time
    logs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        futures = {pool.submit(run_ngspice, deck): deck for deck in jobs}
        for future in concurrent.futures.as_completed(futures):
            deck = futures[future]
            try:
                logs[deck] = future.result()
            except RuntimeError as error:
                sys.exit(f"tables: {error}")
            print(f"  done {deck.name}", flush=True)

    # Collect the sweeps
    for device in SIZES:
        currents = []
        for corner in CORNERS:
            vgs, vds, current = read_sweep(device, work / f"{device}_{corner['name']}.dat")
            currents.append(current)
        print(f"wrote {save_device(device, vgs, vds, currents).relative_to(ROOT)}")

    # Collect the inverter delays
    tphl, tplh = [], []
    for corner in CORNERS:
        fall, rise = read_delays(logs[work / f"inverter_{corner['name']}.sp"])
        tphl.append(fall)
        tplh.append(rise)
    path = OUT / "inverter.npz"
    np.savez(path, corners=[corner["name"] for corner in CORNERS], load_ff=LOADS_FF,
             tphl=np.array(tphl), tplh=np.array(tplh), **INVERTER)
    print(f"wrote {path.relative_to(ROOT)}")
    print("inverter delay, Wn 0.42 Wp 0.84 L 0.15 into a copy of itself plus 2 fF")
    column = LOADS_FF.index(2.0)
    for index, corner in enumerate(CORNERS):
        print(f"  {corner['name']:8s} fall {1e12 * tphl[index][column]:6.1f} ps  rise {1e12 * tplh[index][column]:6.1f} ps")


if __name__ == "__main__":
    main()
