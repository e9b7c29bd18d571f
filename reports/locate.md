# Location of S

Written by `uvoc locate tests/cases/locate/periods.csv --report reports/locate.md --jobs 8` at commit 92da09fd475f.

Each ring kind's extracted netlist is simulated at the five process corners at the row's temperature and supply, and beside it the same stages built from the kit's plain cell netlists, without the output buffer, the tie cell and any wiring. S is the speed parameter of the reference document (Example 6.1): -1 at ss, 0 at tt and 1 at ff, interpolated linearly on each side of tt. K is the skew: -1 at sf and 1 at fs. Two ring kinds of different NMOS and PMOS weight give S and K together.

## sky130_fd_sc_hd__xnor2_1:11:B=0

Extracted netlist `tests/fixtures/locate/xnor2_1_11.sp` at 25 C and 1.8 V.

| corner | plain (ps) | extracted (ps) | extracted / plain | fs / sf |
|---|---|---|---|---|
| ss | 2806.63 | 4351.01 | 1.550 |  |
| tt | 2304.02 | 3518.00 | 1.527 | 0.8864 |
| ff | 1966.09 | 2952.97 | 1.502 |  |
| sf | 2475.79 | 3769.79 | 1.523 |  |
| fs | 2191.46 | 3341.38 | 1.525 |  |

## sky130_fd_sc_hd__nand2_1:11:B=1

Extracted netlist `tests/fixtures/locate/nand2_1_11.sp` at 25 C and 1.8 V.

| corner | plain (ps) | extracted (ps) | extracted / plain | fs / sf |
|---|---|---|---|---|
| ss | 950.45 | 1641.32 | 1.727 |  |
| tt | 780.14 | 1331.49 | 1.707 | 0.9591 |
| ff | 671.55 | 1131.56 | 1.685 |  |
| sf | 806.44 | 1371.15 | 1.700 |  |
| fs | 769.78 | 1315.09 | 1.708 |  |

## S and K at the corner rings

Each corner ring's own extracted period is located again; the figures must equal the corner's values exactly.

| corner ring | figure | found | expected | result |
|---|---|---|---|---|
| ss | S of sky130_fd_sc_hd__xnor2_1:11:B=0 | -1.0 | -1.0 | pass |
| tt | S of sky130_fd_sc_hd__xnor2_1:11:B=0 | 0.0 | 0.0 | pass |
| ff | S of sky130_fd_sc_hd__xnor2_1:11:B=0 | 1.0 | 1.0 | pass |
| ss | S of sky130_fd_sc_hd__nand2_1:11:B=1 | -1.0 | -1.0 | pass |
| tt | S of sky130_fd_sc_hd__nand2_1:11:B=1 | 0.0 | 0.0 | pass |
| ff | S of sky130_fd_sc_hd__nand2_1:11:B=1 | 1.0 | 1.0 | pass |
| ss | S of both kinds | -1.0 | -1.0 | pass |
| ss | K of both kinds | 0.0 | 0.0 | pass |
| tt | S of both kinds | 0.0 | 0.0 | pass |
| tt | K of both kinds | 0.0 | 0.0 | pass |
| ff | S of both kinds | 1.0 | 1.0 | pass |
| ff | K of both kinds | 0.0 | 0.0 | pass |
| sf | S of both kinds | 0.0 | 0.0 | pass |
| sf | K of both kinds | -1.0 | -1.0 | pass |
| fs | S of both kinds | 0.0 | 0.0 | pass |
| fs | K of both kinds | 1.0 | 1.0 | pass |

## Rows of the periods file

| line | ring | period (ns) | S | note |
|---|---|---|---|---|
| 2 | sky130_fd_sc_hd__xnor2_1:11:B=0 | 3.62 | -0.1224 |  |
| 3 | sky130_fd_sc_hd__nand2_1:11:B=1 | 1.36 | -0.0920 |  |
| 4 | sky130_fd_sc_hd__xnor2_1:11:B=0 | 3.3 |  | no S: the row names no extracted netlist |

| lines | S | K | note |
|---|---|---|---|
| 2 and 3 | -0.0697 | -0.1746 |  |
