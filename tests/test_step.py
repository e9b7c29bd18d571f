import pytest

from uvoc import decks, kit
from uvoc.char import stage, twin, waveform
from uvoc.logic import cell

CORNER = kit.parse_corner("tt_025C_1v80")
LOADS = [0.0005, 0.005, 0.05]


def measured(bench, condition, times, levels, folder, step_ns):
    row = bench.row("r0", "A", condition.side, "fall", [("Y", "rise")], times, levels, len(LOADS), 3.0)
    row["step"] = row["max_step"] = step_ns * 1e-9
    values = decks.run(str(folder), bench.render(LOADS, [row], "step"))
    return bench.results(values, "r0", "Y", "rise", len(LOADS))


@pytest.mark.parametrize("slew", [0.01, 0.2])
def test_largest_step(tmp_path, slew):
    view = cell.load("xnor2_1")
    header = kit.kit_header(kit.kit_liberties()[CORNER.name])
    bench = stage.Bench(view, CORNER, CORNER.process, header)
    levels = waveform.levels_for(bench.thresholds.values())
    times = twin.ramp_rows("A", "fall", [slew], levels, bench.thresholds["fall"])["rows"][0]["times"]
    condition = next(c for c in view.arc("Y", "A").conditions if c.sense == "negative_unate")
    coarse = measured(bench, condition, times, levels, tmp_path / "coarse", stage.MAX_STEP_NS)
    fine = measured(bench, condition, times, levels, tmp_path / "fine", 0.0005)
    assert None not in coarse and None not in fine
    for (delay, slew_out), (delay_fine, slew_fine) in zip(coarse, fine):
        assert delay == pytest.approx(delay_fine, rel=0.005, abs=2e-4)
        assert slew_out == pytest.approx(slew_fine, rel=0.01, abs=2e-4)
