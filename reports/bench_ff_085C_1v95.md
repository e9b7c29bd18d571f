# Documents' bench at ff_085C_1v95

Written by `uvoc bench --corner ff_085C_1v95 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 40 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 6 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +8.32% | xnor2_1 B -> Y when A, rise/rise |
| slew | -17.98% | nand2_1 A -> Y when B, rise/fall |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | rise/fall | 24.90 | 5.94 | 43.66 | 46.12 | +5.65% | 54.18 | 44.44 | -17.98% | none | over 10% |
| nand2_1 | A -> Y | B | fall/rise | 18.17 | 6.34 | 61.18 | 61.81 | +1.02% | 76.27 | 65.05 | -14.70% | 1.07 to 1.13 | over 10% |
| inv_1 | A -> Y | 1 | rise/fall | 24.17 | 5.92 | 29.69 | 31.13 | +4.84% | 30.38 | 26.69 | -12.17% | 1.04 to 1.08 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 25.03 | 12.98 | 119.82 | 119.41 | -0.34% | 155.23 | 136.37 | -12.15% | 1.04 to 1.16 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 25.08 | 12.98 | 119.74 | 119.33 | -0.35% | 155.39 | 136.54 | -12.13% | 1.04 to 1.16 | over 10% |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 32.57 | 25.30 | 75.12 | 75.71 | +0.77% | 86.74 | 77.41 | -10.75% | 1.02 to 1.16 | over 10% |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 36.76 | 23.84 | 68.78 | 71.88 | +4.51% | 76.60 | 69.18 | -9.68% | 1.00 to 1.09 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 54.84 | 12.04 | 303.46 | 303.84 | +0.12% | 129.41 | 117.37 | -9.31% | 1.00 to 1.23 | pass |
| nand2_1 | B -> Y | A | fall/rise | 18.00 | 6.65 | 68.35 | 70.00 | +2.41% | 82.12 | 74.52 | -9.25% | 0.99 to 1.11 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 92.37 | 11.18 | 118.17 | 128.00 | +8.32% | 105.82 | 109.38 | +3.36% | 0.86 to 1.02 | pass |
| buf_1 | A -> X | 1 | fall/fall | 13.88 | 5.42 | 54.61 | 58.52 | +7.15% | 28.69 | 31.07 | +8.30% | 0.79 to 1.01 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 35.45 | 19.72 | 167.95 | 167.32 | -0.37% | 206.18 | 189.18 | -8.24% | 0.98 to 1.15 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 9.05 | 6.88 | 57.37 | 58.47 | +1.92% | 73.16 | 67.33 | -7.97% | 0.98 to 1.10 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 36.50 | 11.18 | 186.73 | 172.13 | -7.82% | 224.23 | 209.28 | -6.67% | 0.97 to 1.21 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 32.23 | 26.65 | 82.32 | 84.15 | +2.22% | 93.50 | 86.77 | -7.20% | 0.96 to 1.14 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 27.51 | 6.70 | 84.59 | 90.40 | +6.87% | 53.68 | 55.72 | +3.80% | 0.82 to 1.08 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 17.74 | 6.80 | 117.81 | 118.33 | +0.45% | 150.35 | 140.09 | -6.82% | 0.96 to 1.14 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 42.02 | 6.99 | 92.05 | 98.22 | +6.71% | 88.13 | 85.05 | -3.50% | 0.91 to 1.06 | pass |
| buf_1 | A -> X | 1 | rise/rise | 24.44 | 5.61 | 68.62 | 72.86 | +6.19% | 68.06 | 64.21 | -5.67% | 0.95 to 1.06 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 39.02 | 6.84 | 202.51 | 214.32 | +5.83% | 226.28 | 214.47 | -5.22% | 0.94 to 1.07 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 25.87 | 6.68 | 126.12 | 128.70 | +2.05% | 146.80 | 138.25 | -5.83% | 0.95 to 1.13 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 33.49 | 6.90 | 189.17 | 198.75 | +5.06% | 227.81 | 215.62 | -5.35% | 0.94 to 1.08 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 65.50 | 10.89 | 64.70 | 65.29 | +0.92% | 59.20 | 56.10 | -5.23% | 0.92 to 1.20 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 65.31 | 10.89 | 64.61 | 65.19 | +0.90% | 59.16 | 56.09 | -5.19% | 0.92 to 1.20 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 45.35 | 23.66 | 70.89 | 73.75 | +4.04% | 72.12 | 68.41 | -5.14% | 0.94 to 1.10 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 27.58 | 6.45 | 92.91 | 97.53 | +4.97% | 52.50 | 54.50 | +3.83% | 0.82 to 1.08 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 19.58 | 6.99 | 66.72 | 68.60 | +2.83% | 28.24 | 29.56 | +4.66% | 0.72 to 1.10 | pass |
| nand2_1 | B -> Y | A | rise/fall | 33.97 | 5.90 | 45.92 | 47.86 | +4.21% | 46.11 | 43.96 | -4.65% | 0.94 to 1.09 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 125.00 | 6.05 | 80.46 | 84.17 | +4.62% | 74.81 | 75.52 | +0.94% | 0.78 to 1.12 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 54.84 | 11.42 | 223.22 | 225.40 | +0.98% | 80.80 | 77.09 | -4.59% | 0.90 to 1.30 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 38.83 | 8.27 | 224.49 | 225.48 | +0.44% | 60.67 | 57.91 | -4.56% | 0.90 to 1.29 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 50.40 | 12.04 | 150.97 | 157.83 | +4.54% | 120.04 | 116.77 | -2.72% | 0.92 to 1.10 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 56.13 | 12.56 | 226.21 | 226.93 | +0.32% | 84.69 | 80.90 | -4.48% | 0.90 to 1.28 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 17.55 | 7.03 | 190.20 | 187.80 | -1.26% | 246.86 | 235.88 | -4.45% | 0.92 to 1.18 | pass |
| fa_1 | CIN -> COUT | A&!B | rise/rise | 38.77 | 8.77 | 123.32 | 128.72 | +4.38% | 89.82 | 87.86 | -2.18% | 0.91 to 1.11 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 103.27 | 6.09 | 84.50 | 88.16 | +4.33% | 80.56 | 81.54 | +1.22% | 0.77 to 1.13 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 48.95 | 8.27 | 194.15 | 195.38 | +0.63% | 67.11 | 64.28 | -4.22% | 0.89 to 1.27 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 33.36 | 6.82 | 210.74 | 213.30 | +1.22% | 241.20 | 231.29 | -4.11% | 0.91 to 1.16 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 43.11 | 6.92 | 94.87 | 98.60 | +3.93% | 87.35 | 84.20 | -3.61% | 0.91 to 1.12 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 52.25 | 11.42 | 237.85 | 240.09 | +0.94% | 71.74 | 68.94 | -3.90% | 0.89 to 1.26 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 38.57 | 6.79 | 224.49 | 229.57 | +2.26% | 239.75 | 230.70 | -3.77% | 0.91 to 1.15 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 54.38 | 13.04 | 156.37 | 159.55 | +2.03% | 130.44 | 125.60 | -3.71% | 0.93 to 1.14 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 56.13 | 13.04 | 305.84 | 309.02 | +1.04% | 130.97 | 126.24 | -3.61% | 0.93 to 1.15 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 67.50 | 5.90 | 62.28 | 64.48 | +3.54% | 55.87 | 54.92 | -1.70% | 0.87 to 1.13 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 54.38 | 12.56 | 230.78 | 231.41 | +0.28% | 73.13 | 70.54 | -3.54% | 0.89 to 1.23 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 126.26 | 5.69 | 72.98 | 75.46 | +3.41% | 67.97 | 69.10 | +1.66% | 0.76 to 1.15 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 105.21 | 5.74 | 75.77 | 78.28 | +3.31% | 74.45 | 75.25 | +1.08% | 0.77 to 1.14 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 34.03 | 12.90 | 201.78 | 201.41 | -0.18% | 244.17 | 236.25 | -3.24% | 0.92 to 1.14 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 102.82 | 12.90 | 139.77 | 141.14 | +0.97% | 128.47 | 124.55 | -3.05% | 0.93 to 1.14 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 83.97 | 19.72 | 191.51 | 196.42 | +2.56% | 188.74 | 189.48 | +0.39% | 0.88 to 1.11 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 48.95 | 8.77 | 264.47 | 269.99 | +2.09% | 90.00 | 87.96 | -2.27% | 0.91 to 1.14 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 128.17 | 5.48 | 49.91 | 50.88 | +1.94% | 57.03 | 57.23 | +0.36% | 0.80 to 1.14 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 26.89 | 6.06 | 110.72 | 112.21 | +1.34% | 36.49 | 35.97 | -1.42% | 0.77 to 1.32 | pass |
| o2bb2ai_1 | B2 -> Y | A1_N&!A2_N&!B1 | rise/fall | 68.31 | 5.43 | 55.00 | 55.52 | +0.95% | 45.80 | 45.76 | -0.09% | 0.86 to 1.14 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.300 | 93.05 | 94.62 | 44.48 | 48.57 | 50.14 | +1.69% | pass |
| fall | 4.031 | 68.22 | 70.47 | 46.63 | 21.59 | 23.85 | +3.30% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 93.190 | 10.00 | 1500.02 | 1500.00 | +0.00% | pass |
