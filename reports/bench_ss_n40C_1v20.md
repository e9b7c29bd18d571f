# Documents' bench at ss_n40C_1v20

Written by `uvoc bench --corner ss_n40C_1v20 --flavour plain --jobs 6` at commit 8bb4e4b2f8c0, in 94 s of wall time.

Every arc of the written Liberty is simulated whole in the bench of the reference document: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and the output is loaded by 3 copies of the cell through the same pin. The cell holds the side values of its slowest condition for each input edge. The table lookup is taken from the matching timing group at the measured input slew and at 3 times the written pin capacitance. An arc passes when the lookup is within 10% of the bench for delay and output slew. 10 of 54 arcs and edges miss. The load window is the range of factors on the lookup load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin capacitance could serve the arc, and none means that no single one can.

| figure | worst error | arc |
|---|---|---|
| delay | +8.05% | inv_1 A -> Y when 1, fall/rise |
| slew | -21.72% | nand2_1 A -> Y when B, fall/rise |

| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) | delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A -> Y | B | fall/rise | 46.30 | 4.15 | 564.58 | 578.08 | +2.39% | 813.35 | 636.71 | -21.72% | none | over 10% |
| inv_1 | A -> Y | 1 | fall/rise | 19.93 | 4.25 | 490.66 | 530.15 | +8.05% | 775.07 | 612.81 | -20.94% | none | over 10% |
| mux2i_2 | A0 -> Y | A1&!S | fall/rise | 54.97 | 8.37 | 1686.94 | 1716.89 | +1.78% | 2082.20 | 1738.74 | -16.49% | 1.11 to 1.13 | over 10% |
| mux2i_2 | A1 -> Y | A0&S | fall/rise | 55.66 | 8.36 | 1687.46 | 1717.50 | +1.78% | 2083.38 | 1739.79 | -16.49% | 1.11 to 1.13 | over 10% |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | rise/fall | 1684.33 | 4.04 | 756.90 | 748.10 | -1.16% | 311.05 | 263.40 | -15.32% | 1.38 to 1.79 | over 10% |
| a221oi_1 | C1 -> Y | A1&!A2&B1&!B2 | fall/rise | 28.65 | 4.24 | 3063.61 | 3130.36 | +2.18% | 3489.81 | 3006.70 | -13.84% | 1.07 to 1.14 | over 10% |
| buf_1 | A -> X | 1 | rise/rise | 243.83 | 3.55 | 721.02 | 727.82 | +0.94% | 716.03 | 618.70 | -13.59% | 1.05 to 1.16 | over 10% |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | fall/rise | 60.84 | 4.12 | 3102.27 | 3072.18 | -0.97% | 3138.44 | 2762.13 | -11.99% | 1.04 to 1.21 | over 10% |
| a221oi_1 | A1 -> Y | A2&B1&!B2&!C1 | fall/rise | 62.04 | 4.12 | 3265.42 | 3203.23 | -1.90% | 3117.81 | 2759.49 | -11.49% | 1.03 to 1.24 | over 10% |
| nand2_1 | B -> Y | A | fall/rise | 46.02 | 4.37 | 644.19 | 670.19 | +4.04% | 792.76 | 705.94 | -10.95% | 1.02 to 1.09 | over 10% |
| xnor2_1 | B -> Y | A | rise/rise | 1278.65 | 8.03 | 1568.66 | 1610.29 | +2.65% | 1263.43 | 1141.77 | -9.63% | 1.00 to 1.15 | pass |
| fa_1 | A -> SUM | !B&CIN | rise/fall | 464.26 | 8.66 | 3013.80 | 2972.63 | -1.37% | 333.75 | 364.92 | +9.34% | 0.50 to 1.02 | pass |
| mux2i_2 | S -> Y | !A0&A1 | fall/rise | 97.76 | 12.83 | 2295.47 | 2337.61 | +1.84% | 2671.57 | 2423.68 | -9.28% | 1.00 to 1.12 | pass |
| o2bb2ai_1 | B2 -> Y | !A1_N&A2_N&!B1 | fall/rise | 57.46 | 4.38 | 1646.83 | 1716.24 | +4.21% | 1921.15 | 1743.31 | -9.26% | 0.99 to 1.09 | pass |
| fa_1 | A -> COUT | !B&CIN | fall/fall | 421.89 | 8.66 | 3502.65 | 3463.23 | -1.13% | 457.45 | 497.44 | +8.74% | 0.50 to 1.05 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | rise/rise | 296.17 | 4.50 | 852.71 | 871.98 | +2.26% | 752.05 | 698.38 | -7.14% | 0.97 to 1.15 | pass |
| inv_1 | A -> Y | 1 | rise/fall | 241.68 | 4.06 | 219.22 | 206.54 | -5.79% | 84.80 | 79.01 | -6.83% | 0.94 to 1.35 | pass |
| fa_1 | B -> SUM | !A&CIN | rise/fall | 444.45 | 8.26 | 3204.11 | 3172.81 | -0.98% | 345.40 | 368.75 | +6.76% | 0.50 to 1.14 | pass |
| fa_1 | B -> COUT | !A&CIN | fall/fall | 429.36 | 8.26 | 3528.63 | 3511.86 | -0.48% | 462.03 | 492.31 | +6.55% | 0.52 to 1.14 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | rise/fall | 1615.51 | 4.04 | 898.52 | 842.46 | -6.24% | 214.78 | 221.80 | +3.27% | 0.74 to 1.16 | pass |
| fa_1 | CIN -> COUT | !A&B | fall/fall | 420.79 | 6.08 | 3225.07 | 3205.71 | -0.60% | 422.43 | 448.43 | +6.16% | 0.50 to 1.12 | pass |
| fa_1 | CIN -> SUM | !A&B | rise/fall | 356.97 | 6.08 | 3045.57 | 3010.59 | -1.15% | 326.43 | 346.31 | +6.09% | 0.50 to 1.18 | pass |
| a221oi_1 | A2 -> Y | A1&!B1&!B2&!C1 | rise/fall | 1610.42 | 4.05 | 906.94 | 851.79 | -6.08% | 208.03 | 216.10 | +3.88% | 0.73 to 1.14 | pass |
| nand2_1 | B -> Y | A | rise/fall | 329.32 | 4.06 | 320.28 | 301.19 | -5.96% | 116.99 | 120.24 | +2.78% | 0.84 to 1.10 | pass |
| o2bb2ai_1 | B2 -> Y | A1_N&!A2_N&!B1 | rise/fall | 833.92 | 4.05 | 578.92 | 544.50 | -5.95% | 160.10 | 160.58 | +0.30% | 0.82 to 1.18 | pass |
| buf_1 | A -> X | 1 | fall/fall | 63.10 | 3.19 | 511.43 | 496.41 | -2.94% | 90.00 | 95.33 | +5.92% | 0.66 to 1.08 | pass |
| fa_1 | CIN -> SUM | !A&!B | fall/fall | 421.83 | 6.08 | 4339.32 | 4336.42 | -0.07% | 473.70 | 500.64 | +5.69% | 0.50 to 1.28 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | rise/fall | 829.84 | 4.04 | 585.44 | 552.92 | -5.55% | 156.15 | 159.75 | +2.30% | 0.79 to 1.14 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | fall/fall | 85.77 | 4.05 | 733.66 | 708.82 | -3.39% | 133.98 | 141.28 | +5.45% | 0.73 to 1.07 | pass |
| mux2i_2 | A0 -> Y | !A1&!S | rise/fall | 861.17 | 8.06 | 576.60 | 551.50 | -4.35% | 209.42 | 198.28 | -5.32% | 0.89 to 1.38 | pass |
| a221oi_1 | B1 -> Y | A1&!A2&B2&!C1 | rise/fall | 1405.16 | 4.04 | 794.96 | 764.02 | -3.89% | 290.15 | 274.83 | -5.28% | 0.85 to 1.50 | pass |
| mux2i_2 | A1 -> Y | !A0&S | rise/fall | 862.32 | 8.06 | 576.95 | 551.90 | -4.34% | 209.55 | 198.50 | -5.27% | 0.89 to 1.38 | pass |
| nand3b_4 | B -> Y | !A_N&C | rise/fall | 376.70 | 16.25 | 439.71 | 423.36 | -3.72% | 218.07 | 229.48 | +5.23% | 0.77 to 1.08 | pass |
| nand3b_4 | C -> Y | !A_N&B | rise/fall | 410.87 | 16.26 | 458.55 | 438.08 | -4.46% | 216.69 | 226.47 | +4.52% | 0.78 to 1.09 | pass |
| o2bb2ai_1 | A2_N -> Y | A1_N&B1&!B2 | fall/fall | 83.90 | 4.03 | 652.22 | 623.46 | -4.41% | 132.77 | 138.70 | +4.47% | 0.75 to 1.09 | pass |
| nand3b_4 | B -> Y | !A_N&C | fall/rise | 130.75 | 17.36 | 771.42 | 774.03 | +0.34% | 782.32 | 747.59 | -4.44% | 0.93 to 1.18 | pass |
| a221oi_1 | A1 -> Y | A2&!B1&!B2&!C1 | rise/fall | 1393.36 | 4.05 | 803.31 | 774.08 | -3.64% | 273.29 | 261.77 | -4.22% | 0.84 to 1.42 | pass |
| nand2_1 | A -> Y | B | rise/fall | 271.51 | 4.06 | 284.96 | 273.53 | -4.01% | 127.80 | 128.34 | +0.42% | 0.83 to 1.16 | pass |
| nand3b_4 | C -> Y | !A_N&B | fall/rise | 128.86 | 17.45 | 835.79 | 842.20 | +0.77% | 817.40 | 785.72 | -3.88% | 0.92 to 1.18 | pass |
| a221oi_1 | B2 -> Y | A1&!A2&B1&!C1 | fall/rise | 60.50 | 4.35 | 3389.86 | 3485.82 | +2.83% | 3178.08 | 3057.42 | -3.80% | 0.91 to 1.14 | pass |
| o2bb2ai_1 | B1 -> Y | !A1_N&A2_N&!B2 | fall/rise | 61.59 | 4.37 | 1762.57 | 1807.26 | +2.54% | 1804.97 | 1739.13 | -3.65% | 0.92 to 1.12 | pass |
| nand3b_4 | A_N -> Y | B&C | fall/fall | 200.10 | 4.06 | 1292.41 | 1261.95 | -2.36% | 216.64 | 224.30 | +3.54% | 0.50 to 1.52 | pass |
| fa_1 | B -> COUT | !A&CIN | rise/rise | 444.45 | 8.18 | 1508.47 | 1455.67 | -3.50% | 1153.79 | 1136.42 | -1.51% | 0.91 to 1.12 | pass |
| a221oi_1 | A2 -> Y | A1&B1&!B2&!C1 | fall/rise | 61.43 | 4.35 | 3542.32 | 3619.14 | +2.17% | 3159.62 | 3058.29 | -3.21% | 0.90 to 1.16 | pass |
| nand3b_4 | A_N -> Y | B&C | rise/rise | 203.79 | 4.27 | 553.81 | 547.52 | -1.14% | 288.86 | 297.71 | +3.07% | 0.73 to 1.14 | pass |
| xnor2_1 | B -> Y | !A | fall/rise | 108.82 | 8.03 | 2644.67 | 2603.47 | -1.56% | 2937.00 | 2860.85 | -2.59% | 0.92 to 1.15 | pass |
| xnor2_1 | A -> Y | !B | fall/rise | 110.67 | 8.58 | 2770.95 | 2838.03 | +2.42% | 3031.41 | 3030.10 | -0.04% | 0.89 to 1.10 | pass |
| fa_1 | CIN -> COUT | !A&B | rise/rise | 356.97 | 6.06 | 1207.53 | 1183.59 | -1.98% | 885.02 | 863.69 | -2.41% | 0.92 to 1.14 | pass |
| o2bb2ai_1 | A1_N -> Y | A2_N&B1&!B2 | rise/rise | 307.17 | 4.44 | 863.64 | 883.90 | +2.35% | 688.21 | 689.52 | +0.19% | 0.88 to 1.11 | pass |
| mux2i_2 | S -> Y | A0&!A1 | rise/rise | 1102.99 | 12.83 | 2859.28 | 2900.15 | +1.43% | 2474.61 | 2424.90 | -2.01% | 0.90 to 1.15 | pass |
| fa_1 | B -> SUM | !A&CIN | fall/rise | 429.36 | 8.18 | 4775.48 | 4761.58 | -0.29% | 1155.01 | 1139.05 | -1.38% | 0.91 to 1.12 | pass |
| fa_1 | A -> COUT | !B&CIN | rise/rise | 464.26 | 8.60 | 1503.35 | 1487.50 | -1.05% | 1200.31 | 1192.82 | -0.62% | 0.90 to 1.11 | pass |
| fa_1 | A -> SUM | !B&CIN | fall/rise | 421.89 | 8.60 | 4740.11 | 4751.53 | +0.24% | 1197.63 | 1191.35 | -0.52% | 0.90 to 1.11 | pass |
| xnor2_1 | A -> Y | B | rise/rise | 1257.14 | 8.58 | 1698.02 | 1691.35 | -0.39% | 1207.55 | 1210.92 | +0.28% | 0.89 to 1.10 | pass |

## Pin capacitance

The twin of sky130_fd_sc_hd__xnor2_1 pin A drives the real pin of one copy (sides held at the pin's slowest condition), a capacitor of the written value and no load. The twin delay into the capacitor must be within 10% of the delay into the pin. The increments over the unloaded twin show how much of the delay the load accounts for.

| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) | increment, capacitor (ps) | error | result |
|---|---|---|---|---|---|---|---|---|
| rise | 2.860 | 1370.50 | 1402.38 | 707.08 | 663.43 | 695.31 | +2.33% | pass |
| fall | 2.698 | 615.86 | 613.81 | 536.77 | 79.08 | 77.04 | -0.33% | pass |

## max_capacitance

The written max_capacitance of sky130_fd_sc_hd__xnor2_1 Y is the load at which its slowest arc (B -> Y when !A, fall in) reaches default_max_transition at the smallest index slew. A second simulation of that arc at that load must give an output slew within 5% of the limit.

| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |
|---|---|---|---|---|---|
| 15.010 | 10.00 | 5000.39 | 5000.00 | +0.01% | pass |
