# Documents' bench at ss_100C_1v60

Written by `uvoc bench --corner ss_100C_1v60 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 45 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 8 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +7.24% | buf_1 A -> X when 1, rise/rise |
| slew | -15.72% | nand2_1 A -> Y when B, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | fall/rise | 32.11 | 5.76 | 99.26 | 101.65 | +2.41% | 113.78 | 95.89 | -15.72% | 1.08 to 1.12 | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 14.77 | 5.91 | 82.35 | 86.46 | +4.98% | 106.82 | 93.41 | -12.55% | 1.04 to 1.06 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 42.90 | 11.76 | 220.36 | 227.45 | +3.22% | 263.00 | 233.29 | -11.30% | 1.02 to 1.11 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 42.94 | 11.76 | 220.25 | 227.31 | +3.21% | 263.42 | 233.69 | -11.28% | 1.02 to 1.11 | over 10% |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 57.69 | 5.62 | 378.17 | 379.91 | +0.46% | 399.79 | 354.85 | -11.24% | 1.02 to 1.18 | over 10% |
| buf_1 | A -> X | 1 | fall/fall | 21.50 | 4.75 | 102.35 | 107.71 | +5.23% | 44.51 | 49.28 | +10.72% | 0.77 to 0.99 | over 10% |
| nand2_1 | A -> Y | B | rise/fall | 36.64 | 5.27 | 79.50 | 84.86 | +6.75% | 85.40 | 76.27 | -10.68% | 1.01 to 1.05 | over 10% |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 63.69 | 5.54 | 406.93 | 404.79 | -0.53% | 393.30 | 351.29 | -10.68% | 1.02 to 1.22 | over 10% |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 32.42 | 5.92 | 209.57 | 219.17 | +4.58% | 254.32 | 231.06 | -9.15% | 0.99 to 1.08 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 57.89 | 17.70 | 306.76 | 313.19 | +2.10% | 348.15 | 321.41 | -7.68% | 0.97 to 1.12 | pass |
| nand2_1 | B -> Y | A | fall/rise | 31.89 | 5.97 | 108.94 | 113.73 | +4.39% | 116.03 | 107.33 | -7.50% | 0.97 to 1.09 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 44.44 | 5.93 | 157.86 | 167.32 | +5.99% | 87.22 | 93.66 | +7.39% | 0.79 to 1.03 | pass |
| buf_1 | A -> X | 1 | rise/rise | 37.79 | 5.05 | 121.98 | 130.81 | +7.24% | 102.84 | 102.79 | -0.06% | 0.89 to 1.05 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 31.46 | 6.28 | 125.26 | 127.42 | +1.72% | 43.58 | 46.60 | +6.94% | 0.65 to 1.06 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 34.39 | 5.16 | 51.81 | 53.97 | +4.19% | 44.11 | 41.24 | -6.50% | 0.96 to 1.11 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 29.77 | 6.16 | 361.03 | 373.14 | +3.36% | 437.00 | 409.01 | -6.40% | 0.95 to 1.11 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 43.08 | 5.82 | 232.79 | 237.67 | +2.09% | 242.99 | 228.01 | -6.17% | 0.95 to 1.14 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 57.55 | 5.83 | 418.53 | 422.26 | +0.89% | 419.41 | 393.80 | -6.11% | 0.94 to 1.18 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 55.37 | 6.33 | 162.42 | 172.32 | +6.10% | 117.32 | 122.95 | +4.80% | 0.82 to 1.06 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 60.75 | 10.18 | 341.77 | 325.40 | -4.79% | 380.17 | 357.32 | -6.01% | 0.95 to 1.20 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 53.70 | 21.35 | 133.66 | 141.45 | +5.83% | 129.05 | 124.27 | -3.70% | 0.92 to 1.07 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 151.10 | 10.18 | 218.19 | 230.60 | +5.69% | 157.51 | 161.69 | +2.65% | 0.87 to 1.07 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 58.43 | 6.23 | 165.02 | 173.77 | +5.30% | 119.59 | 121.23 | +1.37% | 0.86 to 1.11 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 63.01 | 5.78 | 448.59 | 448.83 | +0.05% | 412.86 | 391.65 | -5.14% | 0.93 to 1.22 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 176.52 | 5.21 | 166.94 | 174.52 | +4.54% | 129.21 | 128.23 | -0.75% | 0.82 to 1.15 | pass |
| nand2_1 | B -> Y | A | rise/fall | 48.61 | 5.23 | 86.30 | 89.87 | +4.14% | 76.14 | 75.55 | -0.78% | 0.89 to 1.10 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 44.39 | 5.54 | 170.75 | 176.24 | +3.21% | 85.87 | 89.41 | +4.13% | 0.82 to 1.07 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 63.99 | 21.11 | 141.19 | 146.85 | +4.01% | 124.20 | 122.79 | -1.13% | 0.88 to 1.12 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 59.40 | 24.23 | 141.98 | 147.28 | +3.73% | 130.14 | 126.38 | -2.89% | 0.89 to 1.14 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 179.06 | 5.03 | 151.66 | 156.84 | +3.41% | 123.23 | 124.31 | +0.88% | 0.78 to 1.16 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 75.60 | 10.63 | 277.21 | 286.29 | +3.28% | 167.20 | 168.96 | +1.06% | 0.88 to 1.09 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 57.83 | 7.92 | 237.68 | 245.43 | +3.26% | 130.51 | 133.22 | +2.08% | 0.86 to 1.09 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 140.08 | 17.70 | 366.68 | 377.54 | +2.96% | 316.93 | 321.93 | +1.58% | 0.87 to 1.10 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 59.92 | 23.37 | 131.93 | 135.64 | +2.81% | 117.86 | 115.58 | -1.93% | 0.89 to 1.15 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 93.13 | 10.63 | 695.07 | 694.71 | -0.05% | 175.91 | 171.05 | -2.76% | 0.92 to 1.15 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 111.90 | 5.23 | 124.21 | 127.54 | +2.68% | 91.18 | 91.26 | +0.08% | 0.85 to 1.14 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 109.80 | 9.94 | 125.54 | 128.55 | +2.40% | 95.74 | 94.97 | -0.80% | 0.85 to 1.18 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 214.47 | 5.20 | 165.42 | 169.38 | +2.39% | 119.91 | 119.79 | -0.10% | 0.82 to 1.19 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 109.38 | 9.94 | 125.30 | 128.26 | +2.37% | 95.76 | 94.96 | -0.83% | 0.85 to 1.18 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 57.65 | 11.49 | 368.58 | 372.35 | +1.02% | 405.90 | 396.39 | -2.34% | 0.91 to 1.13 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 84.71 | 7.92 | 623.16 | 629.65 | +1.04% | 128.17 | 131.15 | +2.33% | 0.86 to 1.09 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 80.72 | 11.33 | 285.48 | 290.91 | +1.90% | 180.18 | 178.49 | -0.94% | 0.90 to 1.12 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 216.17 | 5.02 | 152.20 | 153.94 | +1.14% | 112.25 | 114.27 | +1.80% | 0.78 to 1.15 | pass |
| o2bb2ai_1 | B2 -> Y | A1_N&!A2_N&!B1 | rise/fall | 113.11 | 4.89 | 112.48 | 112.17 | -0.28% | 77.85 | 78.97 | +1.44% | 0.85 to 1.11 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 57.83 | 7.33 | 535.33 | 536.24 | +0.17% | 98.67 | 97.42 | -1.26% | 0.83 to 1.22 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 93.13 | 10.06 | 533.25 | 536.45 | +0.60% | 132.40 | 130.76 | -1.24% | 0.84 to 1.21 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 84.71 | 7.33 | 471.60 | 472.66 | +0.23% | 111.65 | 110.36 | -1.15% | 0.83 to 1.22 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 167.31 | 11.49 | 248.69 | 251.34 | +1.06% | 178.97 | 180.09 | +0.63% | 0.89 to 1.10 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 94.39 | 11.33 | 695.25 | 700.95 | +0.82% | 182.57 | 180.68 | -1.04% | 0.90 to 1.13 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 76.86 | 10.06 | 564.82 | 568.86 | +0.72% | 116.16 | 115.14 | -0.88% | 0.84 to 1.20 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 94.39 | 10.90 | 537.33 | 538.73 | +0.26% | 137.50 | 136.30 | -0.88% | 0.84 to 1.20 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 219.49 | 4.82 | 107.39 | 108.07 | +0.63% | 91.32 | 91.46 | +0.15% | 0.76 to 1.22 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 80.72 | 10.90 | 540.45 | 541.33 | +0.16% | 118.92 | 118.18 | -0.62% | 0.84 to 1.18 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 43.89 | 5.32 | 202.27 | 203.10 | +0.41% | 59.31 | 59.32 | +0.01% | 0.74 to 1.26 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.831 | 168.37 | 171.98 | 84.38 | 83.99 | 87.61 | +2.15% | pass |
| fall | 3.551 | 116.69 | 120.28 | 80.44 | 36.25 | 39.84 | +3.08% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 48.720 | 10.00 | 1500.02 | 1500.00 | +0.00% | pass |
