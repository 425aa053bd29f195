# Whole-macro testbench writer tests
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_benches  # noqa: E402
from gen_benches import TimingError, first_p0, input_timing  # noqa: E402

CONSTRAINTS = """current_design ctrl
set period 5.0
set input_setup 3.4
set input_hold 0.1
set data_inputs [get_ports {WE A[*] D[*]}]
"""


def constraints(tmp_path, text):
    path = tmp_path / "constraint.sdc"
    path.write_text(text)
    return path


def source_steps(deck, name):
    """(time, level) at the middle of every ramp of one PWL source, in ns."""
    found = re.search(rf"(?m)^V{name} \S+ 0 pwl\((.*)\)$", deck)
    assert found, f"the deck has no PWL source V{name}"
    words = found[1].split()
    points = [(float(words[index].rstrip("n")), words[index + 1]) for index in range(0, len(words), 2)]
    return [(round((t0 + t1) / 2, 3), v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


# Input timing from the constraints

def test_input_timing_known_answer(tmp_path):
    print("gen_benches: setup and hold from a constraints file")
    assert input_timing(constraints(tmp_path, CONSTRAINTS)) == (3.4, 0.1)


def test_project_constraints_parse():
    setup, hold = input_timing()
    print(f"gen_benches: the project's constraints give setup {setup} ns and hold {hold} ns")
    assert setup > 0 and hold >= 0


@pytest.mark.parametrize("old, new", [
    ("set input_hold 0.1\n", ""),
    ("set input_setup 3.4", "set input_setup 3.4ns"),
    ("set input_setup 3.4", "set input_setup 0"),
    ("set input_setup 3.4", "set input_setup 25.0"),
])
def test_missing_or_garbled_timing_fails(tmp_path, old, new):
    text = CONSTRAINTS.replace(old, new)
    assert text != CONSTRAINTS
    with pytest.raises(TimingError):
        input_timing(constraints(tmp_path, text))


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(TimingError, match="cannot read"):
        input_timing(tmp_path / "absent.sdc")


def test_main_exits_on_garbled_constraints(tmp_path, monkeypatch):
    monkeypatch.setattr(gen_benches, "CONSTRAINTS", constraints(tmp_path, "set input_setup x\n"))
    monkeypatch.setattr(gen_benches, "BENCHES", tmp_path)
    with pytest.raises(SystemExit) as stop:
        gen_benches.main()
    assert "input_setup" in str(stop.value.code)
    assert not list(tmp_path.glob("*.sp"))


# Reset and cycle edges

def test_first_p0_is_the_second_rising_edge_after_release():
    assert first_p0(1.25) == 10.0
    assert first_p0(6.0) == 15.0
    for release in (0.0, 2.5, 3.75, 5.0):
        with pytest.raises(TimingError):
            first_p0(release)


def test_access_deck_timeline():
    deck = gen_benches.access(3.4, 0.1)
    print("gen_benches: access deck, setup case at 10 ns and hold case at 30 ns")
    assert re.search(r"(?m)^tran 10p 45\.0n 0 10p$", deck)
    assert re.search(r"(?m)^Vclk clk_src 0 pulse\(\{vdd\} 0 2\.475n 50p 50p 2\.450n 5n\)$", deck)
    assert source_steps(deck, "rst") == [(1.25, "{vdd}")]

    # read of word 15 from 6.6 ns, read of word 0 from 10.1 ns, complement from 30.1 ns
    assert source_steps(deck, "we") == [(6.6, "0"), (30.1, "{vdd}")]
    assert source_steps(deck, "a0") == [(6.6, "{vdd}"), (10.1, "0"), (30.1, "{vdd}")]
    assert source_steps(deck, "d0") == [(6.6, "0"), (10.1, "{vdd}"), (30.1, "0")]
    assert "echo \"setup_errors = $&setup_errors\"" in deck
    assert "echo \"read_errors = $&read_errors\"" in deck


def test_host_decks_start_at_the_first_p0():
    # macro launches the first write at the edge at 5 ns, power the first read at the edge at 10 ns
    for name, deck, stop, step in (("macro", gen_benches.macro(), "651.0", (2.5, "{vdd}")),
                                   ("power", gen_benches.power(), "251.0", (7.5, "0"))):
        print(f"gen_benches: {name} deck ends at {stop} ns")
        assert re.search(rf"(?m)^tran \d+p {re.escape(stop)}n$", deck)
        assert "sky130_fd_sc_hd__clkbuf_2" in deck
        assert source_steps(deck, "we")[0] == step
