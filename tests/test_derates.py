import math

import numpy
import pytest

from uvoc.stats import derates as stats
from uvoc.stats.derates import StatsError

XNOR = "sky130_fd_sc_hd__xnor2_1"
INV = "sky130_fd_sc_hd__inv_1"
ARC_A = (XNOR, "A", "Y", "!B", "rise", "fall")
ARC_B = (XNOR, "B", "Y", "A", "fall", "fall")
ARC_INV = (INV, "A", "Y", "", "fall", "rise")
SAMPLES = 40


def header(samples=SAMPLES):
    return {"corner": "tt_025C_1v80", "samples": samples, "seed": 7,
            "command": f"uvoc mc --samples {samples} --seed 7 --depth 1..6"}


def chain(rise_spread, fall_spread, depth=6, samples=SAMPLES, seed=7, cell=XNOR):
    """Samples of one cell's chain, each stage 30 ps with the given relative spread per launch edge."""
    generator = numpy.random.default_rng(seed)
    result = [{} for _ in range(samples)]
    for edge, spread in (("rise", rise_spread), ("fall", fall_spread)):
        stages = 0.03 * (1.0 + spread * generator.standard_normal((samples, depth)))
        for sample, arrivals in zip(result, numpy.cumsum(stages, axis=1)):
            sample[(cell, edge)] = arrivals.tolist()
    return result


def arcs(samples=SAMPLES, seed=7):
    generator = numpy.random.default_rng(seed)
    means = {ARC_A: 0.031, ARC_B: 0.027, ARC_INV: 0.018}
    return [{key: mean * (1.0 + 0.04 * generator.standard_normal()) for key, mean in means.items()}
            for _ in range(samples)]


def merged(arc_samples, chain_samples):
    return [{**first, **second} for first, second in zip(arc_samples, chain_samples)]


# summary and derate

def test_summary_by_hand():
    mean, sigma, ratio = stats.summary([1.0, 1.1, 0.9])
    assert mean == pytest.approx(1.0, abs=1e-12)
    assert sigma == pytest.approx(0.1, abs=1e-12)
    assert ratio == pytest.approx(0.1, abs=1e-12)
    result = stats.derate([1.0, 1.1, 0.9])
    assert result.late == pytest.approx(1.3, abs=1e-12)
    assert result.early == pytest.approx(0.7, abs=1e-12)


def test_summary_two_values_is_enough():
    assert stats.summary([2.0, 2.0]) == (2.0, 0.0, 0.0)


@pytest.mark.parametrize("values", [
    [], [1.0], [1.0, math.nan], [1.0, math.inf], [0.0, 0.0], [1.0, -1.0], [-1.0, -2.0], ["x", 1.0],
])
def test_summary_refuses(values):
    with pytest.raises(StatsError):
        stats.summary(values)


def test_derate_early_must_stay_positive():
    assert stats.derate([1.0, 1.3, 0.7]).early == pytest.approx(0.1)
    with pytest.raises(StatsError, match="not positive"):
        stats.derate([1.0, 1.4, 0.6])


# arcs

def test_arc_table_rows():
    samples = arcs()
    rows = stats.arc_table(samples)
    assert [tuple(row[name] for name in stats.ARC_FIELDS) for row in rows] == sorted([ARC_A, ARC_B, ARC_INV])
    row = next(row for row in rows if row["related"] == "B")
    delays = [sample[ARC_B] for sample in samples]
    assert row["samples"] == SAMPLES
    assert row["mean_ns"] == pytest.approx(numpy.mean(delays))
    assert row["sigma_ns"] == pytest.approx(numpy.std(delays, ddof=1))
    assert row["sigma_over_mean"] == pytest.approx(row["sigma_ns"] / row["mean_ns"])


def test_arc_table_ignores_chains_in_the_same_sample():
    assert stats.arc_table(merged(arcs(), chain(0.05, 0.04))) == stats.arc_table(arcs())


def test_arc_table_names_a_missing_arc():
    samples = arcs()
    del samples[2][ARC_B]
    with pytest.raises(StatsError, match=r"sample 2 .*'B'"):
        stats.arc_table(samples)


def test_arc_table_refuses_an_arc_sample_0_lacks():
    samples = arcs()
    samples[1][(XNOR, "A", "Y", "B", "fall", "rise")] = 0.03
    with pytest.raises(StatsError, match="sample 1"):
        stats.arc_table(samples)


@pytest.mark.parametrize("samples", [
    [{ARC_A: 0.03}],
    [{(XNOR, "A", "Y", "!B", "up", "fall"): 0.03}, {(XNOR, "A", "Y", "!B", "up", "fall"): 0.031}],
    [{("odd", "key", "shape"): 0.03}, {("odd", "key", "shape"): 0.03}],
])
def test_arc_table_refuses(samples):
    with pytest.raises(StatsError):
        stats.arc_table(samples)


# chains

def test_chain_derates_by_hand():
    arrivals = {"rise": [[1.0, 2.0], [1.1, 2.2], [0.9, 1.8]], "fall": [[1.0, 2.0], [1.0, 2.1], [1.0, 1.9]]}
    samples = [{(XNOR, edge): arrivals[edge][index] for edge in arrivals} for index in range(3)]
    derates = stats.chain_derates(samples)[XNOR]
    assert derates["rise"][1].late == pytest.approx(1.3)
    assert derates["rise"][2].early == pytest.approx(0.7)
    assert derates["fall"][1].sigma_ns == 0.0
    assert derates["fall"][2].late == pytest.approx(1.15)


def test_chain_derates_bound_by_one():
    for edges in stats.chain_derates(chain(0.06, 0.02)).values():
        for derates in edges.values():
            for value in derates.values():
                assert value.early <= 1.0 <= value.late


def test_chain_refuses_one_launch_edge():
    samples = [{key: value for key, value in sample.items() if key[1] == "rise"} for sample in chain(0.05, 0.05)]
    with pytest.raises(StatsError, match="no fall launch"):
        stats.chain_derates(samples)


@pytest.mark.parametrize("arrivals", [[0.03, 0.03, 0.09], [0.0, 0.03, 0.06], [0.03, 0.06]])
def test_chain_refuses_bad_arrivals(arrivals):
    samples = chain(0.05, 0.05, depth=3)
    samples[4][(XNOR, "rise")] = arrivals
    with pytest.raises(StatsError):
        stats.chain_derates(samples)


@pytest.mark.parametrize("rise, fall, edge", [(0.06, 0.02, "rise"), (0.02, 0.06, "fall")])
def test_aocv_takes_the_worse_edge(rise, fall, edge):
    samples = chain(rise, fall)
    per_edge = stats.chain_derates(samples)[XNOR][edge]
    table = stats.aocv_tables(samples)[XNOR]
    for depth in range(1, 7):
        assert table["late"][depth] == per_edge[depth].late
        assert table["early"][depth] == per_edge[depth].early
        assert table["late_edge"][depth] == edge
        assert table["early_edge"][depth] == edge


def test_worse_edge_picks_early_and_late_apart():
    assert stats.worse_edge({"rise": {1: (0.90, 1.10)}, "fall": {1: (0.95, 1.05)}})[1] == {
        "early": (0.90, "rise"), "late": (1.10, "rise")}
    assert stats.worse_edge({"rise": {1: (0.95, 1.05)}, "fall": {1: (0.90, 1.10)}})[1] == {
        "early": (0.90, "fall"), "late": (1.10, "fall")}
    assert stats.worse_edge({"rise": {1: (0.95, 1.10)}, "fall": {1: (0.90, 1.05)}})[1] == {
        "early": (0.90, "fall"), "late": (1.10, "rise")}
    assert stats.worse_edge({"rise": {1: (0.90, 1.05)}, "fall": {1: (0.95, 1.10)}})[1] == {
        "early": (0.90, "rise"), "late": (1.10, "fall")}
    assert stats.worse_edge({"rise": {1: (0.9, 1.1)}, "fall": {1: (0.9, 1.1)}})[1] == {
        "early": (0.9, "rise"), "late": (1.1, "rise")}


def test_worse_edge_refuses_unequal_depths():
    with pytest.raises(StatsError):
        stats.worse_edge({"rise": {1: (0.9, 1.1)}, "fall": {2: (0.9, 1.1)}})


# ring

def test_ring_sums_the_two_launch_edges():
    samples = [{(XNOR, "rise"): [rise], (XNOR, "fall"): [fall]} for rise, fall in ((1.0, 1.0), (1.1, 0.9), (0.9, 1.1))]
    ring = stats.ring_derates(samples)[XNOR][1]
    assert ring.mean_ns == pytest.approx(2.0)
    assert ring.early == pytest.approx(1.0) and ring.late == pytest.approx(1.0)


def test_ring_is_below_the_single_edge():
    samples = chain(0.05, 0.05, samples=400)
    ring = stats.ring_tables(samples)[XNOR]
    aocv = stats.aocv_tables(samples)[XNOR]
    for depth in range(1, 7):
        assert 1.0 < ring["late"][depth] < aocv["late"][depth]
        assert aocv["early"][depth] < ring["early"][depth] < 1.0
    single = stats.chain_derates(samples)[XNOR]["rise"][1].sigma_over_mean
    assert stats.ring_derates(samples)[XNOR][1].sigma_over_mean == pytest.approx(single / math.sqrt(2), rel=0.2)


# fit

def test_fit_needs_four_depths():
    assert stats.fit_ratio([1, 2, 3], [0.05, 0.04, 0.03]) is None
    assert stats.fit_ratio([1, 2, 3, 3], [0.05, 0.04, 0.03, 0.03]) is None
    assert stats.fit_ratio([1, 2, 3, 4], [0.05, 0.04, 0.03, 0.028]) is not None


def test_fit_exact_data():
    depths = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10]
    result = stats.fit_ratio(depths, [0.031 / math.sqrt(d) + 0.0042 for d in depths])
    assert result.a == pytest.approx(0.031, abs=1e-9)
    assert result.b == pytest.approx(0.0042, abs=1e-9)


def test_fit_growing_ratio_sets_a_to_zero():
    depths = [1, 2, 3, 4, 5]
    ratios = [0.01 + 0.001 * d for d in depths]
    x = 1.0 / numpy.sqrt(depths)
    free = numpy.polyfit(x, ratios, 1)
    assert free[0] < 0.0
    result = stats.fit_ratio(depths, ratios)
    weight = 1.0 / numpy.array(ratios) ** 2
    assert result.a == 0.0
    assert result.b == pytest.approx(float(weight @ numpy.array(ratios) / weight.sum()), abs=1e-12)


def test_fit_negative_intercept_sets_b_to_zero():
    depths = [1, 2, 4, 8, 10]
    ratios = [0.05 / math.sqrt(d) - 0.005 for d in depths]
    x = 1.0 / numpy.sqrt(depths)
    assert numpy.polyfit(x, ratios, 1)[1] < 0.0
    result = stats.fit_ratio(depths, ratios)
    weight = 1.0 / numpy.array(ratios) ** 2
    assert result.b == 0.0
    assert result.a == pytest.approx(float((weight * x) @ numpy.array(ratios) / ((weight * x) @ x)), abs=1e-12)


def test_fit_weights_relative_residuals():
    # a noisy shallow depth moves the plain fit far more than the relative one
    depths = list(range(1, 11))
    ratios = [0.036 / math.sqrt(d) for d in depths]
    ratios[0] = 0.06
    result = stats.fit_ratio(depths, ratios)
    assert result.a / math.sqrt(11) + result.b == pytest.approx(0.036 / math.sqrt(11), rel=0.15)
    plain = numpy.linalg.lstsq(numpy.column_stack([1 / numpy.sqrt(depths), numpy.ones(10)]), ratios, rcond=None)[0]
    assert abs(plain[0] / math.sqrt(11) + max(plain[1], 0.0) - 0.036 / math.sqrt(11)) > \
        abs(result.a / math.sqrt(11) + result.b - 0.036 / math.sqrt(11))


def test_fit_refuses_bad_input():
    with pytest.raises(StatsError):
        stats.fit_ratio([1, 2, 3, 4], [0.05, 0.04, 0.03])
    with pytest.raises(StatsError):
        stats.fit_ratio([1, 2, 3, 4], [0.05, 0.04, -0.03, 0.02])
    with pytest.raises(StatsError):
        stats.fit_ratio([0, 2, 3, 4], [0.05, 0.04, 0.03, 0.02])


def test_derate_beyond_the_measured_depth():
    measured = stats.chain_derates(chain(0.05, 0.05, depth=3))[XNOR]["rise"]
    assert stats.derate_at(3, measured, None) == (measured[3].early, measured[3].late)
    with pytest.raises(StatsError, match="beyond the measured depth 3 and there is no fit"):
        stats.derate_at(4, measured, None)
    fit = stats.Fit(0.03, 0.002)
    early, late = stats.derate_at(11, measured, fit)
    assert late == pytest.approx(1.0 + 3.0 * (0.03 / math.sqrt(11) + 0.002))
    assert early == pytest.approx(1.0 - 3.0 * (0.03 / math.sqrt(11) + 0.002))
    for depth in (0, -1, 2.5, True):
        with pytest.raises(StatsError):
            stats.derate_at(depth, measured, fit)


def test_tables_refuse_a_fitted_depth_from_three_depths():
    samples = chain(0.05, 0.04, depth=3)
    assert stats.aocv_tables(samples)[XNOR]["depths"] == [1, 2, 3]
    with pytest.raises(StatsError, match="no fit"):
        stats.aocv_tables(samples, extra_depths=[11])
    with pytest.raises(StatsError, match="no fit"):
        stats.ring_tables(samples, extra_depths=[11])


def test_tables_extend_four_depths_by_the_fit():
    samples = chain(0.05, 0.03, depth=4)
    table = stats.aocv_tables(samples, extra_depths=[11])[XNOR]
    assert table["depths"] == [1, 2, 3, 4, 11]
    ratio = table["fit"][table["late_edge"][11]].ratio(11)
    assert table["late"][11] == pytest.approx(1.0 + 3.0 * ratio)
    assert table["early"][11] == pytest.approx(1.0 - 3.0 * max(fit.ratio(11) for fit in table["fit"].values()))
    ring = stats.ring_tables(samples, extra_depths=[11])[XNOR]
    assert ring["late"][11] == pytest.approx(1.0 + 3.0 * ring["fit"].ratio(11))


# files

def pocv_rows():
    return stats.arc_table(arcs())


def aocv_data():
    return merged(chain(0.05, 0.03), chain(0.02, 0.04, cell=INV, seed=8))


def test_pocv_round_trip(tmp_path):
    path = tmp_path / "pocv.csv"
    rows = pocv_rows()
    stats.write_pocv(path, rows, header())
    assert stats.read_header(path) == header()
    back = stats.read_pocv(path)
    assert len(back) == len(rows)
    for row, read in zip(rows, back):
        for name in stats.ARC_FIELDS + ("samples",):
            assert read[name] == row[name]
        for name in ("mean_ns", "sigma_ns", "sigma_over_mean"):
            assert read[name] == pytest.approx(row[name], rel=1e-7)


def test_ocvm_round_trip(tmp_path):
    path = tmp_path / "pocv.ocvm"
    rows = pocv_rows()
    stats.write_ocvm(path, rows, header(), library="sky130_fd_sc_hd__tt_025C_1v80")
    text = path.read_text()
    assert "object_spec: sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__xnor2_1" in text
    back = stats.read_ocvm(path)
    assert [tuple(entry[name] for name in stats.ARC_FIELDS) for entry in back] == \
        [tuple(row[name] for name in stats.ARC_FIELDS) for row in rows]
    for row, entry in zip(rows, back):
        assert entry["rf_type"] == row["out_edge"]
        assert entry["coefficient"] == pytest.approx(row["sigma_over_mean"], rel=1e-7)


def test_aocv_round_trip(tmp_path):
    path = tmp_path / "aocv.txt"
    tables = stats.aocv_tables(aocv_data(), extra_depths=[11, 13])
    stats.write_aocv(path, tables, header())
    back = stats.read_aocv(path)
    assert sorted(back) == sorted(tables)
    for cell, table in tables.items():
        for kind in ("early", "late"):
            assert list(back[cell][kind]) == [1, 2, 3, 4, 5, 6, 11, 13]
            for depth, value in table[kind].items():
                assert back[cell][kind][depth] == pytest.approx(value, rel=1e-7)


def test_ring_round_trip(tmp_path):
    path = tmp_path / "ring_derate.txt"
    tables = stats.ring_tables(aocv_data(), extra_depths=[11])
    stats.write_ring(path, tables, header())
    back = stats.read_ring(path)
    assert sorted(back) == sorted(tables)
    for cell, table in tables.items():
        for kind in ("early", "late"):
            assert back[cell][kind] == pytest.approx(table[kind], rel=1e-7)


def test_files_without_a_fit(tmp_path):
    samples = chain(0.05, 0.03, depth=3)
    stats.write_aocv(tmp_path / "aocv.txt", stats.aocv_tables(samples), header())
    stats.write_ring(tmp_path / "ring_derate.txt", stats.ring_tables(samples), header())
    assert "none (3 depths, 4 needed)" in (tmp_path / "aocv.txt").read_text()
    assert list(stats.read_aocv(tmp_path / "aocv.txt")[XNOR]["late"]) == [1, 2, 3]
    assert list(stats.read_ring(tmp_path / "ring_derate.txt")[XNOR]["early"]) == [1, 2, 3]


def chain_rows():
    return stats.chain_rows(aocv_data(), {XNOR: ("A", "Y", "!B"), INV: ("A", "Y", "")})


def test_chain_round_trip(tmp_path):
    path = tmp_path / "chain.csv"
    rows = chain_rows()
    stats.write_chain(path, rows, header())
    back = stats.read_chain(path)
    assert [(row["cell"], row["launch"], row["depth"], row["when"]) for row in back] == \
        [(row["cell"], row["launch"], row["depth"], row["when"]) for row in rows]
    for row, read in zip(rows, back):
        for name in ("mean_ns", "sigma_ns", "stage_sigma_ns"):
            assert read[name] == pytest.approx(row[name], rel=1e-7)


def test_chain_rows_by_hand():
    samples = [{(XNOR, "rise"): [0.1 + d, 0.25 + d], (XNOR, "fall"): [0.1, 0.2]} for d in (0.0, 0.01, 0.02)]
    rows = {(row["launch"], row["depth"]): row for row in stats.chain_rows(samples, {XNOR: ("A", "Y", "!B")})}
    assert rows[("rise", 2)]["mean_ns"] == pytest.approx(0.26) and rows[("rise", 2)]["sigma_ns"] == pytest.approx(0.01)
    # the second stage adds 0.15 ns to every sample, so its own share does not vary
    assert rows[("rise", 2)]["stage_sigma_ns"] == pytest.approx(0.0, abs=1e-12)
    assert rows[("rise", 1)]["stage_sigma_ns"] == pytest.approx(0.01)
    with pytest.raises(StatsError, match="condition is not given"):
        stats.chain_rows(samples, {})


def test_chain_reader_refuses(tmp_path):
    path, _ = written(tmp_path)["chain.csv"]
    original = path.read_text()
    line = original.splitlines()[5]
    fields = line.split(",")
    cases = [
        ",".join(fields[:4] + ["up"] + fields[5:]),
        ",".join(fields[:5] + ["0"] + fields[6:]),
        ",".join(fields[:8] + ["-" + fields[8]] + fields[9:]),
        ",".join(fields[:9] + ["-0.001"]),
        ",".join(fields[:6] + ["7"] + fields[7:]),
        line + ",0.1",
        line + "\n" + line,
    ]
    for case in cases:
        path.write_text(original.replace(line, case, 1))
        with pytest.raises(StatsError):
            stats.read_chain(path)


def test_writer_refuses_a_sample_count_unlike_the_header(tmp_path):
    with pytest.raises(StatsError):
        stats.write_pocv(tmp_path / "pocv.csv", pocv_rows(), header(samples=SAMPLES + 1))


def written(tmp_path):
    files = {
        "pocv.csv": (stats.write_pocv, stats.read_pocv, pocv_rows()),
        "pocv.ocvm": (stats.write_ocvm, stats.read_ocvm, pocv_rows()),
        "aocv.txt": (stats.write_aocv, stats.read_aocv, stats.aocv_tables(aocv_data())),
        "ring_derate.txt": (stats.write_ring, stats.read_ring, stats.ring_tables(aocv_data())),
        "chain.csv": (stats.write_chain, stats.read_chain, chain_rows()),
    }
    result = {}
    for name, (writer, reader, data) in files.items():
        writer(tmp_path / name, data, header())
        result[name] = (tmp_path / name, reader)
    return result


def garble(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


@pytest.mark.parametrize("name", ["pocv.csv", "pocv.ocvm", "aocv.txt", "ring_derate.txt", "chain.csv"])
def test_readers_refuse_missing_and_garbled_files(tmp_path, name):
    path, reader = written(tmp_path)[name]
    with pytest.raises(StatsError, match="cannot read"):
        reader(tmp_path / "absent")
    original = path.read_text()
    for line in original.splitlines()[:4]:
        path.write_text(original.replace(line + "\n", "", 1))
        with pytest.raises(StatsError, match="header line"):
            reader(path)
    path.write_bytes(b"\x00\xff\xfe garbage")
    with pytest.raises(StatsError):
        reader(path)
    path.write_text(original[:len(original) // 2])
    with pytest.raises(StatsError):
        reader(path)
    path.write_text(original[:-2])
    with pytest.raises(StatsError, match="cut short"):
        reader(path)
    path.write_text("")
    with pytest.raises(StatsError):
        reader(path)


def test_pocv_reader_refuses(tmp_path):
    path, _ = written(tmp_path)["pocv.csv"]
    original = path.read_text()
    line = original.splitlines()[5]
    fields = line.split(",")
    cases = [
        line.replace(fields[7], "fast"),
        line.replace(fields[7], "nan"),
        line + ",0.1",
        ",".join(fields[:-1]),
        line.replace(f",{SAMPLES},", f",{SAMPLES - 1},"),
        line.replace(fields[8], "0.5"),
        line.replace(",fall,", ",down,", 1),
    ]
    for case in cases:
        path.write_text(original.replace(line, case))
        with pytest.raises(StatsError):
            stats.read_pocv(path)
    path.write_text(original.replace("sigma_ns,", "sigma,"))
    with pytest.raises(StatsError, match="column line"):
        stats.read_pocv(path)
    path.write_text(original + line + "\n")
    with pytest.raises(StatsError, match="twice"):
        stats.read_pocv(path)


def test_ocvm_reader_refuses(tmp_path):
    path, _ = written(tmp_path)["pocv.ocvm"]
    original = path.read_text()
    cases = [
        ("coefficient: 0", "coefficient: -0"),
        ("coefficient: 0", "coefficient: x0"),
        ("ocvm_type: pocvm", "ocvm_type: aocvm"),
        ("rf_type: fall\n", "rf_type: rise\n"),
        ("version: 4.0", "version: 3.0"),
        ("delay_type: cell\n", ""),
        ("# arc ", "# ark "),
        ("object_spec: */", "object_spec: "),
        ("coefficient:", "coefficient"),
    ]
    for old, new in cases:
        path.write_text(original)
        garble(path, old, new)
        with pytest.raises(StatsError):
            stats.read_ocvm(path)


def test_aocv_reader_refuses(tmp_path):
    path, _ = written(tmp_path)["aocv.txt"]
    original = path.read_text()
    early = next(line for line in original.splitlines() if line.startswith("table: 0."))
    late = next(line for line in original.splitlines() if line.startswith("table: 1."))
    cases = [
        (early, early.replace("table: 0.", "table: 1.1", 1)),
        (late, late.replace("table: 1.", "table: 0.9", 1)),
        (early, early + " 0.9"),
        (early, early.replace("table: 0.", "table: zero", 1)),
        ("depth: 1 2 3", "depth: 2 1 3"),
        ("derate_type: early", "derate_type: late"),
        ("derate_type: early", "derate_type: worst"),
        ("version: 1.0", "version: 2.0"),
        ("object_type: lib_cell\n", ""),
        ("rf_type: rise fall", "rf_type: rise"),
    ]
    for old, new in cases:
        path.write_text(original)
        garble(path, old, new)
        with pytest.raises(StatsError):
            stats.read_aocv(path)


def test_ring_reader_refuses(tmp_path):
    path, _ = written(tmp_path)["ring_derate.txt"]
    original = path.read_text()
    early = next(line for line in original.splitlines() if line.startswith("early "))
    late = next(line for line in original.splitlines() if line.startswith("late "))
    cases = [
        (early, early.replace("early 0.", "early 1.1", 1)),
        (late, late.replace("late 1.", "late 0.9", 1)),
        (late, late + " 1.01"),
        (late, late.replace("late 1.", "late one", 1)),
        (early + "\n", ""),
        ("cell ", "cel "),
        ("depth 1 2", "depth 2 2"),
    ]
    for old, new in cases:
        path.write_text(original)
        garble(path, old, new)
        with pytest.raises(StatsError):
            stats.read_ring(path)
