# Documents' bench at tt_027C_1v80

Written by `uvoc bench --corner tt_027C_1v80 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 33 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 0 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +9.61% | nand2_1 A -> Y when B, rise/fall |
| slew | -9.63% | nand2_1 A -> Y when B, rise/fall |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | rise/fall | 26.85 | 5.60 | 49.62 | 54.39 | +9.61% | 54.17 | 48.95 | -9.63% | 1.00 to 1.00 | pass |
| nand2_1 | A -> Y | B | fall/rise | 19.72 | 6.48 | 69.55 | 74.66 | +7.35% | 83.38 | 76.72 | -8.00% | 0.98 to 1.03 | pass |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 26.37 | 12.73 | 153.89 | 160.35 | +4.19% | 188.83 | 173.81 | -7.96% | 0.98 to 1.09 | pass |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 26.42 | 12.74 | 153.82 | 160.27 | +4.20% | 189.04 | 174.05 | -7.93% | 0.98 to 1.09 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 25.53 | 5.58 | 34.14 | 36.80 | +7.80% | 30.42 | 29.11 | -4.30% | 0.93 to 1.03 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 36.32 | 23.06 | 88.90 | 89.03 | +0.15% | 89.30 | 82.63 | -7.47% | 0.97 to 1.19 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 111.29 | 10.52 | 144.11 | 154.65 | +7.31% | 118.52 | 120.62 | +1.77% | 0.88 to 1.04 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 39.83 | 21.33 | 80.59 | 84.12 | +4.37% | 79.86 | 74.22 | -7.06% | 0.96 to 1.10 | pass |
| buf_1 | A -> X | 1 | rise/rise | 27.91 | 5.21 | 83.95 | 89.72 | +6.88% | 79.18 | 75.58 | -4.55% | 0.94 to 1.05 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 9.81 | 6.54 | 61.33 | 65.54 | +6.87% | 79.02 | 74.72 | -5.44% | 0.95 to 1.03 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 21.41 | 6.43 | 81.80 | 83.22 | +1.75% | 30.48 | 32.55 | +6.79% | 0.68 to 1.06 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 35.97 | 24.24 | 97.17 | 98.39 | +1.26% | 98.68 | 92.04 | -6.73% | 0.95 to 1.18 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 36.55 | 18.35 | 214.54 | 215.26 | +0.34% | 248.75 | 232.06 | -6.71% | 0.96 to 1.14 | pass |
| nand2_1 | B -> Y | A | fall/rise | 19.57 | 6.39 | 76.56 | 81.19 | +6.05% | 88.43 | 82.58 | -6.61% | 0.96 to 1.06 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 42.05 | 6.51 | 107.32 | 114.24 | +6.45% | 90.87 | 91.11 | +0.26% | 0.87 to 1.07 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 19.86 | 6.30 | 146.29 | 153.35 | +4.82% | 181.68 | 170.27 | -6.28% | 0.95 to 1.07 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 38.29 | 10.52 | 239.06 | 224.25 | -6.19% | 269.49 | 257.92 | -4.29% | 0.95 to 1.17 | pass |
| nand2_1 | B -> Y | A | rise/fall | 36.14 | 5.52 | 53.52 | 56.77 | +6.08% | 47.80 | 48.02 | +0.46% | 0.88 to 1.06 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 39.26 | 6.18 | 274.55 | 283.74 | +3.35% | 280.03 | 263.95 | -5.74% | 0.94 to 1.12 | pass |
| buf_1 | A -> X | 1 | fall/fall | 14.65 | 4.69 | 67.49 | 70.30 | +4.16% | 30.04 | 31.69 | +5.49% | 0.82 to 1.05 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 125.90 | 5.40 | 101.35 | 106.83 | +5.40% | 84.32 | 83.63 | -0.82% | 0.81 to 1.12 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 35.27 | 6.30 | 256.99 | 267.67 | +4.16% | 282.41 | 267.57 | -5.26% | 0.94 to 1.10 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 26.93 | 6.11 | 161.38 | 163.95 | +1.59% | 175.49 | 166.39 | -5.19% | 0.94 to 1.14 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 62.53 | 11.15 | 420.27 | 420.22 | -0.01% | 134.58 | 127.64 | -5.16% | 0.95 to 1.17 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 43.23 | 6.40 | 109.42 | 114.71 | +4.83% | 90.58 | 89.78 | -0.89% | 0.88 to 1.11 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 28.28 | 5.82 | 99.97 | 104.73 | +4.76% | 55.02 | 56.51 | +2.71% | 0.83 to 1.09 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 128.20 | 5.20 | 92.18 | 96.07 | +4.23% | 79.24 | 80.21 | +1.23% | 0.77 to 1.14 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 19.26 | 6.54 | 255.16 | 258.34 | +1.25% | 309.42 | 296.73 | -4.10% | 0.92 to 1.14 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 152.82 | 5.38 | 98.80 | 102.67 | +3.92% | 76.76 | 76.84 | +0.11% | 0.81 to 1.16 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 41.12 | 8.29 | 150.05 | 155.91 | +3.90% | 98.15 | 97.88 | -0.27% | 0.89 to 1.12 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 53.71 | 11.15 | 178.79 | 185.74 | +3.89% | 127.90 | 126.84 | -0.83% | 0.90 to 1.11 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 48.15 | 21.23 | 84.81 | 87.44 | +3.10% | 76.41 | 73.50 | -3.80% | 0.92 to 1.13 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 62.53 | 10.48 | 320.33 | 322.51 | +0.68% | 90.00 | 86.78 | -3.59% | 0.87 to 1.28 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 35.16 | 6.24 | 285.87 | 289.77 | +1.36% | 297.85 | 287.19 | -3.58% | 0.91 to 1.17 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 63.67 | 11.44 | 323.99 | 324.42 | +0.13% | 93.92 | 90.63 | -3.51% | 0.88 to 1.26 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 38.78 | 6.18 | 305.45 | 307.68 | +0.73% | 295.36 | 285.50 | -3.34% | 0.90 to 1.19 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 80.38 | 5.37 | 75.91 | 78.34 | +3.20% | 57.64 | 57.59 | -0.09% | 0.85 to 1.15 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 41.12 | 7.60 | 315.71 | 316.69 | +0.31% | 66.45 | 64.47 | -2.98% | 0.87 to 1.26 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 56.74 | 7.60 | 281.99 | 283.15 | +0.41% | 75.74 | 73.57 | -2.87% | 0.86 to 1.27 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 28.31 | 5.58 | 109.60 | 112.65 | +2.79% | 54.17 | 55.06 | +1.65% | 0.84 to 1.11 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 78.72 | 10.22 | 77.40 | 79.55 | +2.77% | 61.29 | 60.73 | -0.91% | 0.85 to 1.16 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 78.49 | 10.22 | 77.29 | 79.39 | +2.72% | 61.27 | 60.69 | -0.93% | 0.85 to 1.16 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 54.92 | 10.48 | 332.89 | 335.38 | +0.75% | 78.41 | 76.30 | -2.70% | 0.87 to 1.24 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 154.32 | 5.17 | 91.24 | 93.63 | +2.61% | 71.13 | 72.78 | +2.31% | 0.76 to 1.15 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 57.45 | 11.44 | 318.66 | 318.71 | +0.01% | 80.35 | 78.33 | -2.52% | 0.87 to 1.22 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 101.45 | 18.35 | 250.24 | 256.19 | +2.38% | 228.16 | 232.36 | +1.84% | 0.86 to 1.09 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 81.39 | 5.02 | 68.78 | 69.02 | +0.35% | 49.10 | 49.97 | +1.77% | 0.84 to 1.11 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 57.45 | 11.94 | 185.35 | 187.80 | +1.32% | 137.17 | 134.94 | -1.63% | 0.91 to 1.12 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 63.67 | 11.94 | 422.06 | 425.22 | +0.75% | 138.01 | 135.77 | -1.62% | 0.91 to 1.13 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 121.94 | 11.96 | 167.06 | 169.67 | +1.56% | 136.28 | 135.40 | -0.64% | 0.90 to 1.11 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 28.91 | 5.39 | 132.92 | 133.69 | +0.58% | 38.49 | 37.91 | -1.52% | 0.77 to 1.33 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 56.74 | 8.29 | 371.65 | 376.98 | +1.43% | 97.11 | 97.08 | -0.03% | 0.89 to 1.11 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 36.48 | 11.96 | 259.47 | 258.02 | -0.56% | 290.91 | 287.81 | -1.06% | 0.90 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 157.32 | 5.02 | 65.43 | 65.80 | +0.56% | 62.25 | 62.62 | +0.60% | 0.79 to 1.21 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.986 | 118.32 | 120.33 | 57.68 | 60.64 | 62.65 | +1.70% | pass |
| fall | 3.694 | 78.51 | 81.27 | 55.16 | 23.35 | 26.11 | +3.52% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__a221oi_1 Y is the load at which its slowest arc (B2 -> Y when A1&!A2&B1&!C1, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 45.159 | 10.00 | 1500.09 | 1500.00 | +0.01% | pass |
