# Documents' bench at ss_027C_1v60

Written by `uvoc bench --corner ss_027C_1v60 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 41 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 4 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +10.49% | inv_1 A -> Y when 1, fall/rise |
| slew | -17.04% | nand2_1 A -> Y when B, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | fall/rise | 26.91 | 5.36 | 105.78 | 107.00 | +1.15% | 122.14 | 101.33 | -17.04% | 1.10 to 1.14 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 35.04 | 10.83 | 246.94 | 248.38 | +0.59% | 285.86 | 248.08 | -13.22% | 1.05 to 1.16 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 35.09 | 10.83 | 246.84 | 248.30 | +0.59% | 286.21 | 248.43 | -13.20% | 1.05 to 1.16 | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 12.73 | 5.95 | 88.68 | 97.98 | +10.49% | 115.50 | 106.53 | -7.77% | 0.98 to 0.99 | over 10% |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 46.59 | 5.41 | 426.64 | 427.71 | +0.25% | 429.49 | 388.35 | -9.58% | 1.00 to 1.18 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 27.88 | 5.54 | 235.58 | 242.35 | +2.87% | 273.72 | 247.92 | -9.43% | 1.00 to 1.11 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 48.98 | 5.34 | 456.00 | 453.48 | -0.55% | 424.48 | 384.53 | -9.41% | 1.00 to 1.21 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 31.69 | 6.05 | 125.41 | 127.30 | +1.51% | 44.74 | 48.78 | +9.05% | 0.64 to 1.01 | pass |
| nand2_1 | B -> Y | A | fall/rise | 26.75 | 5.56 | 117.25 | 120.79 | +3.02% | 124.91 | 113.83 | -8.87% | 0.99 to 1.12 | pass |
| buf_1 | A -> X | 1 | rise/rise | 40.48 | 4.84 | 130.74 | 140.24 | +7.26% | 113.52 | 112.55 | -0.85% | 0.90 to 1.04 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 47.62 | 16.77 | 340.95 | 346.26 | +1.56% | 375.46 | 349.68 | -6.87% | 0.96 to 1.13 | pass |
| buf_1 | A -> X | 1 | fall/fall | 19.66 | 4.24 | 104.60 | 106.69 | +2.00% | 39.06 | 41.68 | +6.73% | 0.80 to 1.04 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 51.74 | 6.07 | 166.16 | 176.62 | +6.30% | 119.70 | 126.05 | +5.31% | 0.83 to 1.05 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 166.34 | 9.82 | 233.43 | 246.76 | +5.71% | 175.58 | 176.83 | +0.71% | 0.89 to 1.08 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 34.93 | 5.49 | 259.39 | 262.00 | +1.01% | 261.14 | 246.35 | -5.67% | 0.94 to 1.16 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 25.01 | 5.94 | 412.42 | 428.53 | +3.90% | 474.15 | 448.74 | -5.36% | 0.93 to 1.10 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 54.64 | 5.93 | 168.43 | 177.19 | +5.20% | 119.79 | 123.44 | +3.05% | 0.85 to 1.08 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 46.45 | 5.53 | 469.71 | 473.96 | +0.90% | 450.30 | 426.90 | -5.19% | 0.93 to 1.18 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 50.45 | 9.82 | 384.73 | 365.35 | -5.04% | 409.98 | 394.57 | -3.76% | 0.93 to 1.16 | pass |
| nand2_1 | A -> Y | B | rise/fall | 39.56 | 4.90 | 72.90 | 76.15 | +4.46% | 66.76 | 63.64 | -4.68% | 0.93 to 1.10 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 36.56 | 5.29 | 151.94 | 155.45 | +2.31% | 70.80 | 74.04 | +4.59% | 0.81 to 1.07 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 51.41 | 21.39 | 141.35 | 141.45 | +0.07% | 124.47 | 118.84 | -4.52% | 0.92 to 1.21 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 48.36 | 5.49 | 499.67 | 501.26 | +0.32% | 444.74 | 424.66 | -4.52% | 0.92 to 1.21 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 188.23 | 4.92 | 152.98 | 159.75 | +4.42% | 107.89 | 107.83 | -0.05% | 0.81 to 1.16 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 50.94 | 22.35 | 152.69 | 155.12 | +1.60% | 137.14 | 131.31 | -4.26% | 0.92 to 1.19 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 190.83 | 4.82 | 141.67 | 146.94 | +3.72% | 105.68 | 107.26 | +1.50% | 0.77 to 1.17 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 36.82 | 4.94 | 49.21 | 50.88 | +3.39% | 36.88 | 36.57 | -0.84% | 0.88 to 1.13 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 36.71 | 5.11 | 166.01 | 167.86 | +1.11% | 70.36 | 72.67 | +3.29% | 0.83 to 1.08 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 58.07 | 19.57 | 121.07 | 124.87 | +3.14% | 105.14 | 102.70 | -2.32% | 0.90 to 1.14 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 230.66 | 4.82 | 145.29 | 146.20 | +0.63% | 94.26 | 96.94 | +2.84% | 0.76 to 1.13 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 86.76 | 10.10 | 740.86 | 736.55 | -0.58% | 187.24 | 181.98 | -2.81% | 0.92 to 1.15 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 152.67 | 16.77 | 403.97 | 414.47 | +2.60% | 344.73 | 350.10 | +1.56% | 0.87 to 1.10 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 120.84 | 4.67 | 106.71 | 105.93 | -0.74% | 66.87 | 68.45 | +2.36% | 0.83 to 1.10 | pass |
| nand2_1 | B -> Y | A | rise/fall | 52.11 | 4.89 | 79.18 | 80.98 | +2.28% | 62.75 | 62.89 | +0.23% | 0.88 to 1.12 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 76.20 | 10.10 | 282.65 | 288.87 | +2.20% | 180.95 | 180.77 | -0.10% | 0.89 to 1.11 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 68.52 | 19.52 | 127.56 | 130.05 | +1.95% | 102.92 | 102.02 | -0.88% | 0.88 to 1.15 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 58.79 | 7.52 | 242.64 | 247.10 | +1.84% | 138.61 | 140.51 | +1.37% | 0.87 to 1.10 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 119.57 | 4.95 | 115.63 | 117.68 | +1.78% | 75.45 | 76.51 | +1.41% | 0.84 to 1.12 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 118.37 | 9.40 | 116.45 | 118.47 | +1.73% | 80.40 | 80.88 | +0.59% | 0.83 to 1.16 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 118.00 | 9.40 | 116.26 | 118.25 | +1.72% | 80.36 | 80.84 | +0.60% | 0.83 to 1.16 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 228.90 | 4.92 | 154.64 | 156.98 | +1.51% | 97.80 | 98.79 | +1.01% | 0.80 to 1.17 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 79.94 | 7.52 | 660.02 | 665.09 | +0.77% | 137.78 | 139.72 | +1.41% | 0.87 to 1.09 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 235.37 | 4.66 | 105.78 | 107.24 | +1.38% | 83.05 | 83.55 | +0.60% | 0.73 to 1.23 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 180.44 | 10.94 | 265.08 | 267.73 | +1.00% | 192.42 | 194.66 | +1.16% | 0.88 to 1.09 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 80.96 | 10.79 | 292.14 | 295.53 | +1.16% | 192.80 | 191.44 | -0.71% | 0.90 to 1.11 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 48.82 | 10.94 | 411.61 | 413.92 | +0.56% | 436.37 | 432.71 | -0.84% | 0.90 to 1.12 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 58.79 | 7.05 | 545.60 | 542.89 | -0.50% | 89.53 | 88.84 | -0.77% | 0.81 to 1.22 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 79.94 | 7.05 | 496.82 | 493.50 | -0.67% | 103.07 | 102.49 | -0.56% | 0.80 to 1.22 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 87.52 | 10.79 | 737.58 | 741.10 | +0.48% | 194.01 | 192.77 | -0.64% | 0.90 to 1.12 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 80.96 | 10.45 | 545.18 | 544.29 | -0.16% | 106.55 | 107.21 | +0.62% | 0.82 to 1.16 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 87.52 | 10.45 | 559.65 | 558.44 | -0.22% | 125.26 | 125.88 | +0.50% | 0.82 to 1.18 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 40.82 | 4.96 | 212.29 | 211.26 | -0.48% | 53.28 | 53.11 | -0.32% | 0.72 to 1.30 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 77.13 | 9.68 | 573.28 | 574.97 | +0.30% | 104.56 | 104.57 | +0.01% | 0.82 to 1.17 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 86.76 | 9.68 | 558.85 | 557.81 | -0.19% | 121.16 | 120.90 | -0.22% | 0.82 to 1.19 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.647 | 190.46 | 193.94 | 95.70 | 94.76 | 98.24 | +1.83% | pass |
| fall | 3.338 | 118.52 | 120.98 | 86.53 | 32.00 | 34.46 | +2.08% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (A -> Y when !B, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 42.207 | 10.00 | 1500.01 | 1500.00 | +0.00% | pass |
