# Sizing tests
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from maysram16 import size

CASES = Path(__file__).parent / "cases"


def square_law(corners, strength, threshold, sizes, vdd=1.8):
    """Synthetic square-law tables, one strength and threshold for each corner."""
    vgs = np.round(np.arange(0, 1.98 + 0.01, 0.02), 6)
    vds = np.round(np.arange(0, 1.98 + 0.03, 0.06), 6)
    width = np.array([w for w, _ in sizes])
    length = np.array([l for _, l in sizes])
    current = np.zeros((len(corners), len(sizes), len(vds), len(vgs)))
    for corner in range(len(corners)):
        for index, (w, l) in enumerate(sizes):
            over = np.maximum(vgs - threshold[corner], 0)[None, :]
            linear = np.minimum(vds[:, None], over)
            current[corner, index] = strength[corner] * (w / l) * (over - linear / 2) * linear * (1 + 0.05 * vds[:, None])
    gm = np.gradient(current, vgs, axis=-1)
    return {"corners": list(corners), "vdd": np.full(len(corners), vdd), "width": width, "length": length,
            "vgs": vgs, "vds": vds, "id": current, "gm": gm}


SA_SIZES = [(0.42, 0.15), (0.84, 0.15), (1.0, 0.15), (4.0, 0.5), (4.0, 1.0)]


def save(table, path):
    np.savez(path, **table)
    return path


# Chain length

def chain_case():
    return json.loads((CASES / "size_chain.json").read_text())


def test_chain_length_known_answer():
    print("checking the chain length against a hand count")
    case = chain_case()
    count, worst, split = size.chain_length(case["column"], case["stages"], case["target"], case["lead"])
    assert count == case["stages_expected"]
    assert worst == case["worst_expected"]
    assert math.isclose(split["fs_cold"], 50e-6 * 4 * 50e-12 / 50e-15)


def test_chain_length_doubles_with_half_the_current():
    print("checking that half the read current needs more stages")
    case = chain_case()
    for entry in case["column"].values():
        entry["iread"] /= 2
    count, _, _ = size.chain_length(case["column"], case["stages"], case["target"], case["lead"])
    assert count == 6


def test_chain_worst_corner_in_either_order():
    print("checking that the slowest corner is found whichever comes first")
    case = chain_case()
    forward = size.chain_length(case["column"], case["stages"], case["target"], case["lead"])
    column = dict(reversed(list(case["column"].items())))
    stages = dict(reversed(list(case["stages"].items())))
    backward = size.chain_length(column, stages, case["target"], case["lead"])
    assert forward[:2] == backward[:2] == (4, "fs_cold")


def test_chain_without_stage_delay_fails():
    print("checking a corner that has no stage delay")
    case = chain_case()
    del case["stages"]["ss_cold"]
    with pytest.raises(size.SizeError, match="ss_cold"):
        size.chain_length(case["column"], case["stages"], case["target"])


def test_stage_delay_takes_the_mean_of_both_edges():
    print("checking the stage delay")
    inverter = {"corners": ["tt", "fs_cold"], "load_ff": np.array([0.0, 2.0]),
                "tphl": np.array([[10e-12, 30e-12], [20e-12, 40e-12]]),
                "tplh": np.array([[12e-12, 50e-12], [22e-12, 60e-12]])}
    stages = size.stage_delays(inverter)
    assert math.isclose(stages["tt"], 40e-12) and math.isclose(stages["fs_cold"], 50e-12)


# Sense amplifier

def test_latch_offset_hand_value():
    print("checking the latch offset combination")
    offset = size.latch_offset(2.8e-3, 4.14e-3, 0.5)
    assert math.isclose(offset, math.sqrt(2 * 2.8e-3 ** 2 + 2 * (0.5 * 4.14e-3) ** 2))
    assert math.isclose(offset, 4.924e-3, rel_tol=1e-3)


def test_gm_ratio_worst_corner_in_either_order():
    print("checking that the worst gm ratio is found whichever corner comes first")
    names = ["tt", "ff_hot", "fs_cold"]
    strength_n, strength_p = [200e-6, 250e-6, 150e-6], [80e-6, 100e-6, 120e-6]
    threshold = [0.45, 0.40, 0.50]
    results = []
    for order in ([0, 1, 2], [2, 1, 0]):
        nfet = square_law([names[i] for i in order], [strength_n[i] for i in order], [threshold[i] for i in order], SA_SIZES)
        pfet = square_law([names[i] for i in order], [strength_p[i] for i in order], [threshold[i] for i in order], SA_SIZES)
        results.append(size.worst_ratio(nfet, pfet, (4.0, 0.5), (4.0, 0.5)))
    assert results[0][1] == results[1][1] == "fs_cold"
    assert math.isclose(results[0][0], results[1][0])


def test_senseamp_pick_meets_the_budget():
    print("checking the sense amplifier pick")
    nfet = square_law(["tt"], [200e-6], [0.45], SA_SIZES)
    pfet = square_law(["tt"], [80e-6], [0.45], SA_SIZES)
    pick = size.pick_senseamp(nfet, pfet)
    assert pick["offset_sigma"] <= size.OFFSET_BUDGET
    assert pick["nmos"][1] >= size.SA_NMOS_L_MIN
    assert pick["nmos"][0] * pick["nmos"][1] >= size.PAIR_AREA_MIN
    assert pick["pmos"][0] * pick["pmos"][1] >= size.PAIR_AREA_MIN


# Tables

def test_missing_table_fails_clearly(tmp_path):
    print("checking a missing table")
    with pytest.raises(size.SizeError, match="missing table .*make tables"):
        size.load_device(tmp_path / "nfet_01v8.npz")


def test_garbled_table_fails_clearly():
    print("checking a garbled table")
    with pytest.raises(size.SizeError, match="cannot read table"):
        size.load_device(CASES / "size_garbled.npz")


def test_table_with_wrong_shape_fails(tmp_path):
    print("checking a table whose currents do not match its grid")
    table = square_law(["tt"], [200e-6], [0.45], SA_SIZES)
    table["id"] = table["id"][:, :, :-1]
    with pytest.raises(size.SizeError, match="shape"):
        size.load_device(save(table, tmp_path / "nfet_01v8.npz"))


def test_bitcell_pick_reaches_beta():
    print("checking the bitcell pick")
    nfet = square_law(["tt", "sf_hot"], [200e-6, 240e-6], [0.45, 0.40], SA_SIZES)
    pfet = square_law(["tt", "sf_hot"], [80e-6, 60e-6], [0.45, 0.50], SA_SIZES)
    pick = size.pick_bitcell(nfet, pfet)
    assert pick["beta"] >= 2 and math.isclose(pick["gamma"], 1.0)
    assert pick["pull_down"] in [(0.84, 0.15), (1.0, 0.15)]


# Netlists

def cells(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("bitcell", "senseamp", "column"):
        shutil.copy(CASES / f"size_{name}.sp", folder / f"{name}.sp")
    return folder


BITCELL = {"pass_gate": (0.42, 0.15), "pull_down": (1.0, 0.15), "pull_up": (0.42, 0.15)}
SENSEAMP = {"nmos": (4.0, 0.5), "pmos": (4.0, 0.5)}


def test_netlists_that_match(tmp_path):
    print("checking netlists that carry the picks")
    assert size.check_netlists(cells(tmp_path), BITCELL, SENSEAMP, 2) == []


def test_bitcell_size_differs(tmp_path):
    print("checking a pull-down that differs from the pick")
    problems = size.check_netlists(cells(tmp_path), dict(BITCELL, pull_down=(0.84, 0.15)), SENSEAMP, 2)
    assert len(problems) == 2
    assert "XPDL is W=1 L=0.15, the pick is W=0.84" in problems[0]
    assert "XPDR" in problems[1]


def test_senseamp_and_chain_differ(tmp_path):
    print("checking a sense amplifier pair and a chain that differ")
    problems = size.check_netlists(cells(tmp_path), BITCELL, dict(SENSEAMP, pmos=(2.0, 1.0)), 4)
    assert any("XP1" in problem for problem in problems)
    assert any("SAEN chain" in problem and "4 stages" in problem for problem in problems)


def test_missing_device_is_named(tmp_path):
    print("checking a netlist that lacks a device")
    folder = cells(tmp_path)
    text = (folder / "senseamp.sp").read_text().replace("XN2 ", "XN9 ")
    (folder / "senseamp.sp").write_text(text)
    problems = size.check_netlists(folder, BITCELL, SENSEAMP, 2)
    assert problems == [f"{folder / 'senseamp.sp'}: no device XN2"]


def test_missing_netlist_fails_clearly(tmp_path):
    print("checking a missing netlist")
    with pytest.raises(size.SizeError, match="missing netlist .*bitcell.sp"):
        size.check_netlists(tmp_path, BITCELL, SENSEAMP, 2)


# Whole run

def test_main_without_ngspice(tmp_path, capsys):
    print("checking a whole run on synthetic tables")
    names = ["tt", "fs_cold"]
    tables = tmp_path / "tables"
    tables.mkdir()
    save(square_law(names, [200e-6, 150e-6], [0.45, 0.50], SA_SIZES), tables / "nfet_01v8.npz")
    save(square_law(names, [80e-6, 100e-6], [0.45, 0.40], SA_SIZES), tables / "pfet_01v8.npz")
    np.savez(tables / "inverter.npz", corners=names, load_ff=[0.0, 2.0],
             tphl=np.array([[20e-12, 40e-12], [30e-12, 50e-12]]), tplh=np.array([[20e-12, 40e-12], [30e-12, 50e-12]]))
    column = tmp_path / "column.json"
    column.write_text(json.dumps({"tt": {"iread": 150e-6, "ceff": 34e-15}, "fs_cold": {"iread": 100e-6, "ceff": 34e-15}}))
    folder = cells(tmp_path / "cells")
    code = size.main(["--tables", str(tables), "--cells", str(folder), "--column", str(column), "--out", str(tmp_path / "out")])
    record = json.loads((tmp_path / "out" / "size.json").read_text())
    assert record["chain"]["stages"] == 2
    assert record["chain"]["worst_corner"] == "fs_cold"
    output = capsys.readouterr()
    assert "chain: 2 stages" in output.out
    assert code == (1 if "mismatch" in output.err else 0)


def test_main_reports_missing_tables(tmp_path, capsys):
    print("checking a run without tables")
    assert size.main(["--tables", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "missing table" in capsys.readouterr().err
