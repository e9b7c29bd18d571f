# Documents' bench at ff_027C_1v95

Written by `uvoc bench --corner ff_027C_1v95 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 36 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 4 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | -8.43% | xnor2_1 B -> Y when !A, fall/rise |
| slew | -14.96% | nand2_1 A -> Y when B, rise/fall |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | rise/fall | 24.15 | 5.77 | 39.07 | 41.83 | +7.05% | 45.60 | 38.78 | -14.96% | none | over 10% |
| nand2_1 | A -> Y | B | fall/rise | 15.76 | 6.31 | 60.03 | 60.52 | +0.81% | 74.21 | 64.53 | -13.05% | 1.05 to 1.13 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 21.37 | 12.98 | 121.75 | 121.89 | +0.11% | 154.65 | 138.89 | -10.19% | 1.01 to 1.15 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 21.44 | 12.98 | 121.68 | 121.81 | +0.11% | 154.80 | 139.04 | -10.18% | 1.01 to 1.15 | over 10% |
| inv_1 | A -> Y | 1 | rise/fall | 23.37 | 5.75 | 27.22 | 28.81 | +5.83% | 26.84 | 24.16 | -9.99% | 1.00 to 1.07 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 51.89 | 11.87 | 303.70 | 303.58 | -0.04% | 127.03 | 115.26 | -9.26% | 1.00 to 1.23 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 31.70 | 10.98 | 189.76 | 173.77 | -8.43% | 222.29 | 210.42 | -5.34% | 0.98 to 1.19 | pass |
| nand2_1 | B -> Y | A | fall/rise | 15.63 | 6.55 | 66.58 | 68.26 | +2.53% | 79.77 | 73.18 | -8.25% | 0.98 to 1.11 | pass |
| buf_1 | A -> X | 1 | fall/fall | 12.71 | 5.28 | 52.03 | 55.56 | +6.77% | 25.75 | 27.87 | +8.24% | 0.79 to 1.02 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 93.61 | 10.98 | 114.30 | 123.18 | +7.77% | 105.27 | 107.44 | +2.06% | 0.88 to 1.03 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 30.67 | 19.29 | 169.97 | 168.14 | -1.08% | 205.02 | 189.89 | -7.38% | 0.97 to 1.16 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 23.81 | 6.50 | 78.19 | 83.48 | +6.76% | 46.00 | 47.94 | +4.22% | 0.82 to 1.07 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 8.10 | 6.80 | 56.48 | 57.20 | +1.27% | 71.27 | 66.59 | -6.58% | 0.97 to 1.11 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 35.76 | 23.80 | 61.67 | 65.71 | +6.55% | 65.62 | 61.41 | -6.41% | 0.95 to 1.05 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 28.53 | 26.52 | 73.55 | 76.44 | +3.94% | 84.44 | 78.93 | -6.52% | 0.95 to 1.10 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 39.84 | 6.85 | 87.66 | 93.19 | +6.31% | 86.67 | 82.54 | -4.76% | 0.93 to 1.07 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 15.59 | 6.69 | 119.33 | 119.80 | +0.40% | 149.83 | 140.85 | -5.99% | 0.95 to 1.14 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 18.27 | 6.83 | 63.38 | 65.08 | +2.68% | 26.61 | 28.16 | +5.82% | 0.71 to 1.07 | pass |
| buf_1 | A -> X | 1 | rise/rise | 23.94 | 5.50 | 67.22 | 71.03 | +5.67% | 67.44 | 63.53 | -5.80% | 0.96 to 1.07 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 43.97 | 23.50 | 63.79 | 67.25 | +5.43% | 62.11 | 60.44 | -2.70% | 0.90 to 1.08 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 28.21 | 26.82 | 80.80 | 83.10 | +2.85% | 90.73 | 85.86 | -5.36% | 0.93 to 1.13 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 51.89 | 11.20 | 222.40 | 224.62 | +1.00% | 75.73 | 72.07 | -4.83% | 0.90 to 1.32 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 53.14 | 12.28 | 225.76 | 226.41 | +0.28% | 79.17 | 75.37 | -4.81% | 0.90 to 1.30 | pass |
| nand2_1 | B -> Y | A | rise/fall | 32.86 | 5.73 | 41.56 | 43.54 | +4.78% | 39.66 | 38.21 | -3.64% | 0.92 to 1.08 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 28.68 | 6.72 | 194.21 | 201.91 | +3.96% | 226.93 | 216.26 | -4.71% | 0.93 to 1.10 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 22.21 | 6.55 | 127.44 | 129.34 | +1.49% | 145.46 | 138.62 | -4.71% | 0.93 to 1.14 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 124.46 | 5.78 | 73.53 | 76.90 | +4.59% | 65.33 | 65.22 | -0.18% | 0.80 to 1.12 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 32.27 | 6.66 | 207.16 | 216.65 | +4.58% | 225.15 | 214.91 | -4.55% | 0.93 to 1.09 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 23.93 | 6.22 | 86.55 | 90.45 | +4.50% | 45.21 | 46.72 | +3.33% | 0.82 to 1.09 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 48.21 | 11.87 | 144.95 | 151.35 | +4.41% | 117.85 | 114.77 | -2.61% | 0.92 to 1.10 | pass |
| fa_1 | CIN -> COUT | A&!B | rise/rise | 36.92 | 8.66 | 118.28 | 123.49 | +4.41% | 88.15 | 85.93 | -2.52% | 0.92 to 1.11 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 15.65 | 6.88 | 195.28 | 192.83 | -1.25% | 247.83 | 237.52 | -4.16% | 0.92 to 1.18 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 36.97 | 8.12 | 219.82 | 221.60 | +0.81% | 56.61 | 54.25 | -4.16% | 0.88 to 1.31 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 65.25 | 10.61 | 58.69 | 59.47 | +1.33% | 51.66 | 49.53 | -4.12% | 0.90 to 1.19 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 102.93 | 5.81 | 76.01 | 79.10 | +4.06% | 71.42 | 71.12 | -0.43% | 0.80 to 1.13 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 65.09 | 10.61 | 58.62 | 59.39 | +1.31% | 51.62 | 49.53 | -4.06% | 0.90 to 1.19 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 49.87 | 11.20 | 232.80 | 235.05 | +0.97% | 66.43 | 63.74 | -4.05% | 0.89 to 1.27 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 46.45 | 8.12 | 194.04 | 196.60 | +1.32% | 63.43 | 60.93 | -3.94% | 0.88 to 1.29 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 66.89 | 5.72 | 56.95 | 59.18 | +3.90% | 48.23 | 47.77 | -0.97% | 0.86 to 1.13 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 40.62 | 6.76 | 90.42 | 93.76 | +3.68% | 84.85 | 81.54 | -3.89% | 0.92 to 1.12 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 51.87 | 12.28 | 224.67 | 225.35 | +0.30% | 67.51 | 64.97 | -3.76% | 0.89 to 1.24 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 28.54 | 6.64 | 216.11 | 217.20 | +0.51% | 240.50 | 231.91 | -3.57% | 0.91 to 1.18 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 51.87 | 12.80 | 151.14 | 153.60 | +1.63% | 127.23 | 123.06 | -3.28% | 0.93 to 1.14 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 31.87 | 6.61 | 229.38 | 232.48 | +1.35% | 238.82 | 231.18 | -3.20% | 0.90 to 1.17 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 125.83 | 5.47 | 67.37 | 69.50 | +3.16% | 59.86 | 60.69 | +1.37% | 0.76 to 1.16 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 53.14 | 12.80 | 306.53 | 308.89 | +0.77% | 127.65 | 123.61 | -3.16% | 0.93 to 1.14 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 105.06 | 5.50 | 68.67 | 70.61 | +2.82% | 66.02 | 66.55 | +0.80% | 0.77 to 1.15 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 46.45 | 8.66 | 264.42 | 269.69 | +1.99% | 88.38 | 86.03 | -2.67% | 0.92 to 1.14 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 102.49 | 12.59 | 135.86 | 136.27 | +0.31% | 125.09 | 121.82 | -2.61% | 0.92 to 1.13 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 29.97 | 12.59 | 204.76 | 202.37 | -1.17% | 241.88 | 236.51 | -2.22% | 0.91 to 1.14 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 24.98 | 5.87 | 106.21 | 107.40 | +1.12% | 33.22 | 32.53 | -2.09% | 0.77 to 1.37 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 84.01 | 19.29 | 192.09 | 195.94 | +2.00% | 187.81 | 190.12 | +1.23% | 0.87 to 1.10 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 128.68 | 5.27 | 46.10 | 46.58 | +1.05% | 53.35 | 53.11 | -0.46% | 0.81 to 1.16 | pass |
| o2bb2ai_1 | B2 -> Y | A1_N&!A2_N&!B1 | rise/fall | 67.81 | 5.30 | 50.91 | 51.43 | +1.03% | 40.37 | 40.62 | +0.62% | 0.85 to 1.13 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.198 | 94.22 | 95.17 | 44.68 | 49.54 | 50.48 | +1.00% | pass |
| fall | 3.900 | 64.43 | 66.54 | 45.15 | 19.28 | 21.39 | +3.28% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 90.736 | 10.00 | 1500.02 | 1500.00 | +0.00% | pass |
