# Documents' bench at tt_025C_1v95

Written by `uvoc bench --corner tt_025C_1v95 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 36 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 1 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +11.62% | nand2_1 A -> Y when B, rise/fall |
| slew | -10.85% | nand2_1 A -> Y when B, rise/fall |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | rise/fall | 24.51 | 5.86 | 44.47 | 49.64 | +11.62% | 51.33 | 45.76 | -10.85% | none | over 10% |
| inv_1 | A -> Y | 1 | rise/fall | 23.44 | 5.83 | 30.83 | 33.84 | +9.78% | 29.18 | 27.67 | -5.18% | 0.94 to 1.00 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 32.86 | 23.79 | 78.92 | 78.97 | +0.06% | 84.26 | 76.19 | -9.57% | 1.00 to 1.19 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 36.46 | 22.08 | 71.09 | 74.85 | +5.29% | 74.21 | 68.18 | -8.13% | 0.98 to 1.08 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 35.52 | 10.71 | 212.98 | 196.19 | -7.89% | 241.16 | 230.48 | -4.43% | 0.97 to 1.17 | pass |
| nand2_1 | B -> Y | A | rise/fall | 33.25 | 5.74 | 47.52 | 51.07 | +7.47% | 44.48 | 44.65 | +0.39% | 0.88 to 1.04 | pass |
| buf_1 | A -> X | 1 | fall/fall | 13.66 | 4.96 | 60.18 | 63.72 | +5.88% | 28.21 | 30.30 | +7.41% | 0.80 to 1.03 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 101.66 | 10.71 | 125.83 | 135.01 | +7.30% | 107.17 | 109.42 | +2.11% | 0.87 to 1.04 | pass |
| nand2_1 | A -> Y | B | fall/rise | 18.12 | 6.67 | 62.72 | 67.16 | +7.09% | 75.68 | 70.49 | -6.86% | 0.97 to 1.04 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 19.39 | 6.63 | 72.59 | 74.09 | +2.07% | 27.73 | 29.59 | +6.71% | 0.68 to 1.06 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 32.53 | 25.07 | 86.71 | 87.56 | +0.99% | 91.43 | 85.30 | -6.70% | 0.95 to 1.18 | pass |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 24.44 | 13.26 | 136.08 | 142.17 | +4.47% | 169.28 | 158.13 | -6.59% | 0.96 to 1.08 | pass |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 24.50 | 13.26 | 136.00 | 142.09 | +4.48% | 169.45 | 158.31 | -6.57% | 0.96 to 1.08 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 34.06 | 18.82 | 188.86 | 188.72 | -0.08% | 223.07 | 208.54 | -6.52% | 0.96 to 1.15 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 26.46 | 6.17 | 88.84 | 94.59 | +6.48% | 51.44 | 53.61 | +4.21% | 0.82 to 1.07 | pass |
| buf_1 | A -> X | 1 | rise/rise | 25.67 | 5.32 | 75.32 | 80.13 | +6.39% | 72.67 | 68.92 | -5.15% | 0.95 to 1.06 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 39.82 | 6.65 | 95.12 | 101.15 | +6.33% | 85.05 | 83.60 | -1.71% | 0.89 to 1.07 | pass |
| nand2_1 | B -> Y | A | fall/rise | 17.97 | 6.55 | 69.16 | 72.80 | +5.27% | 80.88 | 75.83 | -6.24% | 0.96 to 1.07 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 113.92 | 5.61 | 89.70 | 94.69 | +5.56% | 79.07 | 78.71 | -0.45% | 0.80 to 1.10 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 58.44 | 11.44 | 365.47 | 365.54 | +0.02% | 123.59 | 116.81 | -5.48% | 0.95 to 1.18 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 18.05 | 6.52 | 129.75 | 135.43 | +4.37% | 163.13 | 154.47 | -5.31% | 0.94 to 1.08 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 9.18 | 6.69 | 56.23 | 59.04 | +4.99% | 71.88 | 68.12 | -5.23% | 0.95 to 1.06 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 138.27 | 5.58 | 85.83 | 90.08 | +4.96% | 72.12 | 72.20 | +0.11% | 0.80 to 1.12 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 37.23 | 6.46 | 237.90 | 248.72 | +4.55% | 250.52 | 239.65 | -4.34% | 0.92 to 1.09 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 32.77 | 6.52 | 223.60 | 233.49 | +4.42% | 252.40 | 241.16 | -4.45% | 0.93 to 1.09 | pass |
| fa_1 | CIN -> COUT | A&!B | rise/rise | 37.64 | 8.46 | 132.18 | 138.04 | +4.44% | 88.21 | 88.11 | -0.11% | 0.89 to 1.11 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 58.44 | 10.73 | 277.64 | 279.88 | +0.81% | 84.02 | 80.37 | -4.34% | 0.89 to 1.29 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 116.13 | 5.35 | 81.11 | 84.61 | +4.31% | 73.30 | 74.48 | +1.61% | 0.76 to 1.13 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 59.71 | 11.73 | 281.05 | 281.66 | +0.22% | 87.82 | 84.06 | -4.28% | 0.89 to 1.28 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 40.76 | 6.54 | 97.30 | 101.40 | +4.21% | 84.33 | 82.42 | -2.26% | 0.90 to 1.12 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 44.68 | 21.93 | 74.53 | 77.51 | +4.00% | 70.38 | 67.43 | -4.19% | 0.92 to 1.11 | pass |
| o2bb2ai_1 | B1 -> Y | A1_N&!A2_N&!B2 | rise/fall | 72.93 | 5.54 | 66.41 | 69.19 | +4.19% | 53.67 | 53.61 | -0.12% | 0.85 to 1.12 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 49.28 | 11.44 | 159.46 | 166.09 | +4.16% | 117.09 | 115.98 | -0.94% | 0.91 to 1.12 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 25.14 | 6.36 | 142.15 | 144.91 | +1.94% | 158.04 | 151.63 | -4.05% | 0.92 to 1.13 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 17.96 | 6.68 | 225.37 | 223.70 | -0.74% | 276.39 | 265.25 | -4.03% | 0.91 to 1.18 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 26.50 | 5.81 | 97.63 | 101.28 | +3.75% | 50.52 | 51.60 | +2.13% | 0.84 to 1.10 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 37.68 | 7.77 | 275.28 | 276.68 | +0.51% | 62.50 | 60.20 | -3.68% | 0.88 to 1.29 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 52.65 | 7.77 | 243.46 | 244.79 | +0.55% | 70.54 | 68.08 | -3.49% | 0.87 to 1.29 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 50.46 | 10.73 | 290.18 | 292.75 | +0.88% | 73.60 | 71.10 | -3.40% | 0.88 to 1.25 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 139.71 | 5.31 | 78.78 | 81.45 | +3.39% | 66.12 | 67.55 | +2.16% | 0.76 to 1.15 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 32.65 | 6.41 | 248.89 | 251.51 | +1.05% | 266.84 | 258.00 | -3.31% | 0.90 to 1.17 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 52.76 | 11.73 | 278.10 | 278.69 | +0.21% | 75.20 | 72.79 | -3.20% | 0.88 to 1.23 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 71.24 | 10.53 | 68.68 | 70.86 | +3.18% | 57.09 | 56.39 | -1.23% | 0.85 to 1.14 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 71.08 | 10.53 | 68.58 | 70.75 | +3.16% | 57.06 | 56.37 | -1.21% | 0.85 to 1.14 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 36.75 | 6.38 | 264.28 | 267.47 | +1.21% | 264.95 | 257.14 | -2.95% | 0.90 to 1.18 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 91.80 | 18.82 | 218.48 | 223.05 | +2.09% | 205.07 | 208.78 | +1.81% | 0.86 to 1.09 | pass |
| o2bb2ai_1 | B2 -> Y | A1_N&!A2_N&!B1 | rise/fall | 73.89 | 5.16 | 59.67 | 60.36 | +1.16% | 45.12 | 45.98 | +1.90% | 0.84 to 1.11 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 59.71 | 12.26 | 367.74 | 369.83 | +0.57% | 126.60 | 124.29 | -1.82% | 0.91 to 1.13 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 52.76 | 12.26 | 165.54 | 167.41 | +1.13% | 125.74 | 123.47 | -1.81% | 0.92 to 1.12 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 26.43 | 5.59 | 116.26 | 117.40 | +0.99% | 35.37 | 34.82 | -1.55% | 0.77 to 1.33 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 52.65 | 8.46 | 322.40 | 327.15 | +1.47% | 88.77 | 88.24 | -0.59% | 0.89 to 1.12 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 111.10 | 12.25 | 146.58 | 148.16 | +1.08% | 125.44 | 123.67 | -1.41% | 0.91 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 142.18 | 5.15 | 56.18 | 56.88 | +1.24% | 58.03 | 58.27 | +0.41% | 0.80 to 1.18 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 33.74 | 12.25 | 228.22 | 226.34 | -0.82% | 261.78 | 258.56 | -1.23% | 0.90 to 1.13 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.084 | 104.38 | 105.82 | 50.32 | 54.06 | 55.50 | +1.38% | pass |
| fall | 3.807 | 70.32 | 73.05 | 48.88 | 21.44 | 24.17 | +3.88% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__a221oi_1 Y is the load at which its slowest arc (C1 -> Y when A1&!A2&B1&!B2, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 52.380 | 10.00 | 1500.03 | 1500.00 | +0.00% | pass |
