# Documents' bench at tt_025C_1v60

Written by `uvoc bench --corner tt_025C_1v60 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 47 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 4 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +11.19% | inv_1 A -> Y when 1, fall/rise |
| slew | -12.63% | nand2_1 A -> Y when B, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | fall/rise | 22.68 | 5.91 | 84.83 | 89.39 | +5.38% | 102.12 | 89.22 | -12.63% | 1.04 to 1.06 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 29.83 | 11.48 | 195.16 | 198.29 | +1.60% | 235.44 | 206.57 | -12.26% | 1.04 to 1.13 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 29.88 | 11.48 | 195.10 | 198.21 | +1.59% | 235.75 | 206.88 | -12.25% | 1.04 to 1.13 | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 10.99 | 6.28 | 72.40 | 80.50 | +11.19% | 96.62 | 90.54 | -6.30% | 0.96 to 0.98 | over 10% |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 42.68 | 5.59 | 358.77 | 358.95 | +0.05% | 349.70 | 316.92 | -9.37% | 1.00 to 1.20 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 23.30 | 5.81 | 185.57 | 192.49 | +3.73% | 225.88 | 205.34 | -9.09% | 0.99 to 1.09 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 39.74 | 5.70 | 334.51 | 338.52 | +1.20% | 353.33 | 321.26 | -9.08% | 0.99 to 1.16 | pass |
| nand2_1 | B -> Y | A | fall/rise | 22.51 | 6.00 | 93.65 | 99.06 | +5.78% | 106.28 | 97.96 | -7.83% | 0.98 to 1.06 | pass |
| buf_1 | A -> X | 1 | rise/rise | 33.39 | 5.03 | 103.71 | 111.47 | +7.48% | 94.80 | 91.78 | -3.18% | 0.93 to 1.04 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 41.14 | 17.42 | 271.31 | 275.02 | +1.37% | 309.90 | 286.99 | -7.39% | 0.97 to 1.13 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 136.64 | 10.18 | 185.71 | 198.84 | +7.07% | 145.86 | 147.69 | +1.25% | 0.88 to 1.05 | pass |
| nand2_1 | A -> Y | B | rise/fall | 32.65 | 5.21 | 60.37 | 64.36 | +6.62% | 59.02 | 55.02 | -6.79% | 0.96 to 1.05 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 30.18 | 5.70 | 205.14 | 207.66 | +1.23% | 216.71 | 202.45 | -6.58% | 0.96 to 1.15 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 43.06 | 22.01 | 111.54 | 111.74 | +0.18% | 105.54 | 98.66 | -6.52% | 0.95 to 1.20 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 46.55 | 6.25 | 134.24 | 142.91 | +6.46% | 106.52 | 108.19 | +1.57% | 0.86 to 1.07 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 42.67 | 22.99 | 120.79 | 122.70 | +1.58% | 116.31 | 108.94 | -6.34% | 0.95 to 1.18 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 26.01 | 5.94 | 101.26 | 102.11 | +0.84% | 36.91 | 39.10 | +5.92% | 0.69 to 1.08 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 48.62 | 6.13 | 136.45 | 143.78 | +5.37% | 105.31 | 106.34 | +0.98% | 0.87 to 1.10 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 71.88 | 10.57 | 544.37 | 542.66 | -0.31% | 161.44 | 152.92 | -5.27% | 0.95 to 1.17 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 39.61 | 5.80 | 370.22 | 373.27 | +0.82% | 370.95 | 351.63 | -5.21% | 0.93 to 1.18 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 48.13 | 20.18 | 99.82 | 102.99 | +3.18% | 90.65 | 86.01 | -5.12% | 0.93 to 1.13 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 42.13 | 5.73 | 395.67 | 395.04 | -0.16% | 366.93 | 348.48 | -5.03% | 0.93 to 1.22 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 30.69 | 5.20 | 41.14 | 43.17 | +4.93% | 33.05 | 32.09 | -2.92% | 0.91 to 1.09 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 43.48 | 10.18 | 304.24 | 289.25 | -4.93% | 337.14 | 323.71 | -3.98% | 0.93 to 1.17 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 21.49 | 6.25 | 324.25 | 337.51 | +4.09% | 388.05 | 370.13 | -4.62% | 0.92 to 1.09 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 154.79 | 5.09 | 125.95 | 131.35 | +4.29% | 94.51 | 93.74 | -0.82% | 0.81 to 1.16 | pass |
| nand2_1 | B -> Y | A | rise/fall | 43.34 | 5.16 | 65.70 | 68.30 | +3.95% | 53.98 | 54.03 | +0.08% | 0.88 to 1.11 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 157.32 | 4.96 | 116.07 | 120.06 | +3.44% | 91.00 | 92.06 | +1.17% | 0.77 to 1.17 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 124.94 | 17.42 | 320.92 | 331.18 | +3.20% | 283.33 | 287.44 | +1.45% | 0.87 to 1.10 | pass |
| buf_1 | A -> X | 1 | fall/fall | 16.78 | 4.29 | 83.36 | 84.76 | +1.69% | 33.63 | 34.67 | +3.10% | 0.84 to 1.08 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 56.89 | 20.13 | 105.10 | 107.08 | +1.89% | 87.88 | 85.49 | -2.71% | 0.90 to 1.17 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 49.29 | 7.87 | 187.68 | 192.66 | +2.65% | 118.09 | 117.43 | -0.56% | 0.89 to 1.12 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 64.05 | 10.57 | 221.53 | 227.32 | +2.61% | 154.44 | 152.18 | -1.46% | 0.91 to 1.12 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 189.41 | 4.95 | 119.14 | 120.26 | +0.94% | 81.10 | 83.10 | +2.47% | 0.76 to 1.14 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 96.87 | 9.73 | 95.83 | 98.19 | +2.46% | 69.55 | 69.10 | -0.64% | 0.84 to 1.18 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 96.56 | 9.73 | 95.67 | 97.99 | +2.43% | 69.53 | 69.09 | -0.65% | 0.84 to 1.18 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 31.68 | 5.33 | 123.30 | 126.17 | +2.33% | 61.53 | 62.21 | +1.10% | 0.85 to 1.12 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 98.35 | 5.10 | 95.52 | 97.73 | +2.32% | 65.41 | 65.32 | -0.13% | 0.85 to 1.15 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 71.88 | 10.08 | 415.97 | 417.93 | +0.47% | 103.48 | 101.22 | -2.19% | 0.85 to 1.25 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 72.82 | 10.95 | 419.47 | 419.22 | -0.06% | 107.58 | 105.30 | -2.11% | 0.85 to 1.24 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 49.29 | 7.33 | 403.68 | 403.65 | -0.01% | 75.95 | 74.44 | -1.98% | 0.85 to 1.24 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 187.78 | 5.08 | 127.31 | 129.78 | +1.94% | 85.60 | 85.75 | +0.17% | 0.81 to 1.19 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 65.59 | 7.33 | 368.44 | 369.10 | +0.18% | 87.55 | 85.99 | -1.77% | 0.84 to 1.24 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 68.40 | 11.36 | 229.35 | 232.15 | +1.22% | 165.24 | 162.40 | -1.72% | 0.91 to 1.12 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 72.82 | 11.36 | 544.99 | 548.91 | +0.72% | 165.95 | 163.14 | -1.69% | 0.91 to 1.13 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 148.71 | 11.41 | 213.14 | 216.54 | +1.60% | 162.45 | 163.64 | +0.73% | 0.89 to 1.10 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 65.36 | 10.08 | 425.47 | 427.78 | +0.54% | 89.31 | 87.97 | -1.50% | 0.85 to 1.22 | pass |
| o2bb2ai_1 | B2 -> Y | A1_N&!A2_N&!B1 | rise/fall | 99.52 | 4.81 | 87.77 | 87.72 | -0.05% | 56.92 | 57.75 | +1.46% | 0.84 to 1.12 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 34.52 | 5.08 | 170.06 | 169.70 | -0.21% | 45.30 | 44.66 | -1.40% | 0.75 to 1.34 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 193.78 | 4.80 | 85.69 | 86.86 | +1.36% | 71.75 | 72.04 | +0.40% | 0.75 to 1.22 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 31.82 | 5.20 | 134.70 | 136.42 | +1.28% | 60.94 | 61.45 | +0.84% | 0.85 to 1.12 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 68.40 | 10.95 | 406.53 | 405.81 | -0.18% | 91.48 | 90.31 | -1.27% | 0.85 to 1.20 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 65.59 | 7.87 | 482.53 | 487.92 | +1.12% | 117.37 | 116.88 | -0.42% | 0.89 to 1.12 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 41.68 | 11.41 | 327.55 | 330.31 | +0.84% | 360.43 | 357.16 | -0.91% | 0.90 to 1.12 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.804 | 150.55 | 153.87 | 74.49 | 76.06 | 79.38 | +2.21% | pass |
| fall | 3.468 | 96.49 | 98.94 | 69.33 | 27.16 | 29.61 | +2.54% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (A -> Y when !B, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 53.645 | 10.00 | 1500.05 | 1500.00 | +0.00% | pass |
