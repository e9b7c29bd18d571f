import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from uvoc import decks, kit
from uvoc.char import bench
from uvoc.logic import cell
from uvoc.ring import build
from uvoc.stats import mc
from uvoc.liberty import read

CORNER = kit.parse_corner("tt_025C_1v80")
XNOR = "sky130_fd_sc_hd__xnor2_1"
FINE = {"options": decks.CHARACTERISATION_OPTIONS, "max_step_ns": 0.0005}
RING_TOLERANCE = 0.001
CHAIN_TOLERANCE = 0.005
DEPTH = 11


def both(first, second):
    with ThreadPoolExecutor(2) as pool:
        return [job.result() for job in [pool.submit(first), pool.submit(second)]]


@pytest.mark.parametrize("stages", [3, 11])
def test_ring_period_at_the_sample_step(tmp_path, stages):
    view = cell.load(XNOR)
    usage = {}
    coarse, crossings = build.simulate_ring(view, CORNER, stages, {"B": 0}, str(tmp_path / "coarse"), usage=usage)

    # the fine run stops just past the coarse run's last crossing
    fine, _ = build.simulate_ring(view, CORNER, stages, {"B": 0}, str(tmp_path / "fine"),
                                  stop_ns=crossings[-1] * 1.05, **FINE)
    print(f"{stages} stages: {1000 * coarse:.3f} ps at {1000 * decks.SAMPLE_MAX_STEP_NS:g} ps "
          f"({decks.SAMPLE_OPTIONS}), {1000 * fine:.3f} ps at 0.5 ps; "
          f"setup {usage['setup']:.2f} s, transient {usage['transient']:.2f} s")
    assert coarse == pytest.approx(fine, rel=RING_TOLERANCE)


@pytest.mark.built
def test_chain_arrival_and_bench_delays_at_the_sample_step(tmp_path):
    liberty = read.read_corner(os.path.join("build", "lib", CORNER.name, "*.lib"), CORNER)[XNOR]
    header = kit.kit_header(kit.header_liberty(CORNER))
    plan = mc.plan_cell(XNOR, CORNER, liberty, list(range(1, DEPTH + 1)), True)
    seed = mc.deck_seed(7, 0)

    def simulate(part, folder, **transient):
        return lambda: mc.simulate_part(plan, part, CORNER, header, liberty, seed, 0, str(tmp_path / folder),
                                        **transient)

    chain = ([], True)
    coarse, fine = both(simulate(chain, "chain"), simulate(chain, "chain_fine", **FINE))
    for launch in bench.EDGES:
        arrival, reference = coarse[(XNOR, launch)][-1], fine[(XNOR, launch)][-1]
        print(f"{launch} launch, depth {DEPTH}: {1000 * arrival:.3f} ps against {1000 * reference:.3f} ps at 0.5 ps")
        assert arrival == pytest.approx(reference, rel=CHAIN_TOLERANCE)

    first = (plan.parts[0][0], False)
    coarse, fine = both(simulate(first, "bench"), simulate(first, "bench_fine", **FINE))
    assert coarse.keys() == fine.keys() and coarse
    for key, delay in coarse.items():
        assert delay == pytest.approx(fine[key], rel=CHAIN_TOLERANCE), key
