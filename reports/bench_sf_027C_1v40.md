# Documents' bench at sf_027C_1v40

Written by `uvoc bench --corner sf_027C_1v40 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 51 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 5 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +10.37% | inv_1 A -> Y when 1, fall/rise |
| slew | -13.44% | nand3b_4 B -> Y when !A_N&C, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 48.89 | 20.46 | 193.82 | 191.50 | -1.20% | 204.59 | 177.09 | -13.44% | 1.06 to 1.22 | over 10% |
| nand2_1 | A -> Y | B | fall/rise | 23.64 | 5.37 | 146.82 | 152.57 | +3.91% | 183.11 | 158.51 | -13.44% | 1.05 to 1.08 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 29.34 | 10.48 | 384.50 | 382.18 | -0.60% | 448.64 | 392.96 | -12.41% | 1.04 to 1.17 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 29.55 | 10.48 | 384.56 | 382.27 | -0.59% | 449.18 | 393.47 | -12.40% | 1.04 to 1.17 | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 11.07 | 5.81 | 128.93 | 142.30 | +10.37% | 173.99 | 162.61 | -6.54% | 0.96 to 0.99 | over 10% |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 48.43 | 21.37 | 212.00 | 212.82 | +0.39% | 217.70 | 196.74 | -9.63% | 1.00 to 1.20 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 39.52 | 5.17 | 672.19 | 668.31 | -0.58% | 673.93 | 611.51 | -9.26% | 0.99 to 1.19 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 36.53 | 5.10 | 713.88 | 706.81 | -0.99% | 667.16 | 605.83 | -9.19% | 0.99 to 1.22 | pass |
| nand2_1 | B -> Y | A | fall/rise | 23.50 | 5.51 | 163.90 | 172.29 | +5.12% | 194.09 | 176.78 | -8.91% | 0.99 to 1.07 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 25.61 | 5.36 | 366.67 | 375.56 | +2.42% | 432.26 | 393.78 | -8.90% | 0.99 to 1.11 | pass |
| buf_1 | A -> X | 1 | rise/rise | 63.26 | 4.71 | 173.62 | 188.36 | +8.49% | 175.84 | 167.73 | -4.61% | 0.94 to 1.02 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 72.66 | 5.83 | 209.73 | 225.69 | +7.61% | 191.89 | 181.20 | -5.57% | 0.95 to 1.04 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 281.50 | 9.65 | 317.48 | 339.84 | +7.04% | 275.67 | 271.80 | -1.40% | 0.91 to 1.05 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 43.90 | 16.15 | 532.93 | 532.04 | -0.17% | 591.55 | 552.33 | -6.63% | 0.96 to 1.15 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 30.36 | 5.27 | 401.97 | 401.95 | -0.01% | 413.28 | 388.88 | -5.90% | 0.95 to 1.17 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 75.97 | 5.73 | 214.04 | 226.37 | +5.76% | 184.06 | 178.02 | -3.28% | 0.92 to 1.08 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 44.80 | 5.48 | 147.85 | 148.91 | +0.72% | 65.34 | 69.08 | +5.73% | 0.70 to 1.08 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 22.19 | 5.68 | 678.28 | 681.46 | +0.47% | 754.16 | 712.76 | -5.49% | 0.94 to 1.16 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 39.29 | 5.30 | 755.91 | 743.99 | -1.58% | 717.48 | 679.22 | -5.33% | 0.93 to 1.23 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 110.28 | 9.99 | 337.00 | 345.03 | +2.38% | 290.96 | 275.56 | -5.29% | 0.95 to 1.13 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 36.06 | 5.27 | 801.02 | 784.40 | -2.08% | 711.96 | 676.02 | -5.05% | 0.93 to 1.23 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 366.26 | 4.65 | 160.27 | 159.42 | -0.53% | 93.16 | 96.92 | +4.04% | 0.71 to 1.13 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 46.44 | 9.65 | 589.85 | 569.75 | -3.41% | 640.66 | 635.42 | -0.82% | 0.91 to 1.12 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 86.76 | 7.52 | 284.35 | 292.28 | +2.79% | 218.69 | 211.73 | -3.18% | 0.93 to 1.14 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 245.04 | 16.15 | 598.77 | 617.48 | +3.13% | 542.02 | 552.91 | +2.01% | 0.86 to 1.09 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 363.47 | 4.72 | 165.88 | 166.30 | +0.25% | 90.87 | 93.62 | +3.03% | 0.74 to 1.14 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 296.99 | 4.72 | 158.88 | 163.49 | +2.91% | 103.71 | 104.87 | +1.12% | 0.77 to 1.19 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 192.03 | 4.59 | 118.81 | 116.73 | -1.75% | 66.22 | 67.96 | +2.63% | 0.81 to 1.11 | pass |
| nand2_1 | A -> Y | B | rise/fall | 59.78 | 4.72 | 75.20 | 77.09 | +2.51% | 59.27 | 58.95 | -0.53% | 0.87 to 1.15 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 302.16 | 4.65 | 151.69 | 154.97 | +2.16% | 107.65 | 109.70 | +1.91% | 0.73 to 1.19 | pass |
| o2bb2ai_1 | B1 -> Y | A1_N&!A2_N&!B2 | rise/fall | 189.37 | 4.71 | 125.08 | 124.38 | -0.56% | 70.06 | 71.55 | +2.12% | 0.81 to 1.12 | pass |
| fa_1 | A -> SUM | !B&!CIN | fall/fall | 138.25 | 10.21 | 1118.36 | 1115.15 | -0.29% | 176.01 | 179.41 | +1.93% | 0.63 to 1.28 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 115.84 | 10.64 | 351.63 | 354.16 | +0.72% | 297.61 | 291.99 | -1.89% | 0.92 to 1.12 | pass |
| nand2_1 | B -> Y | A | rise/fall | 79.89 | 4.72 | 82.61 | 81.83 | -0.94% | 56.39 | 57.42 | +1.83% | 0.85 to 1.10 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 187.71 | 9.21 | 123.83 | 125.99 | +1.75% | 78.92 | 80.16 | +1.58% | 0.79 to 1.15 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 187.19 | 9.21 | 123.64 | 125.78 | +1.74% | 78.86 | 80.08 | +1.55% | 0.79 to 1.15 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 293.33 | 10.57 | 359.54 | 365.61 | +1.69% | 299.83 | 294.64 | -1.73% | 0.91 to 1.13 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 51.64 | 4.69 | 279.00 | 274.28 | -1.69% | 62.54 | 61.98 | -0.90% | 0.64 to 1.46 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 115.84 | 10.21 | 737.46 | 732.72 | -0.64% | 129.38 | 131.48 | +1.62% | 0.72 to 1.22 | pass |
| buf_1 | A -> X | 1 | fall/fall | 21.10 | 3.78 | 124.77 | 122.83 | -1.55% | 37.12 | 37.33 | +0.58% | 0.84 to 1.15 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 55.63 | 4.72 | 53.09 | 53.85 | +1.43% | 35.31 | 35.81 | +1.42% | 0.83 to 1.13 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 34.16 | 4.72 | 173.26 | 170.92 | -1.35% | 62.96 | 62.87 | -0.14% | 0.86 to 1.15 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 34.69 | 4.71 | 194.64 | 192.04 | -1.34% | 63.20 | 63.41 | +0.33% | 0.85 to 1.14 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 138.49 | 10.21 | 876.88 | 872.80 | -0.47% | 168.60 | 170.59 | +1.18% | 0.71 to 1.29 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 139.76 | 9.51 | 872.90 | 873.91 | +0.12% | 165.79 | 167.50 | +1.04% | 0.72 to 1.31 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 111.62 | 9.51 | 791.71 | 792.67 | +0.12% | 131.03 | 132.33 | +0.99% | 0.72 to 1.26 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 379.84 | 4.59 | 123.91 | 122.77 | -0.92% | 99.52 | 99.56 | +0.05% | 0.78 to 1.31 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 46.50 | 10.57 | 643.93 | 640.10 | -0.60% | 688.56 | 687.07 | -0.22% | 0.89 to 1.11 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 105.89 | 18.76 | 130.10 | 129.34 | -0.58% | 94.60 | 94.75 | +0.16% | 0.85 to 1.14 | pass |
| fa_1 | B -> SUM | !A&!CIN | fall/fall | 142.11 | 9.51 | 1123.40 | 1129.01 | +0.50% | 178.26 | 177.34 | -0.52% | 0.69 to 1.40 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 89.47 | 18.76 | 123.89 | 124.12 | +0.19% | 96.09 | 95.73 | -0.37% | 0.86 to 1.15 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 86.76 | 6.95 | 760.45 | 757.63 | -0.37% | 118.74 | 118.88 | +0.12% | 0.69 to 1.31 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 133.71 | 6.95 | 781.23 | 779.24 | -0.25% | 151.06 | 150.74 | -0.21% | 0.73 to 1.29 | pass |
| fa_1 | CIN -> SUM | !A&!B | fall/fall | 134.06 | 6.95 | 1026.35 | 1024.41 | -0.19% | 162.03 | 161.92 | -0.07% | 0.61 to 1.42 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.524 | 300.21 | 305.72 | 150.20 | 150.01 | 155.52 | +1.84% | pass |
| fall | 3.166 | 148.91 | 150.10 | 116.89 | 32.02 | 33.21 | +0.80% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 25.048 | 10.00 | 1500.11 | 1500.00 | +0.01% | pass |
