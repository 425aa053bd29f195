# Device table tests
import math
from pathlib import Path

import pytest

from maysram16 import tables

CASES = Path(__file__).parent / "cases"


def test_sigma_nfet_against_hand_value():
    print("checking nfet 1.0/0.15 sigma(Vt)")
    hand = 3.356e-3 / math.sqrt(0.15) * (0.064 / 0.15 + 0.992) * (0.245 + 0.965) * (0.056 / 0.15 + 0.999)
    assert math.isclose(hand, 20.41e-3, rel_tol=1e-3)
    assert math.isclose(tables.sigma_vt("nfet_01v8", 1.0, 0.15), hand, rel_tol=1e-6)


def test_sigma_pfet_has_no_geometry_factor():
    print("checking pfet 2/1 sigma(Vt)")
    assert math.isclose(tables.sigma_vt("pfet_01v8", 2.0, 1.0), 5.856e-3 / math.sqrt(2.0), rel_tol=1e-6)
    assert math.isclose(tables.sigma_vt("pfet_01v8", 4.0, 0.5), 4.141e-3, rel_tol=1e-3)


def test_sigma_falls_with_area():
    print("checking sigma(Vt) against gate area")
    assert tables.sigma_vt("nfet_01v8", 4.0, 1.0) < tables.sigma_vt("nfet_01v8", 2.0, 1.0)
    assert tables.sigma_vt("nfet_01v8", 0.42, 0.15) > 2 * tables.sigma_vt("nfet_01v8", 1.0, 0.15)


def test_junction_areas():
    print("checking junction areas")
    assert tables.junctions(1.0) == "ad=0.29 as=0.29 pd=2.58 ps=2.58"


def test_sweep_deck_lists_every_size():
    print("checking the sweep deck")
    corner = tables.CORNERS[4]
    deck = tables.sweep_deck("pfet_01v8", corner, "out.dat")
    assert " fs\n" in deck and ".temp -40" in deck
    assert deck.count("sky130_fd_pr__pfet_01v8") == len(tables.SIZES["pfet_01v8"])
    assert "dc vg 0 -1.98 -0.02 vd 0 -1.98 -0.06" in deck


def test_short_sweep_fails_clearly():
    print("checking a truncated sweep")
    with pytest.raises(RuntimeError, match="expected"):
        tables.read_sweep("nfet_01v8", CASES / "tables_short.dat")


def test_missing_delay_fails_clearly():
    print("checking a failed inverter measure")
    log = "tphl0 = 1e-11\ntplh0 = 1.2e-11\n"
    with pytest.raises(RuntimeError, match="tphl1"):
        tables.read_delays(log)


def test_delays_read_in_order():
    print("checking the inverter measures")
    count = len(tables.LOADS_FF)
    log = "".join(f"tphl{index} = {index}e-12\ntplh{index} = {index + 10}e-12\n" for index in reversed(range(count)))
    fall, rise = tables.read_delays(log)
    assert fall == pytest.approx([index * 1e-12 for index in range(count)])
    assert rise == pytest.approx([(index + 10) * 1e-12 for index in range(count)])
