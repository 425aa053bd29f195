# psdm enclosure of p diffusion and tap on the drawn blocks (psd.5a), by the KLayout deck
# tests/psd_enclosure.drc, which the kit's deck does not hold
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "psd_enclosure.drc"
RULE = "psd.5a"
BLOCKS = ("bitcell", "senseamp", "column")


def psd_violations(gds, top, report):
    """Edge pairs that the deck reports under psd.5a; the report must name the rule."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    assert gds.is_file(), f"{gds} is missing"
    run = subprocess.run([klayout, "-b", "-r", str(DECK), "-rd", f"input={gds}",
                          "-rd", f"top_cell={top}", "-rd", f"report={report}"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, f"klayout failed on {gds}:\n{run.stdout}\n{run.stderr}"
    root = ET.parse(report).getroot()
    names = [name.text for name in root.findall("./categories/category/name")]
    assert RULE in names, f"{report} holds no {RULE} category: {names}"
    found = []
    for item in root.iter("item"):
        category = item.findtext("category", "").strip("'")
        assert category == RULE, f"{report}: item of unknown category {category!r}"
        found.append(item.findtext("values/value", ""))
    return found


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_block_encloses_p_taps(block, tmp_path):
    found = psd_violations(ROOT / "build" / "gds" / f"{block}.gds", block,
                           tmp_path / f"{block}.lyrdb")
    assert found == [], f"{block}: {len(found)} {RULE} violations: {found}"


def test_flush_tap_implant_is_caught(tmp_path):
    """The planted flush psdm gives the free tap edges of the lone bitcell, row 0 and the dummy row."""
    patch = ROOT / "tests" / "cases" / "psd_flush_tap_implant.patch"
    shutil.copytree(ROOT / "layout", tmp_path / "layout",
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "-m", "layout.column", "--out", "gds"], cwd=tmp_path,
                   check=True, capture_output=True, timeout=600)
    bitcell = psd_violations(tmp_path / "gds" / "bitcell.gds", "bitcell", tmp_path / "bitcell.lyrdb")
    column = psd_violations(tmp_path / "gds" / "column.gds", "column", tmp_path / "column.lyrdb")
    assert len(bitcell) == 2, bitcell
    assert len(column) == 4, column
