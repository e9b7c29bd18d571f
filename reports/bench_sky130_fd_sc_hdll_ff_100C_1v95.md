# Documents' bench at ff_100C_1v95, sky130_fd_sc_hdll

Written by `uvoc bench --library sky130_fd_sc_hdll --corner ff_100C_1v95 --flavour plain --jobs 6` at commit 3d214637fdde, in 11 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 10 of 42 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +8.42% | xnor2_1 B -> Y when A, rise/rise |
| slew | -20.89% | nand2_1 A -> Y when B, rise/fall |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | rise/fall | 32.77 | 6.36 | 50.63 | 53.48 | +5.64% | 85.98 | 68.01 | -20.89% | none | over 10% |
| nand2_1 | A -> Y | B | fall/rise | 27.53 | 7.00 | 58.93 | 59.87 | +1.59% | 100.26 | 84.23 | -15.98% | 1.09 to 1.13 | over 10% |
| inv_1 | A -> Y | 1 | rise/fall | 31.88 | 6.35 | 34.15 | 35.59 | +4.23% | 48.10 | 40.51 | -15.77% | 1.09 to 1.09 | over 10% |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 46.29 | 25.47 | 79.12 | 82.65 | +4.46% | 123.62 | 104.91 | -15.13% | 1.08 to 1.09 | over 10% |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 48.96 | 27.98 | 73.52 | 75.08 | +2.12% | 112.70 | 99.21 | -11.97% | 1.04 to 1.14 | over 10% |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 63.81 | 6.93 | 229.51 | 232.03 | +1.09% | 351.35 | 312.43 | -11.08% | 1.02 to 1.17 | over 10% |
| nand2_1 | B -> Y | A | fall/rise | 27.31 | 7.31 | 64.15 | 66.51 | +3.67% | 106.26 | 94.69 | -10.88% | 1.02 to 1.10 | over 10% |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 51.23 | 7.09 | 215.53 | 217.29 | +0.82% | 353.53 | 317.05 | -10.32% | 1.01 to 1.16 | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 39.07 | 14.86 | 130.29 | 133.00 | +2.08% | 231.00 | 207.39 | -10.22% | 1.01 to 1.12 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 39.11 | 14.86 | 130.15 | 132.84 | +2.07% | 231.24 | 207.63 | -10.21% | 1.01 to 1.12 | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 13.79 | 7.51 | 53.03 | 54.39 | +2.56% | 94.83 | 86.20 | -9.10% | 0.99 to 1.09 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 48.48 | 29.33 | 79.70 | 81.95 | +2.82% | 120.25 | 109.72 | -8.76% | 0.98 to 1.14 | pass |
| xnor2_1 | B -> Y | A | rise/rise | 135.52 | 12.46 | 122.55 | 132.86 | +8.42% | 136.71 | 143.04 | +4.63% | 0.85 to 1.02 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 58.02 | 12.46 | 206.99 | 190.21 | -8.11% | 338.27 | 313.15 | -7.43% | 0.98 to 1.22 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 42.62 | 7.35 | 95.47 | 102.99 | +7.88% | 84.11 | 88.07 | +4.71% | 0.81 to 1.05 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 56.19 | 25.28 | 81.61 | 84.65 | +3.73% | 112.36 | 103.89 | -7.55% | 0.97 to 1.10 | pass |
| nand2_1 | B -> Y | A | rise/fall | 43.05 | 6.32 | 52.89 | 55.15 | +4.28% | 71.86 | 66.90 | -6.90% | 0.96 to 1.09 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 58.18 | 7.78 | 95.47 | 101.64 | +6.46% | 115.23 | 113.32 | -1.66% | 0.89 to 1.07 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 63.11 | 7.22 | 252.48 | 254.05 | +0.62% | 368.59 | 345.44 | -6.28% | 0.95 to 1.19 | pass |
| buf_1 | A -> X | 1 | fall/fall | 20.65 | 5.68 | 61.20 | 65.02 | +6.24% | 43.75 | 46.22 | +5.64% | 0.82 to 1.05 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 42.56 | 7.09 | 102.56 | 108.71 | +6.01% | 82.13 | 86.08 | +4.81% | 0.81 to 1.06 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 51.07 | 7.33 | 237.41 | 238.21 | +0.34% | 370.78 | 348.72 | -5.95% | 0.94 to 1.18 | pass |
| buf_1 | A -> X | 1 | rise/rise | 35.06 | 6.18 | 73.36 | 77.70 | +5.92% | 95.80 | 90.53 | -5.50% | 0.95 to 1.07 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&!A2_N&!B1 | fall/rise | 26.89 | 7.67 | 125.34 | 130.20 | +3.87% | 223.52 | 210.89 | -5.65% | 0.95 to 1.08 | pass |
| o2bb2ai_1 | B1 -> Y | A1_N&!A2_N&!B2 | rise/fall | 99.68 | 6.64 | 74.38 | 78.47 | +5.50% | 88.43 | 87.87 | -0.63% | 0.86 to 1.09 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 97.19 | 11.84 | 77.99 | 78.71 | +0.93% | 92.02 | 87.57 | -4.83% | 0.91 to 1.20 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 96.93 | 11.84 | 77.87 | 78.56 | +0.88% | 91.98 | 87.56 | -4.80% | 0.91 to 1.20 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 25.83 | 7.73 | 215.31 | 210.62 | -2.18% | 379.45 | 361.53 | -4.72% | 0.93 to 1.19 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&!A2_N&!B2 | fall/rise | 40.76 | 7.55 | 135.61 | 141.07 | +4.03% | 217.87 | 208.32 | -4.38% | 0.93 to 1.09 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 59.41 | 7.69 | 97.29 | 101.52 | +4.34% | 115.58 | 112.14 | -2.98% | 0.90 to 1.13 | pass |
| mux2i_2 | S -> Y | A0&!A1 | fall/fall | 55.53 | 19.55 | 133.33 | 137.65 | +3.24% | 115.92 | 111.57 | -3.76% | 0.92 to 1.18 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 189.91 | 6.37 | 98.20 | 101.21 | +3.07% | 119.41 | 117.92 | -1.24% | 0.82 to 1.16 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 123.72 | 21.94 | 212.74 | 219.03 | +2.96% | 281.61 | 282.90 | +0.46% | 0.88 to 1.11 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 160.11 | 6.38 | 103.96 | 106.89 | +2.81% | 129.18 | 127.48 | -1.32% | 0.81 to 1.17 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 52.60 | 14.43 | 219.04 | 221.12 | +0.95% | 363.94 | 354.78 | -2.52% | 0.92 to 1.12 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 26.58 | 7.59 | 74.26 | 75.97 | +2.30% | 38.23 | 39.18 | +2.50% | 0.74 to 1.15 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | rise/fall | 101.06 | 6.04 | 65.44 | 67.03 | +2.44% | 70.39 | 71.83 | +2.04% | 0.84 to 1.10 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 37.04 | 6.38 | 114.84 | 115.91 | +0.93% | 52.29 | 51.13 | -2.21% | 0.80 to 1.31 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 152.40 | 14.43 | 142.33 | 144.77 | +1.71% | 166.99 | 163.42 | -2.14% | 0.92 to 1.13 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 191.98 | 5.98 | 88.48 | 89.93 | +1.64% | 104.90 | 105.11 | +0.20% | 0.79 to 1.20 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 163.32 | 6.01 | 92.46 | 93.91 | +1.57% | 115.57 | 114.95 | -0.54% | 0.80 to 1.19 | pass |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 195.19 | 5.69 | 60.82 | 60.00 | -1.35% | 86.09 | 85.02 | -1.24% | 0.84 to 1.22 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hdll__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 4.810 | 97.86 | 100.59 | 45.25 | 52.61 | 55.35 | +2.80% | pass |
| fall | 4.475 | 70.73 | 73.71 | 45.28 | 25.44 | 28.42 | +4.21% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hdll__buf_1 X is the load at which its slowest arc (A -> X when 1, rise in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 112.047 | 10.00 | 1500.00 | 1500.00 | -0.00% | pass |
