# Documents' bench at sf_027C_1v80

Written by `uvoc bench --corner sf_027C_1v80 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 40 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 2 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | -9.21% | xnor2_1 B -> Y when !A, fall/rise |
| slew | -11.95% | nand3b_4 B -> Y when !A_N&C, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 32.93 | 22.94 | 103.92 | 101.32 | -2.50% | 110.70 | 97.47 | -11.95% | 1.04 to 1.24 | over 10% |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 78.76 | 11.15 | 497.94 | 496.45 | -0.30% | 167.32 | 150.49 | -10.06% | 1.01 to 1.24 | over 10% |
| xnor2_1 | B -> Y | !A | fall/rise | 34.41 | 10.39 | 293.32 | 266.29 | -9.21% | 316.23 | 308.21 | -2.53% | 0.99 to 1.15 | pass |
| nand2_1 | A -> Y | B | rise/fall | 31.41 | 5.42 | 44.80 | 48.75 | +8.80% | 46.77 | 44.00 | -5.92% | 0.95 to 1.01 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 23.74 | 6.41 | 83.39 | 85.20 | +2.17% | 34.56 | 37.33 | +8.03% | 0.68 to 1.03 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 32.58 | 24.20 | 113.92 | 112.75 | -1.03% | 118.88 | 109.74 | -7.69% | 0.97 to 1.22 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 29.86 | 5.40 | 31.31 | 33.42 | +6.74% | 27.57 | 27.06 | -1.84% | 0.89 to 1.05 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 138.53 | 10.39 | 156.01 | 165.70 | +6.21% | 141.67 | 141.97 | +0.21% | 0.89 to 1.06 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 46.14 | 6.42 | 114.39 | 121.18 | +5.93% | 110.98 | 104.55 | -5.79% | 0.95 to 1.07 | pass |
| nand2_1 | B -> Y | A | rise/fall | 43.13 | 5.37 | 47.72 | 50.54 | +5.91% | 42.62 | 42.85 | +0.52% | 0.87 to 1.07 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 148.84 | 5.27 | 87.07 | 92.02 | +5.69% | 77.12 | 76.96 | -0.20% | 0.80 to 1.10 | pass |
| nand2_1 | A -> Y | B | fall/rise | 17.59 | 6.43 | 82.54 | 86.26 | +4.52% | 96.21 | 90.79 | -5.63% | 0.95 to 1.07 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 32.92 | 18.11 | 261.86 | 255.67 | -2.36% | 293.15 | 276.82 | -5.57% | 0.95 to 1.19 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 182.91 | 5.26 | 84.13 | 88.62 | +5.33% | 69.95 | 70.30 | +0.50% | 0.78 to 1.11 | pass |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 22.93 | 12.80 | 190.67 | 192.66 | +1.04% | 221.80 | 210.23 | -5.22% | 0.94 to 1.14 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 47.46 | 20.93 | 71.63 | 74.92 | +4.60% | 70.67 | 66.98 | -5.21% | 0.93 to 1.10 | pass |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 23.03 | 12.80 | 190.60 | 192.61 | +1.06% | 221.99 | 210.48 | -5.19% | 0.94 to 1.14 | pass |
| nand2_1 | B -> Y | A | fall/rise | 17.46 | 6.33 | 90.76 | 93.83 | +3.38% | 103.70 | 98.41 | -5.10% | 0.94 to 1.10 | pass |
| buf_1 | A -> X | 1 | rise/rise | 33.69 | 5.14 | 94.97 | 99.15 | +4.41% | 94.24 | 89.60 | -4.92% | 0.95 to 1.08 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 96.37 | 5.27 | 66.15 | 69.31 | +4.78% | 52.53 | 52.70 | +0.33% | 0.84 to 1.11 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 151.87 | 5.12 | 80.39 | 84.10 | +4.62% | 74.65 | 76.02 | +1.83% | 0.74 to 1.12 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 18.02 | 6.30 | 184.62 | 184.07 | -0.29% | 215.24 | 205.69 | -4.44% | 0.93 to 1.16 | pass |
| inv_1 | A -> Y | 1 | fall/rise | 8.76 | 6.45 | 76.32 | 76.24 | -0.11% | 91.67 | 87.67 | -4.36% | 0.94 to 1.13 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 46.98 | 6.33 | 117.46 | 121.22 | +3.20% | 107.74 | 103.11 | -4.30% | 0.93 to 1.13 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 184.72 | 5.11 | 78.80 | 82.01 | +4.09% | 67.34 | 69.11 | +2.62% | 0.72 to 1.14 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 46.97 | 8.33 | 156.23 | 162.23 | +3.84% | 115.18 | 114.69 | -0.43% | 0.90 to 1.11 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 58.27 | 20.86 | 74.78 | 77.54 | +3.69% | 68.25 | 66.24 | -2.95% | 0.90 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 17.49 | 6.45 | 314.59 | 309.38 | -1.66% | 366.96 | 354.50 | -3.40% | 0.91 to 1.19 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 94.27 | 10.06 | 69.06 | 71.32 | +3.28% | 56.67 | 56.61 | -0.10% | 0.83 to 1.14 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 94.01 | 10.06 | 68.96 | 71.20 | +3.25% | 56.62 | 56.57 | -0.09% | 0.83 to 1.14 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 46.97 | 7.50 | 353.94 | 355.67 | +0.49% | 75.83 | 73.40 | -3.20% | 0.82 to 1.37 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 25.61 | 5.56 | 98.61 | 101.75 | +3.19% | 48.64 | 49.06 | +0.87% | 0.85 to 1.12 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 30.83 | 6.27 | 312.68 | 320.61 | +2.54% | 329.79 | 319.34 | -3.17% | 0.91 to 1.12 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 79.84 | 11.29 | 390.22 | 391.27 | +0.27% | 103.62 | 100.48 | -3.03% | 0.83 to 1.33 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 23.62 | 6.12 | 197.22 | 196.29 | -0.47% | 207.44 | 201.33 | -2.95% | 0.91 to 1.17 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 33.66 | 11.79 | 316.14 | 307.16 | -2.84% | 345.10 | 343.52 | -0.46% | 0.90 to 1.12 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 31.73 | 6.22 | 332.65 | 341.45 | +2.64% | 326.51 | 317.50 | -2.76% | 0.90 to 1.13 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 72.34 | 7.50 | 339.96 | 342.64 | +0.79% | 87.37 | 85.00 | -2.70% | 0.83 to 1.34 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 78.76 | 10.37 | 385.56 | 389.89 | +1.12% | 100.06 | 97.37 | -2.69% | 0.82 to 1.34 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 60.77 | 11.15 | 187.18 | 192.21 | +2.69% | 153.01 | 149.67 | -2.19% | 0.92 to 1.13 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 30.68 | 6.17 | 348.23 | 345.67 | -0.73% | 353.15 | 344.12 | -2.56% | 0.89 to 1.18 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 123.01 | 18.11 | 287.11 | 292.13 | +1.75% | 270.20 | 277.11 | +2.56% | 0.86 to 1.08 | pass |
| buf_1 | A -> X | 1 | fall/fall | 14.19 | 4.45 | 68.88 | 70.57 | +2.45% | 27.63 | 28.27 | +2.32% | 0.84 to 1.10 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 30.21 | 5.27 | 141.07 | 141.56 | +0.35% | 38.82 | 37.94 | -2.27% | 0.75 to 1.41 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 192.38 | 4.96 | 56.61 | 57.88 | +2.24% | 65.81 | 66.58 | +1.17% | 0.80 to 1.14 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 31.33 | 6.14 | 368.95 | 367.07 | -0.51% | 350.54 | 342.94 | -2.17% | 0.89 to 1.18 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 64.44 | 11.29 | 346.71 | 347.85 | +0.33% | 84.40 | 82.65 | -2.07% | 0.83 to 1.26 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 97.89 | 4.97 | 60.36 | 61.58 | +2.03% | 46.24 | 47.16 | +1.97% | 0.83 to 1.12 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 61.83 | 10.37 | 369.06 | 372.77 | +1.00% | 85.18 | 83.47 | -2.01% | 0.81 to 1.29 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 25.88 | 5.42 | 110.23 | 112.29 | +1.86% | 48.27 | 48.59 | +0.66% | 0.85 to 1.13 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 79.84 | 11.85 | 502.10 | 501.36 | -0.15% | 161.90 | 159.12 | -1.72% | 0.91 to 1.12 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 64.44 | 11.85 | 195.31 | 194.17 | -0.58% | 160.95 | 158.24 | -1.69% | 0.91 to 1.12 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 148.17 | 11.79 | 181.56 | 181.24 | -0.17% | 161.59 | 159.27 | -1.44% | 0.91 to 1.12 | pass |
| fa_1 | CIN -> SUM | !A&B | fall/rise | 72.34 | 8.33 | 434.46 | 440.35 | +1.35% | 115.42 | 115.02 | -0.34% | 0.89 to 1.11 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.931 | 144.70 | 144.39 | 68.92 | 75.78 | 75.47 | -0.21% | pass |
| fall | 3.597 | 81.83 | 84.18 | 60.07 | 21.77 | 24.12 | +2.87% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 58.007 | 10.00 | 1500.04 | 1500.00 | +0.00% | pass |
