import pytest

from uvoc import cli
from uvoc.ring import build, run


@pytest.mark.parametrize("predicted, simulated, passed", [(2.19, 2.0, True), (2.21, 2.0, False), (1.81, 2.0, True),
                                                          (1.79, 2.0, False), (2.0, 2.21, True), (2.0, 1.81, False)])
def test_period_within_ten_percent(predicted, simulated, passed):
    error, ok = run.compare(predicted, simulated)
    assert ok is passed
    assert error == pytest.approx((predicted - simulated) / simulated)


@pytest.mark.parametrize("predicted, simulated", [(2.0, 0.0), (0.0, 2.0), (-1.0, 2.0)])
def test_period_must_be_positive(predicted, simulated):
    with pytest.raises(build.RingError):
        run.compare(predicted, simulated)


def test_user_example_stops_and_names_the_inverting_condition(uvoc):
    code, out, err = uvoc("ring", "sky130_fd_sc_hd__xnor2_1", "--stages", "11", "--side", "B=1")
    assert code == 2
    assert "not inverting when B" in err and "inverting: !B" in err


def test_help_says_how_the_pins_are_chosen(capsys):
    with pytest.raises(SystemExit):
        cli.main(["ring", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    for words in ["related pin is the one input that --side leaves open", "side pins are tied to the rails",
                  "must equal a condition", "negative unate", "stops and lists the inverting conditions",
                  "odd and at least 3", "two outputs (fa_1)", "first by name", "other output is left open"]:
        assert words in text, words


def test_ring_derate_against_fresh_periods(tmp_path):
    from test_mc import XNOR, written_run
    from uvoc.ring import derate

    files = written_run(tmp_path)
    path = str(tmp_path / "ring_derate.txt")
    predicted_late = files["ring"][XNOR]["late"][11]
    periods = [2.0, 2.0 * predicted_late, 2.0 / predicted_late] * 4
    measured, rows = derate.compare(periods, path, XNOR, 11)
    assert [row[0] for row in rows] == ["early", "late"]
    assert measured.mean_ns == pytest.approx(sum(periods) / len(periods))
    assert rows[1][1] == pytest.approx(predicted_late)
    with pytest.raises(build.RingError, match="depth 12"):
        derate.compare(periods, path, XNOR, 12)
    with pytest.raises(build.RingError, match="no ring derate"):
        derate.compare(periods, path, "sky130_fd_sc_hd__inv_1", 11)


def test_ring_seeds_shared_with_an_mc_run_stop(tmp_path):
    import json

    from uvoc.ring import derate

    seeds = derate.ring_seeds(7, 10)
    (tmp_path / "seed7").mkdir()
    (tmp_path / "seed7" / "seeds.json").write_text(json.dumps({"seed": 7, "deck_seeds": [1, 2, 3]}))
    derate.check_seeds(seeds, str(tmp_path))
    (tmp_path / "fresh").mkdir()
    (tmp_path / "fresh" / "seeds.json").write_text(json.dumps({"seed": 1007, "deck_seeds": [5, seeds[4]]}))
    with pytest.raises(build.RingError, match="also deck seeds of .*fresh"):
        derate.check_seeds(seeds, str(tmp_path))
    (tmp_path / "fresh" / "seeds.json").write_text("{\"seed\": 1007")
    with pytest.raises(build.RingError, match="cannot read the deck seeds"):
        derate.check_seeds(seeds, str(tmp_path))
