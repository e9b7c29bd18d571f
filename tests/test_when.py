import os

import pytest

from uvoc import kit
from uvoc.logic import cell

HDLL = "sky130_fd_sc_hdll"
NAME = f"{HDLL}__xnor2_1"
CASE = os.path.join(os.path.dirname(__file__), "cases", "when", "xnor2_1.lib")

# A -> Y: the kit has no when for !B; B -> Y: the kit adds a negative group when (A)
BOTH_WAYS = [
    ("when", "A -> Y when !B (negative_unate): derived, not in the kit"),
    ("when", "B -> Y: kit when (A) (negative_unate) is no derived condition"),
]


@pytest.fixture(scope="module")
def view():
    return cell.load(NAME)


def findings(view, path):
    return [(f.kind, f.text) for f in cell.compare_with_kit(view, kit.kit_cell(path, NAME))]


def test_difference_found_in_both_directions(view):
    assert findings(view, CASE) == BOTH_WAYS


def test_whens_compared_by_truth_table(view):
    # every when of this case is written otherwise than the derived condition, with the same truth table
    assert findings(view, os.path.join(os.path.dirname(CASE), "xnor2_1_same.lib")) == []


def test_unreadable_kit_when(view, tmp_path):
    with open(CASE) as handle:
        text = handle.read()
    path = tmp_path / "unreadable.lib"
    path.write_text(text.replace('when : "(!A)";', 'when : "(!A&C)";'))
    assert ("when", "B -> Y: kit when unreadable: '(!A&C)': unknown pin C") in findings(view, str(path))


def test_check_fails_on_a_when_finding(uvoc, monkeypatch):
    monkeypatch.setattr(kit, "kit_liberties", lambda kit_name=None: {"tt_025C_1v80": CASE})
    code, out, err = uvoc("arcs", "--check", "--library", HDLL, "xnor2_1")
    assert code == 1, err
    for kind, text in BOTH_WAYS:
        assert f"  finding {kind}: {text}\n" in out


def test_hdll_twins_equal_the_kit(uvoc):
    twins = ["a221oi_1", "mux2i_2", "xnor2_1", "nand3b_4", "o2bb2ai_1", "inv_1", "buf_1", "nand2_1"]
    code, out, err = uvoc("arcs", "--check", "--library", HDLL, *twins)
    assert code == 0, err
    assert "finding" not in out
    assert out.count(f"cell {HDLL}__") == 8
