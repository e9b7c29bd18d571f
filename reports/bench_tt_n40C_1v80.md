# Documents' bench at tt_n40C_1v80

Written by `uvoc bench --corner tt_n40C_1v80 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 41 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 0 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +8.18% | nand2_1 A -> Y when B, fall/rise |
| slew | -9.54% | nand3b_4 B -> Y when !A_N&C, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 30.30 | 22.15 | 91.68 | 91.19 | -0.53% | 94.11 | 85.14 | -9.54% | 1.00 to 1.20 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 20.88 | 6.24 | 79.57 | 80.89 | +1.66% | 30.35 | 33.10 | +9.05% | 0.66 to 1.01 | pass |
| nand2_1 | A -> Y | B | fall/rise | 16.21 | 6.28 | 71.70 | 77.57 | +8.18% | 86.66 | 81.06 | -6.46% | 0.96 to 1.02 | pass |
| nand2_1 | A -> Y | B | rise/fall | 27.98 | 5.28 | 44.39 | 47.86 | +7.82% | 42.31 | 40.50 | -4.28% | 0.93 to 1.03 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 119.62 | 10.18 | 148.41 | 159.53 | +7.49% | 126.99 | 127.04 | +0.04% | 0.89 to 1.04 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 8.44 | 6.31 | 64.27 | 68.93 | +7.26% | 82.60 | 78.55 | -4.91% | 0.95 to 1.03 | pass |
| buf_1 | A -> X | 1 | rise/rise | 28.78 | 5.04 | 86.05 | 92.08 | +7.00% | 82.93 | 78.91 | -4.86% | 0.95 to 1.04 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 30.01 | 23.26 | 100.54 | 101.52 | +0.97% | 102.08 | 94.97 | -6.96% | 0.96 to 1.18 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 39.39 | 6.29 | 106.60 | 113.60 | +6.57% | 96.51 | 92.46 | -4.20% | 0.93 to 1.07 | pass |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 21.27 | 12.39 | 165.71 | 172.68 | +4.21% | 196.98 | 184.30 | -6.44% | 0.96 to 1.08 | pass |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 21.34 | 12.39 | 165.66 | 172.62 | +4.20% | 197.17 | 184.49 | -6.43% | 0.96 to 1.08 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 31.61 | 10.18 | 256.88 | 240.50 | -6.38% | 279.80 | 272.73 | -2.53% | 0.95 to 1.15 | pass |
| nand2_1 | B -> Y | A | fall/rise | 16.10 | 6.14 | 79.34 | 84.34 | +6.29% | 91.59 | 86.45 | -5.61% | 0.95 to 1.05 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 26.44 | 5.26 | 31.62 | 33.59 | +6.22% | 25.63 | 25.38 | -0.99% | 0.88 to 1.06 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 129.72 | 5.13 | 89.78 | 94.79 | +5.57% | 70.10 | 69.95 | -0.22% | 0.80 to 1.11 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 29.91 | 17.64 | 228.81 | 229.02 | +0.09% | 258.30 | 244.06 | -5.51% | 0.95 to 1.15 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 16.72 | 6.05 | 157.01 | 164.47 | +4.76% | 188.45 | 178.49 | -5.28% | 0.94 to 1.07 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 40.31 | 6.14 | 108.47 | 113.68 | +4.80% | 92.47 | 90.51 | -2.13% | 0.91 to 1.11 | pass |
| nand2_1 | B -> Y | A | rise/fall | 37.38 | 5.23 | 48.03 | 50.21 | +4.53% | 38.84 | 39.54 | +1.78% | 0.86 to 1.10 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 132.17 | 4.99 | 83.02 | 86.66 | +4.39% | 67.14 | 68.34 | +1.79% | 0.75 to 1.14 | pass |
| buf_1 | A -> X | 1 | fall/fall | 13.23 | 4.36 | 66.50 | 68.00 | +2.25% | 26.21 | 27.33 | +4.28% | 0.82 to 1.07 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 55.61 | 10.93 | 434.22 | 432.79 | -0.33% | 140.37 | 134.65 | -4.07% | 0.94 to 1.15 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 53.44 | 10.93 | 178.75 | 185.95 | +4.03% | 134.88 | 134.29 | -0.44% | 0.90 to 1.11 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 21.67 | 5.85 | 172.02 | 174.11 | +1.21% | 181.05 | 173.93 | -3.93% | 0.92 to 1.15 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 41.11 | 8.15 | 149.83 | 155.73 | +3.93% | 102.36 | 102.95 | +0.58% | 0.88 to 1.10 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 28.24 | 6.09 | 277.17 | 287.30 | +3.66% | 292.35 | 281.02 | -3.88% | 0.92 to 1.10 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 29.73 | 6.01 | 294.80 | 303.45 | +2.93% | 289.50 | 278.37 | -3.84% | 0.92 to 1.13 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 41.43 | 20.40 | 71.07 | 73.69 | +3.68% | 63.93 | 61.61 | -3.63% | 0.91 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 16.35 | 6.31 | 277.83 | 282.36 | +1.63% | 323.06 | 311.58 | -3.55% | 0.91 to 1.14 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 157.26 | 5.12 | 89.62 | 92.78 | +3.53% | 62.61 | 63.33 | +1.15% | 0.79 to 1.17 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 158.82 | 4.98 | 84.27 | 86.18 | +2.28% | 59.26 | 61.28 | +3.41% | 0.74 to 1.13 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 83.91 | 4.85 | 63.36 | 63.46 | +0.17% | 41.54 | 42.79 | +3.02% | 0.82 to 1.09 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 81.88 | 9.83 | 69.57 | 71.48 | +2.76% | 51.06 | 51.48 | +0.83% | 0.82 to 1.15 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 81.67 | 9.83 | 69.48 | 71.37 | +2.72% | 51.04 | 51.45 | +0.81% | 0.82 to 1.15 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 28.11 | 5.96 | 308.15 | 310.47 | +0.75% | 307.60 | 299.44 | -2.65% | 0.89 to 1.18 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 23.24 | 5.42 | 93.81 | 96.29 | +2.64% | 44.39 | 45.46 | +2.42% | 0.84 to 1.10 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 82.79 | 5.13 | 68.77 | 70.57 | +2.62% | 47.48 | 47.87 | +0.82% | 0.84 to 1.14 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 106.52 | 17.64 | 263.71 | 270.58 | +2.60% | 238.59 | 244.32 | +2.40% | 0.86 to 1.09 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 49.82 | 20.33 | 74.63 | 76.52 | +2.53% | 62.05 | 60.92 | -1.82% | 0.89 to 1.15 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 29.31 | 5.92 | 327.83 | 327.76 | -0.02% | 305.07 | 297.97 | -2.33% | 0.89 to 1.18 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 56.71 | 11.09 | 326.34 | 326.21 | -0.04% | 84.21 | 82.39 | -2.15% | 0.85 to 1.24 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 55.61 | 10.23 | 324.18 | 325.33 | +0.35% | 80.79 | 79.25 | -1.90% | 0.84 to 1.25 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 23.37 | 5.28 | 104.06 | 105.50 | +1.38% | 44.10 | 44.88 | +1.76% | 0.84 to 1.11 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 41.11 | 7.42 | 312.49 | 313.03 | +0.17% | 59.10 | 58.11 | -1.68% | 0.84 to 1.23 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 51.08 | 7.42 | 286.76 | 287.22 | +0.16% | 68.39 | 67.30 | -1.60% | 0.84 to 1.23 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 127.46 | 11.46 | 171.74 | 174.14 | +1.40% | 142.51 | 141.42 | -0.77% | 0.90 to 1.11 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 51.08 | 8.15 | 381.79 | 386.98 | +1.36% | 102.01 | 102.85 | +0.82% | 0.88 to 1.10 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 162.99 | 4.85 | 61.70 | 62.38 | +1.09% | 55.64 | 56.39 | +1.35% | 0.77 to 1.20 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 56.96 | 11.09 | 312.62 | 312.62 | +0.00% | 71.30 | 70.42 | -1.23% | 0.85 to 1.20 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 56.96 | 11.58 | 185.95 | 188.23 | +1.23% | 142.67 | 141.61 | -0.74% | 0.91 to 1.11 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 30.59 | 11.46 | 277.88 | 274.71 | -1.14% | 301.48 | 301.77 | +0.10% | 0.89 to 1.11 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 54.43 | 10.23 | 328.35 | 331.06 | +0.82% | 69.55 | 68.79 | -1.11% | 0.84 to 1.21 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 26.52 | 5.14 | 134.90 | 134.70 | -0.15% | 34.11 | 33.77 | -1.01% | 0.73 to 1.35 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 56.71 | 11.58 | 434.17 | 436.68 | +0.58% | 143.03 | 142.07 | -0.67% | 0.90 to 1.11 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.820 | 127.90 | 129.70 | 62.57 | 65.33 | 67.12 | +1.40% | pass |
| fall | 3.499 | 77.67 | 79.70 | 57.26 | 20.41 | 22.44 | +2.62% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (A -> Y when !B, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 64.134 | 10.00 | 1500.02 | 1500.00 | +0.00% | pass |
