import re
from types import SimpleNamespace

import pytest

from uvoc import cli, decks, kit
from uvoc.char import bench
from uvoc.stats import derates as derates_module
from uvoc.stats import mc, proofs
from uvoc.stats.mc import McError
from uvoc.stats.proofs import ProofError

XNOR = "sky130_fd_sc_hd__xnor2_1"


def test_depth_range():
    assert mc.parse_depths("1..10") == list(range(1, 11))
    assert mc.parse_depths("1..1") == [1]


@pytest.mark.parametrize("text", ["5", "0..3", "2..5", "1..0", "a..b", "1..", "..4"])
def test_bad_depth_range_fails(text):
    with pytest.raises(McError):
        mc.parse_depths(text)


def test_three_depths_refuse_a_fitted_depth_and_four_accept_it():
    with pytest.raises(McError, match="needs 4 depths"):
        mc.check_extra(mc.parse_depths("1..3"), [11])
    assert mc.check_extra(mc.parse_depths("1..4"), [11]) == [11]
    assert mc.check_extra(mc.parse_depths("1..3"), []) == []
    with pytest.raises(McError, match="beyond"):
        mc.check_extra(mc.parse_depths("1..10"), [10])


def test_chain_of_500_transistors_fits_and_501_does_not():
    assert mc.check_chain("x", 1, 498) == 500
    with pytest.raises(McError, match="largest depth that fits is 498"):
        mc.check_chain("x", 1, 499)
    # ten transistors a stage: 48 stages, a driver and a load stage are 500
    assert mc.check_chain("x", 10, 48) == 500
    with pytest.raises(McError, match="largest depth that fits is 48"):
        mc.check_chain("x", 10, 49)


def test_ring_stream_shares_no_deck_seed_with_the_mc_runs():
    from uvoc.ring import derate

    runs = {mc.deck_seed(seed, k) for seed in (7, 8, 1007) for k in range(400)}
    ring = derate.ring_seeds(7, 100)
    assert len(set(ring)) == 100 and not set(ring) & runs
    assert ring[0] != mc.deck_seed(1007, 0)
    assert mc.deck_seed(7, 3) == mc.deck_seed(7, 3, ())


def test_seeds_7_and_8_share_no_deck_seed():
    first = [mc.deck_seed(7, k) for k in range(2000)]
    second = [mc.deck_seed(8, k) for k in range(2000)]
    assert not set(first) & set(second)
    assert len(set(first)) == len(first)
    assert first == [mc.deck_seed(7, k) for k in range(2000)]
    assert all(0 < seed < 2 ** 31 for seed in first + second)


def settings(argv):
    return mc.settings(cli.build_parser().parse_args(["mc"] + argv))


def test_user_command_chains_every_cell_to_depth_ten():
    args, corner, cells, chained, depths, extra = settings(["--samples", "100", "--seed", "7", "--depth", "1..10"])
    assert cells == list(mc.SIX) and chained == cells
    assert depths == list(range(1, 11)) and extra == []
    assert corner.name == "tt_025C_1v80" and args.samples == 100 and args.name == "seed7"


def test_chain_option_narrows_and_no_chain_empties(case):
    _, _, cells, chained, _, _ = settings(["--seed", "7", "--chain", "xnor2_1"])
    assert chained == [XNOR] and len(cells) == 6
    _, _, _, chained, _, _ = settings(["--seed", "7", "--no-chain"])
    assert chained == []
    with pytest.raises(McError):
        settings(["--seed", "7", "--no-chain", "--no-arcs"])
    with pytest.raises(McError, match="not in the run"):
        settings(["--seed", "7", "--cells", case("central.txt"), "--chain", "xnor2_1"])
    with pytest.raises(McError):
        settings(["--seed", "7", "--samples", "1"])
    with pytest.raises(kit.KitError):
        settings(["--seed", "7", "--corner", "nokit_025C_1v80"])


def header():
    return kit.kit_header(kit.header_liberty(kit.parse_corner("tt_025C_1v80")))


def test_deck_draws_mismatch_from_the_mm_section_with_its_seed(kit_views):
    corner = kit.parse_corner("tt_025C_1v80")
    deck = mc.McDeck(kit_views["xnor2_1"], corner, header(), 123457, 4)
    deck.add_bench("A", "Y")
    text = deck.render([], "mc")
    assert ".option seed=123457" in text
    assert ".param MC_MM_SWITCH=1" in text and "parameters_fet_tt.spice" in text
    assert f".option {decks.SAMPLE_OPTIONS}" in text and "rusage all" in text
    row = deck.row("r0", 0, SimpleNamespace(arc=SimpleNamespace(related="A", output="Y"), twin=SimpleNamespace(
        ramp_edge="rise", condition=SimpleNamespace(side={"B": 0})), condition=SimpleNamespace(side={"B": 0}),
        in_edge="rise", out_edge="fall"), 1.0)
    assert re.search(r"^tran 1\.000000e-11 1\.000000e-09 0 1\.000000e-11$", deck.render([row], "mc"), re.M)
    corner = kit.parse_corner("ss_n40C_1v60")
    text = mc.McDeck(kit_views["xnor2_1"], corner, header(), 1, 0).render([], "mc")
    assert "parameters_fet_ss.spice" in text and ".param MC_MM_SWITCH=1" in text


def test_chain_deck_connects_stage_to_stage(kit_views):
    view = kit_views["xnor2_1"]
    arc = view.arc("Y", "A")
    condition = next(c for c in arc.conditions if c.sense == "negative_unate")
    chain = mc.Chain(condition, arc, [1, 2, 3])
    deck = mc.McDeck(view, kit.parse_corner("tt_025C_1v80"), header(), 1, 0)
    deck.add_chain(chain)
    assert len(deck.copies) == 5
    nodes = [copy["nodes"] for copy in deck.copies]
    pins = view.subckt.pins
    for k in range(1, 5):
        assert nodes[k][pins.index("A")] == f"ch_{k - 1}"
        assert nodes[k][pins.index("Y")] == f"ch_{k}"
        assert nodes[k][pins.index("B")] == ("vpwr" if condition.side["B"] else "vgnd")
    row = deck.chain_row("cr", chain, "rise", 2.0)
    assert [m.split()[0] for m in row["measures"]] == ["cr_a1", "cr_a2", "cr_a3"]
    # inverting stages: the edge after one stage falls, after two rises
    assert "targ v(ch_1) val=0.9 fall=1" in row["measures"][0]
    assert "targ v(ch_2) val=0.9 rise=1" in row["measures"][1]


def test_failed_measure_names_the_sample(kit_views, monkeypatch, tmp_path):
    view = kit_views["xnor2_1"]
    arc = view.arc("Y", "A")
    condition = next(c for c in arc.conditions if c.sense == "negative_unate")
    plan = mc.CellPlan(view, [], mc.Chain(condition, arc, [1, 2]), [([], True)])
    monkeypatch.setattr(mc.McDeck, "run", lambda self, folder, name, rows, purpose, usage=None: {
        "cr_a1": 1e-10, "cr_a2": 2e-10, "cf_a1": 1e-10})
    monkeypatch.setattr(mc, "chain_stop", lambda plan, liberty: 1.0)
    with pytest.raises(McError, match="sample 17 .*fall launch: no arrival after 2 stages"):
        mc.simulate_part(plan, ([], True), kit.parse_corner("tt_025C_1v80"), header(), None, 99, 17, str(tmp_path))


def pocv_row(sigma, in_edge="rise"):
    return {"cell": XNOR, "related": "A", "output": "Y", "when": "!B", "in_edge": in_edge, "out_edge": "fall",
            "samples": 100, "mean_ns": 0.1, "sigma_ns": sigma, "sigma_over_mean": sigma / 0.1}


@pytest.mark.parametrize("first, second, passed", [(0.010, 0.0129, True), (0.010, 0.0131, False),
                                                   (0.010, 0.0071, True), (0.010, 0.0069, False),
                                                   (0.0131, 0.010, True), (0.0069, 0.010, False)])
def test_second_seed_sigma_within_30_percent(first, second, passed):
    found = proofs.sigma_agreement([pocv_row(first)], [pocv_row(second)])
    assert found[0][-1] is passed


def test_second_seed_with_other_arcs_fails():
    with pytest.raises(ProofError):
        proofs.sigma_agreement([pocv_row(0.01)], [pocv_row(0.01, "fall")])


@pytest.mark.parametrize("predicted, measured, passed", [
    (1.05, 1.06, True),       # 0.01 apart, excess 0.05 against 0.06
    (1.06, 1.05, True),
    (1.0391, 1.03, False),    # within 0.02, but excess 0.0391 is 30.3% past 0.03
    (1.03, 1.039, True),      # excess 0.03 against 0.039, 23% short
    (1.021, 1.0, None),       # no excess measured: no bound
    (1.30, 1.279, False),     # excess within 30%, but 0.021 apart
    (1.279, 1.30, False),
    (0.95, 0.96, True),       # early: 0.01 apart, excess 0.05 against 0.04 is 25% past
    (0.94, 0.96, False),      # 0.02 apart exactly is within, excess 50% past is not
    (1.0209, 1.03, False),    # excess 0.0209 is 30.3% short of 0.03
    (1.0211, 1.03, True),     # 29.7% short
    (1.0389, 1.03, True),     # 29.7% past
    (0.9791, 0.97, False),    # early excess 0.0209 against 0.03, 30.3% short
    (0.9611, 0.97, True),     # early 29.7% past
    (0.9609, 0.97, False),    # early 30.3% past
    (1.2, 1.2201, False),     # excess within 30%, 0.0201 apart
    (1.2201, 1.2, False),
    (1.2, 1.2199, True),
    (1.2199, 1.2, True),
])
def test_derate_agreement(predicted, measured, passed):
    if passed is None:
        with pytest.raises(ProofError):
            proofs.derate_agreement(predicted, measured)
        return
    assert proofs.derate_agreement(predicted, measured)[-1] is passed


def test_chain_agreement_needs_the_depth_in_both():
    aocv = {XNOR: {"early": {11: 0.96}, "late": {11: 1.04}}}
    fresh = {XNOR: {"early": {11: 0.965}, "late": {11: 1.035}}}
    rows = proofs.chain_agreement(aocv, fresh, 11)
    assert [row[1] for row in rows] == ["early", "late"] and all(row[-1] for row in rows)
    with pytest.raises(ProofError):
        proofs.chain_agreement(aocv, fresh, 12)
    with pytest.raises(ProofError):
        proofs.chain_agreement(aocv, {}, 11)


def written_run(folder):
    from uvoc.stats import derates

    samples = []
    for k in range(6):
        late = 1.0 + 0.01 * k
        samples.append({(XNOR, "A", "Y", "!B", "rise", "fall"): 0.1 * late,
                        (XNOR, "rise"): [0.1 * late * d for d in range(1, 6)],
                        (XNOR, "fall"): [0.12 * (2.0 - late) * d for d in range(1, 6)]})
    header = {"corner": "tt_025C_1v80", "samples": 6, "seed": 7, "command": "uvoc mc --samples 6 --seed 7"}
    files = mc.write_outputs(str(folder), samples, header, [XNOR], [11], "sky130_fd_sc_hd__tt_025C_1v80",
                             {XNOR: ("A", "Y", "!B")})
    return files


def test_report_of_a_run(tmp_path):
    from uvoc.stats import report as mc_report

    files = written_run(tmp_path)
    assert 11 in files["aocv"][XNOR]["depths"]
    chain = {(row["launch"], row["depth"]): row for row in derates_module.read_chain(tmp_path / "chain.csv")}
    assert len(chain) == 10 and chain[("rise", 5)]["when"] == "!B"
    assert chain[("rise", 2)]["mean_ns"] == pytest.approx(0.2 * 1.025)
    from uvoc.stats.derates import StatsError

    with pytest.raises(StatsError, match="seeds.json"):
        mc_report.render(str(tmp_path))
    (tmp_path / "seeds.json").write_text('{"seed": 7, "deck_seeds": [1], "commit": "0123456789ab"}')
    text = mc_report.render(str(tmp_path))
    assert "from the run of `uvoc mc --samples 6 --seed 7` (6 samples, seed 7) at commit 0123456789ab." in text
    assert "| xnor2_1 | A -> Y | !B | rise/fall | 102.50 |" in text
    assert "derate_type: late" in text and "table:" in text

    (tmp_path / "aocv.txt").unlink()
    with pytest.raises(StatsError):
        mc_report.render(str(tmp_path))
