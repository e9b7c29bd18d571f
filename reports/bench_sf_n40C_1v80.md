# Documents' bench at sf_n40C_1v80

Written by `uvoc bench --corner sf_n40C_1v80 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 44 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 2 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | -8.72% | xnor2_1 B -> Y when !A, fall/rise |
| slew | -11.67% | nand3b_4 B -> Y when !A_N&C, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 27.56 | 22.07 | 111.23 | 108.12 | -2.79% | 120.13 | 106.12 | -11.67% | 1.03 to 1.24 | over 10% |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 76.48 | 10.89 | 542.04 | 541.14 | -0.17% | 186.19 | 166.54 | -10.55% | 1.01 to 1.24 | over 10% |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 24.69 | 6.20 | 83.81 | 85.61 | +2.15% | 36.77 | 40.13 | +9.14% | 0.68 to 1.01 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 28.93 | 10.05 | 328.71 | 300.04 | -8.72% | 345.60 | 343.24 | -0.68% | 0.99 to 1.12 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 27.28 | 23.25 | 122.73 | 121.38 | -1.09% | 129.05 | 119.59 | -7.33% | 0.96 to 1.22 | pass |
| nand2_1 | A -> Y | B | rise/fall | 34.53 | 5.13 | 41.23 | 43.88 | +6.42% | 37.88 | 37.19 | -1.83% | 0.89 to 1.06 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 45.77 | 6.20 | 118.31 | 125.82 | +6.35% | 116.43 | 109.79 | -5.71% | 0.95 to 1.06 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 154.13 | 10.05 | 167.65 | 177.16 | +5.67% | 158.29 | 156.60 | -1.06% | 0.91 to 1.06 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 199.31 | 5.04 | 78.81 | 83.17 | +5.53% | 58.33 | 59.67 | +2.30% | 0.74 to 1.11 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 163.04 | 5.04 | 79.21 | 83.55 | +5.48% | 65.15 | 66.08 | +1.44% | 0.76 to 1.10 | pass |
| buf_1 | A -> X | 1 | rise/rise | 37.26 | 4.96 | 101.47 | 106.50 | +4.96% | 102.85 | 98.25 | -4.47% | 0.94 to 1.07 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 27.60 | 17.39 | 291.19 | 285.39 | -1.99% | 321.84 | 306.45 | -4.78% | 0.94 to 1.18 | pass |
| nand2_1 | A -> Y | B | fall/rise | 14.48 | 6.21 | 89.08 | 93.30 | +4.74% | 105.17 | 100.23 | -4.70% | 0.94 to 1.07 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 32.65 | 5.12 | 29.84 | 31.21 | +4.60% | 23.91 | 24.24 | +1.38% | 0.84 to 1.09 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 165.91 | 4.94 | 74.16 | 77.54 | +4.56% | 64.90 | 66.88 | +3.05% | 0.71 to 1.12 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 201.18 | 4.94 | 74.89 | 78.25 | +4.49% | 57.85 | 60.19 | +4.03% | 0.68 to 1.13 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 46.35 | 6.07 | 121.61 | 125.52 | +3.22% | 112.51 | 107.61 | -4.35% | 0.93 to 1.13 | pass |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 18.49 | 12.38 | 216.19 | 217.75 | +0.72% | 244.42 | 233.90 | -4.30% | 0.93 to 1.14 | pass |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 18.61 | 12.38 | 216.16 | 217.75 | +0.73% | 244.63 | 234.13 | -4.29% | 0.93 to 1.14 | pass |
| nand2_1 | B -> Y | A | fall/rise | 14.40 | 6.07 | 97.85 | 101.75 | +3.99% | 112.66 | 107.88 | -4.24% | 0.93 to 1.09 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 105.11 | 5.05 | 61.77 | 64.37 | +4.20% | 43.81 | 44.84 | +2.36% | 0.81 to 1.12 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 64.48 | 10.89 | 195.73 | 201.28 | +2.83% | 173.17 | 166.03 | -4.12% | 0.94 to 1.12 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 50.03 | 8.16 | 162.54 | 169.22 | +4.11% | 128.18 | 126.88 | -1.01% | 0.90 to 1.11 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 7.56 | 6.22 | 83.93 | 83.56 | -0.43% | 100.52 | 96.49 | -4.01% | 0.94 to 1.13 | pass |
| nand2_1 | B -> Y | A | rise/fall | 47.03 | 5.10 | 44.15 | 45.91 | +3.98% | 35.22 | 35.82 | +1.70% | 0.85 to 1.10 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 15.20 | 6.04 | 207.09 | 207.40 | +0.15% | 236.01 | 227.23 | -3.72% | 0.92 to 1.15 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 107.00 | 4.83 | 57.45 | 58.59 | +1.99% | 40.03 | 41.52 | +3.71% | 0.79 to 1.09 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 52.02 | 20.08 | 64.84 | 67.06 | +3.44% | 57.59 | 56.25 | -2.33% | 0.89 to 1.13 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 104.13 | 9.73 | 63.77 | 65.87 | +3.30% | 48.46 | 49.45 | +2.03% | 0.79 to 1.14 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 103.91 | 9.73 | 63.69 | 65.79 | +3.28% | 48.45 | 49.41 | +1.98% | 0.79 to 1.14 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 213.22 | 4.82 | 55.52 | 56.43 | +1.64% | 61.68 | 63.67 | +3.23% | 0.80 to 1.15 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 14.95 | 6.22 | 363.18 | 356.52 | -1.83% | 405.29 | 392.87 | -3.06% | 0.90 to 1.19 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 135.94 | 17.39 | 317.69 | 323.10 | +1.70% | 297.86 | 306.73 | +2.98% | 0.85 to 1.08 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 28.80 | 11.29 | 353.04 | 342.88 | -2.88% | 377.26 | 379.20 | +0.51% | 0.90 to 1.10 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 24.79 | 6.03 | 352.95 | 360.96 | +2.27% | 361.80 | 352.70 | -2.51% | 0.90 to 1.13 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 23.61 | 5.99 | 372.51 | 381.82 | +2.50% | 357.87 | 351.32 | -1.83% | 0.89 to 1.13 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 63.53 | 20.04 | 67.36 | 69.04 | +2.49% | 56.13 | 55.67 | -0.82% | 0.87 to 1.15 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 19.10 | 5.86 | 220.07 | 218.93 | -0.51% | 226.36 | 221.72 | -2.05% | 0.90 to 1.16 | pass |
| buf_1 | A -> X | 1 | fall/fall | 13.36 | 4.17 | 70.75 | 71.34 | +0.84% | 24.66 | 25.16 | +2.03% | 0.83 to 1.11 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 24.61 | 5.89 | 392.46 | 389.62 | -0.73% | 386.13 | 378.60 | -1.95% | 0.89 to 1.17 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 77.29 | 11.47 | 545.24 | 544.72 | -0.10% | 177.75 | 174.70 | -1.71% | 0.91 to 1.12 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 67.72 | 11.47 | 205.38 | 203.62 | -0.86% | 177.12 | 174.09 | -1.71% | 0.92 to 1.12 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 50.03 | 7.34 | 371.47 | 372.49 | +0.28% | 70.58 | 69.47 | -1.58% | 0.76 to 1.34 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 71.66 | 8.16 | 472.33 | 479.33 | +1.48% | 128.92 | 127.64 | -0.99% | 0.90 to 1.12 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 23.31 | 5.87 | 413.55 | 410.68 | -0.69% | 383.09 | 377.48 | -1.46% | 0.88 to 1.16 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 29.08 | 5.04 | 149.02 | 148.31 | -0.47% | 36.05 | 35.57 | -1.32% | 0.69 to 1.44 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 162.64 | 11.29 | 194.37 | 194.11 | -0.14% | 176.25 | 174.09 | -1.22% | 0.91 to 1.12 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 71.66 | 7.34 | 367.40 | 369.68 | +0.62% | 83.72 | 82.73 | -1.18% | 0.79 to 1.30 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 21.53 | 5.21 | 96.23 | 97.35 | +1.16% | 39.92 | 40.27 | +0.87% | 0.85 to 1.13 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 77.29 | 10.97 | 417.26 | 418.12 | +0.20% | 97.49 | 96.41 | -1.11% | 0.77 to 1.30 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 76.48 | 10.14 | 413.92 | 417.96 | +0.98% | 94.54 | 93.80 | -0.78% | 0.77 to 1.30 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 65.23 | 10.14 | 385.95 | 389.23 | +0.85% | 78.58 | 78.38 | -0.25% | 0.77 to 1.26 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 21.88 | 5.13 | 109.29 | 109.66 | +0.34% | 39.92 | 40.25 | +0.83% | 0.84 to 1.13 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 67.72 | 10.97 | 360.71 | 360.99 | +0.08% | 77.66 | 77.51 | -0.20% | 0.79 to 1.23 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.763 | 163.54 | 163.27 | 78.40 | 85.15 | 84.87 | -0.17% | pass |
| fall | 3.422 | 84.75 | 86.35 | 64.92 | 19.83 | 21.43 | +1.89% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 50.020 | 10.00 | 1500.05 | 1500.00 | +0.00% | pass |
