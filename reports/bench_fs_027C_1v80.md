# Documents' bench at fs_027C_1v80

Written by `uvoc bench --corner fs_027C_1v80 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 26 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 5 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +12.57% | inv_1 A -> Y when 1, fall/rise |
| slew | -14.39% | nand2_1 A -> Y when B, rise/fall |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | rise/fall | 23.35 | 5.85 | 56.19 | 61.90 | +10.17% | 65.71 | 56.26 | -14.39% | none | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 11.13 | 6.66 | 50.49 | 56.83 | +12.57% | 69.31 | 64.18 | -7.40% | none | over 10% |
| nand2_1 | A -> Y | B | fall/rise | 22.41 | 6.40 | 59.57 | 64.53 | +8.33% | 73.62 | 64.44 | -12.47% | none | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 30.85 | 12.40 | 125.84 | 132.73 | +5.47% | 162.27 | 142.86 | -11.96% | 1.03 to 1.07 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 30.84 | 12.40 | 125.74 | 132.61 | +5.46% | 162.45 | 143.08 | -11.92% | 1.03 to 1.07 | over 10% |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 22.17 | 6.24 | 119.55 | 127.73 | +6.84% | 156.49 | 141.40 | -9.64% | 1.00 to 1.04 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 41.02 | 6.19 | 212.30 | 221.87 | +4.51% | 246.71 | 223.21 | -9.53% | 1.00 to 1.09 | pass |
| buf_1 | A -> X | 1 | fall/fall | 15.72 | 5.00 | 68.13 | 72.43 | +6.32% | 33.85 | 37.05 | +9.47% | 0.79 to 1.00 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 33.61 | 21.93 | 91.73 | 95.60 | +4.22% | 93.13 | 84.34 | -9.43% | 1.00 to 1.10 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 22.27 | 5.83 | 37.67 | 41.02 | +8.89% | 35.47 | 32.41 | -8.62% | 0.99 to 1.01 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 41.87 | 18.58 | 175.57 | 182.50 | +3.95% | 214.95 | 196.39 | -8.63% | 0.99 to 1.09 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 48.49 | 6.02 | 229.12 | 234.34 | +2.28% | 238.89 | 218.96 | -8.34% | 0.98 to 1.15 | pass |
| buf_1 | A -> X | 1 | rise/rise | 24.10 | 5.31 | 76.79 | 83.14 | +8.27% | 64.18 | 64.67 | +0.77% | 0.89 to 1.03 | pass |
| nand2_1 | B -> Y | A | fall/rise | 22.22 | 6.42 | 65.41 | 70.54 | +7.84% | 74.05 | 69.69 | -5.90% | 0.95 to 1.03 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 91.01 | 10.68 | 135.36 | 145.45 | +7.46% | 99.06 | 103.48 | +4.47% | 0.85 to 1.05 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 21.23 | 6.65 | 202.26 | 216.65 | +7.11% | 266.14 | 251.48 | -5.51% | 0.94 to 1.04 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 43.89 | 10.68 | 197.90 | 190.66 | -3.66% | 234.32 | 218.43 | -6.78% | 0.96 to 1.20 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 32.19 | 6.20 | 104.35 | 111.37 | +6.72% | 64.45 | 67.52 | +4.75% | 0.82 to 1.06 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 39.04 | 6.61 | 103.22 | 110.06 | +6.63% | 76.17 | 79.95 | +4.96% | 0.81 to 1.06 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 31.34 | 6.10 | 133.13 | 137.81 | +3.52% | 148.73 | 139.03 | -6.52% | 0.96 to 1.11 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 57.50 | 11.11 | 369.79 | 370.75 | +0.26% | 117.46 | 109.98 | -6.37% | 0.96 to 1.20 | pass |
| nand2_1 | B -> Y | A | rise/fall | 30.65 | 5.67 | 60.71 | 64.53 | +6.28% | 55.42 | 54.85 | -1.03% | 0.90 to 1.06 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 40.51 | 6.49 | 105.42 | 111.34 | +5.62% | 77.82 | 78.72 | +1.16% | 0.85 to 1.11 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 40.93 | 6.26 | 233.58 | 242.75 | +3.93% | 254.68 | 241.26 | -5.27% | 0.93 to 1.11 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 40.13 | 24.48 | 83.57 | 86.65 | +3.69% | 83.08 | 78.70 | -5.27% | 0.93 to 1.13 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 40.53 | 23.44 | 77.43 | 79.16 | +2.23% | 75.32 | 71.63 | -4.91% | 0.93 to 1.15 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 40.17 | 21.76 | 96.41 | 99.16 | +2.85% | 87.94 | 83.66 | -4.87% | 0.93 to 1.13 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 108.87 | 5.59 | 118.15 | 123.19 | +4.27% | 94.28 | 94.11 | -0.18% | 0.80 to 1.15 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 57.50 | 10.68 | 280.94 | 281.98 | +0.37% | 89.77 | 86.00 | -4.19% | 0.90 to 1.25 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 20.15 | 6.35 | 82.03 | 82.98 | +1.17% | 27.92 | 29.06 | +4.09% | 0.70 to 1.12 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 32.06 | 5.81 | 112.19 | 116.57 | +3.90% | 62.82 | 64.57 | +2.78% | 0.84 to 1.09 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 85.47 | 18.58 | 219.37 | 227.87 | +3.88% | 194.44 | 196.73 | +1.18% | 0.87 to 1.10 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 47.99 | 6.16 | 251.04 | 257.00 | +2.38% | 248.09 | 238.76 | -3.76% | 0.91 to 1.16 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 49.73 | 11.11 | 179.47 | 186.00 | +3.64% | 110.45 | 108.89 | -1.42% | 0.91 to 1.12 | pass |
| fa_1 | CIN -> COUT | A&!B | rise/rise | 39.24 | 8.18 | 151.50 | 156.87 | +3.54% | 83.99 | 83.28 | -0.84% | 0.89 to 1.13 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 40.74 | 12.16 | 211.35 | 218.55 | +3.41% | 250.15 | 244.24 | -2.37% | 0.91 to 1.09 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 110.51 | 5.33 | 105.64 | 109.17 | +3.34% | 86.76 | 87.76 | +1.15% | 0.78 to 1.17 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 58.93 | 11.68 | 285.01 | 284.75 | -0.09% | 93.65 | 90.57 | -3.29% | 0.89 to 1.23 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 51.31 | 10.68 | 316.87 | 317.96 | +0.34% | 79.98 | 77.38 | -3.25% | 0.89 to 1.22 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 50.85 | 7.78 | 246.94 | 247.66 | +0.29% | 73.80 | 71.46 | -3.17% | 0.88 to 1.25 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 53.93 | 12.02 | 184.07 | 188.57 | +2.45% | 120.51 | 116.69 | -3.16% | 0.93 to 1.15 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 68.24 | 5.51 | 86.68 | 89.40 | +3.14% | 65.83 | 65.26 | -0.87% | 0.87 to 1.16 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 39.27 | 7.78 | 296.67 | 296.91 | +0.08% | 66.17 | 64.20 | -2.98% | 0.88 to 1.23 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 67.07 | 10.50 | 87.50 | 89.81 | +2.64% | 69.47 | 67.56 | -2.74% | 0.88 to 1.17 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 66.86 | 10.50 | 87.35 | 89.65 | +2.64% | 69.46 | 67.57 | -2.72% | 0.88 to 1.17 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 129.92 | 5.55 | 117.42 | 120.24 | +2.40% | 87.42 | 87.73 | +0.36% | 0.81 to 1.18 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 53.93 | 11.68 | 310.52 | 309.48 | -0.33% | 82.54 | 80.60 | -2.35% | 0.88 to 1.19 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 102.13 | 12.16 | 156.33 | 159.98 | +2.33% | 115.03 | 116.33 | +1.13% | 0.88 to 1.09 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 131.03 | 5.28 | 106.31 | 107.58 | +1.20% | 78.80 | 80.46 | +2.12% | 0.78 to 1.14 | pass |
| fa_1 | A -> SUM | B&!CIN | fall/rise | 59.25 | 12.02 | 371.54 | 376.53 | +1.34% | 118.04 | 115.93 | -1.79% | 0.91 to 1.13 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 69.05 | 5.12 | 77.76 | 78.11 | +0.45% | 54.10 | 54.97 | +1.60% | 0.85 to 1.11 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 50.85 | 8.18 | 333.66 | 338.89 | +1.57% | 83.73 | 82.97 | -0.91% | 0.89 to 1.13 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 132.82 | 5.13 | 74.47 | 74.89 | +0.56% | 63.08 | 63.75 | +1.05% | 0.77 to 1.23 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 28.91 | 5.56 | 127.36 | 128.54 | +0.93% | 39.90 | 39.65 | -0.62% | 0.77 to 1.26 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.053 | 97.06 | 100.59 | 48.02 | 49.03 | 52.56 | +3.64% | pass |
| fall | 3.785 | 77.33 | 80.33 | 51.09 | 26.24 | 29.24 | +3.88% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__a221oi_1 Y is the load at which its slowest arc (C1 -> Y when A1&!A2&B1&!B2, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 54.652 | 10.00 | 1500.00 | 1500.00 | -0.00% | pass |
