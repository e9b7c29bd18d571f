/* written by uvoc write from its own ngspice runs at tt_025C_1v80 */
library ("sky130_fd_sc_hd__inv_1__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1.5;
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
        index_2("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.181284");
    }
    lu_table_template ("sigma_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.466527, 1.5");
        index_2("0.0005, 0.006542975, 0.181284");
    }
    lu_table_template ("waveform_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
    }
    normalized_driver_waveform ("waveform_inv_1") {
        driver_waveform_name : "inv_1_A_rise";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0002445798, 0.0006114496, 0.001227077, 0.002475901, 0.003765199, 0.005104752, 0.006518606, 0.008037579, 0.009831601, 0.0124759, 0.0174567, 0.02239449, 0.02874341, 0.03297603", \
                    "0, 0.000581118, 0.001452795, 0.002918865, 0.005915033, 0.009006283, 0.01222553, 0.01561689, 0.01926285, 0.02340301, 0.02896563, 0.03807809, 0.04687682, 0.05792156, 0.06528473", \
                    "0, 0.001360646, 0.003401616, 0.006838538, 0.01387137, 0.02115032, 0.02873146, 0.03670804, 0.04526822, 0.05484599, 0.06700427, 0.08602301, 0.1036602, 0.1255623, 0.1401637", \
                    "0, 0.00315382, 0.007884549, 0.01586202, 0.03219563, 0.04911059, 0.06672914, 0.0852759, 0.1051235, 0.1272734, 0.1546696, 0.1961307, 0.2343563, 0.2825411, 0.3146644", \
                    "0, 0.005228201, 0.0130705, 0.02629581, 0.05338117, 0.08144042, 0.1106739, 0.1414233, 0.1743212, 0.2109312, 0.2557737, 0.3234471, 0.3855425, 0.4641358, 0.5165314", \
                    "0, 0.007302066, 0.01825516, 0.03672815, 0.07456726, 0.1137575, 0.1546048, 0.1975376, 0.2434877, 0.2945356, 0.3568783, 0.4506646, 0.5366715, 0.6455302, 0.7181027", \
                    "0, 0.01207899, 0.03019748, 0.06075778, 0.1233589, 0.1882077, 0.2557798, 0.3268271, 0.4028054, 0.4871294, 0.5898859, 0.7437671, 0.8848803, 1.063322, 1.182284", \
                    "0, 0.01685583, 0.04213959, 0.08478735, 0.1721535, 0.2626605, 0.3569593, 0.4561194, 0.5621342, 0.6797782, 0.8228965, 1.036866, 1.233052, 1.481033, 1.646354", \
                    "0, 0.02236131, 0.05590328, 0.1124809, 0.2283838, 0.3484599, 0.473577, 0.6051293, 0.7457618, 0.9017988, 1.091441, 1.374729, 1.634306, 1.962435, 2.181187", \
                    "0, 0.02786685, 0.06966714, 0.1401759, 0.2846197, 0.4342662, 0.5901913, 0.754141, 0.9293973, 1.123823, 1.359991, 1.712579, 2.035567, 2.443832, 2.716009", \
                    "0, 0.03337194, 0.08342984, 0.1678683, 0.3408528, 0.5200681, 0.7068035, 0.9031495, 1.113034, 1.345841, 1.628539, 2.050415, 2.436816, 2.925204, 3.250797", \
                    "0, 0.03887706, 0.09719266, 0.195561, 0.3970806, 0.6058645, 0.8234106, 1.052147, 1.296652, 1.567843, 1.897081, 2.388228, 2.838022, 3.406533, 3.78554");
    }
    normalized_driver_waveform ("waveform_inv_1") {
        driver_waveform_name : "inv_1_A_fall";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0002878463, 0.0007196158, 0.001442992, 0.002906282, 0.004393892, 0.00591447, 0.007476662, 0.009088933, 0.01082652, 0.01290628, 0.01599972, 0.01881838, 0.02237674, 0.02474897", \
                    "0, 0.0006664243, 0.001666061, 0.003342772, 0.006740751, 0.01020643, 0.01375156, 0.01739224, 0.02116034, 0.02516129, 0.02979135, 0.03652979, 0.04261975, 0.05025952, 0.0553527", \
                    "0, 0.001537588, 0.003843969, 0.007716914, 0.01557487, 0.02360095, 0.03181657, 0.04025737, 0.04898886, 0.05820335, 0.06870777, 0.08388607, 0.09750193, 0.1145634, 0.1259377", \
                    "0, 0.003546291, 0.008865727, 0.01780028, 0.03594314, 0.05448068, 0.07346307, 0.0929672, 0.1131401, 0.1343744, 0.1584171, 0.1928984, 0.2239501, 0.2628666, 0.288811", \
                    "0, 0.005859468, 0.01464867, 0.02941338, 0.05939886, 0.0900429, 0.1214245, 0.1536701, 0.1870145, 0.222111, 0.2617914, 0.3185837, 0.369847, 0.4341935, 0.4770912", \
                    "0, 0.00817686, 0.02044215, 0.04104675, 0.08289563, 0.125665, 0.169468, 0.2144762, 0.2610193, 0.3099671, 0.3652066, 0.444404, 0.5157689, 0.6053262, 0.665031", \
                    "0, 0.01351359, 0.03378398, 0.06783759, 0.137006, 0.2077023, 0.2801072, 0.3545093, 0.431443, 0.5123198, 0.603533, 0.7341558, 0.8520909, 1.000066, 1.098717", \
                    "0, 0.01885226, 0.04713065, 0.09463873, 0.1911378, 0.2897705, 0.3907902, 0.4945965, 0.6019276, 0.7147315, 0.8418808, 1.023982, 1.188396, 1.394823, 1.532441", \
                    "0, 0.02500538, 0.06251346, 0.125528, 0.2535262, 0.3843566, 0.5183572, 0.6560503, 0.7984163, 0.9480235, 1.116583, 1.358015, 1.576058, 1.84977, 2.032245", \
                    "0, 0.0311574, 0.07789351, 0.1564116, 0.3159043, 0.4789276, 0.6459004, 0.8174752, 0.9948733, 1.181283, 1.391276, 1.692038, 1.96366, 2.304629, 2.531941", \
                    "0, 0.03730985, 0.09327463, 0.187298, 0.3782867, 0.573506, 0.7734551, 0.9789156, 1.191347, 1.414558, 1.665972, 2.026058, 2.351276, 2.759503, 3.031655", \
                    "0, 0.04346193, 0.1086548, 0.2181829, 0.4406659, 0.6680764, 0.9010002, 1.140344, 1.387804, 1.647815, 1.940666, 2.360074, 2.738844, 3.214351, 3.531357");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002018281;
            rise_capacitance : 0.00217909;
            fall_capacitance : 0.001857472;
            max_transition : 1.5;
            driver_waveform_rise : "inv_1_A_rise";
            driver_waveform_fall : "inv_1_A_fall";
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!A";
            max_capacitance : 0.1424334;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_inv_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.181284");
                    values("0.01877697, 0.02235658, 0.02582097, 0.03032591, 0.03472614, 0.04333875, 0.06578482, 0.0879437, 0.1467436, 0.2053662, 0.3617102, 0.5179902, 1.352486", \
                    "0.02478687, 0.02873661, 0.0324637, 0.03717198, 0.04156282, 0.05016793, 0.07275567, 0.09504274, 0.1540231, 0.2127499, 0.3692167, 0.5255405, 1.360107", \
                    "0.03575729, 0.04103029, 0.04561006, 0.05117526, 0.05639603, 0.06604278, 0.0896414, 0.1119478, 0.1710955, 0.2299311, 0.3865718, 0.5429932, 1.37769", \
                    "0.05443419, 0.06214234, 0.06865356, 0.07642181, 0.08350874, 0.09617078, 0.1246148, 0.1498032, 0.2111364, 0.2700004, 0.4267751, 0.5833, 1.418227", \
                    "0.07107392, 0.0810102, 0.08958891, 0.0996008, 0.1084435, 0.1239823, 0.1585738, 0.1874526, 0.2550462, 0.316702, 0.4734867, 0.6300319, 1.465082", \
                    "0.08539612, 0.09722585, 0.1073365, 0.1192367, 0.1298001, 0.1481527, 0.187853, 0.2209105, 0.2946635, 0.3601467, 0.5203656, 0.6768673, 1.511942", \
                    "0.113923, 0.1291401, 0.1423529, 0.1577039, 0.1712884, 0.1951587, 0.2457691, 0.286517, 0.3755295, 0.4499811, 0.62519, 0.7852699, 1.620164", \
                    "0.1394076, 0.1571829, 0.1727007, 0.1908953, 0.2070651, 0.2352212, 0.2954514, 0.3433568, 0.445753, 0.5298965, 0.7194578, 0.8899198, 1.728571", \
                    "0.1669127, 0.1870119, 0.2045912, 0.2254506, 0.2440689, 0.2766632, 0.3460596, 0.401698, 0.5177006, 0.612869, 0.8201604, 1.000359, 1.853728", \
                    "0.1930683, 0.2150643, 0.234458, 0.2575155, 0.2781894, 0.3145634, 0.3920647, 0.4543694, 0.583803, 0.6879998, 0.913395, 1.104785, 1.979047", \
                    "0.2183805, 0.2420046, 0.262928, 0.2879114, 0.3103617, 0.3500237, 0.4350063, 0.5030784, 0.6454906, 0.75785, 1.001487, 1.203032, 2.104467", \
                    "0.2430556, 0.2681395, 0.2904228, 0.3170832, 0.3411185, 0.3836995, 0.4754452, 0.5488693, 0.7030591, 0.8239619, 1.083902, 1.296447, 2.227825");
                }
                rise_transition ("delay_inv_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.181284");
                    values("0.0116949, 0.01586143, 0.02008404, 0.02598731, 0.03184032, 0.04356329, 0.07486208, 0.1060892, 0.1895398, 0.2728166, 0.4954918, 0.7181724, 1.907465", \
                    "0.01398311, 0.01809703, 0.02194525, 0.0272723, 0.03279059, 0.04400552, 0.07483476, 0.1060546, 0.1895337, 0.2728585, 0.4955066, 0.7181753, 1.907458", \
                    "0.01932833, 0.02364548, 0.02779239, 0.03317351, 0.03844576, 0.04883461, 0.07742813, 0.1074458, 0.1894611, 0.2728749, 0.4954918, 0.7181513, 1.907466", \
                    "0.02986296, 0.03522545, 0.04029721, 0.04644564, 0.05197817, 0.06296141, 0.09100137, 0.1184948, 0.195139, 0.2752444, 0.4954842, 0.71817, 1.907466", \
                    "0.04006747, 0.04684328, 0.05260604, 0.05959246, 0.06627394, 0.07846527, 0.1074376, 0.135476, 0.2087647, 0.2850022, 0.4984936, 0.7182186, 1.907466", \
                    "0.04874692, 0.05680049, 0.06373157, 0.07170179, 0.0788324, 0.09228248, 0.1232853, 0.1519269, 0.2261512, 0.2991468, 0.5061334, 0.7218006, 1.907464", \
                    "0.06552327, 0.0760452, 0.08492567, 0.09545563, 0.1048094, 0.1208833, 0.156957, 0.1885848, 0.2644808, 0.3386586, 0.5348662, 0.7411263, 1.90746", \
                    "0.07975239, 0.09218932, 0.1029962, 0.1155531, 0.126624, 0.1458853, 0.1864256, 0.2215837, 0.3019583, 0.3770217, 0.5735454, 0.7708205, 1.91144", \
                    "0.0943706, 0.1087418, 0.1212461, 0.1358427, 0.1486839, 0.1711135, 0.218191, 0.2560088, 0.3437112, 0.4206196, 0.6191733, 0.8138074, 1.926639", \
                    "0.1080361, 0.1238666, 0.1378116, 0.1541855, 0.1686481, 0.1938017, 0.2468417, 0.2885141, 0.3822445, 0.4630092, 0.6634316, 0.8604922, 1.948172", \
                    "0.1212495, 0.1381479, 0.1531433, 0.1711295, 0.1870525, 0.214708, 0.2731153, 0.3192143, 0.418159, 0.5041318, 0.707804, 0.9056152, 1.976098", \
                    "0.1337739, 0.1518241, 0.167828, 0.1870334, 0.2042644, 0.2343098, 0.2975739, 0.3477058, 0.4523805, 0.5427563, 0.7513959, 0.9499465, 2.009005");
                }
                cell_fall ("delay_inv_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.181284");
                    values("0.01147081, 0.01340542, 0.01517223, 0.01733898, 0.01939538, 0.02331466, 0.03307129, 0.04267455, 0.0682509, 0.0937993, 0.1619983, 0.2301826, 0.5943194", \
                    "0.0142816, 0.01675599, 0.01897732, 0.02165399, 0.02407408, 0.02855916, 0.03932155, 0.04931006, 0.07490403, 0.1004593, 0.1686637, 0.2368527, 0.6009927", \
                    "0.01817131, 0.0216647, 0.02474947, 0.02840458, 0.03166078, 0.03752809, 0.05081818, 0.06236256, 0.09015527, 0.1159813, 0.1841557, 0.2523356, 0.6164623", \
                    "0.0216711, 0.0270208, 0.03167024, 0.03710581, 0.04192627, 0.05037819, 0.06879511, 0.08401321, 0.1181497, 0.1479113, 0.2200994, 0.2882475, 0.6522246", \
                    "0.02216112, 0.02917752, 0.03517716, 0.04219855, 0.04845683, 0.05938356, 0.08263919, 0.1016142, 0.1426199, 0.1772475, 0.2566477, 0.3291735, 0.6936577", \
                    "0.02074541, 0.02918408, 0.03641798, 0.0447975, 0.05219669, 0.06516875, 0.09274819, 0.114834, 0.1620861, 0.2011217, 0.2884484, 0.3652632, 0.7352", \
                    "0.01392609, 0.02504715, 0.03452994, 0.04556758, 0.0553174, 0.07221194, 0.1079538, 0.1365258, 0.1962664, 0.2444875, 0.3489575, 0.4369018, 0.831242", \
                    "0.00458586, 0.01766267, 0.02901793, 0.04223189, 0.05391508, 0.07418794, 0.1167638, 0.1507008, 0.2213823, 0.2775642, 0.3970388, 0.4965112, 0.919068", \
                    "-0.008084708, 0.00709961, 0.020135, 0.03547185, 0.0490473, 0.07266262, 0.1223472, 0.1615551, 0.2434672, 0.3078411, 0.4439117, 0.5539775, 1.010551", \
                    "-0.02199196, -0.005038069, 0.0095579, 0.02670054, 0.04192431, 0.06846329, 0.1244528, 0.1686157, 0.2603047, 0.3325773, 0.4832272, 0.6043036, 1.093802", \
                    "-0.03687682, -0.01824969, -0.002190475, 0.01652502, 0.03320861, 0.06236395, 0.1240485, 0.1727908, 0.2734253, 0.3528361, 0.5171086, 0.6489062, 1.17045", \
                    "-0.05236893, -0.03225324, -0.01491877, 0.005319657, 0.02332074, 0.05484369, 0.1217412, 0.1746984, 0.2837507, 0.3696723, 0.5469985, 0.6883991, 1.241713");
                }
                fall_transition ("delay_inv_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.181284");
                    values("0.005760609, 0.007544428, 0.009295658, 0.01161577, 0.01388808, 0.01828281, 0.03038293, 0.04270907, 0.07619169, 0.1098047, 0.1995088, 0.2891905, 0.7681818", \
                    "0.007523788, 0.009543919, 0.0113819, 0.01380342, 0.01612234, 0.02061968, 0.0322858, 0.04406495, 0.07656716, 0.1097844, 0.1994804, 0.2892191, 0.7681864", \
                    "0.01160937, 0.01406384, 0.0162189, 0.01895774, 0.02160867, 0.02649359, 0.03854431, 0.05020701, 0.08061463, 0.1122525, 0.1997465, 0.289223, 0.7681907", \
                    "0.01961349, 0.0230717, 0.02605111, 0.02959744, 0.03289921, 0.03879232, 0.05263706, 0.06516852, 0.09616194, 0.1265399, 0.2078223, 0.2932438, 0.7681829", \
                    "0.02733088, 0.03175532, 0.03557553, 0.04005565, 0.04401731, 0.05105002, 0.06704438, 0.08087207, 0.1141231, 0.1449208, 0.2252965, 0.3057743, 0.7688224", \
                    "0.03416139, 0.03948449, 0.04396653, 0.04919418, 0.05385502, 0.06204124, 0.08004551, 0.09535673, 0.1310022, 0.1630972, 0.2442247, 0.3238882, 0.7743362", \
                    "0.04810474, 0.05511246, 0.0609349, 0.0677787, 0.07376012, 0.08409153, 0.1064037, 0.1247171, 0.1656853, 0.2014703, 0.2870528, 0.3676522, 0.7990765", \
                    "0.06059601, 0.06896814, 0.07601141, 0.08414643, 0.09120005, 0.1035275, 0.1296993, 0.1508342, 0.197151, 0.2360277, 0.3279456, 0.4109541, 0.8363807", \
                    "0.07410358, 0.08371361, 0.09187251, 0.1013304, 0.1095952, 0.1238457, 0.1539034, 0.1781746, 0.2296851, 0.2731868, 0.3709427, 0.4588433, 0.8887465", \
                    "0.08681835, 0.09747576, 0.1065764, 0.1172293, 0.1265589, 0.1426759, 0.1762843, 0.2032655, 0.260101, 0.307037, 0.411261, 0.50376, 0.939338", \
                    "0.09917172, 0.1107574, 0.120736, 0.1323836, 0.1426397, 0.1603862, 0.197392, 0.2267726, 0.2888532, 0.3388489, 0.450217, 0.5458849, 0.9893655", \
                    "0.1111133, 0.123498, 0.1342443, 0.146807, 0.1578851, 0.1771203, 0.2173865, 0.2490729, 0.315959, 0.3692847, 0.487253, 0.5863334, 1.040212");
                }
                ocv_sigma_cell_rise ("sigma_inv_1") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.466527, 1.5");
                    index_2("0.0005, 0.006542975, 0.181284");
                    values("0.0003817499, 0.001698069, 0.03789023", \
                    "0.006221863, 0.006697114, 0.04075327", \
                    "0.02261715, 0.0195756, 0.04840461");
                }
                ocv_sigma_rise_transition ("sigma_inv_1") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.466527, 1.5");
                    index_2("0.0005, 0.006542975, 0.181284");
                    values("0.0002289002, 0.001956656, 0.05094909", \
                    "0.001689882, 0.001770148, 0.05094863", \
                    "0.003205699, 0.006257134, 0.04603273");
                }
                ocv_sigma_cell_fall ("sigma_inv_1") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.466527, 1.5");
                    index_2("0.0005, 0.006542975, 0.181284");
                    values("0.0005087585, 0.00130217, 0.02454508", \
                    "0.01108908, 0.01334949, 0.03302433", \
                    "0.03146242, 0.03808626, 0.06103673");
                }
                ocv_sigma_fall_transition ("sigma_inv_1") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.466527, 1.5");
                    index_2("0.0005, 0.006542975, 0.181284");
                    values("0.0001667842, 0.001184056, 0.03193634", \
                    "0.0008883225, 0.0014893, 0.02930757", \
                    "0.001138499, 0.0040146, 0.02611483");
                }
            }
        }
    }
}
