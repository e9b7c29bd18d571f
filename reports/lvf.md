# LVF sigma tables

Written by `python -m uvoc.stats.lvf_report` at commit 8bb4e4b2f8c0 from the stored runs of `scripts/release `. Each figure below comes from the project's own ngspice runs and OpenSTA 3.1.

The LVF runs and proofs were last run at commit 8bb4e4b2f8c0, where a sample stored under the key of the same deck is taken from the store and not measured again. Bounded figures missed: 14. A cell whose tables miss a proof at a corner is written there without sigma tables, and stands in `signoff/pending` by name.

## Sigma over mean

Per cell and corner, over every timing group, edge and sigma point: the delay sigma over the mean delay where the mean delay is positive, and the slew sigma over the mean slew. The CPU time is the ngspice CPU of the `uvoc mc --lvf` runs that measured the samples. A cell that the documents' bench leaves out of a corner's library ships no tables there and has no proofs below.

| corner | cell | in the library | sigma tables | groups and edges | samples (seed) | delay sigma/mean, median | largest | largest at | slew sigma/mean, median | largest | ngspice CPU (s) | wall time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | a221oi_1 | yes | left out | 42 | 100 (28) | 0.0392 | 0.6862 | B1->Y when !A1&A2&B2&!C1 fall, 1.5 ns, 0.0005 pF, mean 58.2 ps | 0.0132 | 0.0566 | 1436.0 | 231.8 |
| tt_025C_1v80 | mux2i_2 | yes | written | 12 | 100 (28) | 0.0265 | 0.6552 | A1->Y when !A0&S fall, 1.5 ns, 0.0005 pF, mean 43.6 ps | 0.0124 | 0.0274 | 599.1 | 96.3 |
| tt_025C_1v80 | xnor2_1 | yes | left out | 8 | 100 (28) | 0.0318 | 1.568e+04 | B->Y when !A fall, 1.5 ns, 0.0005 pF, mean 0.00241 ps | 0.0191 | 0.0365 | 242.6 | 40.4 |
| tt_025C_1v80 | nand3b_4 | yes | written | 6 | 100 (28) | 0.0163 | 1.81 | B->Y when !A_N&C fall, 1.5 ns, 0.0005 pF, mean 9.44 ps | 0.0114 | 0.0161 | 439.9 | 72.2 |
| tt_025C_1v80 | o2bb2ai_1 | yes | written | 24 | 100 (28) | 0.0317 | 0.5918 | B1->Y when !A1_N&!A2_N&!B2 fall, 1.5 ns, 0.0005 pF, mean 61 ps | 0.0199 | 0.0384 | 630.0 | 104.0 |
| tt_025C_1v80 | fa_1 | yes | written | 36 | 100 (28) | 0.0360 | 0.4545 | CIN->SUM when !A&!B rise, 1.5 ns, 0.0005 pF, mean 155 ps | 0.0221 | 0.0473 | 2384.0 | 377.9 |
| tt_025C_1v80 | inv_1 | yes | written | 2 | 100 (28) | 0.0410 | 0.8279 | A->Y when 1 fall, 0.466527 ns, 0.0005 pF, mean 13.4 ps | 0.0245 | 0.0416 | 22.7 | 4.7 |
| tt_025C_1v80 | buf_1 | yes | left out | 2 | 100 (28) | 0.0493 | 0.7432 | A->X when 1 rise, 1.5 ns, 0.0005 pF, mean 71.4 ps | 0.0254 | 0.0604 | 31.9 | 6.4 |
| tt_025C_1v80 | nand2_1 | yes | written | 4 | 100 (28) | 0.0420 | 873.8 | B->Y when A fall, 1.5 ns, 0.0005 pF, mean 0.0419 ps | 0.0231 | 0.0423 | 51.5 | 10.0 |
| ss_n40C_1v60 | a221oi_1 | yes | left out | 42 | 100 (28) | 0.0409 | 0.8715 | C1->Y when !A1&!A2&!B1&!B2 fall, 5 ns, 0.0005 pF, mean 179 ps | 0.0225 | 0.0970 | 2314.4 | 387.2 |
| ss_n40C_1v60 | mux2i_2 | left out | - | 12 | 100 (28) | 0.0296 | 0.8735 | A0->Y when A1&!S fall, 5 ns, 0.0005 pF, mean 129 ps | 0.0204 | 0.0494 | 1089.5 | 171.8 |
| ss_n40C_1v60 | xnor2_1 | yes | left out | 8 | 100 (28) | 0.0379 | 0.4754 | B->Y when !A fall, 5 ns, 0.0005 pF, mean 364 ps | 0.0339 | 0.0492 | 363.7 | 60.0 |
| ss_n40C_1v60 | nand3b_4 | left out | - | 6 | 100 (28) | 0.0211 | 0.2689 | B->Y when !A_N&C fall, 5 ns, 0.0005 pF, mean 326 ps | 0.0185 | 0.0284 | 745.8 | 119.6 |
| ss_n40C_1v60 | o2bb2ai_1 | yes | written | 24 | 100 (28) | 0.0379 | 0.4925 | B2->Y when !A1_N&!A2_N&!B1 fall, 5 ns, 0.0005 pF, mean 354 ps | 0.0362 | 0.0528 | 1053.4 | 168.5 |
| ss_n40C_1v60 | fa_1 | yes | written | 36 | 100 (28) | 0.0466 | 0.2926 | B->SUM when !A&!CIN rise, 5 ns, 0.0005 pF, mean 1.13e+03 ps | 0.0406 | 0.0640 | 3446.5 | 540.4 |
| ss_n40C_1v60 | inv_1 | left out | - | 2 | 100 (28) | 0.0509 | 1.86 | A->Y when 1 fall, 5 ns, 0.0005 pF, mean 83.8 ps | 0.0355 | 0.0557 | 37.7 | 7.4 |
| ss_n40C_1v60 | buf_1 | yes | left out | 2 | 100 (28) | 0.0494 | 0.4205 | A->X when 1 rise, 5 ns, 0.0005 pF, mean 599 ps | 0.0485 | 0.0819 | 48.6 | 8.8 |
| ss_n40C_1v60 | nand2_1 | left out | - | 4 | 100 (28) | 0.0460 | 1.217 | A->Y when B fall, 5 ns, 0.0005 pF, mean 157 ps | 0.0372 | 0.0584 | 97.6 | 17.3 |
| ff_n40C_1v95 | a221oi_1 | yes | written | 42 | 100 (28) | 0.0316 | 53.64 | A1->Y when A2&!B1&!B2&!C1 fall, 1.5 ns, 0.0005 pF, mean 0.594 ps | 0.0120 | 0.0400 | 1159.9 | 188.6 |
| ff_n40C_1v95 | mux2i_2 | yes | written | 12 | 100 (28) | 0.0214 | 0.5965 | S->Y when A0&!A1 rise, 1.5 ns, 0.0005 pF, mean 51.7 ps | 0.0110 | 0.0249 | 474.9 | 77.3 |
| ff_n40C_1v95 | xnor2_1 | yes | left out | 8 | 100 (28) | 0.0277 | 11.77 | A->Y when B rise, 1.5 ns, 0.0005 pF, mean 2.72 ps | 0.0179 | 0.0288 | 205.1 | 34.3 |
| ff_n40C_1v95 | nand3b_4 | yes | written | 6 | 100 (28) | 0.0151 | 0.5151 | C->Y when !A_N&B fall, 1.5 ns, 0.0180663 pF, mean 32.5 ps | 0.0102 | 0.0229 | 418.6 | 65.1 |
| ff_n40C_1v95 | o2bb2ai_1 | yes | written | 24 | 100 (28) | 0.0278 | 50.97 | A2_N->Y when A1_N&B1&B2 rise, 1.5 ns, 0.0005 pF, mean 0.554 ps | 0.0177 | 0.0308 | 664.9 | 108.0 |
| ff_n40C_1v95 | fa_1 | yes | left out | 36 | 100 (28) | 0.0327 | 4.505 | CIN->SUM when !A&!B rise, 1.5 ns, 0.0005 pF, mean 13.6 ps | 0.0196 | 0.0437 | 1752.1 | 266.0 |
| ff_n40C_1v95 | inv_1 | yes | left out | 2 | 100 (28) | 0.0323 | 0.6444 | A->Y when 1 fall, 1.5 ns, 0.0108888 pF, mean 52.4 ps | 0.0218 | 0.0328 | 23.0 | 4.5 |
| ff_n40C_1v95 | buf_1 | yes | left out | 2 | 100 (28) | 0.0417 | 0.7519 | A->X when 1 rise, 1.5 ns, 0.00935082 pF, mean 58.8 ps | 0.0234 | 0.0476 | 28.5 | 5.1 |
| ff_n40C_1v95 | nand2_1 | left out | - | 4 | 100 (28) | 0.0341 | 0.8372 | A->Y when B fall, 0.282311 ns, 0.0005 pF, mean 8.6 ps | 0.0210 | 0.0340 | 51.5 | 9.0 |

The samples took 19813.4 s of ngspice CPU in all. Where the mean delay nears zero (a slow input into a light load), sigma over mean grows without bound, so the largest is given with its point and mean delay.

## Cells without sigma tables

A cell holds the tables of all its groups or of none, so a cell whose tables miss any proof at a corner is written at that corner without them (`without_sigma.txt` beside the split files, which `uvoc write` and `uvoc check` read).

| corner | cell | proof | figure | run |
|---|---|---|---|---|
| tt_025C_1v80 | a221oi_1 | between the indices | delay sigma between the indices, A2->Y when A1&B1&!B2&!C1 fall output, first interval (0.122474 ns, 1.745 fF): OpenSTA 5.168 ps against 3.792 ps fresh (seed 1028), +36.3% (bound 30%) | `python -m uvoc.stats.lvf_proofs points --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --seed 1028 --samples 100 --jobs 6` at 8bb4e4b2f8c0 |
| tt_025C_1v80 | buf_1 | bench point | delay sigma at the bench point, buf_1 A->X when 1 rise/rise (0.02793 ns, 5.21 fF): tables 3.059 ps against 2.109 ps in pocv.csv (seed 2028), +45.1% (bound 30%) | `python -m uvoc.stats.lvf_proofs bench --corner tt_025C_1v80 --mc build/mc/tt_025C_1v80/lvf_bench` at 8bb4e4b2f8c0 |
| tt_025C_1v80 | xnor2_1 | between the indices | delay sigma between the indices, A->Y when !B fall output, first interval (0.122474 ns, 1.138 fF): OpenSTA 4.797 ps against 3.667 ps fresh (seed 1028), +30.8% (bound 30%) | `python -m uvoc.stats.lvf_proofs points --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --seed 1028 --samples 100 --jobs 6` at 8bb4e4b2f8c0 |
| ss_n40C_1v60 | a221oi_1 | between the indices | delay sigma between the indices, A2->Y when A1&B1&!B2&!C1 fall output, first interval (0.151489 ns, 1.996 fF): OpenSTA 7.296 ps against 5.116 ps fresh (seed 1028), +42.6% (bound 30%) | `python -m uvoc.stats.lvf_proofs points --corner ss_n40C_1v60 --cells build/lib/ss_n40C_1v60/shipped.txt --seed 1028 --samples 100 --jobs 6` at 8bb4e4b2f8c0 |
| ss_n40C_1v60 | a221oi_1 | bench point | delay sigma at the bench point, a221oi_1 A2->Y when A1&!B1&!B2&!C1 rise/fall (0.2526 ns, 4.7 fF): tables 11.833 ps against 7.969 ps in pocv.csv (seed 2028), +48.5% (bound 30%) | `python -m uvoc.stats.lvf_proofs bench --corner ss_n40C_1v60 --mc build/mc/ss_n40C_1v60/lvf_bench` at 8bb4e4b2f8c0 |
| ss_n40C_1v60 | buf_1 | between the indices | delay sigma between the indices, A->X when 1 rise output, first interval (0.0793701 ns, 2.52 fF): OpenSTA 7.909 ps against 5.848 ps fresh (seed 1028), +35.3% (bound 30%) | `python -m uvoc.stats.lvf_proofs points --corner ss_n40C_1v60 --cells build/lib/ss_n40C_1v60/shipped.txt --seed 1028 --samples 100 --jobs 6` at 8bb4e4b2f8c0 |
| ss_n40C_1v60 | buf_1 | bench point | delay sigma at the bench point, buf_1 A->X when 1 rise/rise (0.04529 ns, 4.645 fF): tables 7.979 ps against 5.820 ps in pocv.csv (seed 2028), +37.1% (bound 30%) | `python -m uvoc.stats.lvf_proofs bench --corner ss_n40C_1v60 --mc build/mc/ss_n40C_1v60/lvf_bench` at 8bb4e4b2f8c0 |
| ss_n40C_1v60 | xnor2_1 | between the indices | delay sigma between the indices, A->Y when !B fall output, first interval (0.0793701 ns, 2.946 fF): OpenSTA 4.987 ps against 3.589 ps fresh (seed 1028), +38.9% (bound 30%) | `python -m uvoc.stats.lvf_proofs points --corner ss_n40C_1v60 --cells build/lib/ss_n40C_1v60/shipped.txt --seed 1028 --samples 100 --jobs 6` at 8bb4e4b2f8c0 |
| ss_n40C_1v60 | xnor2_1 | bench point | delay sigma at the bench point, xnor2_1 A->Y when B rise/rise (0.2008 ns, 10.4 fF): tables 13.122 ps against 9.943 ps in pocv.csv (seed 2028), +32.0% (bound 30%) | `python -m uvoc.stats.lvf_proofs bench --corner ss_n40C_1v60 --mc build/mc/ss_n40C_1v60/lvf_bench` at 8bb4e4b2f8c0 |
| ff_n40C_1v95 | buf_1 | between the indices | delay sigma between the indices, A->X when 1 fall output, last interval (0.863057 ns, 24.82 fF): OpenSTA 17.548 ps against 13.375 ps fresh (seed 1028), +31.2% (bound 30%) | `python -m uvoc.stats.lvf_proofs points --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --seed 1028 --samples 100 --jobs 6` at 8bb4e4b2f8c0 |
| ff_n40C_1v95 | fa_1 | bench point | delay sigma at the bench point, fa_1 A->COUT when !B&CIN rise/rise (0.05021 ns, 12.47 fF): tables 5.030 ps against 3.483 ps in pocv.csv (seed 2028), +44.4% (bound 30%) | `python -m uvoc.stats.lvf_proofs bench --corner ff_n40C_1v95 --mc build/mc/ff_n40C_1v95/lvf_bench` at 8bb4e4b2f8c0 |
| ff_n40C_1v95 | fa_1 | bench point | delay sigma at the bench point, fa_1 A->SUM when !B&CIN rise/fall (0.05021 ns, 11.93 fF): tables 7.140 ps against 5.347 ps in pocv.csv (seed 2028), +33.5% (bound 30%) | `python -m uvoc.stats.lvf_proofs bench --corner ff_n40C_1v95 --mc build/mc/ff_n40C_1v95/lvf_bench` at 8bb4e4b2f8c0 |
| ff_n40C_1v95 | inv_1 | between the indices | delay sigma between the indices, A->Y when 1 rise output, first interval (0.0531329 ns, 3.899 fF): OpenSTA 1.313 ps against 0.951 ps fresh (seed 1028), +38.1% (bound 30%) | `python -m uvoc.stats.lvf_proofs points --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --seed 1028 --samples 100 --jobs 6` at 8bb4e4b2f8c0 |
| ff_n40C_1v95 | xnor2_1 | between the indices | delay sigma between the indices, A->Y when !B fall output, first interval (0.0531329 ns, 2.913 fF): OpenSTA 2.142 ps against 1.647 ps fresh (seed 1028), +30.0% (bound 30%) | `python -m uvoc.stats.lvf_proofs points --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --seed 1028 --samples 100 --jobs 6` at 8bb4e4b2f8c0 |

## Chain in POCV mode

OpenSTA's late and early arrival of the 11-stage chain against the fresh Monte Carlo run of that chain, per launch edge. Bound: 0.02 of the derate and 30% of its excess. The chain is timed on the library as written with every cell's tables, before the tables of a cell whose proofs miss are removed.

At tt_025C_1v80, xnor2_1 is written without sigma tables, so its chain proof was run on tables that the shipped library does not carry.

| corner | chain | fresh run | launch | arrival | derate, OpenSTA | derate, Monte Carlo | difference | excess error | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | xnor2_1 A->Y when !B | seed 1007, 100 samples | rise | late | 1.0360 | 1.0304 | +0.0055 | +18.2% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when !B | seed 1007, 100 samples | rise | early | 0.9640 | 0.9696 | -0.0055 | +18.2% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when !B | seed 1007, 100 samples | fall | late | 1.0323 | 1.0295 | +0.0028 | +9.4% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when !B | seed 1007, 100 samples | fall | early | 0.9677 | 0.9705 | -0.0028 | +9.4% | pass |

## Between the indices

OpenSTA's sigma on one stage at a grid point halfway through the first and through the last interval of both sigma axes, against a fresh 100-sample run there. The delay sigma is bounded by 30%. The slew sigma is given beside it and is not bounded, and a slew sigma over 30% stands in `signoff/pending` as the listed miss `lvf:transition-sigma-between-indices`.

| corner | cell | group | place | slew (ns) | load (pF) | output | table | OpenSTA (ps) | fresh (ps) | error | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | first interval | 0.122474 | 0.00174457 | rise | delay | 3.286 | 3.131 | +4.9% | pass |
| tt_025C_1v80 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | first interval | 0.122474 | 0.00174457 | rise | transition | 2.012 | 2.061 | -2.4% | not bounded, within 30% |
| tt_025C_1v80 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | first interval | 0.122474 | 0.00174457 | fall | delay | 5.168 | 3.792 | +36.3% | miss |
| tt_025C_1v80 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | first interval | 0.122474 | 0.00174457 | fall | transition | 1.553 | 1.179 | +31.7% | not bounded, over 30% |
| tt_025C_1v80 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | last interval | 0.863057 | 0.0114707 | rise | delay | 12.202 | 12.731 | -4.2% | pass |
| tt_025C_1v80 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | last interval | 0.863057 | 0.0114707 | rise | transition | 5.285 | 5.362 | -1.4% | not bounded, within 30% |
| tt_025C_1v80 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | last interval | 0.863057 | 0.0114707 | fall | delay | 29.016 | 24.106 | +20.4% | pass |
| tt_025C_1v80 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | last interval | 0.863057 | 0.0114707 | fall | transition | 3.732 | 2.452 | +52.2% | not bounded, over 30% |
| tt_025C_1v80 | mux2i_2 | S->Y when A0&!A1 | first interval | 0.122474 | 0.00300039 | rise | delay | 4.469 | 4.503 | -0.8% | pass |
| tt_025C_1v80 | mux2i_2 | S->Y when A0&!A1 | first interval | 0.122474 | 0.00300039 | rise | transition | 0.857 | 0.888 | -3.5% | not bounded, within 30% |
| tt_025C_1v80 | mux2i_2 | S->Y when A0&!A1 | first interval | 0.122474 | 0.00300039 | fall | delay | 2.633 | 2.524 | +4.3% | pass |
| tt_025C_1v80 | mux2i_2 | S->Y when A0&!A1 | first interval | 0.122474 | 0.00300039 | fall | transition | 0.473 | 0.488 | -3.1% | not bounded, within 30% |
| tt_025C_1v80 | mux2i_2 | S->Y when A0&!A1 | last interval | 0.863057 | 0.0310549 | rise | delay | 23.253 | 24.594 | -5.5% | pass |
| tt_025C_1v80 | mux2i_2 | S->Y when A0&!A1 | last interval | 0.863057 | 0.0310549 | rise | transition | 4.220 | 4.317 | -2.2% | not bounded, within 30% |
| tt_025C_1v80 | mux2i_2 | S->Y when A0&!A1 | last interval | 0.863057 | 0.0310549 | fall | delay | 10.421 | 9.502 | +9.7% | pass |
| tt_025C_1v80 | mux2i_2 | S->Y when A0&!A1 | last interval | 0.863057 | 0.0310549 | fall | transition | 2.751 | 2.892 | -4.9% | not bounded, within 30% |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | first interval | 0.122474 | 0.00113824 | rise | delay | 2.403 | 2.235 | +7.5% | pass |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | first interval | 0.122474 | 0.00113824 | rise | transition | 1.114 | 0.999 | +11.4% | not bounded, within 30% |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | first interval | 0.122474 | 0.00113824 | fall | delay | 4.797 | 3.667 | +30.8% | miss |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | first interval | 0.122474 | 0.00113824 | fall | transition | 0.762 | 0.508 | +50.1% | not bounded, over 30% |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | last interval | 0.863057 | 0.00966352 | rise | delay | 11.838 | 11.549 | +2.5% | pass |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | last interval | 0.863057 | 0.00966352 | rise | transition | 4.341 | 3.383 | +28.3% | not bounded, within 30% |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | last interval | 0.863057 | 0.00966352 | fall | delay | 29.046 | 23.251 | +24.9% | pass |
| tt_025C_1v80 | xnor2_1 | A->Y when !B | last interval | 0.863057 | 0.00966352 | fall | transition | 3.092 | 2.021 | +53.0% | not bounded, over 30% |
| tt_025C_1v80 | nand3b_4 | A_N->Y when 1 | first interval | 0.0531329 | 0.00493155 | rise | delay | 3.016 | 3.533 | -14.6% | pass |
| tt_025C_1v80 | nand3b_4 | A_N->Y when 1 | first interval | 0.0531329 | 0.00493155 | rise | transition | 0.397 | 0.385 | +3.2% | not bounded, within 30% |
| tt_025C_1v80 | nand3b_4 | A_N->Y when 1 | first interval | 0.0531329 | 0.00493155 | fall | delay | 2.784 | 2.688 | +3.6% | pass |
| tt_025C_1v80 | nand3b_4 | A_N->Y when 1 | first interval | 0.0531329 | 0.00493155 | fall | transition | 0.474 | 0.437 | +8.6% | not bounded, within 30% |
| tt_025C_1v80 | nand3b_4 | A_N->Y when 1 | last interval | 0.650743 | 0.100699 | rise | delay | 18.670 | 22.252 | -16.1% | pass |
| tt_025C_1v80 | nand3b_4 | A_N->Y when 1 | last interval | 0.650743 | 0.100699 | rise | transition | 3.020 | 2.919 | +3.5% | not bounded, within 30% |
| tt_025C_1v80 | nand3b_4 | A_N->Y when 1 | last interval | 0.650743 | 0.100699 | fall | delay | 10.587 | 10.429 | +1.5% | pass |
| tt_025C_1v80 | nand3b_4 | A_N->Y when 1 | last interval | 0.650743 | 0.100699 | fall | transition | 3.773 | 4.126 | -8.6% | not bounded, within 30% |
| tt_025C_1v80 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | first interval | 0.0531329 | 0.00115507 | rise | delay | 1.786 | 1.488 | +20.0% | pass |
| tt_025C_1v80 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | first interval | 0.0531329 | 0.00115507 | rise | transition | 1.183 | 1.115 | +6.1% | not bounded, within 30% |
| tt_025C_1v80 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | first interval | 0.0531329 | 0.00115507 | fall | delay | 2.130 | 2.220 | -4.1% | pass |
| tt_025C_1v80 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | first interval | 0.0531329 | 0.00115507 | fall | transition | 0.614 | 0.670 | -8.5% | not bounded, within 30% |
| tt_025C_1v80 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | last interval | 0.650743 | 0.0102025 | rise | delay | 9.678 | 9.121 | +6.1% | pass |
| tt_025C_1v80 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | last interval | 0.650743 | 0.0102025 | rise | transition | 4.655 | 3.390 | +37.3% | not bounded, over 30% |
| tt_025C_1v80 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | last interval | 0.650743 | 0.0102025 | fall | delay | 18.215 | 20.616 | -11.6% | pass |
| tt_025C_1v80 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | last interval | 0.650743 | 0.0102025 | fall | transition | 2.635 | 2.299 | +14.6% | not bounded, within 30% |
| tt_025C_1v80 | fa_1 | B->SUM when !A&CIN | first interval | 0.0531329 | 0.00130294 | rise | delay | 14.385 | 15.241 | -5.6% | pass |
| tt_025C_1v80 | fa_1 | B->SUM when !A&CIN | first interval | 0.0531329 | 0.00130294 | rise | transition | 0.524 | 0.459 | +14.2% | not bounded, within 30% |
| tt_025C_1v80 | fa_1 | B->SUM when !A&CIN | first interval | 0.0531329 | 0.00130294 | fall | delay | 11.193 | 8.891 | +25.9% | pass |
| tt_025C_1v80 | fa_1 | B->SUM when !A&CIN | first interval | 0.0531329 | 0.00130294 | fall | transition | 1.112 | 1.056 | +5.3% | not bounded, within 30% |
| tt_025C_1v80 | fa_1 | B->SUM when !A&CIN | last interval | 0.650743 | 0.0230561 | rise | delay | 22.107 | 20.601 | +7.3% | pass |
| tt_025C_1v80 | fa_1 | B->SUM when !A&CIN | last interval | 0.650743 | 0.0230561 | rise | transition | 5.160 | 5.786 | -10.8% | not bounded, within 30% |
| tt_025C_1v80 | fa_1 | B->SUM when !A&CIN | last interval | 0.650743 | 0.0230561 | fall | delay | 38.653 | 35.042 | +10.3% | pass |
| tt_025C_1v80 | fa_1 | B->SUM when !A&CIN | last interval | 0.650743 | 0.0230561 | fall | transition | 4.502 | 3.801 | +18.4% | not bounded, within 30% |
| tt_025C_1v80 | inv_1 | A->Y when 1 | first interval | 0.122474 | 0.00189271 | rise | delay | 2.076 | 1.645 | +26.2% | pass |
| tt_025C_1v80 | inv_1 | A->Y when 1 | first interval | 0.122474 | 0.00189271 | rise | transition | 0.893 | 0.410 | +118.2% | not bounded, over 30% |
| tt_025C_1v80 | inv_1 | A->Y when 1 | first interval | 0.122474 | 0.00189271 | fall | delay | 3.382 | 4.250 | -20.4% | pass |
| tt_025C_1v80 | inv_1 | A->Y when 1 | first interval | 0.122474 | 0.00189271 | fall | transition | 0.555 | 0.520 | +6.7% | not bounded, within 30% |
| tt_025C_1v80 | inv_1 | A->Y when 1 | last interval | 0.863057 | 0.0254232 | rise | delay | 15.101 | 12.552 | +20.3% | pass |
| tt_025C_1v80 | inv_1 | A->Y when 1 | last interval | 0.863057 | 0.0254232 | rise | transition | 8.416 | 4.731 | +77.9% | not bounded, over 30% |
| tt_025C_1v80 | inv_1 | A->Y when 1 | last interval | 0.863057 | 0.0254232 | fall | delay | 25.102 | 30.858 | -18.7% | pass |
| tt_025C_1v80 | inv_1 | A->Y when 1 | last interval | 0.863057 | 0.0254232 | fall | transition | 5.227 | 5.247 | -0.4% | not bounded, within 30% |
| tt_025C_1v80 | buf_1 | A->X when 1 | first interval | 0.0531329 | 0.00126321 | rise | delay | 3.361 | 2.814 | +19.4% | pass |
| tt_025C_1v80 | buf_1 | A->X when 1 | first interval | 0.0531329 | 0.00126321 | rise | transition | 0.548 | 0.521 | +5.1% | not bounded, within 30% |
| tt_025C_1v80 | buf_1 | A->X when 1 | first interval | 0.0531329 | 0.00126321 | fall | delay | 2.068 | 2.058 | +0.5% | pass |
| tt_025C_1v80 | buf_1 | A->X when 1 | first interval | 0.0531329 | 0.00126321 | fall | transition | 0.535 | 0.550 | -2.8% | not bounded, within 30% |
| tt_025C_1v80 | buf_1 | A->X when 1 | last interval | 0.650743 | 0.0203697 | rise | delay | 27.295 | 22.960 | +18.9% | pass |
| tt_025C_1v80 | buf_1 | A->X when 1 | last interval | 0.650743 | 0.0203697 | rise | transition | 6.953 | 6.926 | +0.4% | not bounded, within 30% |
| tt_025C_1v80 | buf_1 | A->X when 1 | last interval | 0.650743 | 0.0203697 | fall | delay | 13.604 | 11.426 | +19.1% | pass |
| tt_025C_1v80 | buf_1 | A->X when 1 | last interval | 0.650743 | 0.0203697 | fall | transition | 6.395 | 7.563 | -15.4% | not bounded, within 30% |
| tt_025C_1v80 | nand2_1 | B->Y when 1 | first interval | 0.122474 | 0.00185406 | rise | delay | 2.142 | 1.705 | +25.6% | pass |
| tt_025C_1v80 | nand2_1 | B->Y when 1 | first interval | 0.122474 | 0.00185406 | rise | transition | 1.140 | 0.657 | +73.6% | not bounded, over 30% |
| tt_025C_1v80 | nand2_1 | B->Y when 1 | first interval | 0.122474 | 0.00185406 | fall | delay | 4.242 | 4.207 | +0.8% | pass |
| tt_025C_1v80 | nand2_1 | B->Y when 1 | first interval | 0.122474 | 0.00185406 | fall | transition | 0.833 | 0.466 | +78.6% | not bounded, over 30% |
| tt_025C_1v80 | nand2_1 | B->Y when 1 | last interval | 0.863057 | 0.0240345 | rise | delay | 13.687 | 11.406 | +20.0% | pass |
| tt_025C_1v80 | nand2_1 | B->Y when 1 | last interval | 0.863057 | 0.0240345 | rise | transition | 7.694 | 4.564 | +68.6% | not bounded, over 30% |
| tt_025C_1v80 | nand2_1 | B->Y when 1 | last interval | 0.863057 | 0.0240345 | fall | delay | 29.048 | 29.568 | -1.8% | pass |
| tt_025C_1v80 | nand2_1 | B->Y when 1 | last interval | 0.863057 | 0.0240345 | fall | transition | 7.407 | 5.108 | +45.0% | not bounded, over 30% |
| ss_n40C_1v60 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | first interval | 0.151489 | 0.00199612 | rise | delay | 10.633 | 10.620 | +0.1% | pass |
| ss_n40C_1v60 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | first interval | 0.151489 | 0.00199612 | rise | transition | 7.035 | 7.226 | -2.6% | not bounded, within 30% |
| ss_n40C_1v60 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | first interval | 0.151489 | 0.00199612 | fall | delay | 7.296 | 5.116 | +42.6% | miss |
| ss_n40C_1v60 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | first interval | 0.151489 | 0.00199612 | fall | transition | 2.426 | 2.036 | +19.2% | not bounded, within 30% |
| ss_n40C_1v60 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | last interval | 2.58108 | 0.0157636 | rise | delay | 57.730 | 58.121 | -0.7% | pass |
| ss_n40C_1v60 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | last interval | 2.58108 | 0.0157636 | rise | transition | 28.149 | 28.091 | +0.2% | not bounded, within 30% |
| ss_n40C_1v60 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | last interval | 2.58108 | 0.0157636 | fall | delay | 99.903 | 81.855 | +22.0% | pass |
| ss_n40C_1v60 | a221oi_1 | A2->Y when A1&B1&!B2&!C1 | last interval | 2.58108 | 0.0157636 | fall | transition | 7.181 | 3.517 | +104.2% | not bounded, over 30% |
| ss_n40C_1v60 | xnor2_1 | A->Y when !B | first interval | 0.0793701 | 0.00294573 | rise | delay | 7.658 | 7.586 | +1.0% | pass |
| ss_n40C_1v60 | xnor2_1 | A->Y when !B | first interval | 0.0793701 | 0.00294573 | rise | transition | 6.141 | 6.519 | -5.8% | not bounded, within 30% |
| ss_n40C_1v60 | xnor2_1 | A->Y when !B | first interval | 0.0793701 | 0.00294573 | fall | delay | 4.987 | 3.589 | +38.9% | miss |
| ss_n40C_1v60 | xnor2_1 | A->Y when !B | first interval | 0.0793701 | 0.00294573 | fall | transition | 1.855 | 1.652 | +12.3% | not bounded, within 30% |
| ss_n40C_1v60 | xnor2_1 | A->Y when !B | last interval | 1.77477 | 0.0173546 | rise | delay | 45.431 | 44.325 | +2.5% | pass |
| ss_n40C_1v60 | xnor2_1 | A->Y when !B | last interval | 1.77477 | 0.0173546 | rise | transition | 25.757 | 24.920 | +3.4% | not bounded, within 30% |
| ss_n40C_1v60 | xnor2_1 | A->Y when !B | last interval | 1.77477 | 0.0173546 | fall | delay | 72.907 | 56.963 | +28.0% | pass |
| ss_n40C_1v60 | xnor2_1 | A->Y when !B | last interval | 1.77477 | 0.0173546 | fall | transition | 7.121 | 3.930 | +81.2% | not bounded, over 30% |
| ss_n40C_1v60 | o2bb2ai_1 | B2->Y when !A1_N&A2_N&!B1 | first interval | 0.0793701 | 0.00301025 | rise | delay | 8.228 | 7.070 | +16.4% | pass |
| ss_n40C_1v60 | o2bb2ai_1 | B2->Y when !A1_N&A2_N&!B1 | first interval | 0.0793701 | 0.00301025 | rise | transition | 6.656 | 6.182 | +7.7% | not bounded, within 30% |
| ss_n40C_1v60 | o2bb2ai_1 | B2->Y when !A1_N&A2_N&!B1 | first interval | 0.0793701 | 0.00301025 | fall | delay | 4.518 | 3.683 | +22.7% | pass |
| ss_n40C_1v60 | o2bb2ai_1 | B2->Y when !A1_N&A2_N&!B1 | first interval | 0.0793701 | 0.00301025 | fall | transition | 1.869 | 1.688 | +10.7% | not bounded, within 30% |
| ss_n40C_1v60 | o2bb2ai_1 | B2->Y when !A1_N&A2_N&!B1 | last interval | 1.77477 | 0.0312957 | rise | delay | 67.324 | 58.273 | +15.5% | pass |
| ss_n40C_1v60 | o2bb2ai_1 | B2->Y when !A1_N&A2_N&!B1 | last interval | 1.77477 | 0.0312957 | rise | transition | 46.343 | 36.615 | +26.6% | not bounded, within 30% |
| ss_n40C_1v60 | o2bb2ai_1 | B2->Y when !A1_N&A2_N&!B1 | last interval | 1.77477 | 0.0312957 | fall | delay | 70.158 | 63.791 | +10.0% | pass |
| ss_n40C_1v60 | o2bb2ai_1 | B2->Y when !A1_N&A2_N&!B1 | last interval | 1.77477 | 0.0312957 | fall | transition | 12.751 | 9.219 | +38.3% | not bounded, over 30% |
| ss_n40C_1v60 | fa_1 | B->SUM when !A&CIN | first interval | 0.0793701 | 0.00142147 | rise | delay | 37.233 | 38.018 | -2.1% | pass |
| ss_n40C_1v60 | fa_1 | B->SUM when !A&CIN | first interval | 0.0793701 | 0.00142147 | rise | transition | 1.512 | 1.594 | -5.2% | not bounded, within 30% |
| ss_n40C_1v60 | fa_1 | B->SUM when !A&CIN | first interval | 0.0793701 | 0.00142147 | fall | delay | 29.601 | 24.019 | +23.2% | pass |
| ss_n40C_1v60 | fa_1 | B->SUM when !A&CIN | first interval | 0.0793701 | 0.00142147 | fall | transition | 2.182 | 2.104 | +3.7% | not bounded, within 30% |
| ss_n40C_1v60 | fa_1 | B->SUM when !A&CIN | last interval | 1.77477 | 0.0326622 | rise | delay | 77.881 | 70.511 | +10.5% | pass |
| ss_n40C_1v60 | fa_1 | B->SUM when !A&CIN | last interval | 1.77477 | 0.0326622 | rise | transition | 25.628 | 28.221 | -9.2% | not bounded, within 30% |
| ss_n40C_1v60 | fa_1 | B->SUM when !A&CIN | last interval | 1.77477 | 0.0326622 | fall | delay | 126.766 | 111.540 | +13.7% | pass |
| ss_n40C_1v60 | fa_1 | B->SUM when !A&CIN | last interval | 1.77477 | 0.0326622 | fall | transition | 11.118 | 9.190 | +21.0% | not bounded, within 30% |
| ss_n40C_1v60 | buf_1 | A->X when 1 | first interval | 0.0793701 | 0.00252026 | rise | delay | 7.909 | 5.848 | +35.3% | miss |
| ss_n40C_1v60 | buf_1 | A->X when 1 | first interval | 0.0793701 | 0.00252026 | rise | transition | 3.613 | 3.532 | +2.3% | not bounded, within 30% |
| ss_n40C_1v60 | buf_1 | A->X when 1 | first interval | 0.0793701 | 0.00252026 | fall | delay | 5.469 | 5.140 | +6.4% | pass |
| ss_n40C_1v60 | buf_1 | A->X when 1 | first interval | 0.0793701 | 0.00252026 | fall | transition | 1.673 | 1.832 | -8.7% | not bounded, within 30% |
| ss_n40C_1v60 | buf_1 | A->X when 1 | last interval | 1.77477 | 0.0271351 | rise | delay | 105.469 | 83.123 | +26.9% | pass |
| ss_n40C_1v60 | buf_1 | A->X when 1 | last interval | 1.77477 | 0.0271351 | rise | transition | 33.712 | 33.123 | +1.8% | not bounded, within 30% |
| ss_n40C_1v60 | buf_1 | A->X when 1 | last interval | 1.77477 | 0.0271351 | fall | delay | 40.732 | 39.097 | +4.2% | pass |
| ss_n40C_1v60 | buf_1 | A->X when 1 | last interval | 1.77477 | 0.0271351 | fall | transition | 14.233 | 17.203 | -17.3% | not bounded, within 30% |
| ff_n40C_1v95 | a221oi_1 | B2->Y when A1&!A2&B1&!C1 | first interval | 0.122474 | 0.00266839 | rise | delay | 2.788 | 2.609 | +6.9% | pass |
| ff_n40C_1v95 | a221oi_1 | B2->Y when A1&!A2&B1&!C1 | first interval | 0.122474 | 0.00266839 | rise | transition | 1.877 | 1.810 | +3.7% | not bounded, within 30% |
| ff_n40C_1v95 | a221oi_1 | B2->Y when A1&!A2&B1&!C1 | first interval | 0.122474 | 0.00266839 | fall | delay | 3.721 | 3.899 | -4.6% | pass |
| ff_n40C_1v95 | a221oi_1 | B2->Y when A1&!A2&B1&!C1 | first interval | 0.122474 | 0.00266839 | fall | transition | 0.758 | 0.554 | +37.0% | not bounded, over 30% |
| ff_n40C_1v95 | a221oi_1 | B2->Y when A1&!A2&B1&!C1 | last interval | 0.863057 | 0.0235692 | rise | delay | 13.661 | 13.358 | +2.3% | pass |
| ff_n40C_1v95 | a221oi_1 | B2->Y when A1&!A2&B1&!C1 | last interval | 0.863057 | 0.0235692 | rise | transition | 8.673 | 7.801 | +11.2% | not bounded, within 30% |
| ff_n40C_1v95 | a221oi_1 | B2->Y when A1&!A2&B1&!C1 | last interval | 0.863057 | 0.0235692 | fall | delay | 23.835 | 26.831 | -11.2% | pass |
| ff_n40C_1v95 | a221oi_1 | B2->Y when A1&!A2&B1&!C1 | last interval | 0.863057 | 0.0235692 | fall | transition | 3.045 | 2.782 | +9.5% | not bounded, within 30% |
| ff_n40C_1v95 | mux2i_2 | S->Y when A0&!A1 | first interval | 0.0531329 | 0.00461838 | rise | delay | 2.082 | 1.973 | +5.6% | pass |
| ff_n40C_1v95 | mux2i_2 | S->Y when A0&!A1 | first interval | 0.0531329 | 0.00461838 | rise | transition | 0.817 | 0.843 | -3.1% | not bounded, within 30% |
| ff_n40C_1v95 | mux2i_2 | S->Y when A0&!A1 | first interval | 0.0531329 | 0.00461838 | fall | delay | 1.501 | 1.477 | +1.6% | pass |
| ff_n40C_1v95 | mux2i_2 | S->Y when A0&!A1 | first interval | 0.0531329 | 0.00461838 | fall | transition | 0.332 | 0.300 | +10.8% | not bounded, within 30% |
| ff_n40C_1v95 | mux2i_2 | S->Y when A0&!A1 | last interval | 0.650743 | 0.0392558 | rise | delay | 15.289 | 15.980 | -4.3% | pass |
| ff_n40C_1v95 | mux2i_2 | S->Y when A0&!A1 | last interval | 0.650743 | 0.0392558 | rise | transition | 4.036 | 4.125 | -2.2% | not bounded, within 30% |
| ff_n40C_1v95 | mux2i_2 | S->Y when A0&!A1 | last interval | 0.650743 | 0.0392558 | fall | delay | 8.304 | 6.751 | +23.0% | pass |
| ff_n40C_1v95 | mux2i_2 | S->Y when A0&!A1 | last interval | 0.650743 | 0.0392558 | fall | transition | 1.876 | 1.815 | +3.4% | not bounded, within 30% |
| ff_n40C_1v95 | xnor2_1 | A->Y when !B | first interval | 0.0531329 | 0.00291313 | rise | delay | 1.674 | 1.613 | +3.8% | pass |
| ff_n40C_1v95 | xnor2_1 | A->Y when !B | first interval | 0.0531329 | 0.00291313 | rise | transition | 1.335 | 1.331 | +0.3% | not bounded, within 30% |
| ff_n40C_1v95 | xnor2_1 | A->Y when !B | first interval | 0.0531329 | 0.00291313 | fall | delay | 2.142 | 1.647 | +30.0% | miss |
| ff_n40C_1v95 | xnor2_1 | A->Y when !B | first interval | 0.0531329 | 0.00291313 | fall | transition | 0.610 | 0.475 | +28.5% | not bounded, within 30% |
| ff_n40C_1v95 | xnor2_1 | A->Y when !B | last interval | 0.650743 | 0.0169726 | rise | delay | 10.117 | 9.179 | +10.2% | pass |
| ff_n40C_1v95 | xnor2_1 | A->Y when !B | last interval | 0.650743 | 0.0169726 | rise | transition | 5.963 | 4.776 | +24.9% | not bounded, within 30% |
| ff_n40C_1v95 | xnor2_1 | A->Y when !B | last interval | 0.650743 | 0.0169726 | fall | delay | 19.645 | 16.061 | +22.3% | pass |
| ff_n40C_1v95 | xnor2_1 | A->Y when !B | last interval | 0.650743 | 0.0169726 | fall | transition | 2.504 | 1.696 | +47.6% | not bounded, over 30% |
| ff_n40C_1v95 | nand3b_4 | A_N->Y when 1 | first interval | 0.0531329 | 0.00546474 | rise | delay | 2.096 | 2.427 | -13.7% | pass |
| ff_n40C_1v95 | nand3b_4 | A_N->Y when 1 | first interval | 0.0531329 | 0.00546474 | rise | transition | 0.268 | 0.246 | +8.7% | not bounded, within 30% |
| ff_n40C_1v95 | nand3b_4 | A_N->Y when 1 | first interval | 0.0531329 | 0.00546474 | fall | delay | 2.069 | 1.982 | +4.4% | pass |
| ff_n40C_1v95 | nand3b_4 | A_N->Y when 1 | first interval | 0.0531329 | 0.00546474 | fall | transition | 0.331 | 0.320 | +3.3% | not bounded, within 30% |
| ff_n40C_1v95 | nand3b_4 | A_N->Y when 1 | last interval | 0.650743 | 0.128591 | rise | delay | 15.656 | 18.662 | -16.1% | pass |
| ff_n40C_1v95 | nand3b_4 | A_N->Y when 1 | last interval | 0.650743 | 0.128591 | rise | transition | 3.151 | 2.988 | +5.5% | not bounded, within 30% |
| ff_n40C_1v95 | nand3b_4 | A_N->Y when 1 | last interval | 0.650743 | 0.128591 | fall | delay | 8.923 | 8.376 | +6.5% | pass |
| ff_n40C_1v95 | nand3b_4 | A_N->Y when 1 | last interval | 0.650743 | 0.128591 | fall | transition | 2.818 | 2.662 | +5.9% | not bounded, within 30% |
| ff_n40C_1v95 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | first interval | 0.0531329 | 0.00300039 | rise | delay | 1.749 | 1.471 | +18.9% | pass |
| ff_n40C_1v95 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | first interval | 0.0531329 | 0.00300039 | rise | transition | 1.444 | 1.302 | +10.9% | not bounded, within 30% |
| ff_n40C_1v95 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | first interval | 0.0531329 | 0.00300039 | fall | delay | 1.753 | 1.867 | -6.1% | pass |
| ff_n40C_1v95 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | first interval | 0.0531329 | 0.00300039 | fall | transition | 0.564 | 0.532 | +6.1% | not bounded, within 30% |
| ff_n40C_1v95 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | last interval | 0.650743 | 0.0180047 | rise | delay | 9.757 | 8.695 | +12.2% | pass |
| ff_n40C_1v95 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | last interval | 0.650743 | 0.0180047 | rise | transition | 6.373 | 4.583 | +39.0% | not bounded, over 30% |
| ff_n40C_1v95 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | last interval | 0.650743 | 0.0180047 | fall | delay | 15.959 | 18.440 | -13.5% | pass |
| ff_n40C_1v95 | o2bb2ai_1 | B1->Y when !A1_N&A2_N&!B2 | last interval | 0.650743 | 0.0180047 | fall | transition | 2.281 | 1.989 | +14.7% | not bounded, within 30% |
| ff_n40C_1v95 | fa_1 | B->SUM when !A&CIN | first interval | 0.0531329 | 0.0013629 | rise | delay | 9.255 | 9.837 | -5.9% | pass |
| ff_n40C_1v95 | fa_1 | B->SUM when !A&CIN | first interval | 0.0531329 | 0.0013629 | rise | transition | 0.437 | 0.324 | +35.0% | not bounded, over 30% |
| ff_n40C_1v95 | fa_1 | B->SUM when !A&CIN | first interval | 0.0531329 | 0.0013629 | fall | delay | 7.058 | 5.709 | +23.6% | pass |
| ff_n40C_1v95 | fa_1 | B->SUM when !A&CIN | first interval | 0.0531329 | 0.0013629 | fall | transition | 0.641 | 0.725 | -11.7% | not bounded, within 30% |
| ff_n40C_1v95 | fa_1 | B->SUM when !A&CIN | last interval | 0.650743 | 0.0276026 | rise | delay | 18.176 | 15.420 | +17.9% | pass |
| ff_n40C_1v95 | fa_1 | B->SUM when !A&CIN | last interval | 0.650743 | 0.0276026 | rise | transition | 5.032 | 5.599 | -10.1% | not bounded, within 30% |
| ff_n40C_1v95 | fa_1 | B->SUM when !A&CIN | last interval | 0.650743 | 0.0276026 | fall | delay | 31.533 | 29.251 | +7.8% | pass |
| ff_n40C_1v95 | fa_1 | B->SUM when !A&CIN | last interval | 0.650743 | 0.0276026 | fall | transition | 3.048 | 2.491 | +22.4% | not bounded, within 30% |
| ff_n40C_1v95 | inv_1 | A->Y when 1 | first interval | 0.0531329 | 0.00389921 | rise | delay | 1.313 | 0.951 | +38.1% | miss |
| ff_n40C_1v95 | inv_1 | A->Y when 1 | first interval | 0.0531329 | 0.00389921 | rise | transition | 1.017 | 0.686 | +48.3% | not bounded, over 30% |
| ff_n40C_1v95 | inv_1 | A->Y when 1 | first interval | 0.0531329 | 0.00389921 | fall | delay | 1.530 | 1.863 | -17.9% | pass |
| ff_n40C_1v95 | inv_1 | A->Y when 1 | first interval | 0.0531329 | 0.00389921 | fall | transition | 0.416 | 0.412 | +0.9% | not bounded, within 30% |
| ff_n40C_1v95 | inv_1 | A->Y when 1 | last interval | 0.650743 | 0.0576615 | rise | delay | 15.134 | 11.648 | +29.9% | pass |
| ff_n40C_1v95 | inv_1 | A->Y when 1 | last interval | 0.650743 | 0.0576615 | rise | transition | 13.881 | 9.357 | +48.3% | not bounded, over 30% |
| ff_n40C_1v95 | inv_1 | A->Y when 1 | last interval | 0.650743 | 0.0576615 | fall | delay | 18.575 | 22.434 | -17.2% | pass |
| ff_n40C_1v95 | inv_1 | A->Y when 1 | last interval | 0.650743 | 0.0576615 | fall | transition | 5.435 | 5.283 | +2.9% | not bounded, within 30% |
| ff_n40C_1v95 | buf_1 | A->X when 1 | first interval | 0.0531329 | 0.002425 | rise | delay | 2.591 | 2.185 | +18.6% | pass |
| ff_n40C_1v95 | buf_1 | A->X when 1 | first interval | 0.0531329 | 0.002425 | rise | transition | 0.717 | 0.706 | +1.6% | not bounded, within 30% |
| ff_n40C_1v95 | buf_1 | A->X when 1 | first interval | 0.0531329 | 0.002425 | fall | delay | 1.757 | 1.592 | +10.3% | pass |
| ff_n40C_1v95 | buf_1 | A->X when 1 | first interval | 0.0531329 | 0.002425 | fall | transition | 0.509 | 0.450 | +13.1% | not bounded, within 30% |
| ff_n40C_1v95 | buf_1 | A->X when 1 | last interval | 0.863057 | 0.0248204 | rise | delay | 28.493 | 23.707 | +20.2% | pass |
| ff_n40C_1v95 | buf_1 | A->X when 1 | last interval | 0.863057 | 0.0248204 | rise | transition | 6.467 | 6.473 | -0.1% | not bounded, within 30% |
| ff_n40C_1v95 | buf_1 | A->X when 1 | last interval | 0.863057 | 0.0248204 | fall | delay | 17.548 | 13.375 | +31.2% | miss |
| ff_n40C_1v95 | buf_1 | A->X when 1 | last interval | 0.863057 | 0.0248204 | fall | transition | 3.959 | 4.606 | -14.1% | not bounded, within 30% |

## Bench point

The delay sigma of the tables at the documents' bench point of each arc and edge against `pocv.csv` of a `uvoc mc` run. Bound: 30%.

| corner | arc and edge | run | slew (ns) | load (pF) | LVF (ps) | pocv.csv (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | a221oi_1 A1->Y when A2&!B1&!B2&!C1 rise/fall | seed 2028 | 0.126 | 0.00539 | 5.767 | 5.367 | +7.4% | pass |
| tt_025C_1v80 | a221oi_1 A1->Y when A2&B1&!B2&!C1 fall/rise | seed 2028 | 0.03898 | 0.006177 | 3.750 | 3.540 | +6.0% | pass |
| tt_025C_1v80 | a221oi_1 A2->Y when A1&!B1&!B2&!C1 rise/fall | seed 2028 | 0.1529 | 0.005373 | 7.094 | 6.046 | +17.3% | pass |
| tt_025C_1v80 | a221oi_1 A2->Y when A1&B1&!B2&!C1 fall/rise | seed 2028 | 0.03848 | 0.006174 | 4.098 | 4.325 | -5.3% | pass |
| tt_025C_1v80 | a221oi_1 B1->Y when A1&!A2&B2&!C1 fall/rise | seed 2028 | 0.03505 | 0.006292 | 3.596 | 4.480 | -19.7% | pass |
| tt_025C_1v80 | a221oi_1 B1->Y when A1&!A2&B2&!C1 rise/fall | seed 2028 | 0.1283 | 0.005189 | 5.501 | 4.579 | +20.1% | pass |
| tt_025C_1v80 | a221oi_1 B2->Y when A1&!A2&B1&!C1 fall/rise | seed 2028 | 0.03494 | 0.006227 | 4.043 | 4.207 | -3.9% | pass |
| tt_025C_1v80 | a221oi_1 B2->Y when A1&!A2&B1&!C1 rise/fall | seed 2028 | 0.1544 | 0.005164 | 6.044 | 5.328 | +13.4% | pass |
| tt_025C_1v80 | a221oi_1 C1->Y when A1&!A2&B1&!B2 fall/rise | seed 2028 | 0.01917 | 0.006534 | 3.863 | 5.255 | -26.5% | pass |
| tt_025C_1v80 | a221oi_1 C1->Y when A1&!A2&B1&!B2 rise/fall | seed 2028 | 0.1574 | 0.005011 | 4.855 | 5.192 | -6.5% | pass |
| tt_025C_1v80 | mux2i_2 A0->Y when !A1&!S rise/fall | seed 2028 | 0.07855 | 0.01021 | 2.580 | 2.548 | +1.3% | pass |
| tt_025C_1v80 | mux2i_2 A0->Y when A1&!S fall/rise | seed 2028 | 0.02621 | 0.01273 | 1.981 | 2.234 | -11.3% | pass |
| tt_025C_1v80 | mux2i_2 A1->Y when !A0&S rise/fall | seed 2028 | 0.07879 | 0.01021 | 2.960 | 2.358 | +25.5% | pass |
| tt_025C_1v80 | mux2i_2 A1->Y when A0&S fall/rise | seed 2028 | 0.02626 | 0.01273 | 2.068 | 2.385 | -13.3% | pass |
| tt_025C_1v80 | mux2i_2 S->Y when !A0&A1 fall/rise | seed 2028 | 0.03634 | 0.01833 | 2.550 | 2.781 | -8.3% | pass |
| tt_025C_1v80 | mux2i_2 S->Y when A0&!A1 rise/rise | seed 2028 | 0.1016 | 0.01833 | 4.966 | 4.169 | +19.1% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when !B fall/rise | seed 2028 | 0.03631 | 0.01194 | 4.812 | 4.705 | +2.3% | pass |
| tt_025C_1v80 | xnor2_1 A->Y when B rise/rise | seed 2028 | 0.1221 | 0.01194 | 5.802 | 4.710 | +23.2% | pass |
| tt_025C_1v80 | xnor2_1 B->Y when !A fall/rise | seed 2028 | 0.03809 | 0.01051 | 4.397 | 4.501 | -2.3% | pass |
| tt_025C_1v80 | xnor2_1 B->Y when A rise/rise | seed 2028 | 0.1115 | 0.01051 | 4.892 | 3.994 | +22.5% | pass |
| tt_025C_1v80 | nand3b_4 A_N->Y when B&C fall/fall | seed 2028 | 0.02883 | 0.005383 | 2.570 | 2.662 | -3.5% | pass |
| tt_025C_1v80 | nand3b_4 A_N->Y when B&C rise/rise | seed 2028 | 0.02139 | 0.006427 | 2.201 | 2.261 | -2.6% | pass |
| tt_025C_1v80 | nand3b_4 B->Y when !A_N&C fall/rise | seed 2028 | 0.03614 | 0.02304 | 0.818 | 1.036 | -21.0% | pass |
| tt_025C_1v80 | nand3b_4 B->Y when !A_N&C rise/fall | seed 2028 | 0.03986 | 0.02131 | 1.489 | 1.160 | +28.3% | pass |
| tt_025C_1v80 | nand3b_4 C->Y when !A_N&B fall/rise | seed 2028 | 0.03578 | 0.02421 | 1.060 | 1.083 | -2.1% | pass |
| tt_025C_1v80 | nand3b_4 C->Y when !A_N&B rise/fall | seed 2028 | 0.04818 | 0.0212 | 1.626 | 1.433 | +13.4% | pass |
| tt_025C_1v80 | o2bb2ai_1 A1_N->Y when A2_N&B1&!B2 fall/fall | seed 2028 | 0.02817 | 0.005571 | 2.809 | 2.695 | +4.2% | pass |
| tt_025C_1v80 | o2bb2ai_1 A1_N->Y when A2_N&B1&!B2 rise/rise | seed 2028 | 0.04313 | 0.00639 | 3.008 | 2.693 | +11.7% | pass |
| tt_025C_1v80 | o2bb2ai_1 A2_N->Y when A1_N&B1&!B2 fall/fall | seed 2028 | 0.02812 | 0.005812 | 2.582 | 2.490 | +3.7% | pass |
| tt_025C_1v80 | o2bb2ai_1 A2_N->Y when A1_N&B1&!B2 rise/rise | seed 2028 | 0.04196 | 0.006499 | 2.772 | 2.168 | +27.9% | pass |
| tt_025C_1v80 | o2bb2ai_1 B1->Y when !A1_N&!A2_N&!B2 fall/rise | seed 2028 | 0.02677 | 0.006102 | 3.073 | 3.015 | +1.9% | pass |
| tt_025C_1v80 | o2bb2ai_1 B1->Y when !A1_N&A2_N&!B2 rise/fall | seed 2028 | 0.08043 | 0.005358 | 3.556 | 3.626 | -1.9% | pass |
| tt_025C_1v80 | o2bb2ai_1 B2->Y when !A1_N&!A2_N&!B1 fall/rise | seed 2028 | 0.01976 | 0.006288 | 3.088 | 2.896 | +6.6% | pass |
| tt_025C_1v80 | o2bb2ai_1 B2->Y when !A1_N&A2_N&!B1 rise/fall | seed 2028 | 0.08144 | 0.005018 | 3.767 | 3.237 | +16.4% | pass |
| tt_025C_1v80 | fa_1 A->COUT when !B&CIN fall/fall | seed 2028 | 0.0635 | 0.01143 | 10.183 | 10.284 | -1.0% | pass |
| tt_025C_1v80 | fa_1 A->COUT when !B&CIN rise/rise | seed 2028 | 0.05744 | 0.01193 | 7.621 | 6.404 | +19.0% | pass |
| tt_025C_1v80 | fa_1 A->SUM when !B&CIN fall/rise | seed 2028 | 0.0635 | 0.01193 | 14.105 | 13.380 | +5.4% | pass |
| tt_025C_1v80 | fa_1 A->SUM when !B&CIN rise/fall | seed 2028 | 0.05744 | 0.01143 | 11.436 | 9.487 | +20.5% | pass |
| tt_025C_1v80 | fa_1 B->COUT when !A&CIN fall/fall | seed 2028 | 0.0624 | 0.01047 | 10.504 | 8.854 | +18.6% | pass |
| tt_025C_1v80 | fa_1 B->COUT when A&!CIN rise/rise | seed 2028 | 0.05367 | 0.01115 | 7.661 | 6.811 | +12.5% | pass |
| tt_025C_1v80 | fa_1 B->SUM when !A&CIN fall/rise | seed 2028 | 0.0624 | 0.01115 | 14.466 | 13.542 | +6.8% | pass |
| tt_025C_1v80 | fa_1 B->SUM when !A&CIN rise/fall | seed 2028 | 0.05487 | 0.01047 | 12.260 | 9.899 | +23.9% | pass |
| tt_025C_1v80 | fa_1 CIN->COUT when !A&B fall/fall | seed 2028 | 0.05666 | 0.007599 | 9.487 | 8.809 | +7.7% | pass |
| tt_025C_1v80 | fa_1 CIN->COUT when !A&B rise/rise | seed 2028 | 0.04112 | 0.008286 | 6.286 | 5.450 | +15.3% | pass |
| tt_025C_1v80 | fa_1 CIN->SUM when !A&B fall/rise | seed 2028 | 0.05666 | 0.008286 | 13.383 | 13.478 | -0.7% | pass |
| tt_025C_1v80 | fa_1 CIN->SUM when !A&B rise/fall | seed 2028 | 0.04112 | 0.007599 | 11.468 | 9.705 | +18.2% | pass |
| tt_025C_1v80 | inv_1 A->Y when 1 fall/rise | seed 2028 | 0.009765 | 0.006537 | 1.694 | 1.663 | +1.9% | pass |
| tt_025C_1v80 | inv_1 A->Y when 1 rise/fall | seed 2028 | 0.02556 | 0.005572 | 1.577 | 1.703 | -7.4% | pass |
| tt_025C_1v80 | buf_1 A->X when 1 fall/fall | seed 2028 | 0.0146 | 0.004676 | 2.440 | 2.077 | +17.5% | pass |
| tt_025C_1v80 | buf_1 A->X when 1 rise/rise | seed 2028 | 0.02793 | 0.00521 | 3.059 | 2.109 | +45.1% | miss |
| tt_025C_1v80 | nand2_1 A->Y when B fall/rise | seed 2028 | 0.01961 | 0.006475 | 1.572 | 1.704 | -7.8% | pass |
| tt_025C_1v80 | nand2_1 A->Y when B rise/fall | seed 2028 | 0.02688 | 0.005592 | 2.601 | 2.130 | +22.1% | pass |
| tt_025C_1v80 | nand2_1 B->Y when A fall/rise | seed 2028 | 0.01945 | 0.006385 | 1.906 | 1.746 | +9.2% | pass |
| tt_025C_1v80 | nand2_1 B->Y when A rise/fall | seed 2028 | 0.03616 | 0.005515 | 2.670 | 2.363 | +13.0% | pass |
| ss_n40C_1v60 | a221oi_1 A1->Y when A2&!B1&!B2&!C1 rise/fall | seed 2028 | 0.2083 | 0.004699 | 9.578 | 8.209 | +16.7% | pass |
| ss_n40C_1v60 | a221oi_1 A1->Y when A2&B1&!B2&!C1 fall/rise | seed 2028 | 0.03687 | 0.005101 | 12.205 | 14.130 | -13.6% | pass |
| ss_n40C_1v60 | a221oi_1 A2->Y when A1&!B1&!B2&!C1 rise/fall | seed 2028 | 0.2526 | 0.0047 | 11.833 | 7.969 | +48.5% | miss |
| ss_n40C_1v60 | a221oi_1 A2->Y when A1&B1&!B2&!C1 fall/rise | seed 2028 | 0.03636 | 0.005188 | 13.652 | 15.804 | -13.6% | pass |
| ss_n40C_1v60 | a221oi_1 B1->Y when A1&!A2&B2&!C1 fall/rise | seed 2028 | 0.03686 | 0.005161 | 11.725 | 13.783 | -14.9% | pass |
| ss_n40C_1v60 | a221oi_1 B1->Y when A1&!A2&B2&!C1 rise/fall | seed 2028 | 0.2112 | 0.00463 | 9.759 | 8.151 | +19.7% | pass |
| ss_n40C_1v60 | a221oi_1 B2->Y when A1&!A2&B1&!C1 fall/rise | seed 2028 | 0.0367 | 0.005217 | 13.560 | 16.288 | -16.7% | pass |
| ss_n40C_1v60 | a221oi_1 B2->Y when A1&!A2&B1&!C1 rise/fall | seed 2028 | 0.2544 | 0.00463 | 10.506 | 8.944 | +17.5% | pass |
| ss_n40C_1v60 | a221oi_1 C1->Y when A1&!A2&B1&!B2 fall/rise | seed 2028 | 0.02065 | 0.005648 | 13.420 | 15.411 | -12.9% | pass |
| ss_n40C_1v60 | a221oi_1 C1->Y when A1&!A2&B1&!B2 rise/fall | seed 2028 | 0.2615 | 0.004519 | 8.831 | 8.446 | +4.6% | pass |
| ss_n40C_1v60 | xnor2_1 A->Y when !B fall/rise | seed 2028 | 0.04116 | 0.0104 | 15.535 | 13.225 | +17.5% | pass |
| ss_n40C_1v60 | xnor2_1 A->Y when B rise/rise | seed 2028 | 0.2008 | 0.0104 | 13.122 | 9.943 | +32.0% | miss |
| ss_n40C_1v60 | xnor2_1 B->Y when !A fall/rise | seed 2028 | 0.04167 | 0.009473 | 14.485 | 12.362 | +17.2% | pass |
| ss_n40C_1v60 | xnor2_1 B->Y when A rise/rise | seed 2028 | 0.1902 | 0.009473 | 11.609 | 9.506 | +22.1% | pass |
| ss_n40C_1v60 | o2bb2ai_1 A1_N->Y when A2_N&B1&!B2 fall/fall | seed 2028 | 0.03043 | 0.004738 | 5.734 | 4.959 | +15.6% | pass |
| ss_n40C_1v60 | o2bb2ai_1 A1_N->Y when A2_N&B1&!B2 rise/rise | seed 2028 | 0.05516 | 0.005647 | 6.783 | 5.552 | +22.2% | pass |
| ss_n40C_1v60 | o2bb2ai_1 A2_N->Y when A1_N&B1&!B2 fall/fall | seed 2028 | 0.03021 | 0.004805 | 4.927 | 4.321 | +14.0% | pass |
| ss_n40C_1v60 | o2bb2ai_1 A2_N->Y when A1_N&B1&!B2 rise/rise | seed 2028 | 0.05252 | 0.005829 | 6.517 | 5.440 | +19.8% | pass |
| ss_n40C_1v60 | o2bb2ai_1 B1->Y when !A1_N&A2_N&!B2 fall/rise | seed 2028 | 0.02814 | 0.005196 | 10.028 | 9.222 | +8.7% | pass |
| ss_n40C_1v60 | o2bb2ai_1 B1->Y when !A1_N&A2_N&!B2 rise/fall | seed 2028 | 0.1319 | 0.004725 | 6.268 | 5.683 | +10.3% | pass |
| ss_n40C_1v60 | o2bb2ai_1 B2->Y when !A1_N&A2_N&!B1 fall/rise | seed 2028 | 0.02359 | 0.005248 | 9.999 | 7.919 | +26.3% | pass |
| ss_n40C_1v60 | o2bb2ai_1 B2->Y when !A1_N&A2_N&!B1 rise/fall | seed 2028 | 0.1333 | 0.004534 | 6.829 | 5.734 | +19.1% | pass |
| ss_n40C_1v60 | fa_1 A->COUT when !B&CIN fall/fall | seed 2028 | 0.08212 | 0.01007 | 28.054 | 27.532 | +1.9% | pass |
| ss_n40C_1v60 | fa_1 A->COUT when !B&CIN rise/rise | seed 2028 | 0.08503 | 0.01039 | 15.552 | 14.877 | +4.5% | pass |
| ss_n40C_1v60 | fa_1 A->SUM when !B&CIN fall/rise | seed 2028 | 0.08212 | 0.01039 | 35.950 | 33.827 | +6.3% | pass |
| ss_n40C_1v60 | fa_1 A->SUM when !B&CIN rise/fall | seed 2028 | 0.08503 | 0.01007 | 27.882 | 25.970 | +7.4% | pass |
| ss_n40C_1v60 | fa_1 B->COUT when !A&CIN fall/fall | seed 2028 | 0.08161 | 0.009407 | 29.298 | 26.853 | +9.1% | pass |
| ss_n40C_1v60 | fa_1 B->COUT when A&!CIN rise/rise | seed 2028 | 0.08069 | 0.009805 | 15.838 | 13.418 | +18.0% | pass |
| ss_n40C_1v60 | fa_1 B->SUM when !A&CIN fall/rise | seed 2028 | 0.08161 | 0.009805 | 37.375 | 38.934 | -4.0% | pass |
| ss_n40C_1v60 | fa_1 B->SUM when !A&CIN rise/fall | seed 2028 | 0.08123 | 0.009407 | 31.297 | 27.884 | +12.2% | pass |
| ss_n40C_1v60 | fa_1 CIN->COUT when !A&B fall/fall | seed 2028 | 0.0759 | 0.006859 | 25.921 | 22.914 | +13.1% | pass |
| ss_n40C_1v60 | fa_1 CIN->COUT when !A&B rise/rise | seed 2028 | 0.06268 | 0.007315 | 13.526 | 12.683 | +6.7% | pass |
| ss_n40C_1v60 | fa_1 CIN->SUM when !A&B fall/rise | seed 2028 | 0.0759 | 0.007315 | 33.311 | 37.720 | -11.7% | pass |
| ss_n40C_1v60 | fa_1 CIN->SUM when !A&B rise/fall | seed 2028 | 0.06268 | 0.006859 | 29.802 | 26.147 | +14.0% | pass |
| ss_n40C_1v60 | buf_1 A->X when 1 fall/fall | seed 2028 | 0.01827 | 0.003835 | 4.968 | 5.010 | -0.8% | pass |
| ss_n40C_1v60 | buf_1 A->X when 1 rise/rise | seed 2028 | 0.04529 | 0.004645 | 7.979 | 5.820 | +37.1% | miss |
| ff_n40C_1v95 | a221oi_1 A1->Y when A2&!B1&!B2&!C1 rise/fall | seed 2028 | 0.105 | 0.005536 | 3.668 | 3.315 | +10.6% | pass |
| ff_n40C_1v95 | a221oi_1 A1->Y when A2&B1&!B2&!C1 fall/rise | seed 2028 | 0.02482 | 0.00648 | 2.790 | 3.438 | -18.8% | pass |
| ff_n40C_1v95 | a221oi_1 A2->Y when A1&!B1&!B2&!C1 rise/fall | seed 2028 | 0.1264 | 0.005519 | 4.736 | 3.938 | +20.3% | pass |
| ff_n40C_1v95 | a221oi_1 A2->Y when A1&B1&!B2&!C1 fall/rise | seed 2028 | 0.02451 | 0.006357 | 2.997 | 3.536 | -15.2% | pass |
| ff_n40C_1v95 | a221oi_1 B1->Y when A1&!A2&B2&!C1 fall/rise | seed 2028 | 0.02336 | 0.006518 | 2.618 | 2.944 | -11.1% | pass |
| ff_n40C_1v95 | a221oi_1 B1->Y when A1&!A2&B2&!C1 rise/fall | seed 2028 | 0.1073 | 0.005287 | 3.697 | 3.553 | +4.0% | pass |
| ff_n40C_1v95 | a221oi_1 B2->Y when A1&!A2&B1&!C1 fall/rise | seed 2028 | 0.02321 | 0.006383 | 2.915 | 3.061 | -4.8% | pass |
| ff_n40C_1v95 | a221oi_1 B2->Y when A1&!A2&B1&!C1 rise/fall | seed 2028 | 0.1278 | 0.005267 | 4.129 | 3.612 | +14.3% | pass |
| ff_n40C_1v95 | a221oi_1 C1->Y when A1&!A2&B1&!B2 fall/rise | seed 2028 | 0.01351 | 0.006673 | 2.779 | 3.593 | -22.7% | pass |
| ff_n40C_1v95 | a221oi_1 C1->Y when A1&!A2&B1&!B2 rise/fall | seed 2028 | 0.1326 | 0.005103 | 3.525 | 3.776 | -6.7% | pass |
| ff_n40C_1v95 | mux2i_2 A0->Y when !A1&!S rise/fall | seed 2028 | 0.06649 | 0.01027 | 1.652 | 1.860 | -11.2% | pass |
| ff_n40C_1v95 | mux2i_2 A0->Y when A1&!S fall/rise | seed 2028 | 0.01745 | 0.01283 | 1.388 | 1.619 | -14.3% | pass |
| ff_n40C_1v95 | mux2i_2 A1->Y when !A0&S rise/fall | seed 2028 | 0.06664 | 0.01027 | 1.900 | 1.835 | +3.5% | pass |
| ff_n40C_1v95 | mux2i_2 A1->Y when A0&S fall/rise | seed 2028 | 0.01753 | 0.01283 | 1.445 | 1.649 | -12.4% | pass |
| ff_n40C_1v95 | mux2i_2 S->Y when !A0&A1 fall/rise | seed 2028 | 0.02566 | 0.01866 | 1.824 | 2.199 | -17.0% | pass |
| ff_n40C_1v95 | mux2i_2 S->Y when A0&!A1 rise/rise | seed 2028 | 0.08685 | 0.01866 | 3.509 | 3.131 | +12.1% | pass |
| ff_n40C_1v95 | xnor2_1 A->Y when !B fall/rise | seed 2028 | 0.02552 | 0.01215 | 3.468 | 3.283 | +5.6% | pass |
| ff_n40C_1v95 | xnor2_1 A->Y when B rise/rise | seed 2028 | 0.1046 | 0.01215 | 4.119 | 3.658 | +12.6% | pass |
| ff_n40C_1v95 | xnor2_1 B->Y when !A fall/rise | seed 2028 | 0.02657 | 0.01068 | 3.127 | 3.751 | -16.6% | pass |
| ff_n40C_1v95 | xnor2_1 B->Y when A rise/rise | seed 2028 | 0.09704 | 0.01068 | 3.446 | 3.144 | +9.6% | pass |
| ff_n40C_1v95 | nand3b_4 A_N->Y when B&C fall/fall | seed 2028 | 0.02315 | 0.005642 | 1.842 | 1.941 | -5.1% | pass |
| ff_n40C_1v95 | nand3b_4 A_N->Y when B&C rise/rise | seed 2028 | 0.01727 | 0.006638 | 1.264 | 1.555 | -18.7% | pass |
| ff_n40C_1v95 | nand3b_4 B->Y when !A_N&C fall/rise | seed 2028 | 0.02392 | 0.0258 | 0.611 | 0.755 | -19.0% | pass |
| ff_n40C_1v95 | nand3b_4 B->Y when !A_N&C rise/fall | seed 2028 | 0.03579 | 0.02285 | 0.936 | 1.084 | -13.7% | pass |
| ff_n40C_1v95 | nand3b_4 C->Y when !A_N&B fall/rise | seed 2028 | 0.02367 | 0.02594 | 0.775 | 0.707 | +9.6% | pass |
| ff_n40C_1v95 | nand3b_4 C->Y when !A_N&B rise/fall | seed 2028 | 0.04381 | 0.02258 | 1.066 | 1.034 | +3.1% | pass |
| ff_n40C_1v95 | o2bb2ai_1 A1_N->Y when A2_N&B1&!B2 fall/fall | seed 2028 | 0.02012 | 0.00586 | 1.761 | 1.613 | +9.2% | pass |
| ff_n40C_1v95 | o2bb2ai_1 A1_N->Y when A2_N&B1&!B2 rise/rise | seed 2028 | 0.03849 | 0.006521 | 2.025 | 2.014 | +0.5% | pass |
| ff_n40C_1v95 | o2bb2ai_1 A2_N->Y when A1_N&B1&!B2 fall/fall | seed 2028 | 0.01995 | 0.006205 | 1.572 | 1.307 | +20.3% | pass |
| ff_n40C_1v95 | o2bb2ai_1 A2_N->Y when A1_N&B1&!B2 rise/rise | seed 2028 | 0.03824 | 0.006651 | 1.868 | 1.841 | +1.5% | pass |
| ff_n40C_1v95 | o2bb2ai_1 B1->Y when !A1_N&!A2_N&!B2 fall/rise | seed 2028 | 0.01822 | 0.006322 | 2.220 | 2.288 | -3.0% | pass |
| ff_n40C_1v95 | o2bb2ai_1 B1->Y when !A1_N&A2_N&!B2 rise/fall | seed 2028 | 0.06766 | 0.005486 | 2.307 | 2.049 | +12.6% | pass |
| ff_n40C_1v95 | o2bb2ai_1 B2->Y when !A1_N&!A2_N&!B1 fall/rise | seed 2028 | 0.0132 | 0.006477 | 2.197 | 2.395 | -8.3% | pass |
| ff_n40C_1v95 | o2bb2ai_1 B2->Y when !A1_N&A2_N&!B1 rise/fall | seed 2028 | 0.06872 | 0.005129 | 2.491 | 2.355 | +5.8% | pass |
| ff_n40C_1v95 | fa_1 A->COUT when !B&CIN fall/fall | seed 2028 | 0.04898 | 0.01193 | 6.309 | 6.289 | +0.3% | pass |
| ff_n40C_1v95 | fa_1 A->COUT when !B&CIN rise/rise | seed 2028 | 0.05021 | 0.01247 | 5.030 | 3.483 | +44.4% | miss |
| ff_n40C_1v95 | fa_1 A->SUM when !B&CIN fall/rise | seed 2028 | 0.04898 | 0.01247 | 9.295 | 8.227 | +13.0% | pass |
| ff_n40C_1v95 | fa_1 A->SUM when !B&CIN rise/fall | seed 2028 | 0.05021 | 0.01193 | 7.140 | 5.347 | +33.5% | miss |
| ff_n40C_1v95 | fa_1 B->COUT when !A&CIN fall/fall | seed 2028 | 0.04779 | 0.01095 | 6.482 | 5.572 | +16.3% | pass |
| ff_n40C_1v95 | fa_1 B->COUT when A&!CIN rise/rise | seed 2028 | 0.04683 | 0.01163 | 4.925 | 3.962 | +24.3% | pass |
| ff_n40C_1v95 | fa_1 B->SUM when !A&CIN fall/rise | seed 2028 | 0.04779 | 0.01163 | 9.499 | 9.089 | +4.5% | pass |
| ff_n40C_1v95 | fa_1 B->SUM when !A&CIN rise/fall | seed 2028 | 0.04822 | 0.01095 | 7.553 | 6.238 | +21.1% | pass |
| ff_n40C_1v95 | fa_1 CIN->COUT when !A&B fall/fall | seed 2028 | 0.04326 | 0.007934 | 5.947 | 5.223 | +13.8% | pass |
| ff_n40C_1v95 | fa_1 CIN->COUT when A&!B rise/rise | seed 2028 | 0.03582 | 0.008486 | 3.895 | 3.403 | +14.5% | pass |
| ff_n40C_1v95 | fa_1 CIN->SUM when !A&B fall/rise | seed 2028 | 0.04326 | 0.008486 | 8.720 | 8.206 | +6.3% | pass |
| ff_n40C_1v95 | fa_1 CIN->SUM when !A&B rise/fall | seed 2028 | 0.03589 | 0.007934 | 6.974 | 6.247 | +11.6% | pass |
| ff_n40C_1v95 | inv_1 A->Y when 1 fall/rise | seed 2028 | 0.007056 | 0.006634 | 1.229 | 1.549 | -20.7% | pass |
| ff_n40C_1v95 | inv_1 A->Y when 1 rise/fall | seed 2028 | 0.02326 | 0.005534 | 1.001 | 0.986 | +1.5% | pass |
| ff_n40C_1v95 | buf_1 A->X when 1 fall/fall | seed 2028 | 0.01143 | 0.005105 | 1.533 | 1.468 | +4.4% | pass |
| ff_n40C_1v95 | buf_1 A->X when 1 rise/rise | seed 2028 | 0.02406 | 0.005335 | 2.061 | 1.615 | +27.6% | pass |

## Separately written deck

The group and sigma point whose two edges' delay sigmas differ most, over the cells that carry sigma tables in the corner's library as written before any are removed, against 100 samples of a deck written apart from uvoc's deck code (`tests/cases/lvf/sigma_deck.sp`). The edges must differ by 1.6 times or more. Bound: 30%.

| corner | group | slew (ns) | load (pF) | edges apart | output | deck (ps) | LVF (ps) | error | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | a221oi_1 C1->Y when A1&!A2&B1&!B2 | 0.01 | 0.0005 | 3.194 | rise | 2.074 | 1.781 | -14.1% | pass |
| tt_025C_1v80 | a221oi_1 C1->Y when A1&!A2&B1&!B2 | 0.01 | 0.0005 | 3.194 | fall | 0.508 | 0.558 | +9.8% | pass |
| ss_n40C_1v60 | a221oi_1 C1->Y when A1&!A2&B1&!B2 | 0.01 | 0.0005 | 8.704 | rise | 7.898 | 6.707 | -15.1% | pass |
| ss_n40C_1v60 | a221oi_1 C1->Y when A1&!A2&B1&!B2 | 0.01 | 0.0005 | 8.704 | fall | 0.708 | 0.771 | +8.9% | pass |
| ff_n40C_1v95 | a221oi_1 C1->Y when A1&!A2&B1&!B2 | 0.01 | 0.0759987 | 3.453 | rise | 22.175 | 20.187 | -9.0% | pass |
| ff_n40C_1v95 | a221oi_1 C1->Y when A1&!A2&B1&!B2 | 0.01 | 0.0759987 | 3.453 | fall | 5.352 | 5.847 | +9.2% | pass |

## Runs

| figures | command | commit |
|---|---|---|
| tt_025C_1v80 a221oi_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner tt_025C_1v80 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 a221oi_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner tt_025C_1v80 --mc build/mc/tt_025C_1v80/lvf_bench` | 8bb4e4b2f8c0 |
| tt_025C_1v80 a221oi_1 points | `python -m uvoc.stats.lvf_proofs points --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 mux2i_2 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner tt_025C_1v80 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 mux2i_2 bench point | `python -m uvoc.stats.lvf_proofs bench --corner tt_025C_1v80 --mc build/mc/tt_025C_1v80/lvf_bench` | 8bb4e4b2f8c0 |
| tt_025C_1v80 mux2i_2 points | `python -m uvoc.stats.lvf_proofs points --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 xnor2_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner tt_025C_1v80 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 xnor2_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner tt_025C_1v80 --mc build/mc/tt_025C_1v80/lvf_bench` | 8bb4e4b2f8c0 |
| tt_025C_1v80 xnor2_1 chain | `python -m uvoc.stats.chain --fresh build/mc/tt_025C_1v80/fresh --depth 11` | 8bb4e4b2f8c0 |
| tt_025C_1v80 xnor2_1 points | `python -m uvoc.stats.lvf_proofs points --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 nand3b_4 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner tt_025C_1v80 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 nand3b_4 bench point | `python -m uvoc.stats.lvf_proofs bench --corner tt_025C_1v80 --mc build/mc/tt_025C_1v80/lvf_bench` | 8bb4e4b2f8c0 |
| tt_025C_1v80 nand3b_4 points | `python -m uvoc.stats.lvf_proofs points --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 o2bb2ai_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner tt_025C_1v80 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 o2bb2ai_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner tt_025C_1v80 --mc build/mc/tt_025C_1v80/lvf_bench` | 8bb4e4b2f8c0 |
| tt_025C_1v80 o2bb2ai_1 points | `python -m uvoc.stats.lvf_proofs points --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 fa_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner tt_025C_1v80 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 fa_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner tt_025C_1v80 --mc build/mc/tt_025C_1v80/lvf_bench` | 8bb4e4b2f8c0 |
| tt_025C_1v80 fa_1 points | `python -m uvoc.stats.lvf_proofs points --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 inv_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner tt_025C_1v80 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 inv_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner tt_025C_1v80 --mc build/mc/tt_025C_1v80/lvf_bench` | 8bb4e4b2f8c0 |
| tt_025C_1v80 inv_1 points | `python -m uvoc.stats.lvf_proofs points --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 buf_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner tt_025C_1v80 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 buf_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner tt_025C_1v80 --mc build/mc/tt_025C_1v80/lvf_bench` | 8bb4e4b2f8c0 |
| tt_025C_1v80 buf_1 points | `python -m uvoc.stats.lvf_proofs points --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 nand2_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner tt_025C_1v80 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 nand2_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner tt_025C_1v80 --mc build/mc/tt_025C_1v80/lvf_bench` | 8bb4e4b2f8c0 |
| tt_025C_1v80 nand2_1 points | `python -m uvoc.stats.lvf_proofs points --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| tt_025C_1v80 separate deck | `UVOC_LVF_CORNER=tt_025C_1v80 python -m pytest tests/test_lvf_second_deck.py` | 8bb4e4b2f8c0 |
| tt_025C_1v80 sigma tables written or left out | `python -m uvoc.stats.lvf_verdict cells --corner tt_025C_1v80 --cells build/lib/tt_025C_1v80/shipped.txt --name release --command scripts/release ` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 a221oi_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ss_n40C_1v60 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 a221oi_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ss_n40C_1v60 --mc build/mc/ss_n40C_1v60/lvf_bench` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 a221oi_1 points | `python -m uvoc.stats.lvf_proofs points --corner ss_n40C_1v60 --cells build/lib/ss_n40C_1v60/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 mux2i_2 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ss_n40C_1v60 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 xnor2_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ss_n40C_1v60 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 xnor2_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ss_n40C_1v60 --mc build/mc/ss_n40C_1v60/lvf_bench` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 xnor2_1 points | `python -m uvoc.stats.lvf_proofs points --corner ss_n40C_1v60 --cells build/lib/ss_n40C_1v60/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 nand3b_4 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ss_n40C_1v60 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 o2bb2ai_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ss_n40C_1v60 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 o2bb2ai_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ss_n40C_1v60 --mc build/mc/ss_n40C_1v60/lvf_bench` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 o2bb2ai_1 points | `python -m uvoc.stats.lvf_proofs points --corner ss_n40C_1v60 --cells build/lib/ss_n40C_1v60/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 fa_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ss_n40C_1v60 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 fa_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ss_n40C_1v60 --mc build/mc/ss_n40C_1v60/lvf_bench` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 fa_1 points | `python -m uvoc.stats.lvf_proofs points --corner ss_n40C_1v60 --cells build/lib/ss_n40C_1v60/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 inv_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ss_n40C_1v60 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 buf_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ss_n40C_1v60 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 buf_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ss_n40C_1v60 --mc build/mc/ss_n40C_1v60/lvf_bench` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 buf_1 points | `python -m uvoc.stats.lvf_proofs points --corner ss_n40C_1v60 --cells build/lib/ss_n40C_1v60/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 nand2_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ss_n40C_1v60 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 separate deck | `UVOC_LVF_CORNER=ss_n40C_1v60 python -m pytest tests/test_lvf_second_deck.py` | 8bb4e4b2f8c0 |
| ss_n40C_1v60 sigma tables written or left out | `python -m uvoc.stats.lvf_verdict cells --corner ss_n40C_1v60 --cells build/lib/ss_n40C_1v60/shipped.txt --name release --command scripts/release ` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 a221oi_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ff_n40C_1v95 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 a221oi_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ff_n40C_1v95 --mc build/mc/ff_n40C_1v95/lvf_bench` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 a221oi_1 points | `python -m uvoc.stats.lvf_proofs points --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 mux2i_2 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ff_n40C_1v95 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 mux2i_2 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ff_n40C_1v95 --mc build/mc/ff_n40C_1v95/lvf_bench` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 mux2i_2 points | `python -m uvoc.stats.lvf_proofs points --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 xnor2_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ff_n40C_1v95 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 xnor2_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ff_n40C_1v95 --mc build/mc/ff_n40C_1v95/lvf_bench` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 xnor2_1 points | `python -m uvoc.stats.lvf_proofs points --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 nand3b_4 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ff_n40C_1v95 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 nand3b_4 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ff_n40C_1v95 --mc build/mc/ff_n40C_1v95/lvf_bench` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 nand3b_4 points | `python -m uvoc.stats.lvf_proofs points --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 o2bb2ai_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ff_n40C_1v95 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 o2bb2ai_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ff_n40C_1v95 --mc build/mc/ff_n40C_1v95/lvf_bench` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 o2bb2ai_1 points | `python -m uvoc.stats.lvf_proofs points --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 fa_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ff_n40C_1v95 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 fa_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ff_n40C_1v95 --mc build/mc/ff_n40C_1v95/lvf_bench` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 fa_1 points | `python -m uvoc.stats.lvf_proofs points --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 inv_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ff_n40C_1v95 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 inv_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ff_n40C_1v95 --mc build/mc/ff_n40C_1v95/lvf_bench` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 inv_1 points | `python -m uvoc.stats.lvf_proofs points --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 buf_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ff_n40C_1v95 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 buf_1 bench point | `python -m uvoc.stats.lvf_proofs bench --corner ff_n40C_1v95 --mc build/mc/ff_n40C_1v95/lvf_bench` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 buf_1 points | `python -m uvoc.stats.lvf_proofs points --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --seed 1028 --samples 100 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 nand2_1 samples | `uvoc mc --lvf --cells tests/cases/six.txt --cells tests/cases/central.txt --corner ff_n40C_1v95 --samples 100 --seed 28 --jobs 6` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 separate deck | `UVOC_LVF_CORNER=ff_n40C_1v95 python -m pytest tests/test_lvf_second_deck.py` | 8bb4e4b2f8c0 |
| ff_n40C_1v95 sigma tables written or left out | `python -m uvoc.stats.lvf_verdict cells --corner ff_n40C_1v95 --cells build/lib/ff_n40C_1v95/shipped.txt --name release --command scripts/release ` | 8bb4e4b2f8c0 |
