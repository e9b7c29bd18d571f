# Documents' bench at fs_085C_1v80

Written by `uvoc bench --corner fs_085C_1v80 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 36 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 10 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +8.45% | buf_1 A -> X when 1, rise/rise |
| slew | -20.28% | nand2_1 A -> Y when B, rise/fall |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | rise/fall | 23.48 | 5.71 | 62.91 | 66.35 | +5.46% | 77.59 | 61.86 | -20.28% | none | over 10% |
| nand2_1 | A -> Y | B | fall/rise | 25.87 | 5.95 | 59.26 | 60.86 | +2.70% | 74.39 | 59.81 | -19.60% | none | over 10% |
| inv_1 | A -> Y | 1 | rise/fall | 22.55 | 5.69 | 41.06 | 43.02 | +4.76% | 41.54 | 34.65 | -16.59% | none | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 12.50 | 6.32 | 49.91 | 53.29 | +6.77% | 69.62 | 59.77 | -14.15% | none | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 36.22 | 12.36 | 122.63 | 128.04 | +4.42% | 162.64 | 140.02 | -13.91% | 1.07 to 1.09 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 36.18 | 12.36 | 122.47 | 127.89 | +4.42% | 162.86 | 140.26 | -13.88% | 1.07 to 1.09 | over 10% |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 33.73 | 23.52 | 103.02 | 109.04 | +5.85% | 113.60 | 100.21 | -11.78% | 1.03 to 1.07 | over 10% |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 48.53 | 6.29 | 205.94 | 215.82 | +4.80% | 249.48 | 222.31 | -10.89% | 1.02 to 1.09 | over 10% |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 25.20 | 6.41 | 116.14 | 125.08 | +7.70% | 158.25 | 141.74 | -10.43% | 1.01 to 1.03 | over 10% |
| nand2_1 | B -> Y | A | fall/rise | 25.63 | 6.26 | 64.91 | 68.50 | +5.54% | 75.11 | 67.42 | -10.24% | 1.01 to 1.07 | over 10% |
| buf_1 | A -> X | 1 | fall/fall | 17.27 | 5.19 | 71.07 | 76.07 | +7.04% | 38.04 | 41.57 | +9.27% | 0.79 to 1.00 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 50.98 | 10.84 | 191.87 | 185.60 | -3.26% | 236.80 | 216.36 | -8.63% | 0.99 to 1.19 | pass |
| buf_1 | A -> X | 1 | rise/rise | 24.79 | 5.43 | 77.57 | 84.13 | +8.45% | 64.66 | 64.85 | +0.30% | 0.89 to 1.02 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 37.84 | 6.47 | 112.67 | 120.99 | +7.38% | 76.77 | 79.42 | +3.46% | 0.83 to 1.06 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 61.89 | 11.30 | 368.91 | 370.80 | +0.51% | 119.40 | 110.70 | -7.29% | 0.97 to 1.22 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 24.33 | 6.80 | 195.78 | 210.01 | +7.27% | 267.89 | 251.46 | -6.13% | 0.94 to 1.04 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 90.85 | 10.84 | 136.84 | 146.77 | +7.26% | 98.17 | 102.74 | +4.66% | 0.85 to 1.05 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 36.85 | 6.29 | 130.04 | 135.72 | +4.37% | 150.41 | 139.81 | -7.05% | 0.96 to 1.09 | pass |
| nand2_1 | B -> Y | A | rise/fall | 30.96 | 5.66 | 67.54 | 70.13 | +3.83% | 65.73 | 61.48 | -6.46% | 0.96 to 1.10 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 41.55 | 6.75 | 106.47 | 113.29 | +6.40% | 77.40 | 81.01 | +4.66% | 0.80 to 1.07 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 58.41 | 6.13 | 222.65 | 229.04 | +2.87% | 233.43 | 218.62 | -6.34% | 0.95 to 1.14 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 48.42 | 6.44 | 227.68 | 237.23 | +4.20% | 258.12 | 242.50 | -6.05% | 0.94 to 1.11 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 45.95 | 25.65 | 82.74 | 87.41 | +5.65% | 85.45 | 81.19 | -4.98% | 0.92 to 1.08 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 43.24 | 6.67 | 108.94 | 115.05 | +5.60% | 79.98 | 80.15 | +0.21% | 0.86 to 1.11 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 37.53 | 6.15 | 120.32 | 126.38 | +5.03% | 74.08 | 76.70 | +3.52% | 0.83 to 1.08 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 67.84 | 10.75 | 96.32 | 97.90 | +1.64% | 81.21 | 77.26 | -4.88% | 0.92 to 1.19 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 67.60 | 10.75 | 96.13 | 97.68 | +1.61% | 81.21 | 77.27 | -4.85% | 0.92 to 1.19 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 40.66 | 23.17 | 108.07 | 112.71 | +4.29% | 103.77 | 98.88 | -4.71% | 0.93 to 1.10 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 46.42 | 24.60 | 76.72 | 80.16 | +4.49% | 77.42 | 74.06 | -4.35% | 0.92 to 1.10 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 46.69 | 12.38 | 205.50 | 212.69 | +3.50% | 253.22 | 242.01 | -4.43% | 0.94 to 1.09 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 57.89 | 6.34 | 245.38 | 251.98 | +2.69% | 250.76 | 240.16 | -4.23% | 0.91 to 1.15 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 110.88 | 5.85 | 130.83 | 136.31 | +4.19% | 108.03 | 109.26 | +1.14% | 0.78 to 1.15 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 61.89 | 10.92 | 285.13 | 286.28 | +0.40% | 97.70 | 93.80 | -3.99% | 0.90 to 1.24 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 86.11 | 18.95 | 216.66 | 225.09 | +3.89% | 195.33 | 195.19 | -0.07% | 0.88 to 1.11 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 52.19 | 12.27 | 188.04 | 193.12 | +2.70% | 121.87 | 117.20 | -3.83% | 0.93 to 1.16 | pass |
| mux2i_2 | S -> Y | A0&!A1 | fall/fall | 49.28 | 17.50 | 157.91 | 163.77 | +3.71% | 104.11 | 102.39 | -1.65% | 0.90 to 1.15 | pass |
| fa_1 | CIN -> COUT | A&!B | rise/rise | 41.97 | 8.28 | 156.72 | 162.39 | +3.62% | 85.27 | 83.82 | -1.70% | 0.90 to 1.14 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 52.55 | 11.30 | 185.39 | 192.04 | +3.59% | 111.50 | 109.24 | -2.03% | 0.91 to 1.14 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 112.45 | 5.54 | 115.51 | 119.46 | +3.42% | 99.54 | 100.54 | +1.00% | 0.78 to 1.16 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 54.23 | 10.92 | 328.20 | 329.06 | +0.26% | 87.82 | 85.05 | -3.16% | 0.89 to 1.21 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 54.26 | 7.95 | 249.49 | 250.17 | +0.27% | 80.09 | 77.59 | -3.13% | 0.88 to 1.24 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 69.47 | 5.73 | 95.43 | 98.37 | +3.08% | 77.24 | 76.02 | -1.58% | 0.88 to 1.15 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 63.34 | 11.99 | 289.59 | 289.12 | -0.16% | 102.17 | 99.09 | -3.01% | 0.89 to 1.22 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 42.09 | 7.95 | 306.83 | 307.39 | +0.18% | 72.42 | 70.35 | -2.86% | 0.88 to 1.22 | pass |
| fa_1 | A -> SUM | B&!CIN | fall/rise | 63.88 | 12.27 | 372.29 | 377.65 | +1.44% | 119.31 | 116.25 | -2.56% | 0.92 to 1.14 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 132.38 | 5.80 | 128.89 | 132.18 | +2.55% | 101.78 | 103.05 | +1.24% | 0.79 to 1.16 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 103.38 | 12.38 | 157.62 | 161.04 | +2.17% | 116.36 | 115.47 | -0.76% | 0.90 to 1.12 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 133.48 | 5.47 | 114.90 | 116.59 | +1.47% | 91.22 | 93.10 | +2.06% | 0.78 to 1.14 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 21.71 | 6.46 | 85.63 | 86.75 | +1.30% | 29.72 | 30.33 | +2.03% | 0.72 to 1.18 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 52.19 | 11.99 | 322.40 | 321.22 | -0.36% | 90.70 | 88.86 | -2.03% | 0.88 to 1.18 | pass |
| fa_1 | CIN -> SUM | A&!B | fall/rise | 54.48 | 8.28 | 335.90 | 341.83 | +1.76% | 86.26 | 84.78 | -1.71% | 0.89 to 1.15 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 134.61 | 5.30 | 79.36 | 79.87 | +0.64% | 69.07 | 69.98 | +1.32% | 0.77 to 1.22 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 31.88 | 5.79 | 130.01 | 131.64 | +1.25% | 44.90 | 44.76 | -0.30% | 0.77 to 1.24 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 70.33 | 5.28 | 84.53 | 85.05 | +0.62% | 62.10 | 62.74 | +1.03% | 0.86 to 1.11 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.125 | 94.00 | 97.52 | 46.58 | 47.42 | 50.94 | +3.75% | pass |
| fall | 3.890 | 81.16 | 84.18 | 51.38 | 29.78 | 32.81 | +3.72% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__a221oi_1 Y is the load at which its slowest arc (B2 -> Y when A1&!A2&B1&!C1, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 56.381 | 10.00 | 1500.02 | 1500.00 | +0.00% | pass |
