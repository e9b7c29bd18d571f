import re

import pytest

from uvoc.char.bench import BenchError, choose_pins, limit_pin

FA = "sky130_fd_sc_hd__fa_1"


def limits(entries):
    return {f"{FA}/{output}": {"related": related} for output, related in entries}


def test_preferred_output_kept_where_an_arc_sets_its_limit():
    found = limits([("COUT", "A"), ("SUM", "B")])
    assert limit_pin(found, f"{FA}/SUM") == f"{FA}/SUM"


@pytest.mark.parametrize("order", [1, -1])
def test_first_output_by_name_with_an_arc_limit(order):
    found = limits([("COUT", None), ("SUM", "CIN"), ("X", "A"), ("Y", None)][::order])
    assert limit_pin(found, f"{FA}/COUT") == f"{FA}/SUM"
    assert limit_pin(found, f"{FA}/Y") == f"{FA}/SUM"


def test_preferred_output_when_no_arc_sets_a_limit():
    found = limits([("COUT", None), ("SUM", None)])
    assert limit_pin(found, f"{FA}/SUM") == f"{FA}/SUM"


def test_unknown_preferred_output_fails():
    with pytest.raises(BenchError, match="Q"):
        limit_pin(limits([("COUT", "A")]), f"{FA}/Q")


# default pins of the bench

XNOR = "sky130_fd_sc_hd__xnor2_1"
A221 = "sky130_fd_sc_hd__a221oi_1"
INPUTS = {XNOR: ["A", "B"], A221: ["A1", "A2", "B1", "B2", "C1"], FA: ["A", "B", "CIN"]}
LIMITS = {f"{XNOR}/Y": {"related": "A"}, f"{A221}/Y": {"related": "B1"}, f"{FA}/COUT": {"related": None},
          f"{FA}/SUM": {"related": "CIN"}}


def subset(mapping, names, order=1):
    return {key: value for key, value in list(mapping.items())[::order] if key.partition("/")[0] in names}


@pytest.mark.parametrize("order", [1, -1])
def test_bench_defaults_with_xnor2_1(order):
    inputs = subset(INPUTS, INPUTS, order)
    capacitance, limit, notes = choose_pins(inputs, subset(LIMITS, inputs, order))
    assert (capacitance, limit) == ((XNOR, "A"), f"{XNOR}/Y")
    assert notes == [f"capacitance checked on {XNOR}:A (the default)", f"max_capacitance checked on {XNOR}:Y (the default)"]


@pytest.mark.parametrize("order", [1, -1])
def test_bench_defaults_without_xnor2_1(order):
    inputs = subset(INPUTS, [A221, FA], order)
    capacitance, limit, notes = choose_pins(inputs, subset(LIMITS, INPUTS, order))
    assert (capacitance, limit) == ((A221, "A1"), f"{A221}/Y")
    assert notes[0] == f"capacitance checked on {A221}:A1 (the default, {XNOR} is not in the library)"


def test_default_capacitance_pin_skips_an_unusable_twin():
    inputs = {FA: ["CIN", "B", "A"]}
    usable = {(FA, "A"): False, (FA, "B"): True, (FA, "CIN"): True}
    capacitance, _, _ = choose_pins(inputs, LIMITS, usable=lambda cell, pin: usable[(cell, pin)])
    assert capacitance == (FA, "B")
    with pytest.raises(BenchError, match="no input of the library's cells"):
        choose_pins(inputs, LIMITS, usable=lambda cell, pin: False)


def test_default_limit_without_xnor2_1_takes_the_first_output_with_an_arc_limit():
    _, limit, _ = choose_pins({FA: ["A", "B", "CIN"]}, LIMITS)
    assert limit == f"{FA}/SUM"
    with pytest.raises(BenchError, match="limits.json names no output"):
        choose_pins({FA: ["A", "B", "CIN"]}, subset(LIMITS, [XNOR]))


def test_explicit_pins_are_kept():
    capacitance, limit, notes = choose_pins(INPUTS, LIMITS, "a221oi_1:B2", f"{FA}:SUM")
    assert (capacitance, limit, notes) == ((A221, "B2"), f"{FA}/SUM", [])


@pytest.mark.parametrize("capacitance, limit, message", [
    ("xnor2_1:A", None, "--capacitance xnor2_1:A: give CELL:PIN of an input of a cell in the Liberty files "
                        "(a221oi_1, fa_1)"),
    (None, "xnor2_1:Y", "--limit xnor2_1:Y: not among the outputs"),
    ("a221oi_1:Y", None, "--capacitance a221oi_1:Y: give CELL:PIN of an input"),
    ("a221oi_1", None, "--capacitance a221oi_1: give CELL:PIN, as"),
    ("a221oi_1:A1:A2", None, "--capacitance a221oi_1:A1:A2: give CELL:PIN, as"),
    (":A1", None, "--capacitance :A1: give CELL:PIN, as"),
    ("a221oi 1:A1", None, "give CELL:PIN, as"),
    (None, "fa_1/SUM", "--limit fa_1/SUM: give CELL:PIN, as"),
    (None, "fa_1:", "--limit fa_1:: give CELL:PIN, as"),
])
def test_pins_outside_the_library_or_garbled_are_refused(capacitance, limit, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        choose_pins(subset(INPUTS, [A221, FA]), LIMITS, capacitance, limit)
