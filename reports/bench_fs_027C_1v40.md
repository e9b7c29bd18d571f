# Documents' bench at fs_027C_1v40

Written by `uvoc bench --corner fs_027C_1v40 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 52 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 6 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | -5.95% | xnor2_1 B -> Y when !A, fall/rise |
| slew | -17.29% | inv_1 A -> Y when 1, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A -> Y | 1 | fall/rise | 16.31 | 5.58 | 79.44 | 84.16 | +5.95% | 108.84 | 90.02 | -17.29% | none | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 47.52 | 10.57 | 213.79 | 214.92 | +0.53% | 243.05 | 215.11 | -11.50% | 1.03 to 1.16 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 47.65 | 10.57 | 213.96 | 215.08 | +0.52% | 242.58 | 214.72 | -11.49% | 1.03 to 1.16 | over 10% |
| nand2_1 | A -> Y | B | fall/rise | 35.43 | 5.34 | 98.20 | 98.99 | +0.81% | 101.93 | 90.76 | -10.96% | 1.02 to 1.16 | over 10% |
| nand2_1 | A -> Y | B | rise/fall | 35.81 | 5.01 | 94.62 | 100.06 | +5.75% | 93.72 | 83.93 | -10.45% | 1.01 to 1.07 | over 10% |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 25.90 | 5.59 | 343.20 | 354.47 | +3.28% | 420.22 | 376.68 | -10.36% | 1.01 to 1.11 | over 10% |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | fall/rise | 36.28 | 5.50 | 204.94 | 211.25 | +3.08% | 238.78 | 216.57 | -9.30% | 1.00 to 1.11 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 67.71 | 9.77 | 342.22 | 321.86 | -5.95% | 377.41 | 346.41 | -8.22% | 0.98 to 1.23 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 59.65 | 5.28 | 376.13 | 373.50 | -0.70% | 369.83 | 340.24 | -8.00% | 0.98 to 1.21 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 139.17 | 9.77 | 245.28 | 257.59 | +5.02% | 147.69 | 157.67 | +6.76% | 0.83 to 1.03 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 33.21 | 5.01 | 60.41 | 63.17 | +4.58% | 47.74 | 44.69 | -6.39% | 0.96 to 1.10 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 48.64 | 19.48 | 161.67 | 165.66 | +2.46% | 144.16 | 135.29 | -6.16% | 0.95 to 1.15 | pass |
| nand2_1 | B -> Y | A | fall/rise | 35.17 | 5.55 | 106.78 | 109.55 | +2.60% | 104.60 | 99.74 | -4.65% | 0.93 to 1.13 | pass |
| buf_1 | A -> X | 1 | rise/rise | 35.24 | 4.64 | 128.74 | 133.02 | +3.32% | 89.36 | 93.45 | +4.58% | 0.85 to 1.05 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 88.07 | 10.18 | 655.31 | 650.61 | -0.72% | 174.61 | 167.57 | -4.03% | 0.93 to 1.17 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 63.40 | 16.57 | 302.04 | 306.08 | +1.34% | 317.58 | 305.92 | -3.67% | 0.93 to 1.13 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 168.74 | 4.93 | 209.25 | 216.85 | +3.63% | 140.00 | 137.38 | -1.87% | 0.84 to 1.20 | pass |
| nand2_1 | B -> Y | A | rise/fall | 44.28 | 4.97 | 104.23 | 107.85 | +3.48% | 84.13 | 83.07 | -1.27% | 0.90 to 1.12 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 70.18 | 5.23 | 407.04 | 399.59 | -1.83% | 349.50 | 337.99 | -3.29% | 0.91 to 1.18 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 57.06 | 19.43 | 169.70 | 172.78 | +1.82% | 139.61 | 135.04 | -3.28% | 0.91 to 1.17 | pass |
| buf_1 | A -> X | 1 | fall/fall | 23.76 | 4.14 | 113.86 | 115.12 | +1.10% | 49.75 | 51.33 | +3.18% | 0.84 to 1.08 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 52.39 | 5.57 | 179.93 | 183.27 | +1.86% | 107.46 | 110.86 | +3.16% | 0.84 to 1.08 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 131.43 | 16.57 | 387.50 | 396.15 | +2.23% | 297.42 | 306.51 | +3.06% | 0.85 to 1.08 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 67.86 | 21.57 | 133.33 | 133.53 | +0.15% | 110.13 | 106.76 | -3.05% | 0.90 to 1.19 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 31.30 | 5.44 | 139.04 | 138.20 | -0.60% | 42.83 | 44.12 | +3.01% | 0.70 to 1.16 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 104.52 | 4.94 | 155.12 | 159.75 | +2.99% | 100.09 | 99.17 | -0.92% | 0.87 to 1.16 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 170.57 | 4.81 | 191.45 | 196.86 | +2.83% | 132.91 | 132.47 | -0.33% | 0.81 to 1.21 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 103.38 | 9.38 | 152.41 | 155.71 | +2.16% | 104.72 | 101.85 | -2.73% | 0.88 to 1.21 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 103.81 | 9.38 | 152.69 | 156.09 | +2.23% | 104.64 | 101.83 | -2.68% | 0.88 to 1.20 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 55.58 | 5.61 | 184.96 | 189.47 | +2.44% | 113.06 | 111.27 | -1.58% | 0.89 to 1.15 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 88.07 | 9.82 | 486.58 | 487.36 | +0.16% | 133.68 | 130.44 | -2.43% | 0.87 to 1.22 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 59.51 | 5.52 | 405.27 | 414.28 | +2.22% | 382.80 | 373.55 | -2.42% | 0.89 to 1.15 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 78.95 | 7.18 | 433.79 | 433.06 | -0.17% | 110.56 | 108.04 | -2.28% | 0.86 to 1.22 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 58.85 | 7.18 | 512.06 | 509.47 | -0.51% | 99.08 | 97.01 | -2.09% | 0.86 to 1.21 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 198.59 | 4.64 | 140.89 | 142.21 | +0.94% | 95.16 | 93.18 | -2.09% | 0.79 to 1.29 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 80.95 | 11.02 | 322.81 | 325.63 | +0.87% | 181.75 | 178.26 | -1.92% | 0.91 to 1.13 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 198.69 | 4.93 | 217.45 | 221.62 | +1.92% | 130.27 | 129.45 | -0.63% | 0.83 to 1.20 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 76.27 | 9.82 | 548.73 | 549.78 | +0.19% | 118.79 | 116.64 | -1.81% | 0.87 to 1.20 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 48.20 | 5.11 | 178.50 | 181.54 | +1.70% | 96.32 | 96.76 | +0.46% | 0.86 to 1.12 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 156.02 | 10.86 | 278.95 | 282.32 | +1.21% | 170.40 | 173.22 | +1.66% | 0.88 to 1.09 | pass |
| o2bb2ai_1 | B1 -> Y | A1_N&!A2_N&!B2 | fall/rise | 47.38 | 5.49 | 229.44 | 231.96 | +1.10% | 219.54 | 216.18 | -1.53% | 0.89 to 1.15 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 69.60 | 5.50 | 435.72 | 441.86 | +1.41% | 376.11 | 372.54 | -0.95% | 0.87 to 1.15 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 67.38 | 22.11 | 141.10 | 142.74 | +1.16% | 115.53 | 113.97 | -1.35% | 0.87 to 1.17 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 199.96 | 4.81 | 201.00 | 203.34 | +1.16% | 121.12 | 122.72 | +1.32% | 0.80 to 1.15 | pass |
| fa_1 | B -> COUT | A&!CIN | rise/rise | 74.47 | 10.18 | 312.79 | 316.58 | +1.21% | 166.14 | 166.37 | +0.14% | 0.89 to 1.11 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 89.37 | 10.65 | 492.12 | 491.50 | -0.13% | 138.07 | 136.42 | -1.19% | 0.85 to 1.19 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 48.28 | 4.99 | 189.01 | 190.66 | +0.87% | 95.21 | 95.55 | +0.36% | 0.86 to 1.13 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 47.50 | 4.90 | 227.53 | 226.32 | -0.53% | 64.31 | 63.76 | -0.85% | 0.77 to 1.28 | pass |
| o2bb2ai_1 | B2 -> Y | A1_N&!A2_N&!B1 | rise/fall | 105.35 | 4.64 | 141.99 | 143.04 | +0.74% | 85.54 | 85.95 | +0.48% | 0.86 to 1.12 | pass |
| fa_1 | CIN -> SUM | A&!B | fall/rise | 79.42 | 7.39 | 607.17 | 611.17 | +0.66% | 127.33 | 127.14 | -0.14% | 0.88 to 1.12 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 80.95 | 10.65 | 539.11 | 538.38 | -0.14% | 121.54 | 120.86 | -0.56% | 0.85 to 1.17 | pass |
| fa_1 | A -> SUM | B&!CIN | fall/rise | 89.73 | 11.02 | 657.24 | 660.65 | +0.52% | 177.23 | 176.92 | -0.18% | 0.89 to 1.11 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 63.39 | 10.86 | 364.28 | 365.43 | +0.32% | 380.89 | 379.69 | -0.31% | 0.89 to 1.11 | pass |
| fa_1 | CIN -> COUT | A&!B | rise/rise | 58.46 | 7.39 | 266.85 | 267.69 | +0.31% | 126.42 | 126.25 | -0.13% | 0.88 to 1.12 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.621 | 162.10 | 164.77 | 79.63 | 82.47 | 85.14 | +1.65% | pass |
| fall | 3.352 | 127.26 | 130.68 | 86.37 | 40.89 | 44.31 | +2.68% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 47.646 | 10.00 | 1500.07 | 1500.00 | +0.00% | pass |
