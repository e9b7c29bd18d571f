# Documents' bench at ss_n40C_1v44, sky130_fd_sc_hdll

Written by `uvoc bench --library sky130_fd_sc_hdll --corner ss_n40C_1v44 --flavour plain --jobs 6` at commit 3d214637fdde, in 16 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 4 of 42 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | -7.99% | xnor2_1 B -> Y when !A, fall/rise |
| slew | -16.05% | nand2_1 A -> Y when B, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | fall/rise | 41.97 | 5.31 | 159.36 | 159.65 | +0.18% | 241.00 | 202.32 | -16.05% | 1.09 to 1.15 | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 19.97 | 5.53 | 134.42 | 142.42 | +5.96% | 230.83 | 200.56 | -13.12% | 1.04 to 1.05 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 53.43 | 10.71 | 385.00 | 386.75 | +0.45% | 568.89 | 503.52 | -11.49% | 1.03 to 1.15 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 53.30 | 10.71 | 385.16 | 386.83 | +0.43% | 568.30 | 503.03 | -11.49% | 1.03 to 1.15 | over 10% |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 92.72 | 5.74 | 253.28 | 260.37 | +2.80% | 208.77 | 229.24 | +9.81% | 0.79 to 1.00 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 64.35 | 5.25 | 685.83 | 666.32 | -2.84% | 861.44 | 780.52 | -9.39% | 1.00 to 1.24 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 30.83 | 5.57 | 642.91 | 657.95 | +2.34% | 950.70 | 868.69 | -8.63% | 0.98 to 1.13 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 79.73 | 9.76 | 625.22 | 575.29 | -7.99% | 839.14 | 808.75 | -3.62% | 0.97 to 1.16 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | fall/rise | 44.83 | 5.47 | 374.06 | 379.32 | +1.40% | 541.16 | 499.71 | -7.66% | 0.97 to 1.13 | pass |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 70.62 | 5.20 | 732.50 | 703.14 | -4.01% | 837.90 | 775.59 | -7.44% | 0.97 to 1.24 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 59.87 | 5.52 | 182.51 | 180.40 | -1.15% | 85.82 | 91.28 | +6.36% | 0.69 to 1.07 | pass |
| buf_1 | A -> X | 1 | rise/rise | 85.13 | 4.78 | 219.88 | 232.27 | +5.63% | 233.41 | 244.34 | +4.68% | 0.85 to 1.05 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 73.06 | 16.39 | 542.89 | 538.26 | -0.85% | 744.25 | 707.99 | -4.87% | 0.94 to 1.16 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 97.45 | 5.62 | 255.65 | 261.49 | +2.29% | 215.62 | 224.81 | +4.26% | 0.84 to 1.06 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 324.27 | 9.76 | 378.91 | 393.41 | +3.83% | 340.18 | 353.03 | +3.78% | 0.86 to 1.06 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 350.54 | 10.74 | 427.63 | 425.00 | -0.62% | 370.60 | 384.74 | +3.81% | 0.86 to 1.06 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 435.56 | 4.70 | 229.12 | 228.78 | -0.15% | 145.75 | 151.17 | +3.72% | 0.76 to 1.11 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 298.80 | 16.39 | 657.82 | 662.63 | +0.73% | 684.97 | 708.60 | +3.45% | 0.85 to 1.07 | pass |
| nand2_1 | A -> Y | B | rise/fall | 79.49 | 4.76 | 101.92 | 105.03 | +3.05% | 99.65 | 99.78 | +0.13% | 0.87 to 1.12 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 367.11 | 4.77 | 229.19 | 235.70 | +2.84% | 169.23 | 169.81 | +0.34% | 0.80 to 1.19 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 432.75 | 4.77 | 239.31 | 240.54 | +0.51% | 150.05 | 154.10 | +2.70% | 0.78 to 1.13 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 232.20 | 4.65 | 160.87 | 162.27 | +0.87% | 108.37 | 111.26 | +2.67% | 0.83 to 1.10 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 72.54 | 4.76 | 70.12 | 71.77 | +2.36% | 56.64 | 57.63 | +1.75% | 0.84 to 1.11 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 77.55 | 10.74 | 662.79 | 647.43 | -2.32% | 870.07 | 879.37 | +1.07% | 0.89 to 1.10 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 231.69 | 9.30 | 171.34 | 175.12 | +2.21% | 127.00 | 128.31 | +1.03% | 0.82 to 1.14 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 229.91 | 4.79 | 171.00 | 174.23 | +1.89% | 116.89 | 119.46 | +2.20% | 0.83 to 1.11 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 232.18 | 9.30 | 171.55 | 175.31 | +2.19% | 126.99 | 128.37 | +1.09% | 0.82 to 1.14 | pass |
| nand2_1 | B -> Y | A | fall/rise | 41.75 | 5.47 | 176.28 | 178.13 | +1.05% | 226.05 | 221.32 | -2.09% | 0.91 to 1.15 | pass |
| buf_1 | A -> X | 1 | fall/fall | 33.40 | 3.77 | 165.50 | 162.08 | -2.06% | 63.03 | 64.16 | +1.79% | 0.84 to 1.11 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 371.24 | 4.69 | 217.26 | 221.63 | +2.01% | 167.27 | 168.91 | +0.98% | 0.78 to 1.18 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 84.49 | 21.52 | 213.13 | 209.03 | -1.93% | 232.75 | 230.93 | -0.78% | 0.88 to 1.14 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 56.38 | 4.78 | 217.92 | 214.01 | -1.79% | 108.65 | 109.86 | +1.11% | 0.85 to 1.12 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 438.26 | 4.63 | 174.30 | 175.81 | +0.87% | 136.04 | 133.78 | -1.66% | 0.77 to 1.32 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | fall/rise | 53.40 | 5.43 | 411.87 | 407.79 | -0.99% | 489.41 | 497.49 | +1.65% | 0.86 to 1.10 | pass |
| nand2_1 | B -> Y | A | rise/fall | 97.76 | 4.75 | 110.36 | 111.51 | +1.04% | 97.36 | 98.95 | +1.63% | 0.86 to 1.10 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 56.82 | 4.76 | 235.63 | 231.93 | -1.57% | 108.92 | 110.38 | +1.34% | 0.85 to 1.11 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 71.32 | 4.75 | 336.51 | 331.60 | -1.46% | 89.94 | 90.30 | +0.40% | 0.67 to 1.31 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 109.18 | 19.04 | 165.34 | 167.73 | +1.44% | 165.16 | 166.49 | +0.80% | 0.85 to 1.13 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 124.15 | 19.02 | 172.23 | 173.08 | +0.50% | 164.03 | 165.84 | +1.10% | 0.85 to 1.12 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 69.71 | 5.41 | 785.23 | 778.32 | -0.88% | 841.84 | 851.01 | +1.09% | 0.85 to 1.12 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 64.16 | 5.43 | 740.85 | 739.52 | -0.18% | 861.56 | 853.31 | -0.96% | 0.88 to 1.15 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 83.96 | 22.03 | 227.65 | 226.14 | -0.66% | 246.87 | 247.80 | +0.38% | 0.86 to 1.13 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hdll__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 3.579 | 301.34 | 301.81 | 145.50 | 155.83 | 156.31 | +0.16% | pass |
| fall | 3.211 | 173.83 | 175.46 | 133.47 | 40.37 | 41.99 | +0.93% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hdll__inv_1 Y is the load at which its slowest arc (A -> Y when 1, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 151.685 | 10.00 | 5000.00 | 5000.00 | +0.00% | pass |
