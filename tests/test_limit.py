import pytest

from uvoc.char.bench import BenchError, limit_pin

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
