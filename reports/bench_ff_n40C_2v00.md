# Documents' bench at ff_n40C_2v00

Written by `uvoc bench --corner ff_n40C_2v00 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 31 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 2 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | -9.63% | xnor2_1 B -> Y when !A, fall/rise |
| slew | -11.17% | nand2_1 A -> Y when B, rise/fall |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | rise/fall | 23.70 | 5.61 | 33.40 | 36.05 | +7.92% | 36.40 | 32.33 | -11.17% | 1.02 to 1.03 | over 10% |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 46.96 | 11.69 | 295.57 | 294.96 | -0.21% | 127.82 | 114.40 | -10.50% | 1.01 to 1.24 | over 10% |
| nand2_1 | A -> Y | B | fall/rise | 12.81 | 6.36 | 59.13 | 59.75 | +1.05% | 72.71 | 65.65 | -9.71% | 1.00 to 1.12 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 26.15 | 10.75 | 192.94 | 174.35 | -9.63% | 218.78 | 211.27 | -3.43% | 1.00 to 1.16 | pass |
| buf_1 | A -> X | 1 | fall/fall | 11.26 | 5.15 | 48.38 | 51.41 | +6.27% | 22.22 | 24.15 | +8.70% | 0.78 to 1.01 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 16.90 | 6.68 | 58.65 | 60.09 | +2.45% | 25.11 | 26.98 | +7.47% | 0.70 to 1.04 | pass |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 17.16 | 13.05 | 124.54 | 124.72 | +0.14% | 153.47 | 142.31 | -7.27% | 0.97 to 1.15 | pass |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 17.23 | 13.05 | 124.47 | 124.66 | +0.15% | 153.59 | 142.42 | -7.27% | 0.97 to 1.15 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 22.86 | 5.59 | 24.07 | 25.69 | +6.77% | 22.88 | 21.28 | -6.99% | 0.96 to 1.05 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 35.14 | 23.13 | 52.11 | 55.73 | +6.95% | 52.44 | 50.22 | -4.22% | 0.92 to 1.05 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 94.55 | 10.75 | 109.36 | 116.87 | +6.87% | 106.11 | 106.57 | +0.43% | 0.89 to 1.04 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 19.68 | 6.29 | 69.97 | 74.48 | +6.44% | 37.25 | 39.07 | +4.89% | 0.81 to 1.06 | pass |
| nand2_1 | B -> Y | A | fall/rise | 12.71 | 6.45 | 65.73 | 66.64 | +1.38% | 77.91 | 72.94 | -6.37% | 0.96 to 1.13 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 25.32 | 18.83 | 171.24 | 167.79 | -2.02% | 202.57 | 190.38 | -6.02% | 0.95 to 1.18 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 23.30 | 26.08 | 71.57 | 73.76 | +3.06% | 82.64 | 77.76 | -5.90% | 0.95 to 1.11 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 43.15 | 22.84 | 53.80 | 56.85 | +5.67% | 50.02 | 49.33 | -1.40% | 0.89 to 1.08 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 37.85 | 6.70 | 82.45 | 87.09 | +5.63% | 85.08 | 80.50 | -5.38% | 0.94 to 1.08 | pass |
| buf_1 | A -> X | 1 | rise/rise | 23.61 | 5.37 | 65.37 | 68.41 | +4.66% | 66.80 | 63.05 | -5.62% | 0.95 to 1.08 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 123.37 | 5.58 | 63.31 | 66.63 | +5.26% | 54.32 | 54.32 | +0.01% | 0.79 to 1.11 | pass |
| nand2_1 | B -> Y | A | rise/fall | 32.13 | 5.58 | 35.79 | 37.66 | +5.22% | 32.18 | 31.57 | -1.90% | 0.90 to 1.08 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 23.05 | 26.17 | 78.78 | 80.32 | +1.96% | 88.74 | 84.26 | -5.04% | 0.93 to 1.14 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 6.95 | 6.70 | 57.04 | 56.17 | -1.53% | 69.98 | 66.53 | -4.92% | 0.95 to 1.14 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 12.89 | 6.54 | 120.63 | 120.52 | -0.10% | 148.26 | 141.25 | -4.72% | 0.93 to 1.15 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 102.46 | 5.60 | 64.21 | 67.18 | +4.63% | 60.06 | 59.74 | -0.53% | 0.80 to 1.11 | pass |
| o2bb2ai_1 | B1 -> Y | A1_N&!A2_N&!B2 | rise/fall | 66.18 | 5.54 | 49.19 | 51.42 | +4.54% | 39.70 | 39.68 | -0.06% | 0.85 to 1.12 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 48.23 | 12.03 | 215.42 | 216.30 | +0.41% | 70.60 | 67.51 | -4.37% | 0.88 to 1.30 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 38.10 | 6.57 | 84.94 | 87.54 | +3.06% | 82.74 | 79.16 | -4.33% | 0.93 to 1.13 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 46.96 | 11.03 | 212.39 | 215.23 | +1.33% | 67.68 | 64.80 | -4.26% | 0.88 to 1.31 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 45.96 | 11.69 | 137.45 | 142.88 | +3.95% | 117.62 | 114.13 | -2.97% | 0.93 to 1.10 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 19.86 | 5.96 | 78.45 | 81.49 | +3.88% | 36.86 | 37.91 | +2.86% | 0.83 to 1.09 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 35.22 | 7.99 | 205.92 | 207.64 | +0.84% | 50.30 | 48.35 | -3.87% | 0.87 to 1.31 | pass |
| fa_1 | CIN -> COUT | A&!B | rise/rise | 35.19 | 8.50 | 111.54 | 115.81 | +3.82% | 87.74 | 84.87 | -3.27% | 0.93 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 13.29 | 6.72 | 199.66 | 196.34 | -1.66% | 247.00 | 237.97 | -3.66% | 0.91 to 1.19 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 124.80 | 5.31 | 58.66 | 60.77 | +3.61% | 50.37 | 51.32 | +1.89% | 0.74 to 1.14 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 42.29 | 7.99 | 186.05 | 188.70 | +1.43% | 57.16 | 55.10 | -3.60% | 0.87 to 1.30 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 47.37 | 11.03 | 217.59 | 220.05 | +1.13% | 58.67 | 56.61 | -3.51% | 0.88 to 1.27 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 49.29 | 12.03 | 209.02 | 209.80 | +0.37% | 59.52 | 57.47 | -3.45% | 0.88 to 1.24 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 22.99 | 6.57 | 197.00 | 202.77 | +2.93% | 224.34 | 216.64 | -3.43% | 0.91 to 1.11 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 24.51 | 6.54 | 209.43 | 216.42 | +3.34% | 222.27 | 215.93 | -2.86% | 0.91 to 1.11 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 104.72 | 5.33 | 58.56 | 60.48 | +3.27% | 55.83 | 56.55 | +1.31% | 0.76 to 1.14 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 17.94 | 6.39 | 128.45 | 129.05 | +0.47% | 143.27 | 138.79 | -3.13% | 0.91 to 1.15 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 42.29 | 8.50 | 256.25 | 260.76 | +1.76% | 87.71 | 85.00 | -3.09% | 0.93 to 1.14 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 49.29 | 12.56 | 144.08 | 145.43 | +0.94% | 125.68 | 121.91 | -3.00% | 0.93 to 1.14 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 48.23 | 12.56 | 298.07 | 299.41 | +0.45% | 125.84 | 122.24 | -2.86% | 0.93 to 1.14 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 22.83 | 6.44 | 218.57 | 217.91 | -0.30% | 237.52 | 231.13 | -2.69% | 0.89 to 1.19 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 25.10 | 12.25 | 206.94 | 202.07 | -2.35% | 238.49 | 236.32 | -0.91% | 0.90 to 1.12 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 102.17 | 12.25 | 130.60 | 129.80 | -0.61% | 123.07 | 120.26 | -2.28% | 0.92 to 1.13 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 24.20 | 6.42 | 231.19 | 231.75 | +0.24% | 235.75 | 230.54 | -2.21% | 0.89 to 1.18 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 22.68 | 5.70 | 100.49 | 101.14 | +0.65% | 29.15 | 28.52 | -2.14% | 0.74 to 1.41 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 65.13 | 10.35 | 50.40 | 51.35 | +1.90% | 42.78 | 41.88 | -2.10% | 0.86 to 1.18 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 65.01 | 10.35 | 50.35 | 51.29 | +1.88% | 42.74 | 41.86 | -2.06% | 0.86 to 1.18 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 84.83 | 18.83 | 190.92 | 193.28 | +1.23% | 186.89 | 190.55 | +1.96% | 0.86 to 1.09 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 67.23 | 5.17 | 44.56 | 45.16 | +1.36% | 33.91 | 34.50 | +1.74% | 0.83 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 130.02 | 5.14 | 40.17 | 40.80 | +1.58% | 48.14 | 48.33 | +0.38% | 0.81 to 1.14 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.084 | 95.63 | 95.59 | 44.79 | 50.84 | 50.80 | -0.04% | pass |
| fall | 3.772 | 60.05 | 61.90 | 43.49 | 16.56 | 18.41 | +3.08% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 88.287 | 10.00 | 1500.01 | 1500.00 | +0.00% | pass |
