# Documents' bench at sf_085C_1v80

Written by `uvoc bench --corner sf_085C_1v80 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 39 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 2 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | -8.72% | xnor2_1 B -> Y when !A, fall/rise |
| slew | -15.05% | nand2_1 A -> Y when B, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | fall/rise | 20.42 | 5.93 | 78.08 | 76.61 | -1.89% | 91.69 | 77.89 | -15.05% | 1.07 to 1.18 | over 10% |
| nand2_1 | A -> Y | B | rise/fall | 29.85 | 5.42 | 48.67 | 52.12 | +7.08% | 56.34 | 48.88 | -13.24% | none | over 10% |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 78.02 | 11.35 | 465.83 | 464.51 | -0.28% | 156.37 | 141.80 | -9.31% | 1.00 to 1.23 | pass |
| nand2_1 | B -> Y | A | fall/rise | 20.26 | 6.25 | 86.06 | 86.83 | +0.91% | 98.90 | 89.80 | -9.20% | 0.99 to 1.15 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 39.69 | 10.66 | 269.37 | 245.89 | -8.72% | 300.05 | 288.76 | -3.76% | 0.99 to 1.16 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 28.51 | 5.41 | 33.17 | 34.88 | +5.17% | 31.47 | 29.01 | -7.80% | 0.97 to 1.07 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 37.67 | 25.34 | 98.89 | 100.99 | +2.13% | 105.57 | 97.90 | -7.26% | 0.96 to 1.14 | pass |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 27.06 | 12.94 | 174.07 | 175.98 | +1.10% | 209.94 | 194.87 | -7.18% | 0.96 to 1.14 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 9.88 | 6.47 | 70.97 | 70.53 | -0.61% | 87.02 | 80.81 | -7.14% | 0.97 to 1.14 | pass |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 27.16 | 12.94 | 173.97 | 175.90 | +1.11% | 210.15 | 195.15 | -7.14% | 0.96 to 1.14 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 129.59 | 10.66 | 149.71 | 159.82 | +6.75% | 132.12 | 134.02 | +1.44% | 0.88 to 1.05 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 45.01 | 22.28 | 78.18 | 83.34 | +6.61% | 83.52 | 78.33 | -6.22% | 0.95 to 1.05 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 23.79 | 6.57 | 84.09 | 85.94 | +2.20% | 34.05 | 36.24 | +6.45% | 0.69 to 1.06 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 38.27 | 18.64 | 242.31 | 237.34 | -2.05% | 277.70 | 259.82 | -6.44% | 0.96 to 1.18 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 47.83 | 6.60 | 112.66 | 119.57 | +6.13% | 106.99 | 101.78 | -4.87% | 0.93 to 1.08 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 37.29 | 25.79 | 107.96 | 109.47 | +1.39% | 113.53 | 107.09 | -5.68% | 0.94 to 1.17 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 141.96 | 5.49 | 95.60 | 100.82 | +5.46% | 88.62 | 87.74 | -0.99% | 0.81 to 1.10 | pass |
| buf_1 | A -> X | 1 | rise/rise | 32.03 | 5.29 | 91.00 | 95.25 | +4.67% | 89.73 | 85.02 | -5.25% | 0.95 to 1.08 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 55.49 | 22.02 | 81.61 | 85.88 | +5.24% | 79.70 | 77.11 | -3.26% | 0.91 to 1.08 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 20.52 | 6.48 | 170.02 | 169.70 | -0.19% | 203.74 | 193.53 | -5.01% | 0.94 to 1.16 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 174.34 | 5.48 | 90.36 | 94.80 | +4.92% | 81.53 | 81.18 | -0.43% | 0.81 to 1.12 | pass |
| o2bb2ai_1 | B1 -> Y | A1_N&!A2_N&!B2 | rise/fall | 91.74 | 5.47 | 70.90 | 74.38 | +4.91% | 60.62 | 60.41 | -0.35% | 0.85 to 1.10 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 29.72 | 5.88 | 102.20 | 107.11 | +4.80% | 57.16 | 57.82 | +1.16% | 0.85 to 1.12 | pass |
| nand2_1 | B -> Y | A | rise/fall | 41.04 | 5.40 | 51.52 | 53.95 | +4.72% | 49.86 | 48.12 | -3.49% | 0.92 to 1.09 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 144.80 | 5.29 | 87.43 | 91.19 | +4.31% | 83.68 | 84.72 | +1.24% | 0.76 to 1.12 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 46.00 | 7.65 | 342.17 | 344.16 | +0.58% | 79.76 | 76.40 | -4.21% | 0.86 to 1.37 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 79.58 | 11.56 | 369.97 | 370.92 | +0.26% | 108.90 | 104.32 | -4.20% | 0.87 to 1.33 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 36.33 | 6.46 | 287.08 | 295.83 | +3.05% | 313.55 | 301.29 | -3.91% | 0.92 to 1.11 | pass |
| buf_1 | A -> X | 1 | fall/fall | 15.20 | 4.70 | 68.54 | 71.20 | +3.87% | 30.54 | 31.49 | +3.11% | 0.84 to 1.08 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 78.02 | 10.59 | 364.82 | 369.09 | +1.17% | 104.68 | 100.65 | -3.85% | 0.85 to 1.34 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 39.79 | 6.39 | 306.85 | 316.80 | +3.24% | 310.89 | 298.94 | -3.84% | 0.92 to 1.12 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 48.86 | 6.53 | 115.47 | 119.52 | +3.51% | 104.60 | 100.63 | -3.79% | 0.92 to 1.14 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 46.00 | 8.45 | 153.08 | 158.79 | +3.73% | 108.91 | 108.14 | -0.70% | 0.90 to 1.12 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 27.92 | 6.32 | 182.01 | 182.57 | +0.31% | 197.15 | 189.82 | -3.72% | 0.92 to 1.16 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 70.67 | 7.65 | 319.66 | 322.33 | +0.84% | 89.85 | 86.56 | -3.66% | 0.86 to 1.34 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 176.14 | 5.26 | 83.61 | 86.65 | +3.63% | 76.45 | 77.80 | +1.76% | 0.75 to 1.15 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 19.67 | 6.64 | 285.11 | 281.12 | -1.40% | 346.36 | 333.84 | -3.62% | 0.91 to 1.19 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 63.54 | 11.56 | 337.96 | 339.44 | +0.44% | 90.47 | 87.57 | -3.21% | 0.86 to 1.27 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 60.95 | 10.59 | 357.72 | 361.60 | +1.08% | 90.89 | 88.01 | -3.17% | 0.85 to 1.30 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 36.16 | 6.39 | 319.91 | 318.62 | -0.40% | 335.33 | 325.22 | -3.02% | 0.90 to 1.19 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 29.87 | 5.67 | 112.91 | 116.30 | +3.00% | 56.39 | 56.73 | +0.61% | 0.85 to 1.13 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 39.27 | 6.35 | 339.98 | 340.55 | +0.17% | 333.01 | 324.00 | -2.71% | 0.89 to 1.19 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 59.67 | 11.35 | 183.17 | 188.11 | +2.69% | 143.20 | 140.60 | -1.82% | 0.91 to 1.13 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 31.56 | 5.48 | 137.09 | 138.19 | +0.80% | 41.87 | 40.86 | -2.43% | 0.78 to 1.38 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 38.26 | 12.14 | 291.38 | 284.52 | -2.35% | 327.47 | 322.60 | -1.49% | 0.90 to 1.13 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 89.29 | 10.29 | 74.80 | 76.42 | +2.16% | 64.70 | 63.23 | -2.28% | 0.87 to 1.17 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 88.99 | 10.29 | 74.69 | 76.27 | +2.12% | 64.65 | 63.19 | -2.26% | 0.87 to 1.17 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 115.36 | 18.64 | 267.91 | 273.00 | +1.90% | 255.24 | 260.20 | +1.94% | 0.86 to 1.09 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 79.58 | 12.15 | 470.19 | 469.75 | -0.09% | 153.72 | 150.80 | -1.90% | 0.91 to 1.13 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 181.55 | 5.08 | 58.99 | 60.10 | +1.88% | 69.48 | 69.43 | -0.07% | 0.80 to 1.15 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 63.54 | 12.15 | 189.75 | 189.53 | -0.12% | 152.40 | 149.60 | -1.84% | 0.92 to 1.12 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 140.12 | 12.14 | 173.60 | 173.66 | +0.04% | 153.43 | 150.66 | -1.81% | 0.91 to 1.13 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 93.08 | 5.10 | 63.71 | 64.85 | +1.79% | 52.19 | 52.61 | +0.80% | 0.85 to 1.13 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 70.67 | 8.45 | 406.98 | 412.42 | +1.34% | 108.64 | 108.07 | -0.52% | 0.89 to 1.12 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.048 | 132.54 | 132.71 | 63.21 | 69.33 | 69.49 | +0.12% | pass |
| fall | 3.686 | 81.21 | 83.68 | 57.33 | 23.88 | 26.35 | +3.04% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 63.880 | 10.00 | 1500.03 | 1500.00 | +0.00% | pass |
