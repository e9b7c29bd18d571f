import pytest

from uvoc import kit
from uvoc.report import ReportError
from uvoc.ring import report

TT = kit.parse_corner("tt_025C_1v80")
COUNTS = {"a221oi_1": 21, "mux2i_2": 5, "xnor2_1": 2, "nand3b_4": 2, "o2bb2ai_1": 6, "fa_1": 6, "inv_1": 1,
          "nand2_1": 2}


def test_three_stage_rings_cover_every_inverting_state():
    rings = report.corner_rings(TT, 3)
    found = {}
    for name, stages, side in rings:
        assert stages == 3
        found[name[len(report.PREFIX):]] = found.get(name[len(report.PREFIX):], 0) + 1
    assert found == COUNTS
    assert len(set(rings)) == 45
    assert ("sky130_fd_sc_hd__inv_1", 3, "") in rings
    assert ("sky130_fd_sc_hd__a221oi_1", 3, "A1=0,A2=1,B1=0,B2=1") in rings
    assert ("sky130_fd_sc_hd__mux2i_2", 3, "A0=0,A1=1") in rings


def test_a_side_state_that_does_not_invert_is_not_a_ring():
    sides = report.inverting_sides("sky130_fd_sc_hd__xnor2_1", TT)
    assert sorted(sides) == ["A=0", "B=0"]


@pytest.mark.parametrize("stages", [1, 5, 13])
def test_a_stage_count_outside_the_report_is_refused(stages):
    with pytest.raises(ReportError, match="3, 11 and 21"):
        report.corner_rings(TT, stages)


def test_stages_needs_a_corner(tmp_path):
    with pytest.raises(SystemExit):
        report.main(["--stages", "3", "--output", str(tmp_path / "rings.md")])
