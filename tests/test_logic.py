import pytest

from conftest import NINE
from uvoc import decks
from uvoc.logic import cell
from uvoc.logic.arcs import ExpressionError, evaluate, function_string


def conditions(view, output, related):
    return {c.when(): c.sense for c in view.arc(output, related).conditions}


def test_mux_select(kit_views):
    view = kit_views["mux2i_2"]
    assert view.arc("Y", "S").sense == "non_unate"
    assert conditions(view, "Y", "S") == {"!A0&A1": "negative_unate", "A0&!A1": "positive_unate"}


def test_mux_internal_select_bar(kit_views):
    logic = kit_views["mux2i_2"].logic
    assert len(logic.components) == 2
    assert logic.table("a_27_47#") == tuple(1 - bit for bit in logic.table("S"))


def test_buffer_stages(kit_views):
    logic = kit_views["buf_1"].logic
    first, second = (logic.components[i] for i in logic.order)
    assert first.inputs == {"A"} and first.outputs == ["a_27_47#"]
    assert second.outputs == ["X"] and logic.table("X") == (0, 1)


def test_xnor_inputs(kit_views):
    view = kit_views["xnor2_1"]
    assert [view.arc("Y", pin).sense for pin in ("A", "B")] == ["non_unate", "non_unate"]


def test_a221oi_conditions(kit_views):
    assert conditions(kit_views["a221oi_1"], "Y", "A1") == {
        "A2&!B1&!B2&!C1": "negative_unate",
        "A2&!B1&B2&!C1": "negative_unate",
        "A2&B1&!B2&!C1": "negative_unate",
    }


@pytest.mark.parametrize("pin", ["A", "B", "CIN"])
def test_full_adder_sum(kit_views, pin):
    arc = kit_views["fa_1"].arc("SUM", pin)
    assert arc.sense == "non_unate"
    assert len(arc.conditions) == 4
    assert {c.sense for c in arc.conditions} == {"positive_unate", "negative_unate"}


@pytest.mark.parametrize("name", NINE)
def test_matches_kit(kit_views, name):
    view = kit_views[name]
    assert [f.text for f in view.findings if f.kind in ("arc-set", "function", "pins")] == []
    assert view.arcs


@pytest.mark.parametrize("expression, table", [
    ("A&B", (0, 0, 0, 1)),
    ("A*B", (0, 0, 0, 1)),
    ("A B", (0, 0, 0, 1)),
    ("A|B", (0, 1, 1, 1)),
    ("A+B", (0, 1, 1, 1)),
    ("A^B", (0, 1, 1, 0)),
    ("!A", (1, 1, 0, 0)),
    ("B'", (1, 0, 1, 0)),
    ("(A&B)'", (1, 1, 1, 0)),
    ("!(A | B)", (1, 0, 0, 0)),
    ("!A^B", (1, 0, 0, 1)),
    ("A&!B | !A&B", (0, 1, 1, 0)),
    ("1", (1, 1, 1, 1)),
    ("0", (0, 0, 0, 0)),
])
def test_evaluate(expression, table):
    assert evaluate(expression, ["A", "B"]) == table


# liberty order after inversion is xor, then and, then or
@pytest.mark.parametrize("expression, table", [
    ("A^B&C", (0, 0, 0, 1, 0, 1, 0, 0)),
    ("A|B&C", (0, 0, 0, 1, 1, 1, 1, 1)),
    ("A&B|C", (0, 1, 0, 1, 0, 1, 1, 1)),
])
def test_evaluate_precedence(expression, table):
    assert evaluate(expression, ["A", "B", "C"]) == table


@pytest.mark.parametrize("expression", ["(A&B", "A&B)", "A&C", "A $ B", "A&", "A!", ""])
def test_evaluate_garbled(expression):
    with pytest.raises(ExpressionError):
        evaluate(expression, ["A", "B"])


def test_function_round_trip(kit_views):
    for view in kit_views.values():
        for output, function in view.functions.items():
            assert evaluate(function, view.logic.inputs) == view.logic.table(output), (view.name, output)


@pytest.mark.parametrize("table, text", [((1, 1, 1, 1), "1"), ((0, 0, 0, 0), "0"), ((1, 1, 0, 0), "!A")])
def test_function_degenerate(table, text):
    assert function_string(["A", "B"], table) == text
    assert evaluate(text, ["A", "B"]) == table


def test_dc_kit_cells(kit_views, tmp_path):
    assert cell.dc_truth_table(list(kit_views.values()), str(tmp_path)) == []


@pytest.fixture(scope="module")
def inverter_levels(kit_views, tmp_path_factory):
    levels = {}
    run = decks.run

    def keep(*args, **kwargs):
        levels.update(run(*args, **kwargs))
        return levels

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(decks, "run", keep)
        assert cell.dc_truth_table([kit_views["inv_1"]], str(tmp_path_factory.mktemp("dc"))) == []
    return levels


# replay the simulated inverter levels with one output moved to either side of 10% of 1.8 V
@pytest.mark.parametrize("vector, level, reported", [
    ("A=1", 0.17, False),
    ("A=1", 0.19, True),
    ("A=0", 1.63, False),
    ("A=0", 1.61, True),
])
def test_dc_limit(kit_views, inverter_levels, monkeypatch, tmp_path, vector, level, reported):
    low = min(inverter_levels, key=inverter_levels.get)
    high = max(inverter_levels, key=inverter_levels.get)
    levels = dict(inverter_levels)
    levels[low if vector == "A=1" else high] = level
    monkeypatch.setattr(decks, "run", lambda *args, **kwargs: levels)

    errors = cell.dc_truth_table([kit_views["inv_1"]], str(tmp_path))
    if reported:
        assert len(errors) == 1 and f"at {vector}," in errors[0]
    else:
        assert errors == []
