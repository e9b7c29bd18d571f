/* written by uvoc write from its own ngspice runs at tt_025C_1v80 */
library ("sky130_fd_sc_hd__buf_1__tt_025C_1v80") {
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
    lu_table_template ("delay_buf_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
        index_2("0.0005, 0.000881605, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
    }
    lu_table_template ("waveform_buf_1") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
    }
    normalized_driver_waveform ("waveform_buf_1") {
        driver_waveform_name : "buf_1_A_rise";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0003195022, 0.0007987555, 0.001562967, 0.003007715, 0.004404569, 0.00579609, 0.007224571, 0.008732467, 0.01045225, 0.01300771, 0.01799071, 0.0231864, 0.03010625, 0.03471948", \
                    "0, 0.0006780639, 0.00169516, 0.003331161, 0.006505571, 0.009672805, 0.01291629, 0.01630683, 0.01994057, 0.02408114, 0.02955617, 0.03880974, 0.04777003, 0.05907755, 0.0666159", \
                    "0, 0.001463538, 0.003658845, 0.007222926, 0.01432643, 0.02161088, 0.02917477, 0.03712369, 0.04565188, 0.05524661, 0.06745933, 0.08669954, 0.1043754, 0.1265655, 0.1413589", \
                    "0, 0.003248711, 0.008121778, 0.01615774, 0.03251121, 0.04941694, 0.0670084, 0.08550275, 0.1052705, 0.1274643, 0.1549852, 0.1969125, 0.2355463, 0.2843393, 0.316868", \
                    "0, 0.007354049, 0.01838512, 0.03689301, 0.07475365, 0.1139142, 0.1546829, 0.1975043, 0.2433081, 0.2943544, 0.3570646, 0.4517305, 0.538937, 0.6493381, 0.7229389", \
                    "0, 0.01211851, 0.03029627, 0.06091299, 0.1235599, 0.1883709, 0.2558199, 0.3266822, 0.4024492, 0.4868039, 0.5900869, 0.7456215, 0.888689, 1.069851, 1.190626", \
                    "0, 0.01689876, 0.04224689, 0.08497188, 0.1723963, 0.2628436, 0.3569742, 0.4558698, 0.5616029, 0.6792493, 0.8231393, 1.03942, 1.238334, 1.490171, 1.658063", \
                    "0, 0.02793169, 0.06982923, 0.1404606, 0.2850036, 0.4345484, 0.5901827, 0.7536993, 0.9285163, 1.122937, 1.360375, 1.71678, 2.044361, 2.459131, 2.735645", \
                    "0, 0.03896686, 0.09741716, 0.1959569, 0.3976098, 0.6062496, 0.8233903, 1.05152, 1.295415, 1.566613, 1.89761, 2.394091, 2.850334, 3.42799, 3.813093");
    }
    normalized_driver_waveform ("waveform_buf_1") {
        driver_waveform_name : "buf_1_A_fall";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0005372466, 0.001343117, 0.00249713, 0.004508466, 0.006301719, 0.007978109, 0.009585018, 0.01116539, 0.01275141, 0.01450847, 0.01710433, 0.01958947, 0.02314833, 0.0255209", \
                    "0, 0.001110306, 0.002775764, 0.005231086, 0.009560961, 0.01348454, 0.01721953, 0.02087416, 0.0245286, 0.02831099, 0.03261156, 0.03880831, 0.04437865, 0.05146626, 0.05619133", \
                    "0, 0.002357799, 0.005894499, 0.01100111, 0.0199976, 0.02842591, 0.03672967, 0.04510429, 0.05369391, 0.06273944, 0.0731305, 0.08816271, 0.1016911, 0.118666, 0.1299826", \
                    "0, 0.004685629, 0.01171407, 0.02184975, 0.04061891, 0.05918818, 0.07809237, 0.09750426, 0.1176045, 0.1388296, 0.1630929, 0.1982268, 0.2298389, 0.2691922, 0.2954277", \
                    "0, 0.009208391, 0.02302098, 0.04411368, 0.08583681, 0.1283856, 0.1719899, 0.2168393, 0.2632812, 0.3122943, 0.3681478, 0.448864, 0.5217562, 0.6131475, 0.6740751", \
                    "0, 0.01420915, 0.03552287, 0.06957905, 0.1383574, 0.2086859, 0.2807617, 0.3548984, 0.4316757, 0.5126653, 0.6048844, 0.738089, 0.858544, 1.009806, 1.110648", \
                    "0, 0.01925084, 0.04812711, 0.09540688, 0.191339, 0.2894485, 0.3900069, 0.4934368, 0.600547, 0.7135008, 0.842082, 1.027788, 1.195788, 1.406852, 1.547562", \
                    "0, 0.03114128, 0.0778532, 0.1558802, 0.314427, 0.4765826, 0.6427885, 0.8137457, 0.9907776, 1.177439, 1.389799, 1.696555, 1.974189, 2.323039, 2.555606", \
                    "0, 0.04324345, 0.1081086, 0.2169434, 0.4381054, 0.6643035, 0.8961589, 1.134642, 1.381594, 1.641954, 1.938105, 2.365921, 2.753179, 3.239812, 3.564234");
    }
    cell ("sky130_fd_sc_hd__buf_1") {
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
            capacitance : 0.001647545;
            rise_capacitance : 0.001736514;
            fall_capacitance : 0.001558576;
            max_transition : 1.5;
            driver_waveform_rise : "buf_1_A_rise";
            driver_waveform_fall : "buf_1_A_fall";
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "A";
            max_capacitance : 0.1131071;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_buf_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2("0.0005, 0.000881605, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.03706861, 0.04129302, 0.04532894, 0.06453308, 0.1105388, 0.2247974, 0.5127202, 1.239931", \
                    "0.04192409, 0.046119, 0.05013876, 0.06932872, 0.1154616, 0.2298501, 0.5178175, 1.245038", \
                    "0.0502432, 0.05443474, 0.05841771, 0.07754533, 0.1238645, 0.2384749, 0.5265452, 1.253804", \
                    "0.0624255, 0.06665991, 0.07064743, 0.08967299, 0.1360486, 0.2509915, 0.5392576, 1.266608", \
                    "0.07693758, 0.08149397, 0.08563016, 0.1047049, 0.1509344, 0.2660476, 0.5546758, 1.282137", \
                    "0.08405377, 0.08915638, 0.09358797, 0.1130061, 0.1590764, 0.2741641, 0.5629544, 1.290593", \
                    "0.08617687, 0.09189426, 0.09673132, 0.1167636, 0.1627502, 0.2777246, 0.5665932, 1.294383", \
                    "0.08112738, 0.08806651, 0.09386304, 0.1160265, 0.1622876, 0.2770405, 0.5658611, 1.293826", \
                    "0.06865809, 0.07656916, 0.08318305, 0.1077947, 0.154919, 0.2695758, 0.5583497, 1.28636");
                }
                rise_transition ("delay_buf_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2("0.0005, 0.000881605, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.01366712, 0.01854741, 0.02347742, 0.04888413, 0.1132362, 0.275759, 0.686177, 1.723215", \
                    "0.01381716, 0.01871041, 0.02363859, 0.0489612, 0.1132524, 0.2757606, 0.6861767, 1.723215", \
                    "0.01425404, 0.01903098, 0.02394623, 0.04910092, 0.1135052, 0.2757248, 0.6861548, 1.723216", \
                    "0.0152664, 0.01987099, 0.02460967, 0.04947596, 0.1136074, 0.2759499, 0.6861778, 1.723215", \
                    "0.01805269, 0.0221992, 0.02651154, 0.05024327, 0.1140606, 0.2762987, 0.6864094, 1.723219", \
                    "0.02132545, 0.02512924, 0.0291071, 0.05151275, 0.114385, 0.2764841, 0.6866724, 1.723349", \
                    "0.02443058, 0.02826691, 0.03202392, 0.05307869, 0.1146509, 0.2766445, 0.6868582, 1.72349", \
                    "0.03053339, 0.03476642, 0.03854588, 0.05767809, 0.116156, 0.2770161, 0.6871323, 1.723776", \
                    "0.03563932, 0.0402893, 0.04434784, 0.06285203, 0.1183565, 0.2776403, 0.6874201, 1.723978");
                }
                cell_fall ("delay_buf_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2("0.0005, 0.000881605, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.04546534, 0.04831908, 0.05083367, 0.0612568, 0.08300022, 0.1344475, 0.2634408, 0.5891321", \
                    "0.05210754, 0.05493797, 0.0574397, 0.06786184, 0.0896364, 0.1411066, 0.2701083, 0.5958034", \
                    "0.06746647, 0.07035747, 0.07291236, 0.08357211, 0.1056071, 0.1571497, 0.2861734, 0.6118773", \
                    "0.0951006, 0.09827586, 0.1010146, 0.1121825, 0.1348163, 0.1868257, 0.3159662, 0.6416599", \
                    "0.1408197, 0.1446827, 0.1479512, 0.1604069, 0.184093, 0.2367035, 0.3662399, 0.6920902", \
                    "0.1809996, 0.185529, 0.1893412, 0.2035028, 0.2285077, 0.2816126, 0.4113002, 0.7374522", \
                    "0.2152341, 0.220302, 0.2245217, 0.2401319, 0.2664723, 0.3201624, 0.4497979, 0.7760871", \
                    "0.2827476, 0.28874, 0.2937558, 0.3121965, 0.3418478, 0.3970611, 0.5266758, 0.8529632", \
                    "0.3422005, 0.3488741, 0.3544756, 0.3751075, 0.4078298, 0.4649936, 0.594757, 0.9208753");
                }
                fall_transition ("delay_buf_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2("0.0005, 0.000881605, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.009365023, 0.01154449, 0.01364039, 0.02377816, 0.04924138, 0.1156444, 0.2859009, 0.7165087", \
                    "0.009390298, 0.01157647, 0.01367626, 0.02380393, 0.04924273, 0.1156405, 0.2859175, 0.7165172", \
                    "0.01005454, 0.01221642, 0.01430969, 0.02438641, 0.04956096, 0.1156914, 0.2859111, 0.7165141", \
                    "0.01203893, 0.01409669, 0.01608599, 0.02581586, 0.05066498, 0.1163467, 0.286062, 0.716511", \
                    "0.01616086, 0.01830048, 0.02020299, 0.029205, 0.05294132, 0.1175571, 0.2868428, 0.7167634", \
                    "0.01999191, 0.02242432, 0.02451466, 0.03335172, 0.05576696, 0.1187262, 0.2874057, 0.7172619", \
                    "0.02319551, 0.02585944, 0.02809551, 0.03709517, 0.05851516, 0.1199754, 0.2878248, 0.7177853", \
                    "0.02916764, 0.03231449, 0.03492786, 0.04486625, 0.06510576, 0.1230313, 0.2885929, 0.7183899", \
                    "0.03394875, 0.03745323, 0.04036455, 0.05126349, 0.07149682, 0.1266314, 0.2895524, 0.7187425");
                }
            }
        }
    }
}
