# Documents' bench at tt_085C_1v80

Written by `uvoc bench --corner tt_085C_1v80 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 36 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 7 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +7.30% | xnor2_1 B -> Y when A, rise/rise |
| slew | -17.81% | nand2_1 A -> Y when B, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | fall/rise | 22.87 | 5.92 | 67.65 | 67.95 | +0.43% | 82.17 | 67.53 | -17.81% | 1.12 to 1.15 | over 10% |
| nand2_1 | A -> Y | B | rise/fall | 26.37 | 5.54 | 54.79 | 58.36 | +6.51% | 66.04 | 54.30 | -17.77% | none | over 10% |
| inv_1 | A -> Y | 1 | rise/fall | 25.20 | 5.53 | 36.72 | 38.59 | +5.11% | 35.61 | 31.31 | -12.08% | 1.04 to 1.08 | over 10% |
| nand2_1 | B -> Y | A | fall/rise | 22.66 | 6.22 | 74.45 | 76.74 | +3.08% | 87.01 | 77.02 | -11.49% | 1.03 to 1.11 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 31.05 | 12.61 | 145.44 | 149.41 | +2.73% | 184.86 | 164.09 | -11.24% | 1.02 to 1.11 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 31.09 | 12.61 | 145.34 | 149.30 | +2.72% | 185.10 | 164.37 | -11.20% | 1.02 to 1.11 | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 11.06 | 6.36 | 58.87 | 60.88 | +3.40% | 77.34 | 68.90 | -10.92% | 1.02 to 1.08 | over 10% |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 39.03 | 22.90 | 89.28 | 95.05 | +6.46% | 95.13 | 87.85 | -7.65% | 0.97 to 1.06 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 48.29 | 6.30 | 260.41 | 269.40 | +3.45% | 275.98 | 255.42 | -7.45% | 0.97 to 1.12 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 107.01 | 10.76 | 142.15 | 152.53 | +7.30% | 113.48 | 117.04 | +3.14% | 0.86 to 1.05 | pass |
| buf_1 | A -> X | 1 | rise/rise | 27.73 | 5.35 | 82.73 | 88.69 | +7.20% | 77.07 | 73.90 | -4.12% | 0.94 to 1.04 | pass |
| buf_1 | A -> X | 1 | fall/fall | 15.98 | 4.98 | 68.92 | 72.92 | +5.79% | 33.55 | 35.96 | +7.17% | 0.80 to 1.03 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 22.62 | 6.47 | 138.26 | 145.82 | +5.47% | 178.30 | 165.52 | -7.17% | 0.97 to 1.06 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 41.72 | 6.45 | 242.63 | 253.84 | +4.62% | 278.32 | 259.79 | -6.66% | 0.96 to 1.09 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 44.39 | 6.68 | 108.48 | 115.51 | +6.48% | 88.70 | 90.59 | +2.12% | 0.84 to 1.08 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 33.07 | 6.20 | 106.01 | 112.79 | +6.39% | 65.23 | 67.36 | +3.25% | 0.83 to 1.08 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 31.83 | 6.30 | 153.72 | 157.18 | +2.25% | 172.92 | 162.21 | -6.19% | 0.95 to 1.13 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 66.43 | 11.35 | 408.01 | 408.89 | +0.22% | 132.52 | 124.35 | -6.16% | 0.96 to 1.19 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 44.47 | 10.76 | 226.46 | 213.23 | -5.84% | 264.81 | 249.25 | -5.88% | 0.95 to 1.20 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 124.54 | 5.64 | 111.99 | 117.81 | +5.19% | 97.10 | 96.58 | -0.54% | 0.81 to 1.12 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 41.16 | 25.75 | 94.52 | 97.83 | +3.50% | 97.74 | 92.79 | -5.06% | 0.92 to 1.12 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 45.82 | 6.60 | 110.77 | 116.19 | +4.90% | 90.28 | 89.61 | -0.74% | 0.88 to 1.12 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 22.35 | 6.55 | 84.07 | 85.64 | +1.87% | 31.29 | 32.78 | +4.76% | 0.69 to 1.11 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 47.39 | 22.56 | 93.84 | 98.22 | +4.66% | 89.83 | 86.49 | -3.72% | 0.92 to 1.09 | pass |
| nand2_1 | B -> Y | A | rise/fall | 35.60 | 5.51 | 58.73 | 61.16 | +4.13% | 56.39 | 53.78 | -4.62% | 0.94 to 1.10 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 21.89 | 6.72 | 239.02 | 242.82 | +1.59% | 302.50 | 288.70 | -4.56% | 0.92 to 1.13 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 41.59 | 6.44 | 270.22 | 275.43 | +1.93% | 293.31 | 280.62 | -4.32% | 0.92 to 1.15 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 66.43 | 10.72 | 315.80 | 318.51 | +0.86% | 97.43 | 93.27 | -4.27% | 0.89 to 1.28 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 47.72 | 6.38 | 289.82 | 293.29 | +1.20% | 290.83 | 278.78 | -4.14% | 0.91 to 1.18 | pass |
| fa_1 | CIN -> COUT | A&!B | rise/rise | 41.98 | 8.39 | 150.47 | 156.69 | +4.13% | 94.50 | 94.09 | -0.44% | 0.89 to 1.12 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 41.62 | 24.90 | 86.65 | 89.76 | +3.59% | 88.09 | 84.47 | -4.11% | 0.91 to 1.11 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 126.70 | 5.39 | 100.68 | 104.80 | +4.10% | 90.00 | 90.99 | +1.11% | 0.77 to 1.14 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 67.78 | 11.74 | 320.27 | 320.81 | +0.17% | 101.84 | 97.71 | -4.06% | 0.89 to 1.27 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 151.00 | 5.62 | 107.69 | 111.99 | +3.99% | 89.83 | 89.87 | +0.04% | 0.81 to 1.15 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 54.95 | 11.35 | 180.24 | 187.12 | +3.82% | 124.65 | 123.13 | -1.22% | 0.91 to 1.12 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 32.99 | 5.84 | 115.16 | 119.44 | +3.72% | 63.73 | 64.71 | +1.54% | 0.85 to 1.11 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 41.99 | 7.77 | 317.38 | 318.58 | +0.38% | 72.39 | 69.76 | -3.63% | 0.88 to 1.27 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 59.47 | 7.77 | 276.70 | 278.25 | +0.56% | 81.33 | 78.48 | -3.51% | 0.88 to 1.28 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 77.26 | 10.48 | 84.69 | 86.22 | +1.82% | 71.31 | 68.81 | -3.49% | 0.89 to 1.19 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 79.32 | 5.58 | 82.54 | 85.43 | +3.49% | 67.43 | 66.76 | -1.00% | 0.87 to 1.14 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 77.00 | 10.48 | 84.54 | 86.04 | +1.77% | 71.27 | 68.79 | -3.49% | 0.89 to 1.19 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 56.41 | 10.72 | 335.63 | 338.04 | +0.72% | 85.89 | 82.93 | -3.44% | 0.88 to 1.25 | pass |
| mux2i_2 | S -> Y | A0&!A1 | fall/fall | 42.66 | 16.94 | 148.24 | 153.00 | +3.21% | 89.20 | 87.32 | -2.10% | 0.90 to 1.16 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 58.96 | 11.74 | 323.02 | 323.10 | +0.02% | 88.04 | 85.35 | -3.05% | 0.88 to 1.22 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 152.44 | 5.35 | 97.96 | 100.67 | +2.77% | 81.87 | 83.48 | +1.97% | 0.77 to 1.15 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 41.79 | 12.26 | 245.93 | 245.60 | -0.13% | 286.02 | 278.39 | -2.67% | 0.92 to 1.14 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 98.75 | 18.81 | 240.64 | 246.66 | +2.50% | 222.82 | 224.67 | +0.83% | 0.87 to 1.11 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 67.78 | 12.23 | 410.89 | 414.34 | +0.84% | 136.12 | 132.92 | -2.35% | 0.92 to 1.14 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 58.96 | 12.23 | 186.10 | 188.81 | +1.46% | 134.81 | 131.69 | -2.31% | 0.92 to 1.13 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 59.47 | 8.39 | 362.28 | 367.83 | +1.53% | 94.97 | 94.21 | -0.80% | 0.89 to 1.12 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 119.33 | 12.26 | 164.30 | 166.74 | +1.48% | 133.27 | 131.51 | -1.31% | 0.91 to 1.12 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 31.21 | 5.61 | 132.57 | 133.91 | +1.01% | 42.68 | 42.04 | -1.48% | 0.78 to 1.31 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 80.32 | 5.17 | 73.75 | 74.15 | +0.54% | 56.02 | 56.58 | +1.00% | 0.85 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 154.69 | 5.17 | 69.28 | 69.56 | +0.40% | 67.67 | 67.91 | +0.35% | 0.80 to 1.21 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.086 | 111.61 | 113.80 | 54.49 | 57.12 | 59.31 | +1.96% | pass |
| fall | 3.771 | 80.23 | 82.94 | 54.07 | 26.16 | 28.87 | +3.38% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__a221oi_1 Y is the load at which its slowest arc (B2 -> Y when A1&!A2&B1&!C1, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 48.142 | 10.00 | 1500.07 | 1500.00 | +0.00% | pass |
