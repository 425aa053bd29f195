"""SNM extractor tests"""

import os
import shutil
import subprocess
import sys

import pytest

from maysram16 import snm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
N = 181


def pwl_inverter(vil, vih, vol=0.0, voh=VDD, n=N):
    """Output of an ideal inverter: voh below vil, linear to vol at vih, vol above.

    vil == vih gives a step; its vertical edge is kept as two points.
    """
    points = []
    for i in range(n):
        vin = VDD * i / (n - 1)
        if vin <= vil:
            vout = voh
        elif vin >= vih:
            vout = vol
        else:
            vout = voh + (vol - voh) * (vin - vil) / (vih - vil)
        points.append((vin, vout))
    if vil == vih:
        points.append((vil, voh))
        points.append((vil, vol))
        points.sort(key=lambda p: (p[0], -p[1]))
    return points


def curve_a(vtc):
    """Curve A from an inverter (in, out): Q is the input, QB the output."""
    return [(vin, vout) for vin, vout in vtc]


def curve_b(vtc):
    """Curve B from an inverter (in, out): QB is the input, Q the output."""
    return [(vout, vin) for vin, vout in vtc]


def write_curve(path, points, forced):
    """A file as wrdata writes it with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" v-sweep        v(xc.q)        v(xc.qb)      \n")
        for q, qb in points:
            sweep = (q if forced == "q" else qb) / VDD
            handle.write(" %.7e  %.7e  %.7e \n" % (sweep, q, qb))


def write_run(directory, butterflies):
    """All six files of a run folder from {cond: (curve A, curve B)}."""
    for cond, (a, b) in butterflies.items():
        write_curve(snm.curve_path(directory, cond, "q"), a, "q")
        write_curve(snm.curve_path(directory, cond, "qb"), b, "qb")


def steps(t_a, t_b):
    """Step inverters: A trips at Q = t_a, B at QB = t_b.

    Lobes are rectangles: the Q = 0 lobe is [0, t_a] x [t_b, VDD], side
    min(t_a, VDD - t_b); the Q = 1 lobe is [t_a, VDD] x [0, t_b], side
    min(VDD - t_a, t_b).
    """
    return curve_a(pwl_inverter(t_a, t_a)), curve_b(pwl_inverter(t_b, t_b))


def write_steps(t_a, t_b, w):
    """A write butterfly: A a step at Q = t_a; B gives Q = 0 for QB > t_b and
    Q = w below, the pass gate holding Q at w against the pull-up."""
    return (curve_a(pwl_inverter(t_a, t_a)),
            curve_b(pwl_inverter(t_b, t_b, vol=0.0, voh=w)))


def test_symmetric_pwl_inverters():
    # Identical inverters with VIL = a, VIH = VDD - a: the largest square has
    # side a in each lobe (corner at (0, VDD), opposite corner at (a, VDD - a)
    # on the metastable diagonal). Diagonal would be a*sqrt2, half-side a/2.
    a = 0.5
    vtc = pwl_inverter(a, VDD - a)
    side_0, side_1 = snm.lobe_sides(curve_a(vtc), curve_b(vtc))
    assert side_0 == pytest.approx(a, abs=1e-9)
    assert side_1 == pytest.approx(a, abs=1e-9)
    assert snm.static_snm(curve_a(vtc), curve_b(vtc)) == pytest.approx(a, abs=1e-9)


def test_ideal_steps_give_half_vdd():
    a, b = steps(VDD / 2, VDD / 2)
    assert snm.static_snm(a, b) == pytest.approx(VDD / 2, abs=1e-9)


def test_unequal_lobes_q0_smaller():
    a, b = steps(0.6, 0.8)
    side_0, side_1 = snm.lobe_sides(a, b)
    assert side_0 == pytest.approx(0.6, abs=1e-9)
    assert side_1 == pytest.approx(0.8, abs=1e-9)
    assert snm.static_snm(a, b) == pytest.approx(0.6, abs=1e-9)


def test_unequal_lobes_q1_smaller():
    a, b = steps(1.2, 1.0)
    side_0, side_1 = snm.lobe_sides(a, b)
    assert side_0 == pytest.approx(0.8, abs=1e-9)
    assert side_1 == pytest.approx(0.6, abs=1e-9)
    assert snm.static_snm(a, b) == pytest.approx(0.6, abs=1e-9)


def test_unequal_pwl_lobes():
    # A: VIL 0.4, VIH 1.0; B: VIL 0.8, VIH 1.4 (slopes -3). Q = 0 lobe: the
    # square from B's knee (0, 1.4) to A's knee (0.4, 1.8), side 0.4; a corner
    # on either slant gives less (0.4 - 2x/3). Q = 1 lobe: from A's foot
    # (1.0, 0) to B's knee (1.8, 0.8), side 0.8.
    a = curve_a(pwl_inverter(0.4, 1.0))
    b = curve_b(pwl_inverter(0.8, 1.4))
    side_0, side_1 = snm.lobe_sides(a, b)
    assert side_0 == pytest.approx(0.4, abs=1e-9)
    assert side_1 == pytest.approx(0.8, abs=1e-9)


def test_swapped_curves_swap_the_lobes():
    a, b = steps(0.6, 0.8)
    # A read as B and B read as A (each reflected about Q = QB): the lobes swap.
    side_0, side_1 = snm.lobe_sides([(y, x) for x, y in b], [(y, x) for x, y in a])
    assert (side_0, side_1) == pytest.approx((0.8, 0.6), abs=1e-9)


def test_write_succeeds_bottleneck():
    # B holds Q at w = 0.3 for QB < 0.5; A trips at 0.9. One stable point,
    # (0, VDD); the channel where the Q = 1 lobe was is 0.9 - 0.3 wide.
    a, b = write_steps(0.9, 0.5, 0.3)
    side, (u, d) = snm.write_margin(a, b)
    assert side == pytest.approx(0.6, abs=1e-9)
    assert d > 0


def test_write_fails_negative():
    # The pass gate holds Q at only 1.5 V: a Q = 1 lobe [0.9, 1.5] x [0, 0.5]
    # remains, side 0.5, so the write SNM is -0.5.
    a, b = write_steps(0.9, 0.5, 1.5)
    side, _ = snm.write_margin(a, b)
    assert side == pytest.approx(-0.5, abs=1e-9)


def test_write_of_a_hold_butterfly_is_minus_its_q1_lobe():
    a, b = steps(1.2, 1.0)
    assert snm.write_margin(a, b)[0] == pytest.approx(-0.6, abs=1e-9)


def run_cli(directory, *extra):
    return subprocess.run(
        [sys.executable, "-m", "maysram16.snm", "--dir", str(directory)] + list(extra),
        cwd=ROOT, capture_output=True, text=True)


def good_run(directory):
    vtc = pwl_inverter(0.5, VDD - 0.5)
    write_run(directory, {
        "hold": (curve_a(vtc), curve_b(vtc)),
        "read": steps(0.6, 0.8),
        "write": write_steps(0.9, 0.5, 0.3),
    })


def test_cli_prints_the_three_figures(tmp_path):
    good_run(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines == ["hold_snm_mv = 500.0", "read_snm_mv = 600.0", "write_snm_mv = 600.0"]


def test_cli_missing_file_fails(tmp_path):
    good_run(tmp_path)
    os.remove(snm.curve_path(str(tmp_path), "read", "qb"))
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "snm_read_qb.dat" in result.stderr


def test_cli_empty_folder_fails(tmp_path):
    result = run_cli(tmp_path / "nowhere")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", sorted(f for f in os.listdir(CASES)
                                        if f.startswith("snm_garbled_")))
def test_cli_garbled_file_fails(tmp_path, case):
    good_run(tmp_path)
    shutil.copy(os.path.join(CASES, case), snm.curve_path(str(tmp_path), "hold", "q"))
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "snm_hold_q.dat" in result.stderr


def test_garbled_cases_exist():
    assert len([f for f in os.listdir(CASES) if f.startswith("snm_garbled_")]) >= 4


def test_swapped_files_fail(tmp_path):
    good_run(tmp_path)
    q = snm.curve_path(str(tmp_path), "write", "q")
    qb = snm.curve_path(str(tmp_path), "write", "qb")
    os.rename(q, q + ".tmp")
    os.rename(qb, q)
    os.rename(q + ".tmp", qb)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_plot(tmp_path):
    pytest.importorskip("matplotlib")
    good_run(tmp_path)
    png = tmp_path / "butterfly.png"
    result = run_cli(tmp_path, "--plot", str(png))
    assert result.returncode == 0, result.stderr
    assert png.stat().st_size > 1000
