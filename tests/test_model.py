# Mismatch model tests
import math
from pathlib import Path

import numpy as np
import pytest

from maysram16 import model

CASES = Path(__file__).parent / "cases"


# Split equation

def test_split_known_answer():
    # 10 uA into 50 fF for 0.5 ns
    assert model.split_at_saen(10e-6, 0.5e-9, 50e-15) == pytest.approx(0.100, rel=1e-9)


def test_split_rejects_bad_inputs():
    for arguments in [(10e-6, 0.5e-9, 0.0), (10e-6, 0.5e-9, -1e-15), (math.nan, 0.5e-9, 50e-15),
                      (10e-6, math.inf, 50e-15)]:
        with pytest.raises(model.ModelError):
            model.split_at_saen(*arguments)


# Failure estimate

def test_failure_closed_form():
    # a 300 mV split against a 100 mV offset sigma is a 3-sigma tail, 1.3499e-3
    value = model.failure_log10(0.300, 0.0, 0.100)
    assert 10 ** value == pytest.approx(1.3499e-3, rel=1e-3)

    # split and offset spreads add in quadrature: 3-4-5
    value = model.failure_log10(0.500, 0.060, 0.080)
    assert 10 ** value == pytest.approx(0.5 * math.erfc(5 / math.sqrt(2)), rel=1e-9)


def test_tail_joins_its_series():
    # the series above 30 sigma must meet erfc, which still holds at 35 sigma
    for x in (30.0, 35.0):
        exact = math.log10(0.5 * math.erfc(x / math.sqrt(2)))
        assert model.normal_tail_log10(x) == pytest.approx(exact, abs=1e-6)
    assert model.normal_tail_log10(140.0) < -4000


def test_quantile_inverts_tail():
    for p in (0.5, 1 / 256, 1e-6):
        z = model.normal_quantile(p)
        assert 0.5 * math.erfc(z / math.sqrt(2)) == pytest.approx(p, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.normal_quantile(0.0)


def test_any_of_many():
    assert 10 ** model.any_of_log10(math.log10(0.5), 2) == pytest.approx(0.75)
    assert model.any_of_log10(-50.0, 16) == pytest.approx(-50.0 + math.log10(16))


# Swing

def flat_curves(vdd=1.8, i_read=100e-6, c_eff=50e-15, c_bitline=20e-15):
    grid = np.arange(0.25 * vdd, vdd - 0.02 + 1e-9, 0.005)
    swing = np.arange(0.02, 0.75 * vdd + 1e-9, 0.005)
    return {"vdd": vdd, "grid": grid, "swing": swing, "i_read": np.full(len(grid), i_read),
            "c_eff": np.full(len(swing), c_eff), "c_bitline": np.full(len(swing), c_bitline),
            "coupling": np.zeros(len(swing))}


def test_solve_flat_curves():
    solved = model.solve_split(flat_curves(), 0.5e-9, 16, 0.0)
    assert solved["split"] == pytest.approx(1.0, rel=1e-6)


def test_solve_scales_bitline_with_rows():
    # 32 rows double the 20 fF bitline part: 70 fF in all
    solved = model.solve_split(flat_curves(), 0.2e-9, 32, 0.0)
    assert solved["split"] == pytest.approx(100e-6 * 0.2e-9 / 70e-15, rel=1e-6)


def test_solve_counts_leakage_of_other_rows():
    solved = model.solve_split(flat_curves(), 0.2e-9, 16, 1e-6)
    assert solved["split"] == pytest.approx((100e-6 - 15e-6) * 0.2e-9 / 50e-15, rel=1e-6)


def test_solve_averages_over_the_swing():
    # current falling linearly from 100 uA at VDD to 0 at 0.45 V: the swing settles where
    # the mean over it times t_s over C equals it
    curves = flat_curves()
    curves["i_read"] = 100e-6 * (curves["grid"] - 0.45) / (1.8 - 0.45)
    curves["i_read"][curves["i_read"] < 1e-9] = 1e-9
    solved = model.solve_split(curves, 0.1e-9, 16, 0.0)
    swing = solved["split"]
    mean = 100e-6 * (1 - swing / 2 / 1.35)
    assert swing == pytest.approx(mean * 0.1e-9 / 50e-15, rel=2e-3)


def test_swing_past_the_measured_range_fails():
    with pytest.raises(model.ModelError):
        model.solve_split(flat_curves(), 5e-9, 16, 0.0)


# Worst corner

def test_pick_worst_in_both_orders():
    low, high = {"margin": 12.0}, {"margin": 30.0}
    assert model.pick_worst({"ss_cold": low, "tt": high}) == "ss_cold"
    assert model.pick_worst({"tt": high, "ss_cold": low}) == "ss_cold"
    with pytest.raises(model.ModelError):
        model.pick_worst({"tt": {"margin": math.nan}})


# Block results

def test_read_figure():
    assert model.read_figure("x\nchain_ps = 123.5\n", "chain_ps", "log") == 123.5
    for log in ["", "chain_ps = \n", "chain_ps = abc\n", "chain_ps = nan\n", "chain_ps = 1\nchain_ps = 2\n"]:
        with pytest.raises(model.ModelError):
            model.read_figure(log, "chain_ps", "log")


@pytest.mark.parametrize("name", ["model_garbled_text.dat", "model_garbled_short.dat",
                                  "model_garbled_nan.dat", "model_garbled_noheader.dat"])
def test_garbled_tables_fail(name):
    with pytest.raises(model.ModelError):
        model.read_table(CASES / name, 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "absent.dat", 3)


def synthetic_ramps(capacitance=30e-15, read=100e-6, vdd=1.8, step=5e-12, follow=0.0, bitline=20e-15):
    """The three runs of benches/model_column.sp for linear capacitors and a constant read
    current."""
    time = np.arange(0, 1.45e-9, step)
    start, end = model.RAMP
    low = 0.2 * vdd
    voltage = np.full(len(time), vdd)
    fall = time >= start
    voltage[fall] = vdd - (vdd - low) * np.minimum(time[fall] - start, end - start) / (end - start)
    # the ramp's slope, carried by the samples at both of its corners so that the
    # trapezoid over the ramp gives the exact charge, as the simulator's own
    # integration does
    corners = (time >= start - 1e-13) & (time <= end + 1e-13)
    rate = np.where(corners, -(vdd - low) / (end - start), 0.0)
    tables = {}
    for name, load, sink in (("isolation_on", capacitance, 0.0), ("bitline_alone", bitline, 0.0),
                             ("row_on", capacitance, read)):
        current = load * rate + sink
        other = vdd - follow * (vdd - voltage)
        # ngspice counts the source's current negative while it feeds the column
        tables[name] = np.column_stack([time, voltage, -current, other])
    return tables


def test_ramp_curves_known_answer():
    curves = model.ramp_curves(synthetic_ramps(), 1.8)
    inner = slice(2, -2)
    assert np.allclose(curves["c_eff"][inner], 30e-15, rtol=1e-3)
    assert np.allclose(curves["c_bitline"][inner], 20e-15, rtol=1e-3)
    assert np.allclose(curves["i_read"][inner], 100e-6, rtol=1e-3)
    assert np.allclose(curves["coupling"], 0.0, atol=1e-9)


def test_split_is_the_part_that_blb_does_not_follow():
    curves = model.ramp_curves(synthetic_ramps(follow=0.2), 1.8)
    assert np.allclose(curves["coupling"][2:-2], 0.2, rtol=1e-3)
    solved = model.solve_split(curves, 0.1e-9, 16, 0.0)
    assert solved["bitline_fall"] == pytest.approx(100e-6 * 0.1e-9 / 30e-15, rel=2e-3)
    assert solved["split"] == pytest.approx(0.8 * solved["bitline_fall"], rel=2e-3)


def test_column_run_without_blb_fails():
    tables = synthetic_ramps()
    tables["row_on"] = tables["row_on"][:, :3]
    with pytest.raises(model.ModelError):
        model.ramp_curves(tables, 1.8)


def test_missing_column_run_fails():
    tables = synthetic_ramps()
    del tables["bitline_alone"]
    with pytest.raises(model.ModelError):
        model.ramp_curves(tables, 1.8)


def test_ramp_curves_swapped_sign_fails():
    tables = synthetic_ramps()
    for data in tables.values():
        data[:, 2] = -data[:, 2]
    with pytest.raises(model.ModelError):
        model.ramp_curves(tables, 1.8)


# Sizes

def test_cell_sizes_by_nets():
    text = (CASES / "size_bitcell.sp").read_text()
    sizes = model.cell_sizes(text, "size_bitcell.sp")
    assert sizes["pass_gate"] == (0.42, 0.15)
    assert sizes["pull_down"][0] > sizes["pass_gate"][0]


def test_senseamp_sizes():
    sizes = model.senseamp_sizes(model.CELLS / "senseamp.sp")
    assert set(sizes) == {"nmos", "pmos", "tail"}


# Command line

def test_bad_corner_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        model.main(["--corner", "nokit"])
    assert stop.value.code != 0
    assert "unknown corner" in str(stop.value.code)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        model.main(["--corner", "ss", "--temp", "-40", "--work", str(tmp_path / "run")])
    assert "PDK_ROOT" in str(stop.value.code)


# Current-weighted time

def test_effective_time_of_a_step_row():
    # the row jumps to VDD at 1 ns, so t_s is exactly the time from 1 ns to SAEN
    ratio = {"voltage": np.array([0.0, 0.5, 1.8, 2.0]), "ratio": np.array([0.0, 0.0, 1.0, 1.1])}
    time = np.array([0.0, 1.0e-9, 1.0001e-9, 3e-9])
    wordline = np.column_stack([time, [0.0, 0.0, 1.8, 1.8]])
    assert model.effective_time(wordline, ratio, 1.5e-9) == pytest.approx(0.5e-9, rel=1e-3)


def test_effective_time_of_a_linear_ratio():
    # a row rising linearly over 0.2 ns with a current linear in it gives half that time
    ratio = {"voltage": np.array([0.0, 1.8]), "ratio": np.array([0.0, 1.0])}
    time = np.linspace(0, 1e-9, 1001)
    wordline = np.column_stack([time, np.clip(1.8 * (time - 0.2e-9) / 0.2e-9, 0, 1.8)])
    assert model.effective_time(wordline, ratio, 0.6e-9) == pytest.approx(0.3e-9, rel=1e-3)


def test_saen_outside_the_chain_run_fails():
    ratio = {"voltage": np.array([0.0, 1.8]), "ratio": np.array([0.0, 1.0])}
    wordline = np.column_stack([np.linspace(0, 1e-9, 11), np.full(11, 1.8)])
    with pytest.raises(model.ModelError):
        model.effective_time(wordline, ratio, 2e-9)


def test_wordline_sweep_short_of_vdd_fails():
    voltage = np.linspace(0, 1.0, 101)
    data = np.column_stack([voltage, np.zeros(101), -1e-4 * voltage])
    with pytest.raises(model.ModelError):
        model.wordline_ratio(data, 1.8)


def test_read_columns_by_name(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("time v(a) v(b)\n0 1 2\n1 3 4\n2 5 6\n")
    assert model.read_columns(path, ["v(b)"]).tolist() == [[0, 2], [1, 4], [2, 6]]
    with pytest.raises(model.ModelError):
        model.read_columns(path, ["v(wl15)"])
