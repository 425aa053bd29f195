# Controller constraint figure tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from constraints import ConstraintError, input_timing  # noqa: E402

CONSTRAINTS = """# Address, write enable and data
set input_hold 0.1
set input_setup 3.42
set input_setup_margin 9.0
# set input_setup 2.5
set data_inputs [get_ports {WE A[*] D[*]}]
set_input_delay -clock HOST -max [expr {$access_period - $input_setup}] $data_inputs
"""


def test_known_answer():
    print("constraints: setup and hold from a constraints text")
    assert input_timing(CONSTRAINTS) == (3.42, 0.1)


def test_unequal_values_in_both_orders():
    swapped = CONSTRAINTS.replace("input_hold 0.1", "input_hold 3.42").replace("input_setup 3.42", "input_setup 0.1")
    assert input_timing(swapped) == (0.1, 3.42)


def test_trailing_blanks_and_leading_dot():
    assert input_timing(CONSTRAINTS.replace("input_setup 3.42", "input_setup 4 \t")) == (4.0, 0.1)
    assert input_timing(CONSTRAINTS.replace("input_hold 0.1", "input_hold .1")) == (3.42, 0.1)


def test_project_constraints_parse():
    text = (Path(__file__).resolve().parent.parent / "flow" / "ctrl" / "constraint.sdc").read_text()
    setup, hold = input_timing(text)
    print(f"constraints: the project's SDC gives setup {setup} ns and hold {hold} ns")
    assert setup > 0 and hold >= 0


@pytest.mark.parametrize("name", ["input_setup", "input_hold"])
def test_missing_fails(name):
    with pytest.raises(ConstraintError, match=f"set no {name}"):
        input_timing(CONSTRAINTS.replace(f"set {name} ", f"set other_{name} "))


def test_empty_text_fails():
    with pytest.raises(ConstraintError, match="set no input_setup"):
        input_timing("")


@pytest.mark.parametrize("garbled", ["3.x", "3..42", "-3.42", "3.42 ns", "3.42ns", ".", "", "[expr {3.42}]",
                                     "{3.42}", "3,42", "$setup", "3.42 ;# ns", "3.4.1"])
def test_garbled_value_fails(garbled):
    with pytest.raises(ConstraintError, match="garbled input_setup"):
        input_timing(CONSTRAINTS.replace("input_setup 3.42", f"input_setup {garbled}"))


def test_tab_separator_fails():
    with pytest.raises(ConstraintError, match="garbled input_hold"):
        input_timing(CONSTRAINTS.replace("input_hold 0.1", "input_hold\t0.1"))


@pytest.mark.parametrize("extra", ["set input_setup 3.42\n", "  set input_setup 2.0\n"])
def test_repeated_fails(extra):
    with pytest.raises(ConstraintError, match="set input_setup 2 times"):
        input_timing(CONSTRAINTS + extra)
