# Documents' bench at ss_085C_1v60

Written by `uvoc bench --corner ss_085C_1v60 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 37 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 7 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +7.22% | buf_1 A -> X when 1, rise/rise |
| slew | -15.69% | nand2_1 A -> Y when B, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | fall/rise | 31.04 | 5.71 | 100.54 | 102.95 | +2.39% | 115.14 | 97.08 | -15.69% | 1.08 to 1.12 | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 14.35 | 5.85 | 83.62 | 87.84 | +5.04% | 108.26 | 94.79 | -12.44% | 1.04 to 1.06 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 41.28 | 11.66 | 225.38 | 232.22 | +3.03% | 266.85 | 236.93 | -11.21% | 1.02 to 1.11 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 41.30 | 11.66 | 225.26 | 232.07 | +3.02% | 267.25 | 237.34 | -11.19% | 1.02 to 1.11 | over 10% |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 55.41 | 5.57 | 387.16 | 388.22 | +0.27% | 404.65 | 360.07 | -11.02% | 1.02 to 1.18 | over 10% |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 60.60 | 5.49 | 415.96 | 413.17 | -0.67% | 398.68 | 356.51 | -10.58% | 1.01 to 1.22 | over 10% |
| buf_1 | A -> X | 1 | fall/fall | 21.10 | 4.66 | 102.64 | 107.43 | +4.66% | 43.39 | 47.75 | +10.02% | 0.77 to 0.99 | over 10% |
| nand2_1 | A -> Y | B | rise/fall | 37.12 | 5.20 | 78.05 | 83.07 | +6.43% | 81.16 | 73.68 | -9.22% | 0.99 to 1.06 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 31.50 | 5.86 | 214.44 | 223.73 | +4.33% | 257.63 | 234.38 | -9.03% | 0.99 to 1.09 | pass |
| nand2_1 | B -> Y | A | fall/rise | 30.84 | 5.91 | 110.53 | 115.23 | +4.25% | 117.47 | 108.60 | -7.55% | 0.97 to 1.10 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 55.76 | 17.54 | 313.10 | 319.41 | +2.02% | 352.79 | 326.51 | -7.45% | 0.97 to 1.12 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 31.40 | 6.24 | 125.23 | 127.31 | +1.66% | 43.67 | 46.87 | +7.33% | 0.65 to 1.05 | pass |
| buf_1 | A -> X | 1 | rise/rise | 38.18 | 5.01 | 123.49 | 132.41 | +7.22% | 104.55 | 104.38 | -0.16% | 0.90 to 1.05 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 42.73 | 5.80 | 156.51 | 164.75 | +5.27% | 83.72 | 89.49 | +6.89% | 0.79 to 1.03 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 28.84 | 6.10 | 370.47 | 382.55 | +3.26% | 443.22 | 414.93 | -6.38% | 0.95 to 1.11 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 54.32 | 6.28 | 163.05 | 173.08 | +6.15% | 117.85 | 123.47 | +4.77% | 0.82 to 1.06 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 41.36 | 5.76 | 237.70 | 242.22 | +1.90% | 246.10 | 231.26 | -6.03% | 0.95 to 1.14 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 55.27 | 5.77 | 428.10 | 431.51 | +0.80% | 424.63 | 399.20 | -5.99% | 0.94 to 1.19 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 153.65 | 10.10 | 220.82 | 233.27 | +5.64% | 160.50 | 164.17 | +2.29% | 0.87 to 1.08 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 58.60 | 10.10 | 349.77 | 332.49 | -4.94% | 385.27 | 363.56 | -5.63% | 0.95 to 1.19 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 54.45 | 21.05 | 131.03 | 138.25 | +5.51% | 123.89 | 120.01 | -3.13% | 0.91 to 1.08 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 34.78 | 5.10 | 51.20 | 53.26 | +4.01% | 42.51 | 40.17 | -5.51% | 0.94 to 1.11 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 57.41 | 6.17 | 165.59 | 174.38 | +5.31% | 119.68 | 121.60 | +1.61% | 0.86 to 1.10 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 59.89 | 5.72 | 458.07 | 458.19 | +0.03% | 418.26 | 397.14 | -5.05% | 0.93 to 1.22 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 178.33 | 5.15 | 163.87 | 171.24 | +4.50% | 124.78 | 123.90 | -0.71% | 0.82 to 1.15 | pass |
| nand2_1 | B -> Y | A | rise/fall | 49.21 | 5.16 | 84.76 | 88.05 | +3.88% | 73.27 | 72.95 | -0.43% | 0.89 to 1.11 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 42.77 | 5.44 | 169.62 | 174.25 | +2.73% | 82.60 | 85.72 | +3.79% | 0.82 to 1.08 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 64.76 | 20.83 | 138.37 | 143.57 | +3.75% | 119.67 | 118.64 | -0.86% | 0.88 to 1.12 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 57.71 | 24.00 | 144.05 | 149.20 | +3.58% | 131.18 | 127.59 | -2.74% | 0.89 to 1.14 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 180.90 | 4.98 | 149.38 | 154.52 | +3.44% | 119.65 | 120.78 | +0.95% | 0.78 to 1.16 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 75.47 | 10.56 | 277.98 | 287.00 | +3.24% | 169.41 | 171.36 | +1.15% | 0.88 to 1.09 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 57.82 | 7.88 | 238.56 | 246.21 | +3.21% | 131.73 | 134.80 | +2.32% | 0.86 to 1.09 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 142.09 | 17.54 | 373.42 | 384.27 | +2.91% | 321.62 | 326.99 | +1.67% | 0.86 to 1.10 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 58.18 | 23.13 | 133.78 | 137.23 | +2.58% | 118.83 | 116.54 | -1.93% | 0.89 to 1.15 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 83.84 | 7.88 | 630.30 | 636.66 | +1.01% | 129.70 | 132.97 | +2.52% | 0.86 to 1.08 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 113.17 | 5.18 | 122.35 | 125.43 | +2.52% | 87.96 | 88.17 | +0.24% | 0.85 to 1.14 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 92.02 | 10.56 | 703.92 | 703.11 | -0.11% | 177.58 | 173.20 | -2.46% | 0.91 to 1.14 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 111.19 | 9.84 | 123.52 | 126.36 | +2.31% | 92.46 | 92.03 | -0.47% | 0.85 to 1.17 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 110.80 | 9.84 | 123.29 | 126.12 | +2.30% | 92.45 | 92.03 | -0.45% | 0.85 to 1.17 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 216.84 | 5.14 | 162.95 | 166.61 | +2.24% | 115.31 | 115.32 | +0.01% | 0.81 to 1.19 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 55.80 | 11.38 | 376.56 | 379.83 | +0.87% | 411.13 | 402.51 | -2.10% | 0.91 to 1.13 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 218.55 | 4.97 | 150.55 | 152.17 | +1.07% | 108.53 | 110.67 | +1.97% | 0.77 to 1.15 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 80.53 | 11.24 | 286.53 | 291.75 | +1.82% | 182.20 | 180.88 | -0.73% | 0.90 to 1.12 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 114.39 | 4.85 | 111.21 | 110.83 | -0.35% | 75.55 | 76.83 | +1.69% | 0.84 to 1.11 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 57.82 | 7.28 | 537.24 | 537.90 | +0.12% | 96.81 | 95.76 | -1.08% | 0.83 to 1.22 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 169.50 | 11.38 | 251.62 | 254.16 | +1.01% | 181.19 | 182.55 | +0.75% | 0.89 to 1.10 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 92.02 | 9.99 | 538.14 | 541.04 | +0.54% | 130.06 | 128.80 | -0.97% | 0.83 to 1.21 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 83.84 | 7.28 | 476.46 | 477.19 | +0.15% | 109.90 | 108.85 | -0.96% | 0.82 to 1.22 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 222.06 | 4.79 | 106.80 | 107.66 | +0.81% | 89.65 | 89.86 | +0.23% | 0.75 to 1.22 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 92.99 | 11.24 | 703.47 | 708.88 | +0.77% | 184.31 | 182.83 | -0.80% | 0.90 to 1.12 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 76.69 | 9.99 | 566.35 | 570.35 | +0.71% | 113.79 | 113.05 | -0.65% | 0.84 to 1.19 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 92.99 | 10.81 | 541.64 | 542.77 | +0.21% | 134.95 | 134.15 | -0.59% | 0.83 to 1.19 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 80.53 | 10.81 | 541.20 | 541.96 | +0.14% | 116.40 | 115.95 | -0.39% | 0.84 to 1.18 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 43.15 | 5.24 | 203.95 | 204.43 | +0.24% | 57.99 | 57.93 | -0.10% | 0.74 to 1.27 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.794 | 172.42 | 175.92 | 86.42 | 85.99 | 89.50 | +2.03% | pass |
| fall | 3.503 | 116.84 | 120.18 | 81.49 | 35.35 | 38.69 | +2.86% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (A -> Y when !B, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 47.460 | 10.00 | 1500.01 | 1500.00 | +0.00% | pass |
