# Documents' bench at fs_n40C_1v80

Written by `uvoc bench --corner fs_n40C_1v80 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 38 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 4 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +13.05% | inv_1 A -> Y when 1, fall/rise |
| slew | -10.87% | mux2i_2 A0 -> Y when A1&!S, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A -> Y | 1 | fall/rise | 9.57 | 6.44 | 51.07 | 57.73 | +13.05% | 69.38 | 64.93 | -6.41% | 0.96 to 0.96 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 24.93 | 12.08 | 129.75 | 136.53 | +5.22% | 162.30 | 144.66 | -10.87% | 1.02 to 1.07 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 24.95 | 12.08 | 129.68 | 136.44 | +5.22% | 162.48 | 144.81 | -10.87% | 1.02 to 1.07 | over 10% |
| nand2_1 | A -> Y | B | fall/rise | 18.43 | 6.25 | 59.67 | 64.78 | +8.57% | 73.29 | 65.43 | -10.72% | 1.01 to 1.02 | over 10% |
| nand2_1 | A -> Y | B | rise/fall | 23.28 | 5.51 | 48.94 | 53.47 | +9.26% | 50.49 | 45.93 | -9.04% | 0.99 to 1.01 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | fall/rise | 18.63 | 5.99 | 124.02 | 130.88 | +5.53% | 154.93 | 141.67 | -8.56% | 0.98 to 1.06 | pass |
| buf_1 | A -> X | 1 | fall/fall | 13.94 | 4.68 | 64.83 | 67.83 | +4.63% | 29.16 | 31.61 | +8.38% | 0.79 to 1.01 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 37.62 | 5.86 | 236.29 | 240.55 | +1.81% | 240.04 | 220.18 | -8.27% | 0.98 to 1.16 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 22.02 | 5.50 | 34.01 | 36.72 | +7.97% | 28.92 | 27.81 | -3.86% | 0.92 to 1.03 | pass |
| buf_1 | A -> X | 1 | rise/rise | 23.45 | 5.14 | 76.09 | 82.14 | +7.96% | 64.15 | 64.86 | +1.11% | 0.88 to 1.03 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 32.73 | 6.02 | 219.65 | 228.43 | +4.00% | 243.93 | 224.60 | -7.92% | 0.97 to 1.10 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 34.01 | 17.90 | 180.28 | 186.14 | +3.25% | 213.19 | 197.61 | -7.31% | 0.97 to 1.10 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 91.71 | 10.37 | 134.22 | 143.94 | +7.24% | 101.47 | 104.77 | +3.25% | 0.86 to 1.05 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 17.88 | 6.43 | 210.79 | 225.53 | +7.00% | 264.81 | 252.25 | -4.74% | 0.93 to 1.04 | pass |
| nand2_1 | B -> Y | A | fall/rise | 18.29 | 6.18 | 65.96 | 70.57 | +6.98% | 73.66 | 69.90 | -5.10% | 0.94 to 1.04 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 35.54 | 6.41 | 99.33 | 105.77 | +6.49% | 75.05 | 78.67 | +4.82% | 0.82 to 1.06 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 18.57 | 6.17 | 77.73 | 78.45 | +0.92% | 26.24 | 27.93 | +6.46% | 0.68 to 1.06 | pass |
| nand2_1 | B -> Y | A | rise/fall | 30.35 | 5.41 | 53.11 | 56.24 | +5.89% | 44.56 | 45.13 | +1.28% | 0.87 to 1.07 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 25.20 | 5.84 | 136.96 | 139.96 | +2.19% | 147.32 | 138.65 | -5.89% | 0.95 to 1.13 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 33.56 | 20.92 | 79.02 | 82.30 | +4.14% | 73.69 | 69.36 | -5.88% | 0.95 to 1.11 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 36.74 | 6.24 | 101.23 | 106.56 | +5.26% | 75.22 | 76.95 | +2.30% | 0.85 to 1.09 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 35.92 | 10.37 | 205.71 | 195.81 | -4.81% | 232.38 | 221.08 | -4.86% | 0.94 to 1.18 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 50.58 | 10.88 | 367.54 | 367.26 | -0.08% | 116.09 | 110.50 | -4.81% | 0.94 to 1.17 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 26.14 | 5.76 | 94.83 | 99.36 | +4.77% | 51.39 | 53.76 | +4.60% | 0.82 to 1.06 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 106.81 | 5.29 | 103.32 | 108.01 | +4.54% | 78.09 | 77.71 | -0.49% | 0.81 to 1.15 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 33.43 | 23.50 | 84.26 | 86.30 | +2.41% | 80.98 | 77.36 | -4.47% | 0.92 to 1.16 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 33.75 | 22.54 | 77.86 | 78.52 | +0.84% | 73.60 | 70.36 | -4.41% | 0.92 to 1.18 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 32.64 | 6.00 | 240.31 | 248.69 | +3.49% | 251.23 | 240.29 | -4.35% | 0.92 to 1.12 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 46.94 | 10.88 | 172.55 | 178.71 | +3.57% | 110.35 | 109.91 | -0.40% | 0.90 to 1.11 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 108.49 | 5.09 | 93.92 | 97.09 | +3.38% | 72.59 | 73.49 | +1.24% | 0.78 to 1.17 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 85.58 | 17.90 | 223.02 | 230.51 | +3.36% | 194.71 | 197.88 | +1.63% | 0.87 to 1.10 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 37.16 | 5.91 | 257.13 | 262.57 | +2.11% | 245.95 | 237.84 | -3.30% | 0.90 to 1.16 | pass |
| fa_1 | CIN -> COUT | A&!B | rise/rise | 35.75 | 8.04 | 144.78 | 149.51 | +3.27% | 83.32 | 83.69 | +0.45% | 0.88 to 1.11 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 50.58 | 10.42 | 272.90 | 273.89 | +0.36% | 79.36 | 76.79 | -3.24% | 0.88 to 1.24 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 66.93 | 5.25 | 76.60 | 78.91 | +3.01% | 53.52 | 53.52 | +0.00% | 0.86 to 1.14 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 51.86 | 11.31 | 275.74 | 275.57 | -0.06% | 82.76 | 80.46 | -2.79% | 0.88 to 1.22 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 39.73 | 20.80 | 82.97 | 85.19 | +2.67% | 70.76 | 68.82 | -2.73% | 0.90 to 1.14 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 66.41 | 10.04 | 77.22 | 79.31 | +2.71% | 56.52 | 56.28 | -0.42% | 0.85 to 1.17 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 66.22 | 10.04 | 77.11 | 79.19 | +2.70% | 56.52 | 56.28 | -0.43% | 0.85 to 1.17 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 45.00 | 7.57 | 240.97 | 241.69 | +0.30% | 65.40 | 63.71 | -2.58% | 0.87 to 1.23 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 26.15 | 5.46 | 102.81 | 105.44 | +2.56% | 50.66 | 51.94 | +2.51% | 0.84 to 1.10 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 35.79 | 7.57 | 281.44 | 281.21 | -0.08% | 58.28 | 56.83 | -2.49% | 0.87 to 1.22 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 127.33 | 5.27 | 104.12 | 106.67 | +2.45% | 71.12 | 71.43 | +0.43% | 0.81 to 1.18 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 48.23 | 10.42 | 300.29 | 301.77 | +0.49% | 70.36 | 68.66 | -2.42% | 0.88 to 1.21 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 128.47 | 5.06 | 96.07 | 97.08 | +1.05% | 65.05 | 66.62 | +2.40% | 0.77 to 1.14 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 67.70 | 4.93 | 69.76 | 70.07 | +0.45% | 45.21 | 46.27 | +2.35% | 0.84 to 1.10 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 50.67 | 11.69 | 178.05 | 181.74 | +2.07% | 119.86 | 117.16 | -2.25% | 0.92 to 1.13 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 101.13 | 11.69 | 155.09 | 157.98 | +1.86% | 114.33 | 116.79 | +2.15% | 0.88 to 1.08 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 51.86 | 11.69 | 367.08 | 371.70 | +1.26% | 120.28 | 117.82 | -2.04% | 0.91 to 1.13 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 33.87 | 11.69 | 218.79 | 223.24 | +2.04% | 247.38 | 245.04 | -0.94% | 0.90 to 1.11 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 50.67 | 11.31 | 292.52 | 291.85 | -0.23% | 72.56 | 71.20 | -1.88% | 0.87 to 1.19 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 45.00 | 8.04 | 329.08 | 334.22 | +1.56% | 83.24 | 83.56 | +0.39% | 0.88 to 1.11 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 130.99 | 4.93 | 68.74 | 69.42 | +0.99% | 55.67 | 56.34 | +1.20% | 0.75 to 1.22 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 25.51 | 5.29 | 124.63 | 124.90 | +0.22% | 34.30 | 34.11 | -0.55% | 0.75 to 1.28 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.895 | 101.04 | 103.84 | 49.90 | 51.14 | 53.93 | +2.77% | pass |
| fall | 3.620 | 73.40 | 75.97 | 51.07 | 22.34 | 24.91 | +3.50% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__a221oi_1 Y is the load at which its slowest arc (B2 -> Y when A1&!A2&B1&!C1, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 52.200 | 10.00 | 1500.02 | 1500.00 | +0.00% | pass |
