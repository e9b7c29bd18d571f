# Documents' bench at tt_025C_1v40

Written by `uvoc bench --corner tt_025C_1v40 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 59 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 7 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +9.87% | inv_1 A -> Y when 1, fall/rise |
| slew | -17.53% | nand2_1 A -> Y when B, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | fall/rise | 28.26 | 5.30 | 116.55 | 119.68 | +2.69% | 141.98 | 117.09 | -17.53% | 1.11 to 1.11 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 36.38 | 10.42 | 279.13 | 281.35 | +0.79% | 333.85 | 283.99 | -14.93% | 1.08 to 1.15 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 36.44 | 10.42 | 279.12 | 281.30 | +0.78% | 334.27 | 284.46 | -14.90% | 1.08 to 1.15 | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 13.15 | 5.63 | 97.29 | 106.89 | +9.87% | 134.43 | 118.22 | -12.06% | none | over 10% |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 47.89 | 5.18 | 495.11 | 491.77 | -0.67% | 503.58 | 446.04 | -11.43% | 1.03 to 1.20 | over 10% |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 49.71 | 5.11 | 531.53 | 521.28 | -1.93% | 497.00 | 441.80 | -11.11% | 1.02 to 1.25 | over 10% |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | fall/rise | 29.88 | 5.39 | 268.30 | 277.29 | +3.35% | 319.72 | 286.23 | -10.48% | 1.01 to 1.10 | over 10% |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 24.46 | 5.60 | 469.86 | 486.54 | +3.55% | 554.88 | 507.48 | -8.54% | 0.98 to 1.10 | pass |
| nand2_1 | B -> Y | A | fall/rise | 28.09 | 5.46 | 129.13 | 134.12 | +3.87% | 141.16 | 129.69 | -8.13% | 0.98 to 1.10 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 50.14 | 16.38 | 389.70 | 398.60 | +2.29% | 439.33 | 405.87 | -7.62% | 0.97 to 1.11 | pass |
| buf_1 | A -> X | 1 | rise/rise | 44.96 | 4.78 | 144.44 | 155.37 | +7.57% | 126.83 | 125.43 | -1.11% | 0.91 to 1.04 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 191.78 | 9.70 | 272.27 | 289.43 | +6.30% | 202.70 | 204.22 | +0.75% | 0.89 to 1.07 | pass |
| o2bb2ai_1 | B1 -> Y | A1_N&!A2_N&!B2 | fall/rise | 36.65 | 5.35 | 297.03 | 300.69 | +1.23% | 302.61 | 284.68 | -5.93% | 0.95 to 1.15 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 56.33 | 20.87 | 157.21 | 156.82 | -0.25% | 141.90 | 133.66 | -5.80% | 0.94 to 1.22 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 47.73 | 5.39 | 539.90 | 548.68 | +1.63% | 524.30 | 494.14 | -5.75% | 0.94 to 1.17 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 55.86 | 21.59 | 168.99 | 170.96 | +1.17% | 153.99 | 145.70 | -5.38% | 0.93 to 1.19 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 35.81 | 5.41 | 139.13 | 138.74 | -0.28% | 50.71 | 53.21 | +4.92% | 0.70 to 1.10 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 94.78 | 9.99 | 797.14 | 793.03 | -0.52% | 218.79 | 208.80 | -4.57% | 0.94 to 1.16 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 49.07 | 5.35 | 575.86 | 580.33 | +0.78% | 515.45 | 491.99 | -4.55% | 0.92 to 1.20 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 58.02 | 5.67 | 188.53 | 196.68 | +4.32% | 135.20 | 137.50 | +1.70% | 0.86 to 1.10 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 53.62 | 9.70 | 440.31 | 421.91 | -4.18% | 481.19 | 462.11 | -3.97% | 0.93 to 1.16 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 61.61 | 5.62 | 191.69 | 199.40 | +4.02% | 135.50 | 136.10 | +0.44% | 0.88 to 1.11 | pass |
| nand2_1 | A -> Y | B | rise/fall | 45.34 | 4.81 | 81.85 | 85.12 | +4.00% | 70.01 | 67.23 | -3.96% | 0.92 to 1.11 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 217.27 | 4.81 | 177.00 | 183.86 | +3.87% | 115.29 | 114.98 | -0.27% | 0.81 to 1.19 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 174.93 | 16.38 | 470.12 | 485.77 | +3.33% | 399.88 | 406.41 | +1.63% | 0.87 to 1.09 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 220.18 | 4.71 | 165.95 | 171.16 | +3.14% | 114.56 | 115.45 | +0.78% | 0.78 to 1.20 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 264.37 | 4.71 | 176.28 | 175.79 | -0.28% | 101.19 | 103.99 | +2.77% | 0.76 to 1.14 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 41.90 | 4.81 | 55.28 | 56.73 | +2.62% | 38.77 | 38.27 | -1.30% | 0.88 to 1.15 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 65.86 | 18.98 | 137.46 | 139.97 | +1.82% | 112.83 | 110.05 | -2.46% | 0.89 to 1.17 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 135.38 | 9.23 | 133.35 | 136.20 | +2.13% | 86.15 | 85.88 | -0.30% | 0.84 to 1.17 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 135.81 | 9.23 | 133.59 | 136.43 | +2.13% | 86.14 | 85.90 | -0.28% | 0.84 to 1.17 | pass |
| nand2_1 | B -> Y | A | rise/fall | 58.86 | 4.79 | 89.92 | 91.53 | +1.79% | 66.18 | 66.30 | +0.19% | 0.88 to 1.12 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 86.00 | 9.99 | 307.50 | 312.75 | +1.71% | 211.26 | 208.30 | -1.40% | 0.91 to 1.12 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 207.17 | 10.69 | 308.74 | 313.42 | +1.52% | 219.15 | 222.57 | +1.56% | 0.88 to 1.09 | pass |
| o2bb2ai_1 | B2 -> Y | A1_N&!A2_N&!B1 | rise/fall | 138.33 | 4.59 | 126.33 | 125.96 | -0.29% | 72.15 | 73.25 | +1.52% | 0.84 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 268.83 | 4.58 | 128.67 | 130.58 | +1.48% | 92.22 | 91.33 | -0.96% | 0.73 to 1.26 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 137.80 | 4.81 | 135.36 | 137.31 | +1.45% | 80.01 | 80.68 | +0.84% | 0.84 to 1.13 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 262.48 | 4.81 | 185.63 | 186.59 | +0.52% | 103.41 | 104.88 | +1.42% | 0.79 to 1.16 | pass |
| buf_1 | A -> X | 1 | fall/fall | 21.09 | 3.89 | 114.84 | 114.07 | -0.67% | 40.79 | 41.33 | +1.30% | 0.85 to 1.11 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 87.26 | 7.35 | 708.42 | 714.01 | +0.79% | 160.66 | 158.59 | -1.29% | 0.90 to 1.13 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 66.67 | 7.35 | 262.16 | 264.54 | +0.91% | 160.59 | 158.55 | -1.27% | 0.90 to 1.13 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 91.70 | 10.75 | 318.79 | 322.43 | +1.14% | 225.34 | 222.56 | -1.23% | 0.91 to 1.12 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 51.88 | 10.69 | 471.25 | 476.86 | +1.19% | 508.18 | 502.41 | -1.13% | 0.90 to 1.12 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 95.27 | 10.75 | 796.55 | 801.83 | +0.66% | 225.78 | 223.21 | -1.14% | 0.91 to 1.12 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 76.24 | 18.96 | 144.43 | 145.30 | +0.60% | 110.82 | 109.63 | -1.07% | 0.88 to 1.15 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 46.57 | 4.75 | 245.70 | 243.15 | -1.04% | 59.47 | 58.95 | -0.87% | 0.71 to 1.35 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 66.67 | 7.01 | 579.50 | 576.98 | -0.43% | 96.74 | 95.94 | -0.83% | 0.81 to 1.22 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 91.70 | 10.36 | 582.26 | 580.58 | -0.29% | 114.27 | 114.84 | +0.50% | 0.81 to 1.18 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 87.26 | 7.01 | 544.94 | 544.91 | -0.00% | 113.38 | 112.82 | -0.49% | 0.81 to 1.21 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 38.85 | 4.80 | 184.02 | 183.11 | -0.49% | 74.30 | 74.46 | +0.22% | 0.86 to 1.13 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 94.78 | 9.59 | 610.88 | 612.32 | +0.24% | 132.49 | 131.87 | -0.47% | 0.82 to 1.23 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 87.54 | 9.59 | 610.59 | 612.66 | +0.34% | 112.37 | 112.40 | +0.02% | 0.82 to 1.20 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 38.58 | 4.85 | 169.14 | 168.76 | -0.23% | 74.52 | 74.49 | -0.04% | 0.87 to 1.13 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 95.27 | 10.36 | 613.70 | 612.50 | -0.20% | 136.52 | 136.29 | -0.17% | 0.81 to 1.21 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.562 | 217.90 | 222.62 | 108.83 | 109.07 | 113.79 | +2.17% | pass |
| fall | 3.235 | 132.79 | 134.89 | 98.36 | 34.44 | 36.54 | +1.58% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 35.127 | 10.00 | 1500.06 | 1500.00 | +0.00% | pass |
