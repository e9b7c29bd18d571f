# LVF sigma tables

Written by `python -m uvoc.stats.lvf_report` at commit 6160fbde1511 from the stored runs of `the commands of its Runs section at tt_025C_1v80`. Each figure below comes from the project's own ngspice runs and OpenSTA 3.1.

The LVF runs and proofs were last run at commits 8777f87df987, c9f5797e84ff, dc39e1ad5032, where a sample stored under the key of the same deck is taken from the store and not measured again. Bounded figures missed: 1. A cell whose tables miss a proof at a corner is written there without sigma tables, and stands in `signoff/pending` by name.

## Sigma over mean

Per cell and corner, over every timing group, edge and sigma point: the delay sigma over the mean delay where the mean delay is positive, and the slew sigma over the mean slew. The CPU time is the ngspice CPU of the `uvoc mc --lvf` runs that measured the samples. A cell that the documents' bench leaves out of a corner's library ships no tables there and has no proofs below.

| corner | cell | in the library | sigma tables | groups and edges | samples (seed) | delay sigma/mean, median | largest | largest at | slew sigma/mean, median | largest | ngspice CPU (s) | wall time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | yes | written | 2 | 100 (28) | 0.0410 | 0.8279 | A->Y when 1 fall, 0.466527 ns, 0.0005 pF, mean 13.4 ps | 0.0245 | 0.0416 | 29.1 | 16.3 |
| tt_025C_1v80 | xnor2_1 | yes | left out | 8 | 100 (28) | 0.0318 | 1.568e+04 | B->Y when !A fall, 1.5 ns, 0.0005 pF, mean 0.00241 ps | 0.0191 | 0.0365 | 233.0 | 119.8 |

The samples took 262.1 s of ngspice CPU in all. Where the mean delay nears zero (a slow input into a light load), sigma over mean grows without bound, so the largest is given with its point and mean delay.

## Cells without sigma tables

A cell holds the tables of all its groups or of none, so a cell whose tables miss any proof at a corner is written at that corner without them (`without_sigma.txt` beside the split files, which `uvoc write` and `uvoc check` read).

| corner | cell | proof | figure | run |
|---|---|---|---|---|
| tt_025C_1v80 | xnor2_1 | between the indices | delay sigma between the indices, A->Y when !B fall output, first interval (0.122474 ns, 1.138 fF): OpenSTA 4.797 ps against 3.667 ps fresh (seed 1028), +30.8% (bound 30%) | `python -m uvoc.stats.lvf_proofs points --cells tests/cases/lvf/cells.txt --cells tests/cases/mc.txt --seed 1028 --samples 100 --jobs 2` at dc39e1ad5032 |

## Chain in POCV mode

OpenSTA's late and early arrival of the 11-stage chain against the fresh Monte Carlo run of that chain, per launch edge. Bound: 0.02 of the derate and 30% of its excess. The chain is timed on the library as written with every cell's tables, before the tables of a cell whose proofs miss are removed.

At tt_025C_1v80, xnor2_1 is written without sigma tables, so its chain proof was run on tables that the shipped library does not carry.

| corner | chain | fresh run | launch | arrival | derate, OpenSTA | derate, Monte Carlo | difference | excess error | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 A->Y when 1 | seed 1028, 100 samples | rise | late | 1.0320 | 1.0383 | -0.0062 | -16.2% | pass |
| tt_025C_1v80 | inv_1 A->Y when 1 | seed 1028, 100 samples | rise | early | 0.9680 | 0.9617 | +0.0062 | -16.2% | pass |
| tt_025C_1v80 | inv_1 A->Y when 1 | seed 1028, 100 samples | fall | late | 1.0300 | 1.0315 | -0.0015 | -4.9% | pass |
| tt_025C_1v80 | inv_1 A->Y when 1 | seed 1028, 100 samples | fall | early | 0.9700 | 0.9685 | +0.0015 | -4.9% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when !B | seed 1007, 100 samples | rise | late | 1.0360 | 1.0304 | +0.0055 | +18.2% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when !B | seed 1007, 100 samples | rise | early | 0.9640 | 0.9696 | -0.0055 | +18.2% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when !B | seed 1007, 100 samples | fall | late | 1.0323 | 1.0295 | +0.0028 | +9.4% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when !B | seed 1007, 100 samples | fall | early | 0.9677 | 0.9705 | -0.0028 | +9.4% | pass |

## Between the indices

OpenSTA's sigma on one stage at a grid point halfway through the first and through the last interval of both sigma axes, against a fresh 100-sample run there. The delay sigma is bounded by 30%. The slew sigma is given beside it and is not bounded, and a slew sigma over 30% stands in `signoff/pending` as the listed miss `lvf:transition-sigma-between-indices`.

| corner | cell | group | place | slew (ns) | load (pF) | output | table | OpenSTA (ps) | fresh (ps) | error | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | A->Y when 1 | first interval | 0.122474 | 0.00189271 | rise | delay | 2.076 | 1.645 | +26.2% | pass |
| tt_025C_1v80 | inv_1 | A->Y when 1 | first interval | 0.122474 | 0.00189271 | rise | transition | 0.893 | 0.410 | +118.2% | not bounded, over 30% |
| tt_025C_1v80 | inv_1 | A->Y when 1 | first interval | 0.122474 | 0.00189271 | fall | delay | 3.382 | 4.250 | -20.4% | pass |
| tt_025C_1v80 | inv_1 | A->Y when 1 | first interval | 0.122474 | 0.00189271 | fall | transition | 0.555 | 0.520 | +6.7% | not bounded, within 30% |
| tt_025C_1v80 | inv_1 | A->Y when 1 | last interval | 0.863057 | 0.0254232 | rise | delay | 15.101 | 12.552 | +20.3% | pass |
| tt_025C_1v80 | inv_1 | A->Y when 1 | last interval | 0.863057 | 0.0254232 | rise | transition | 8.416 | 4.731 | +77.9% | not bounded, over 30% |
| tt_025C_1v80 | inv_1 | A->Y when 1 | last interval | 0.863057 | 0.0254232 | fall | delay | 25.102 | 30.858 | -18.7% | pass |
| tt_025C_1v80 | inv_1 | A->Y when 1 | last interval | 0.863057 | 0.0254232 | fall | transition | 5.227 | 5.247 | -0.4% | not bounded, within 30% |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | first interval | 0.122474 | 0.00113824 | rise | delay | 2.403 | 2.235 | +7.5% | pass |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | first interval | 0.122474 | 0.00113824 | rise | transition | 1.114 | 0.999 | +11.4% | not bounded, within 30% |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | first interval | 0.122474 | 0.00113824 | fall | delay | 4.797 | 3.667 | +30.8% | miss |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | first interval | 0.122474 | 0.00113824 | fall | transition | 0.762 | 0.508 | +50.1% | not bounded, over 30% |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | last interval | 0.863057 | 0.00966352 | rise | delay | 11.838 | 11.549 | +2.5% | pass |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | last interval | 0.863057 | 0.00966352 | rise | transition | 4.341 | 3.383 | +28.3% | not bounded, within 30% |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | last interval | 0.863057 | 0.00966352 | fall | delay | 29.046 | 23.251 | +24.9% | pass |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | last interval | 0.863057 | 0.00966352 | fall | transition | 3.092 | 2.021 | +53.0% | not bounded, over 30% |

## Bench point

The delay sigma of the tables at the documents' bench point of each arc and edge against `pocv.csv` of a `uvoc mc` run. Bound: 30%.

| corner | arc and edge | run | slew (ns) | load (pF) | LVF (ps) | pocv.csv (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 A->Y when 1 fall/rise | seed 1028 | 0.009765 | 0.006537 | 1.694 | 1.761 | -3.8% | pass |
| tt_025C_1v80 | inv_1 A->Y when 1 rise/fall | seed 1028 | 0.02556 | 0.005572 | 1.577 | 1.487 | +6.0% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when !B fall/rise | seed 7 | 0.03631 | 0.01194 | 4.812 | 4.573 | +5.2% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when B rise/rise | seed 7 | 0.1221 | 0.01194 | 5.802 | 5.133 | +13.0% | pass |
| tt_025C_1v80 | xnor2_1 B->Y when !A fall/rise | seed 7 | 0.03809 | 0.01051 | 4.397 | 5.108 | -13.9% | pass |
| tt_025C_1v80 | xnor2_1 B->Y when A rise/rise | seed 7 | 0.1115 | 0.01051 | 4.892 | 4.485 | +9.1% | pass |

## Separately written deck

The group and sigma point whose two edges' delay sigmas differ most, over the cells that carry sigma tables in the corner's library as written before any are removed, against 100 samples of a deck written apart from uvoc's deck code (`tests/cases/lvf/sigma_deck.sp`). The edges must differ by 1.6 times or more. Bound: 30%.

| corner | group | slew (ns) | load (pF) | edges apart | output | deck (ps) | LVF (ps) | error | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | xnor2_1 A->Y when !B | 0.466527 | 0.0005 | 2.788 | rise | 6.180 | 5.588 | -9.6% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when !B | 0.466527 | 0.0005 | 2.788 | fall | 13.079 | 15.579 | +19.1% | pass |

## Runs

| figures | command | commit |
|---|---|---|
| tt_025C_1v80 inv_1 samples | `uvoc mc --lvf --cells tests/cases/lvf/cells.txt --samples 100 --seed 28 --jobs 2` | c9f5797e84ff |
| tt_025C_1v80 inv_1 bench point | `python -m uvoc.stats.lvf_proofs bench --mc build/mc/tt_025C_1v80/fresh_inv_1` | dc39e1ad5032 |
| tt_025C_1v80 inv_1 chain | `python -m uvoc.stats.chain --fresh build/mc/tt_025C_1v80/fresh_inv_1 --depth 11` | dc39e1ad5032 |
| tt_025C_1v80 inv_1 points | `python -m uvoc.stats.lvf_proofs points --cells tests/cases/lvf/cells.txt --cells tests/cases/mc.txt --seed 1028 --samples 100 --jobs 2` | dc39e1ad5032 |
| tt_025C_1v80 xnor2_1 samples | `uvoc mc --lvf --cells tests/cases/mc.txt --samples 100 --seed 28 --jobs 2` | 8777f87df987 |
| tt_025C_1v80 xnor2_1 bench point | `python -m uvoc.stats.lvf_proofs bench --mc build/mc/tt_025C_1v80/seed7` | dc39e1ad5032 |
| tt_025C_1v80 xnor2_1 chain | `python -m uvoc.stats.chain --fresh build/mc/tt_025C_1v80/fresh --depth 11` | dc39e1ad5032 |
| tt_025C_1v80 xnor2_1 points | `python -m uvoc.stats.lvf_proofs points --cells tests/cases/lvf/cells.txt --cells tests/cases/mc.txt --seed 1028 --samples 100 --jobs 2` | dc39e1ad5032 |
| tt_025C_1v80 separate deck | `UVOC_LVF_CORNER=tt_025C_1v80 python -m pytest tests/test_lvf_second_deck.py` | dc39e1ad5032 |
| tt_025C_1v80 sigma tables written or left out | `python -m uvoc.stats.lvf_verdict cells --corner tt_025C_1v80 --cells tests/cases/lvf/cells.txt --cells tests/cases/mc.txt --command the release's LVF proof commands on inv_1 and xnor2_1` | 3048e191d2ba |
