# Documents' bench at ss_n40C_1v60

Written by `uvoc bench --corner ss_n40C_1v60 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 59 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 5 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +13.33% | inv_1 A -> Y when 1, fall/rise |
| slew | -16.12% | nand2_1 A -> Y when B, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | fall/rise | 22.19 | 5.14 | 113.19 | 116.21 | +2.67% | 135.37 | 113.55 | -16.12% | 1.09 to 1.11 | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 10.92 | 5.68 | 95.87 | 108.65 | +13.33% | 128.69 | 118.90 | -7.61% | none | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 28.13 | 10.37 | 277.35 | 282.97 | +2.03% | 320.49 | 280.56 | -12.46% | 1.04 to 1.13 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 28.25 | 10.37 | 277.37 | 282.97 | +2.02% | 320.80 | 280.89 | -12.44% | 1.04 to 1.13 | over 10% |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 33.57 | 5.81 | 126.88 | 128.71 | +1.45% | 48.21 | 53.25 | +10.46% | 0.63 to 0.99 | over 10% |
| nand2_1 | B -> Y | A | fall/rise | 22.06 | 5.28 | 127.24 | 131.46 | +3.32% | 138.89 | 126.20 | -9.14% | 0.99 to 1.11 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | fall/rise | 23.59 | 5.25 | 267.32 | 275.87 | +3.20% | 303.73 | 277.92 | -8.50% | 0.98 to 1.10 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 36.86 | 5.16 | 485.83 | 488.31 | +0.51% | 477.57 | 437.28 | -8.44% | 0.98 to 1.17 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 36.87 | 5.10 | 516.68 | 513.35 | -0.64% | 472.37 | 433.54 | -8.22% | 0.98 to 1.21 | pass |
| buf_1 | A -> X | 1 | rise/rise | 45.29 | 4.64 | 143.09 | 154.22 | +7.78% | 131.57 | 127.40 | -3.17% | 0.93 to 1.03 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 52.52 | 5.83 | 172.17 | 184.36 | +7.08% | 126.76 | 134.59 | +6.17% | 0.82 to 1.04 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 190.18 | 9.47 | 255.34 | 270.70 | +6.02% | 203.00 | 198.74 | -2.10% | 0.92 to 1.07 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 55.16 | 5.65 | 174.27 | 183.94 | +5.55% | 124.74 | 130.88 | +4.92% | 0.83 to 1.05 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 39.09 | 15.98 | 382.49 | 391.48 | +2.35% | 417.28 | 394.58 | -5.44% | 0.95 to 1.11 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 20.65 | 5.65 | 473.07 | 498.62 | +5.40% | 531.66 | 503.92 | -5.22% | 0.93 to 1.07 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 43.61 | 20.34 | 152.05 | 151.47 | -0.38% | 136.81 | 130.60 | -4.54% | 0.93 to 1.20 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | fall/rise | 28.14 | 5.20 | 292.31 | 294.82 | +0.86% | 288.76 | 275.84 | -4.48% | 0.93 to 1.16 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 36.70 | 5.22 | 533.07 | 540.13 | +1.32% | 498.20 | 476.77 | -4.30% | 0.92 to 1.17 | pass |
| buf_1 | A -> X | 1 | fall/fall | 18.27 | 3.83 | 109.39 | 109.12 | -0.25% | 34.60 | 36.04 | +4.17% | 0.81 to 1.07 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 254.42 | 4.63 | 143.93 | 142.38 | -1.07% | 78.86 | 82.10 | +4.11% | 0.74 to 1.11 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 43.22 | 21.21 | 165.14 | 167.42 | +1.38% | 150.14 | 144.06 | -4.05% | 0.92 to 1.18 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 41.67 | 9.47 | 435.58 | 418.06 | -4.02% | 455.84 | 449.08 | -1.48% | 0.92 to 1.13 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 133.30 | 4.53 | 103.97 | 102.33 | -1.57% | 57.25 | 59.52 | +3.96% | 0.81 to 1.08 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 208.31 | 4.70 | 144.78 | 150.30 | +3.81% | 89.88 | 90.98 | +1.23% | 0.78 to 1.18 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 131.91 | 4.73 | 110.45 | 110.68 | +0.22% | 61.77 | 64.11 | +3.79% | 0.80 to 1.09 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 36.36 | 5.19 | 563.15 | 566.85 | +0.66% | 493.45 | 474.97 | -3.75% | 0.91 to 1.20 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 171.44 | 15.98 | 452.27 | 466.60 | +3.17% | 386.29 | 394.95 | +2.24% | 0.86 to 1.09 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 252.59 | 4.70 | 150.35 | 149.87 | -0.31% | 79.52 | 81.97 | +3.09% | 0.77 to 1.12 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 211.17 | 4.63 | 136.89 | 141.11 | +3.08% | 90.32 | 92.06 | +1.92% | 0.76 to 1.17 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 30.21 | 4.80 | 148.67 | 147.44 | -0.83% | 57.32 | 58.99 | +2.91% | 0.83 to 1.09 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 40.74 | 4.67 | 48.03 | 48.59 | +1.18% | 31.45 | 32.32 | +2.77% | 0.83 to 1.10 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 85.03 | 10.07 | 552.32 | 549.55 | -0.50% | 95.75 | 98.31 | +2.67% | 0.78 to 1.12 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 30.43 | 4.74 | 164.37 | 162.60 | -1.07% | 57.33 | 58.82 | +2.61% | 0.83 to 1.10 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 131.87 | 9.09 | 110.94 | 111.87 | +0.84% | 67.85 | 69.61 | +2.59% | 0.79 to 1.12 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 132.13 | 9.09 | 111.09 | 112.03 | +0.85% | 67.88 | 69.64 | +2.59% | 0.79 to 1.12 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 82.12 | 10.07 | 583.50 | 579.86 | -0.63% | 115.01 | 117.97 | +2.57% | 0.77 to 1.13 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 80.69 | 9.80 | 293.08 | 299.72 | +2.27% | 202.98 | 203.34 | +0.17% | 0.89 to 1.10 | pass |
| nand2_1 | A -> Y | B | rise/fall | 44.10 | 4.66 | 68.34 | 69.86 | +2.23% | 53.38 | 53.60 | +0.41% | 0.87 to 1.12 | pass |
| nand2_1 | B -> Y | A | rise/fall | 57.40 | 4.65 | 74.12 | 74.39 | +0.36% | 51.44 | 52.51 | +2.08% | 0.85 to 1.10 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 81.23 | 9.41 | 583.77 | 584.18 | +0.07% | 94.59 | 96.46 | +1.97% | 0.78 to 1.14 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 62.68 | 7.31 | 250.16 | 255.06 | +1.96% | 153.59 | 156.10 | +1.64% | 0.87 to 1.09 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 81.61 | 9.41 | 586.02 | 582.62 | -0.58% | 112.18 | 113.99 | +1.62% | 0.78 to 1.16 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 81.61 | 9.80 | 789.33 | 784.92 | -0.56% | 206.95 | 203.61 | -1.61% | 0.91 to 1.13 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 75.90 | 7.31 | 699.46 | 705.86 | +0.92% | 154.01 | 156.26 | +1.46% | 0.88 to 1.09 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 64.50 | 18.63 | 110.64 | 112.22 | +1.42% | 85.87 | 86.26 | +0.46% | 0.85 to 1.13 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 39.37 | 4.68 | 227.41 | 224.61 | -1.23% | 49.04 | 49.18 | +0.30% | 0.65 to 1.33 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 200.79 | 10.40 | 287.63 | 291.04 | +1.19% | 213.99 | 216.02 | +0.95% | 0.89 to 1.09 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 75.90 | 6.86 | 523.38 | 519.03 | -0.83% | 96.23 | 97.35 | +1.16% | 0.76 to 1.19 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 85.03 | 10.39 | 303.59 | 306.76 | +1.04% | 213.12 | 213.93 | +0.38% | 0.89 to 1.10 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 62.68 | 6.86 | 557.24 | 553.14 | -0.74% | 81.99 | 82.76 | +0.94% | 0.76 to 1.20 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 41.16 | 10.40 | 463.65 | 467.95 | +0.93% | 483.55 | 486.64 | +0.64% | 0.88 to 1.10 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 75.29 | 18.61 | 115.97 | 116.48 | +0.44% | 84.82 | 85.57 | +0.88% | 0.85 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 261.52 | 4.52 | 109.16 | 110.01 | +0.78% | 76.31 | 76.57 | +0.34% | 0.71 to 1.27 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 82.12 | 10.39 | 782.85 | 786.64 | +0.48% | 213.50 | 214.47 | +0.45% | 0.89 to 1.10 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.466 | 218.33 | 222.71 | 110.46 | 107.87 | 112.25 | +2.01% | pass |
| fall | 3.158 | 123.51 | 124.75 | 95.01 | 28.49 | 29.74 | +1.01% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (A -> Y when !B, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 35.393 | 10.00 | 1500.07 | 1500.00 | +0.00% | pass |
