# Documents' bench at ff_100C_1v95

Written by `uvoc bench --corner ff_100C_1v95 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 38 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 7 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +8.43% | xnor2_1 B -> Y when A, rise/rise |
| slew | -18.35% | nand2_1 A -> Y when B, rise/fall |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | rise/fall | 25.23 | 5.98 | 44.90 | 47.32 | +5.39% | 56.27 | 45.94 | -18.35% | none | over 10% |
| nand2_1 | A -> Y | B | fall/rise | 18.78 | 6.35 | 61.79 | 62.48 | +1.12% | 77.17 | 65.60 | -14.99% | 1.07 to 1.12 | over 10% |
| inv_1 | A -> Y | 1 | rise/fall | 24.50 | 5.96 | 30.38 | 31.75 | +4.49% | 31.32 | 27.38 | -12.59% | 1.05 to 1.09 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 25.99 | 12.99 | 119.85 | 119.36 | -0.41% | 155.81 | 136.31 | -12.51% | 1.04 to 1.16 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 26.05 | 12.99 | 119.77 | 119.27 | -0.41% | 155.97 | 136.51 | -12.48% | 1.04 to 1.16 | over 10% |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 33.61 | 25.37 | 75.85 | 76.50 | +0.86% | 87.71 | 78.29 | -10.74% | 1.02 to 1.15 | over 10% |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 37.19 | 24.01 | 70.66 | 73.74 | +4.37% | 79.56 | 71.56 | -10.05% | 1.01 to 1.09 | over 10% |
| nand2_1 | B -> Y | A | fall/rise | 18.61 | 6.68 | 69.17 | 70.80 | +2.36% | 83.09 | 75.23 | -9.45% | 1.00 to 1.12 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 55.59 | 12.08 | 304.03 | 304.59 | +0.18% | 130.73 | 118.58 | -9.29% | 1.00 to 1.23 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 92.29 | 11.23 | 119.72 | 129.81 | +8.43% | 106.55 | 110.45 | +3.66% | 0.86 to 1.02 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 36.74 | 19.82 | 168.03 | 167.69 | -0.20% | 207.01 | 189.58 | -8.42% | 0.98 to 1.15 | pass |
| buf_1 | A -> X | 1 | fall/fall | 14.19 | 5.46 | 55.40 | 59.39 | +7.20% | 29.46 | 31.93 | +8.35% | 0.79 to 1.01 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 9.30 | 6.89 | 57.97 | 59.12 | +2.00% | 74.04 | 67.90 | -8.29% | 0.98 to 1.10 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 37.79 | 11.23 | 186.73 | 172.36 | -7.69% | 225.21 | 209.69 | -6.89% | 0.97 to 1.21 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 33.26 | 26.75 | 83.05 | 85.03 | +2.39% | 94.65 | 87.80 | -7.23% | 0.96 to 1.13 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 18.31 | 6.82 | 117.89 | 118.41 | +0.44% | 150.92 | 140.29 | -7.05% | 0.96 to 1.14 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 28.50 | 6.75 | 86.42 | 92.35 | +6.86% | 55.68 | 57.80 | +3.80% | 0.82 to 1.08 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 42.72 | 7.02 | 93.55 | 99.89 | +6.78% | 88.81 | 86.07 | -3.08% | 0.91 to 1.06 | pass |
| buf_1 | A -> X | 1 | rise/rise | 24.65 | 5.63 | 69.22 | 73.56 | +6.28% | 68.43 | 64.64 | -5.54% | 0.95 to 1.06 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 26.83 | 6.70 | 126.25 | 129.00 | +2.17% | 147.50 | 138.55 | -6.07% | 0.95 to 1.13 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 40.79 | 6.87 | 201.78 | 213.67 | +5.89% | 227.06 | 214.51 | -5.53% | 0.94 to 1.07 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 34.76 | 6.93 | 188.34 | 198.12 | +5.19% | 228.56 | 215.73 | -5.61% | 0.94 to 1.08 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 65.76 | 10.96 | 66.29 | 66.84 | +0.84% | 61.14 | 57.88 | -5.33% | 0.92 to 1.20 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 45.92 | 23.83 | 72.71 | 75.61 | +3.98% | 74.75 | 70.77 | -5.32% | 0.94 to 1.10 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 65.57 | 10.96 | 66.19 | 66.73 | +0.81% | 61.11 | 57.87 | -5.30% | 0.92 to 1.20 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 28.56 | 6.51 | 94.77 | 99.53 | +5.02% | 54.40 | 56.58 | +4.00% | 0.82 to 1.08 | pass |
| nand2_1 | B -> Y | A | rise/fall | 34.42 | 5.94 | 47.09 | 49.04 | +4.14% | 47.79 | 45.49 | -4.80% | 0.94 to 1.09 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 51.15 | 12.08 | 153.05 | 160.03 | +4.56% | 121.30 | 117.97 | -2.74% | 0.92 to 1.10 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 125.44 | 6.10 | 82.25 | 85.99 | +4.55% | 77.26 | 78.27 | +1.32% | 0.78 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 18.04 | 7.06 | 189.62 | 187.17 | -1.30% | 247.20 | 236.08 | -4.50% | 0.92 to 1.18 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 55.59 | 11.47 | 223.56 | 225.72 | +0.97% | 81.97 | 78.33 | -4.43% | 0.90 to 1.29 | pass |
| fa_1 | CIN -> COUT | A&!B | rise/rise | 39.40 | 8.79 | 125.00 | 130.50 | +4.40% | 90.72 | 88.79 | -2.13% | 0.91 to 1.11 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 39.43 | 8.31 | 225.74 | 226.74 | +0.45% | 61.65 | 58.94 | -4.40% | 0.89 to 1.29 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 19.98 | 7.02 | 67.72 | 69.65 | +2.85% | 28.78 | 30.03 | +4.36% | 0.72 to 1.11 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 103.62 | 6.15 | 86.68 | 90.44 | +4.34% | 82.86 | 84.26 | +1.69% | 0.76 to 1.13 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 56.89 | 12.63 | 226.30 | 226.98 | +0.30% | 86.00 | 82.28 | -4.32% | 0.89 to 1.27 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 34.64 | 6.86 | 209.88 | 212.72 | +1.35% | 241.79 | 231.60 | -4.22% | 0.92 to 1.16 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 49.61 | 8.31 | 194.31 | 195.44 | +0.58% | 68.03 | 65.24 | -4.10% | 0.89 to 1.27 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 43.88 | 6.95 | 96.37 | 100.17 | +3.94% | 88.36 | 85.24 | -3.53% | 0.91 to 1.12 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 40.32 | 6.83 | 223.72 | 228.98 | +2.35% | 240.42 | 230.97 | -3.93% | 0.91 to 1.15 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 55.18 | 13.09 | 158.21 | 161.54 | +2.10% | 131.91 | 126.93 | -3.78% | 0.94 to 1.14 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 53.07 | 11.47 | 239.13 | 241.30 | +0.91% | 73.00 | 70.25 | -3.77% | 0.89 to 1.25 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 56.89 | 13.09 | 306.12 | 309.51 | +1.11% | 132.45 | 127.59 | -3.67% | 0.93 to 1.15 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 67.84 | 5.95 | 63.66 | 65.85 | +3.45% | 57.88 | 56.86 | -1.76% | 0.88 to 1.13 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 35.10 | 12.97 | 201.76 | 201.89 | +0.06% | 245.34 | 236.95 | -3.42% | 0.93 to 1.13 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 55.18 | 12.63 | 232.35 | 232.90 | +0.24% | 74.49 | 71.96 | -3.40% | 0.89 to 1.23 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 126.63 | 5.73 | 74.45 | 76.95 | +3.37% | 70.05 | 71.30 | +1.77% | 0.76 to 1.15 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 105.47 | 5.79 | 77.61 | 80.20 | +3.33% | 76.67 | 77.46 | +1.03% | 0.77 to 1.14 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 103.22 | 12.97 | 141.38 | 142.99 | +1.14% | 130.00 | 125.93 | -3.13% | 0.93 to 1.14 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 84.30 | 19.82 | 192.06 | 197.22 | +2.69% | 189.60 | 189.91 | +0.17% | 0.88 to 1.11 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 49.61 | 8.79 | 264.95 | 270.47 | +2.08% | 90.88 | 88.85 | -2.23% | 0.91 to 1.14 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 128.36 | 5.52 | 50.94 | 51.91 | +1.90% | 57.93 | 58.26 | +0.56% | 0.80 to 1.14 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 27.50 | 6.10 | 112.40 | 113.94 | +1.37% | 37.41 | 36.93 | -1.27% | 0.77 to 1.31 | pass |
| o2bb2ai_1 | B2 -> Y | A1_N&!A2_N&!B1 | rise/fall | 68.66 | 5.47 | 56.06 | 56.60 | +0.96% | 47.24 | 47.17 | -0.15% | 0.87 to 1.14 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.322 | 93.17 | 94.88 | 44.63 | 48.53 | 50.24 | +1.83% | pass |
| fall | 4.063 | 69.46 | 71.73 | 47.25 | 22.21 | 24.48 | +3.27% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 93.447 | 10.00 | 1500.02 | 1500.00 | +0.00% | pass |
