# Documents' bench at tt_025C_1v80, sky130_fd_sc_hdll

Written by `uvoc bench --library sky130_fd_sc_hdll --corner tt_025C_1v80 --flavour plain --jobs 6` at commit 3d214637fdde, in 13 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 7 of 42 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | -7.08% | xnor2_1 B -> Y when !A, fall/rise |
| slew | -17.06% | nand2_1 A -> Y when B, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | fall/rise | 29.26 | 6.35 | 72.34 | 72.20 | -0.20% | 113.71 | 94.31 | -17.06% | 1.10 to 1.16 | over 10% |
| nand2_1 | A -> Y | B | rise/fall | 36.81 | 5.73 | 56.34 | 59.91 | +6.34% | 82.39 | 70.27 | -14.71% | none | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 40.13 | 13.14 | 160.73 | 161.78 | +0.65% | 263.81 | 230.64 | -12.57% | 1.04 to 1.15 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 40.17 | 13.14 | 160.59 | 161.63 | +0.65% | 264.12 | 231.03 | -12.53% | 1.04 to 1.15 | over 10% |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 61.45 | 6.28 | 292.31 | 288.21 | -1.40% | 396.56 | 351.87 | -11.27% | 1.02 to 1.22 | over 10% |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 52.33 | 6.39 | 271.76 | 270.27 | -0.55% | 400.42 | 356.12 | -11.06% | 1.02 to 1.19 | over 10% |
| nand2_1 | B -> Y | A | fall/rise | 29.06 | 6.63 | 78.71 | 80.65 | +2.46% | 118.52 | 105.70 | -10.81% | 1.02 to 1.12 | over 10% |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 29.23 | 6.68 | 152.58 | 157.19 | +3.02% | 253.67 | 230.79 | -9.02% | 0.99 to 1.10 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 14.76 | 6.95 | 62.69 | 65.97 | +5.23% | 107.45 | 98.22 | -8.59% | 0.99 to 1.06 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 52.25 | 22.92 | 89.91 | 93.87 | +4.41% | 119.61 | 109.43 | -8.51% | 0.98 to 1.10 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 35.10 | 5.79 | 38.62 | 40.79 | +5.63% | 45.85 | 42.28 | -7.79% | 0.97 to 1.07 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 59.08 | 11.54 | 255.18 | 237.12 | -7.08% | 384.30 | 360.63 | -6.16% | 0.96 to 1.20 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 52.56 | 26.67 | 99.72 | 101.28 | +1.57% | 130.50 | 121.33 | -7.03% | 0.96 to 1.17 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 53.02 | 25.59 | 92.55 | 93.09 | +0.58% | 118.59 | 110.35 | -6.95% | 0.96 to 1.19 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 150.64 | 11.54 | 154.53 | 165.03 | +6.80% | 158.41 | 163.59 | +3.27% | 0.86 to 1.06 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 41.13 | 6.60 | 169.54 | 170.62 | +0.63% | 244.75 | 228.60 | -6.60% | 0.96 to 1.16 | pass |
| buf_1 | A -> X | 1 | rise/rise | 39.36 | 5.71 | 91.72 | 97.75 | +6.57% | 109.51 | 106.50 | -2.75% | 0.92 to 1.05 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 52.19 | 6.60 | 299.53 | 298.23 | -0.43% | 417.73 | 391.50 | -6.28% | 0.95 to 1.20 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 27.48 | 6.98 | 263.44 | 265.09 | +0.63% | 433.97 | 407.15 | -6.18% | 0.95 to 1.15 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 60.75 | 6.55 | 322.07 | 317.79 | -1.33% | 413.47 | 389.38 | -5.83% | 0.94 to 1.24 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 58.97 | 7.14 | 116.19 | 122.62 | +5.54% | 122.47 | 124.96 | +2.03% | 0.85 to 1.10 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 61.91 | 22.81 | 94.08 | 96.91 | +3.01% | 114.37 | 108.86 | -4.81% | 0.93 to 1.13 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 60.60 | 7.03 | 117.64 | 122.89 | +4.47% | 122.99 | 123.30 | +0.25% | 0.87 to 1.13 | pass |
| nand2_1 | B -> Y | A | rise/fall | 47.86 | 5.70 | 60.16 | 62.65 | +4.14% | 72.17 | 69.08 | -4.28% | 0.93 to 1.10 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 29.26 | 6.76 | 90.19 | 90.85 | +0.73% | 41.84 | 43.52 | +4.02% | 0.72 to 1.12 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 42.63 | 6.05 | 111.78 | 115.76 | +3.56% | 83.77 | 83.45 | -0.39% | 0.87 to 1.14 | pass |
| mux2i_2 | S -> Y | A0&!A1 | fall/fall | 55.16 | 17.53 | 156.98 | 160.17 | +2.03% | 117.07 | 112.95 | -3.52% | 0.92 to 1.18 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 110.59 | 5.78 | 87.28 | 90.18 | +3.33% | 87.79 | 86.54 | -1.41% | 0.87 to 1.16 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 176.28 | 5.71 | 119.37 | 122.68 | +2.77% | 128.76 | 125.69 | -2.38% | 0.84 to 1.18 | pass |
| buf_1 | A -> X | 1 | fall/fall | 21.30 | 4.80 | 74.76 | 76.71 | +2.60% | 44.52 | 45.08 | +1.26% | 0.86 to 1.11 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 108.81 | 10.82 | 89.55 | 91.62 | +2.31% | 92.06 | 89.67 | -2.60% | 0.88 to 1.18 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 40.05 | 5.73 | 143.58 | 143.53 | -0.03% | 54.78 | 53.38 | -2.55% | 0.80 to 1.34 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 108.48 | 10.82 | 89.43 | 91.45 | +2.26% | 92.00 | 89.67 | -2.54% | 0.88 to 1.18 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 216.54 | 5.29 | 75.68 | 73.93 | -2.32% | 89.37 | 88.86 | -0.57% | 0.83 to 1.27 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 42.65 | 5.89 | 120.56 | 123.33 | +2.30% | 82.61 | 82.19 | -0.52% | 0.87 to 1.14 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 54.79 | 13.06 | 275.00 | 272.01 | -1.09% | 409.84 | 401.10 | -2.13% | 0.91 to 1.14 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 210.11 | 5.71 | 116.36 | 118.33 | +1.70% | 117.52 | 115.91 | -1.37% | 0.83 to 1.22 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 179.54 | 5.50 | 107.63 | 109.28 | +1.53% | 117.58 | 117.75 | +0.14% | 0.79 to 1.20 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 139.54 | 19.94 | 269.34 | 273.39 | +1.50% | 319.88 | 321.83 | +0.61% | 0.88 to 1.11 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 212.27 | 5.49 | 106.45 | 106.87 | +0.40% | 105.59 | 107.14 | +1.47% | 0.78 to 1.16 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 168.15 | 13.06 | 179.42 | 179.67 | +0.14% | 183.73 | 182.95 | -0.43% | 0.90 to 1.11 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 112.14 | 5.34 | 78.20 | 78.41 | +0.27% | 73.06 | 73.07 | +0.01% | 0.87 to 1.13 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hdll__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.352 | 123.01 | 124.53 | 58.14 | 64.88 | 66.40 | +1.24% | pass |
| fall | 3.921 | 83.69 | 86.24 | 56.95 | 26.74 | 29.30 | +3.06% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hdll__buf_1 X is the load at which its slowest arc (A -> X when 1, rise in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 87.798 | 10.00 | 1499.99 | 1500.00 | -0.00% | pass |
