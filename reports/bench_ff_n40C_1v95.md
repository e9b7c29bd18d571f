# Documents' bench at ff_n40C_1v95

Written by `uvoc bench --corner ff_n40C_1v95 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 45 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 2 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | -9.37% | xnor2_1 B -> Y when !A, fall/rise |
| slew | -10.86% | nand2_1 A -> Y when B, rise/fall |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | rise/fall | 24.15 | 5.55 | 34.36 | 37.00 | +7.67% | 36.87 | 32.86 | -10.86% | 1.02 to 1.03 | over 10% |
| nand2_1 | A -> Y | B | fall/rise | 13.08 | 6.23 | 60.54 | 60.76 | +0.37% | 74.25 | 66.27 | -10.75% | 1.01 to 1.13 | over 10% |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 47.79 | 11.63 | 306.87 | 306.35 | -0.17% | 129.80 | 117.00 | -9.86% | 1.00 to 1.23 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 26.57 | 10.68 | 199.17 | 180.51 | -9.37% | 224.74 | 217.26 | -3.33% | 1.00 to 1.16 | pass |
| buf_1 | A -> X | 1 | fall/fall | 11.43 | 5.11 | 49.87 | 52.90 | +6.06% | 22.55 | 24.55 | +8.88% | 0.78 to 1.01 | pass |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 17.45 | 12.83 | 128.24 | 128.22 | -0.02% | 157.63 | 145.08 | -7.96% | 0.98 to 1.15 | pass |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 17.53 | 12.83 | 128.18 | 128.16 | -0.01% | 157.75 | 145.20 | -7.96% | 0.98 to 1.15 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 17.27 | 6.64 | 60.48 | 61.94 | +2.41% | 25.63 | 27.62 | +7.77% | 0.69 to 1.03 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 97.04 | 10.68 | 113.26 | 121.09 | +6.92% | 108.24 | 108.90 | +0.61% | 0.89 to 1.04 | pass |
| nand2_1 | B -> Y | A | fall/rise | 12.98 | 6.36 | 66.49 | 68.11 | +2.44% | 79.45 | 73.98 | -6.88% | 0.96 to 1.11 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 23.26 | 5.53 | 24.73 | 26.32 | +6.44% | 23.09 | 21.54 | -6.71% | 0.96 to 1.06 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 35.79 | 22.85 | 53.94 | 57.47 | +6.54% | 53.40 | 51.23 | -4.07% | 0.92 to 1.06 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 25.66 | 18.66 | 176.86 | 173.45 | -1.93% | 208.05 | 195.33 | -6.11% | 0.95 to 1.18 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 23.92 | 25.80 | 73.52 | 75.81 | +3.11% | 84.25 | 79.12 | -6.08% | 0.95 to 1.11 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 19.95 | 6.21 | 72.11 | 76.49 | +6.08% | 37.81 | 39.60 | +4.75% | 0.81 to 1.06 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 38.24 | 6.65 | 84.87 | 89.75 | +5.75% | 86.66 | 82.02 | -5.36% | 0.94 to 1.07 | pass |
| buf_1 | A -> X | 1 | rise/rise | 24.06 | 5.34 | 67.11 | 70.43 | +4.95% | 68.15 | 64.39 | -5.50% | 0.95 to 1.08 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 43.81 | 22.58 | 55.81 | 58.76 | +5.29% | 51.06 | 50.36 | -1.38% | 0.89 to 1.08 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 7.06 | 6.63 | 57.77 | 57.41 | -0.62% | 71.40 | 67.75 | -5.11% | 0.95 to 1.13 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 23.67 | 25.94 | 81.11 | 82.62 | +1.86% | 90.36 | 85.75 | -5.10% | 0.93 to 1.15 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 126.37 | 5.52 | 65.76 | 69.09 | +5.07% | 54.83 | 54.91 | +0.15% | 0.79 to 1.11 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 13.20 | 6.48 | 124.40 | 124.52 | +0.10% | 152.16 | 144.71 | -4.89% | 0.94 to 1.15 | pass |
| nand2_1 | B -> Y | A | rise/fall | 32.68 | 5.52 | 36.99 | 38.78 | +4.83% | 32.71 | 32.13 | -1.78% | 0.90 to 1.09 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 104.97 | 5.54 | 66.41 | 69.53 | +4.69% | 60.80 | 60.47 | -0.53% | 0.80 to 1.11 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 38.49 | 6.52 | 87.36 | 90.23 | +3.28% | 84.15 | 80.62 | -4.19% | 0.93 to 1.13 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 67.66 | 5.49 | 51.08 | 53.21 | +4.17% | 40.27 | 40.30 | +0.08% | 0.84 to 1.13 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 46.83 | 11.63 | 141.31 | 147.15 | +4.14% | 119.92 | 116.73 | -2.66% | 0.92 to 1.10 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 48.98 | 11.93 | 224.36 | 225.23 | +0.39% | 71.58 | 68.63 | -4.11% | 0.88 to 1.30 | pass |
| fa_1 | CIN -> COUT | A&!B | rise/rise | 35.82 | 8.49 | 114.84 | 119.50 | +4.06% | 89.54 | 87.06 | -2.78% | 0.92 to 1.11 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 47.79 | 10.95 | 221.23 | 223.96 | +1.23% | 68.65 | 65.90 | -4.01% | 0.88 to 1.31 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 13.51 | 6.67 | 207.66 | 204.26 | -1.64% | 254.26 | 244.85 | -3.70% | 0.91 to 1.19 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 35.89 | 7.93 | 214.16 | 215.81 | +0.77% | 50.78 | 48.97 | -3.57% | 0.86 to 1.30 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 23.36 | 6.52 | 204.49 | 210.74 | +3.06% | 230.85 | 222.77 | -3.50% | 0.91 to 1.11 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 20.12 | 5.86 | 80.78 | 83.60 | +3.49% | 37.44 | 38.33 | +2.37% | 0.83 to 1.10 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 127.82 | 5.27 | 61.11 | 63.20 | +3.41% | 51.00 | 52.07 | +2.09% | 0.74 to 1.15 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 107.27 | 5.29 | 60.69 | 62.76 | +3.40% | 56.74 | 57.51 | +1.35% | 0.76 to 1.14 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 43.26 | 7.93 | 194.13 | 196.68 | +1.31% | 58.01 | 56.04 | -3.40% | 0.86 to 1.29 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 24.82 | 6.48 | 217.55 | 224.78 | +3.32% | 228.63 | 221.87 | -2.96% | 0.91 to 1.11 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 18.22 | 6.32 | 132.50 | 133.28 | +0.59% | 146.92 | 142.05 | -3.32% | 0.92 to 1.15 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 48.22 | 10.95 | 226.33 | 228.77 | +1.08% | 59.38 | 57.42 | -3.29% | 0.87 to 1.26 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 50.21 | 11.93 | 217.31 | 217.97 | +0.30% | 60.33 | 58.41 | -3.19% | 0.88 to 1.24 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 23.21 | 6.38 | 227.10 | 226.55 | -0.24% | 244.26 | 237.50 | -2.77% | 0.90 to 1.19 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 43.26 | 8.49 | 266.44 | 271.20 | +1.79% | 89.63 | 87.19 | -2.72% | 0.92 to 1.14 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 50.21 | 12.47 | 148.49 | 149.76 | +0.86% | 127.90 | 124.44 | -2.71% | 0.93 to 1.13 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 48.98 | 12.47 | 309.61 | 310.97 | +0.44% | 128.04 | 124.79 | -2.54% | 0.92 to 1.13 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 25.52 | 12.15 | 214.07 | 208.83 | -2.44% | 244.54 | 242.48 | -0.84% | 0.90 to 1.12 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 24.51 | 6.36 | 240.26 | 240.88 | +0.26% | 242.37 | 236.85 | -2.28% | 0.89 to 1.18 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 104.64 | 12.15 | 135.02 | 134.36 | -0.48% | 125.32 | 122.59 | -2.18% | 0.92 to 1.13 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 23.15 | 5.64 | 104.05 | 104.63 | +0.56% | 29.60 | 28.99 | -2.06% | 0.74 to 1.41 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 86.85 | 18.66 | 198.08 | 200.45 | +1.20% | 191.82 | 195.52 | +1.93% | 0.86 to 1.09 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 66.64 | 10.27 | 52.06 | 53.03 | +1.86% | 43.45 | 42.63 | -1.89% | 0.86 to 1.18 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 66.49 | 10.27 | 52.01 | 52.96 | +1.82% | 43.42 | 42.61 | -1.86% | 0.86 to 1.18 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 68.72 | 5.13 | 46.42 | 46.93 | +1.11% | 34.57 | 35.18 | +1.78% | 0.83 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 132.63 | 5.10 | 42.14 | 42.64 | +1.20% | 48.70 | 48.87 | +0.35% | 0.81 to 1.15 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.048 | 98.64 | 98.77 | 46.47 | 52.18 | 52.30 | +0.13% | pass |
| fall | 3.728 | 61.74 | 63.56 | 44.90 | 16.84 | 18.66 | +2.96% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 85.185 | 10.00 | 1500.01 | 1500.00 | +0.00% | pass |
