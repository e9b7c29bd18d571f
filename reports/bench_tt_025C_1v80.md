# Documents' bench at tt_025C_1v80

Written by `uvoc bench --corner tt_025C_1v80 --jobs 6` at commit da406081ff64, in 22 s of wall time.

For each output, related pin and input edge of the written Liberty, the slowest condition over both senses is simulated whole in the bench of the reference document, so a non-unate pin is benched on its slower sense only: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of that condition. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 0 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +9.53% | nand2_1 A -> Y when B, rise/fall |
| slew | -9.51% | nand2_1 A -> Y when B, rise/fall |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | rise/fall | 26.88 | 5.59 | 49.47 | 54.18 | +9.53% | 53.79 | 48.68 | -9.51% | 1.00 to 1.00 | pass |
| nand2_1 | A -> Y | B | fall/rise | 19.61 | 6.47 | 69.62 | 74.75 | +7.36% | 83.47 | 76.85 | -7.94% | 0.98 to 1.03 | pass |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 26.21 | 12.73 | 154.21 | 160.66 | +4.18% | 189.01 | 174.05 | -7.91% | 0.98 to 1.09 | pass |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 26.26 | 12.73 | 154.14 | 160.58 | +4.18% | 189.23 | 174.29 | -7.89% | 0.97 to 1.09 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 25.56 | 5.57 | 34.06 | 36.70 | +7.75% | 30.25 | 28.99 | -4.17% | 0.92 to 1.03 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 36.14 | 23.04 | 88.98 | 89.09 | +0.12% | 89.38 | 82.70 | -7.47% | 0.97 to 1.19 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 111.49 | 10.51 | 144.20 | 154.75 | +7.31% | 118.73 | 120.76 | +1.71% | 0.88 to 1.04 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 39.86 | 21.31 | 80.30 | 83.80 | +4.36% | 79.35 | 73.83 | -6.96% | 0.96 to 1.10 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 21.39 | 6.43 | 81.72 | 83.15 | +1.74% | 30.45 | 32.57 | +6.95% | 0.68 to 1.05 | pass |
| buf_1 | A -> X | 1 | rise/rise | 27.93 | 5.21 | 83.97 | 89.79 | +6.92% | 79.27 | 75.63 | -4.60% | 0.94 to 1.05 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 9.77 | 6.54 | 61.44 | 65.62 | +6.80% | 79.09 | 74.80 | -5.42% | 0.95 to 1.04 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 35.78 | 24.21 | 97.26 | 98.47 | +1.24% | 98.74 | 92.09 | -6.73% | 0.95 to 1.18 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 36.34 | 18.33 | 214.93 | 215.61 | +0.32% | 248.98 | 232.32 | -6.69% | 0.96 to 1.14 | pass |
| nand2_1 | B -> Y | A | fall/rise | 19.45 | 6.39 | 76.63 | 81.27 | +6.04% | 88.50 | 82.65 | -6.60% | 0.96 to 1.06 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 41.96 | 6.50 | 107.30 | 114.21 | +6.45% | 91.00 | 91.14 | +0.16% | 0.87 to 1.07 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 19.76 | 6.29 | 146.59 | 153.62 | +4.79% | 181.82 | 170.45 | -6.26% | 0.95 to 1.07 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 38.09 | 10.51 | 239.54 | 224.67 | -6.21% | 269.74 | 258.27 | -4.25% | 0.95 to 1.17 | pass |
| nand2_1 | B -> Y | A | rise/fall | 36.16 | 5.51 | 53.34 | 56.57 | +6.05% | 47.52 | 47.75 | +0.49% | 0.88 to 1.06 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 38.98 | 6.18 | 275.09 | 284.30 | +3.35% | 280.22 | 264.29 | -5.68% | 0.94 to 1.12 | pass |
| buf_1 | A -> X | 1 | fall/fall | 14.60 | 4.68 | 67.45 | 70.22 | +4.10% | 29.91 | 31.54 | +5.46% | 0.82 to 1.05 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 125.96 | 5.39 | 100.99 | 106.45 | +5.40% | 83.89 | 83.20 | -0.82% | 0.81 to 1.12 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 35.05 | 6.29 | 257.53 | 268.19 | +4.14% | 282.62 | 267.86 | -5.22% | 0.94 to 1.10 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 26.77 | 6.10 | 161.67 | 164.21 | +1.57% | 175.61 | 166.59 | -5.14% | 0.94 to 1.14 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 62.40 | 11.15 | 420.69 | 420.66 | -0.01% | 134.70 | 127.80 | -5.12% | 0.95 to 1.17 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 43.13 | 6.39 | 109.39 | 114.67 | +4.83% | 90.60 | 89.79 | -0.90% | 0.88 to 1.11 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 28.12 | 5.81 | 99.77 | 104.48 | +4.72% | 54.68 | 56.16 | +2.71% | 0.83 to 1.09 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 128.27 | 5.19 | 91.91 | 95.78 | +4.21% | 78.87 | 79.84 | +1.23% | 0.77 to 1.14 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 19.17 | 6.53 | 255.78 | 258.94 | +1.24% | 309.74 | 297.07 | -4.09% | 0.92 to 1.14 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 152.91 | 5.37 | 98.50 | 102.35 | +3.92% | 76.31 | 76.41 | +0.13% | 0.81 to 1.16 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 41.12 | 8.29 | 150.03 | 155.89 | +3.91% | 98.23 | 98.00 | -0.23% | 0.89 to 1.11 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 53.67 | 11.15 | 178.74 | 185.72 | +3.90% | 128.04 | 126.99 | -0.82% | 0.90 to 1.11 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 48.18 | 21.20 | 84.50 | 87.11 | +3.09% | 75.96 | 73.12 | -3.75% | 0.92 to 1.13 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 34.94 | 6.23 | 286.45 | 290.31 | +1.35% | 298.06 | 287.43 | -3.57% | 0.91 to 1.17 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 62.40 | 10.47 | 320.47 | 322.68 | +0.69% | 89.73 | 86.55 | -3.54% | 0.87 to 1.28 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 63.50 | 11.43 | 324.10 | 324.52 | +0.13% | 93.63 | 90.39 | -3.47% | 0.88 to 1.26 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 38.48 | 6.17 | 306.04 | 308.14 | +0.69% | 295.58 | 285.77 | -3.32% | 0.90 to 1.19 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 80.43 | 5.36 | 75.68 | 78.10 | +3.19% | 57.34 | 57.29 | -0.09% | 0.85 to 1.15 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 41.12 | 7.60 | 315.64 | 316.60 | +0.30% | 66.23 | 64.29 | -2.93% | 0.86 to 1.26 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 56.66 | 7.60 | 282.17 | 283.32 | +0.41% | 75.54 | 73.39 | -2.85% | 0.86 to 1.27 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 28.17 | 5.57 | 109.41 | 112.45 | +2.78% | 53.86 | 54.74 | +1.63% | 0.84 to 1.11 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 78.79 | 10.21 | 77.16 | 79.30 | +2.77% | 60.96 | 60.44 | -0.86% | 0.85 to 1.16 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 78.55 | 10.21 | 77.04 | 79.14 | +2.72% | 60.96 | 60.41 | -0.90% | 0.85 to 1.16 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 54.87 | 10.47 | 332.78 | 335.27 | +0.75% | 78.17 | 76.06 | -2.69% | 0.87 to 1.24 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 154.41 | 5.16 | 91.00 | 93.39 | +2.62% | 70.77 | 72.42 | +2.33% | 0.76 to 1.15 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 57.44 | 11.43 | 318.49 | 318.55 | +0.02% | 80.08 | 78.09 | -2.49% | 0.87 to 1.22 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 101.58 | 18.33 | 250.61 | 256.54 | +2.37% | 228.40 | 232.63 | +1.85% | 0.86 to 1.09 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 81.44 | 5.02 | 68.61 | 68.86 | +0.37% | 48.85 | 49.75 | +1.84% | 0.84 to 1.11 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 63.50 | 11.93 | 422.44 | 425.59 | +0.74% | 138.10 | 135.88 | -1.61% | 0.91 to 1.13 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 57.44 | 11.93 | 185.33 | 187.79 | +1.33% | 137.29 | 135.09 | -1.60% | 0.91 to 1.12 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 122.06 | 11.94 | 167.17 | 169.78 | +1.56% | 136.41 | 135.52 | -0.66% | 0.90 to 1.11 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 28.83 | 5.38 | 132.95 | 133.70 | +0.56% | 38.37 | 37.77 | -1.55% | 0.77 to 1.33 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 56.66 | 8.29 | 371.97 | 377.31 | +1.43% | 97.17 | 97.19 | +0.02% | 0.89 to 1.11 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 36.31 | 11.94 | 259.97 | 258.44 | -0.59% | 291.07 | 288.14 | -1.01% | 0.90 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 157.44 | 5.01 | 65.31 | 65.69 | +0.58% | 62.04 | 62.44 | +0.64% | 0.79 to 1.21 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.981 | 118.58 | 120.57 | 57.81 | 60.77 | 62.76 | +1.68% | pass |
| fall | 3.688 | 78.47 | 81.21 | 55.21 | 23.25 | 25.99 | +3.49% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__a221oi_1 Y is the load at which its slowest arc (C1 -> Y when A1&!A2&B1&!B2, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 45.046 | 10.00 | 1500.08 | 1500.00 | +0.01% | pass |
