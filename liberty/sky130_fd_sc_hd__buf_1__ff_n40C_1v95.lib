/* written by uvoc write from its own ngspice runs at ff_n40C_1v95 */
library ("sky130_fd_sc_hd__buf_1__ff_n40C_1v95") {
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
    nom_temperature : -40;
    nom_voltage : 1.95;
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40;
        voltage : 1.95;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.95);
    voltage_map ("VPWR", 1.95);
    lu_table_template ("delay_buf_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5");
        index_2("0.0005, 0.00132718, 0.002424995, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
    }
    lu_table_template ("waveform_buf_1") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
    }
    normalized_driver_waveform ("waveform_buf_1") {
        driver_waveform_name : "buf_1_A_rise";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0003011978, 0.0007529946, 0.001474845, 0.002857289, 0.004216553, 0.005597312, 0.007034185, 0.008564505, 0.01032055, 0.01285729, 0.01755147, 0.02228597, 0.0284615, 0.03257851", \
                    "0, 0.0006346197, 0.001586549, 0.003131173, 0.006186198, 0.009294439, 0.01252651, 0.01593646, 0.0196168, 0.02380146, 0.0292368, 0.03827741, 0.04672841, 0.05753722, 0.06474309", \
                    "0, 0.001390114, 0.003475284, 0.006909453, 0.01387629, 0.02110734, 0.02867522, 0.03667373, 0.04526341, 0.05491755, 0.06700919, 0.08588814, 0.1032254, 0.12463, 0.1388997", \
                    "0, 0.003130438, 0.007826096, 0.01568263, 0.03181202, 0.04859748, 0.0661676, 0.08473904, 0.1046822, 0.1269232, 0.154286, 0.1958126, 0.2338348, 0.2819818, 0.3140798", \
                    "0, 0.007172486, 0.01793122, 0.03609262, 0.07342844, 0.1122969, 0.1529888, 0.1959671, 0.2420381, 0.29325, 0.3557394, 0.4497672, 0.536212, 0.6456565, 0.7186195", \
                    "0, 0.01185414, 0.02963535, 0.05968354, 0.1214628, 0.1857763, 0.2530965, 0.3241982, 0.4004468, 0.4850658, 0.5879898, 0.7424794, 0.8845677, 1.064469, 1.184402", \
                    "0, 0.01654093, 0.04135234, 0.08328439, 0.1695029, 0.2592564, 0.353216, 0.4524389, 0.5588481, 0.6768818, 0.8202459, 1.035287, 1.232916, 1.483198, 1.650052", \
                    "0, 0.02194321, 0.05485801, 0.1104875, 0.2248639, 0.3439355, 0.4685952, 0.6002327, 0.741381, 0.8979255, 1.087921, 1.372665, 1.634379, 1.965746, 2.186658", \
                    "0, 0.02734559, 0.06836398, 0.1376894, 0.2802266, 0.4286204, 0.5839728, 0.7480281, 0.923927, 1.118978, 1.355598, 1.7101, 2.035836, 2.448273, 2.723231", \
                    "0, 0.03815019, 0.09537548, 0.1920886, 0.3909502, 0.5979834, 0.8147274, 1.043606, 1.289012, 1.561075, 1.89095, 2.384907, 2.838717, 3.413256, 3.796281");
    }
    normalized_driver_waveform ("waveform_buf_1") {
        driver_waveform_name : "buf_1_A_fall";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0005572086, 0.001393021, 0.002565063, 0.004577339, 0.006364441, 0.008031114, 0.009641255, 0.01122775, 0.01283121, 0.01457734, 0.01699631, 0.01914979, 0.02211277, 0.02408809", \
                    "0, 0.001151082, 0.002877704, 0.005342128, 0.009598464, 0.01345981, 0.01716289, 0.02082135, 0.02451536, 0.02835282, 0.03264906, 0.03864024, 0.04392566, 0.05066851, 0.05516374", \
                    "0, 0.002330649, 0.005826621, 0.0107634, 0.01944661, 0.02768437, 0.03591599, 0.04432361, 0.05303701, 0.06224779, 0.07257951, 0.0871392, 0.1002106, 0.116571, 0.127478", \
                    "0, 0.004488412, 0.01122103, 0.02090231, 0.03908151, 0.05735886, 0.07617747, 0.09567755, 0.1160103, 0.1375176, 0.1615555, 0.1954173, 0.2258166, 0.2640469, 0.2895338", \
                    "0, 0.008764346, 0.02191087, 0.04223996, 0.08301817, 0.1250218, 0.1684412, 0.2134733, 0.2604178, 0.3100228, 0.3653292, 0.4432806, 0.5136237, 0.6020337, 0.6609737", \
                    "0, 0.01359285, 0.03398214, 0.06700864, 0.1343169, 0.2037487, 0.2755217, 0.3499521, 0.4275523, 0.5095273, 0.6008439, 0.7294647, 0.8458134, 0.9922512, 1.089876", \
                    "0, 0.01850722, 0.04626805, 0.09221322, 0.1861141, 0.2829818, 0.383125, 0.4869733, 0.5952487, 0.7095889, 0.8368571, 1.016245, 1.178617, 1.383003, 1.519261", \
                    "0, 0.02427244, 0.06068109, 0.1215854, 0.2461323, 0.3746155, 0.5074438, 0.6451903, 0.7888043, 0.9404392, 1.10919, 1.347058, 1.562433, 1.833555, 2.014302", \
                    "0, 0.03010785, 0.07526962, 0.1511527, 0.3063456, 0.4664455, 0.6319638, 0.8036088, 0.9825625, 1.171495, 1.381717, 1.678091, 1.94642, 2.284314, 2.509576", \
                    "0, 0.04188331, 0.1047083, 0.2105597, 0.4270455, 0.6503824, 0.8812752, 1.120719, 1.370355, 1.633882, 1.927046, 2.340431, 2.714749, 3.186106, 3.500344");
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
            capacitance : 0.001740099;
            rise_capacitance : 0.001778455;
            fall_capacitance : 0.001701744;
            max_transition : 1.5;
            driver_waveform_rise : "buf_1_A_rise";
            driver_waveform_fall : "buf_1_A_fall";
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "A";
            max_capacitance : 0.1351159;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_buf_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5");
                    index_2("0.0005, 0.00132718, 0.002424995, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.02727923, 0.03461728, 0.04380311, 0.05271043, 0.09841205, 0.2178311, 0.534021, 1.373102", \
                    "0.03071138, 0.03796227, 0.04710085, 0.05601521, 0.1018471, 0.2214016, 0.5376366, 1.376732", \
                    "0.03562744, 0.04277362, 0.05182927, 0.06070548, 0.1066641, 0.2264239, 0.5427683, 1.381908", \
                    "0.0407767, 0.04801471, 0.05695579, 0.06574301, 0.1116685, 0.23167, 0.5481948, 1.387406", \
                    "0.04163248, 0.04971822, 0.05879067, 0.06749164, 0.1131454, 0.2332306, 0.5500161, 1.389325", \
                    "0.0356947, 0.04502477, 0.05471048, 0.06351814, 0.1089766, 0.2289392, 0.5458388, 1.385274", \
                    "0.02653973, 0.03692813, 0.04745449, 0.05658695, 0.1020718, 0.2219144, 0.5388364, 1.378376", \
                    "0.01378573, 0.02522835, 0.03671734, 0.04640885, 0.09222797, 0.2120367, 0.5289216, 1.368531", \
                    "-0.0005028528, 0.01186632, 0.02425363, 0.03458356, 0.08107059, 0.200925, 0.5177828, 1.357435", \
                    "-0.03209068, -0.0180377, -0.00400213, 0.007583224, 0.05621719, 0.1764715, 0.4933515, 1.33301");
                }
                rise_transition ("delay_buf_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5");
                    index_2("0.0005, 0.00132718, 0.002424995, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.01099206, 0.01996572, 0.03209435, 0.04420068, 0.1088982, 0.2798585, 0.734099, 1.93985", \
                    "0.01114739, 0.02005363, 0.03214352, 0.04433459, 0.1088196, 0.2799226, 0.7340968, 1.93985", \
                    "0.01160655, 0.02033091, 0.03229989, 0.04444634, 0.1089907, 0.2799165, 0.734104, 1.939851", \
                    "0.0130026, 0.02106853, 0.03266934, 0.04468621, 0.1090482, 0.2800656, 0.734101, 1.939848", \
                    "0.01645927, 0.02359542, 0.03408292, 0.04553139, 0.1092489, 0.2802458, 0.7342488, 1.939847", \
                    "0.01981317, 0.0269512, 0.03656637, 0.04717745, 0.1095436, 0.2803869, 0.7344234, 1.93992", \
                    "0.02256456, 0.03017207, 0.03942776, 0.04940965, 0.1102108, 0.2805468, 0.7345104, 1.940004", \
                    "0.025426, 0.0336247, 0.04286188, 0.05234136, 0.1110924, 0.2808092, 0.734613, 1.940088", \
                    "0.02811217, 0.03679905, 0.04625376, 0.05550578, 0.1125843, 0.2812276, 0.7346968, 1.940159", \
                    "0.03300714, 0.04270754, 0.05295357, 0.06233407, 0.1163766, 0.2825432, 0.7350887, 1.940272");
                }
                cell_fall ("delay_buf_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5");
                    index_2("0.0005, 0.00132718, 0.002424995, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.0347016, 0.03890521, 0.0433803, 0.04731246, 0.0654543, 0.1103361, 0.2286848, 0.5427218", \
                    "0.04072818, 0.0449048, 0.04937616, 0.05331441, 0.07148385, 0.1163834, 0.2347396, 0.5487814", \
                    "0.05325155, 0.05765908, 0.06227533, 0.06631716, 0.08479843, 0.1297952, 0.248147, 0.5621893", \
                    "0.0745216, 0.07960421, 0.08466065, 0.08895209, 0.1080092, 0.1533702, 0.2718674, 0.585868", \
                    "0.1089661, 0.1153093, 0.1215014, 0.1265037, 0.1468626, 0.1926426, 0.3113948, 0.6255291", \
                    "0.1404644, 0.1477147, 0.1548509, 0.1605706, 0.1826064, 0.2289602, 0.3476036, 0.6619677", \
                    "0.1686364, 0.1765304, 0.1843907, 0.1906986, 0.2144677, 0.2615278, 0.3800595, 0.6944594", \
                    "0.198995, 0.2074866, 0.2160228, 0.2229102, 0.2485856, 0.2967419, 0.4151791, 0.7295345", \
                    "0.2279603, 0.2369942, 0.2461099, 0.2535063, 0.2809856, 0.3304876, 0.4489888, 0.7631957", \
                    "0.2834692, 0.2933786, 0.3034868, 0.3117543, 0.3425666, 0.3953174, 0.5145063, 0.8284771");
                }
                fall_transition ("delay_buf_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5");
                    index_2("0.0005, 0.00132718, 0.002424995, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.007450422, 0.01069194, 0.01477749, 0.01877575, 0.04003143, 0.09863024, 0.2568558, 0.6772348", \
                    "0.007574424, 0.01078973, 0.01485429, 0.01883155, 0.04005054, 0.09862838, 0.2568502, 0.6772376", \
                    "0.008564633, 0.01168747, 0.01563499, 0.01954838, 0.04053645, 0.09876554, 0.2568652, 0.6772238", \
                    "0.01084427, 0.01398655, 0.01769512, 0.02139231, 0.04174828, 0.09947002, 0.2570589, 0.6772408", \
                    "0.01483696, 0.01860957, 0.02238062, 0.02579416, 0.04451025, 0.1005884, 0.2577798, 0.6775016", \
                    "0.01807918, 0.02242969, 0.0266407, 0.03013805, 0.04779957, 0.1018326, 0.2582118, 0.6779642", \
                    "0.02069934, 0.02548435, 0.03013536, 0.03388024, 0.05112799, 0.1031993, 0.2584468, 0.6783439", \
                    "0.02340853, 0.02853805, 0.03362944, 0.03766642, 0.05496918, 0.105091, 0.2587744, 0.6785554", \
                    "0.02589389, 0.03128885, 0.0367666, 0.04113956, 0.05879436, 0.1073529, 0.2592286, 0.6787181", \
                    "0.03050336, 0.03637571, 0.04250265, 0.04745167, 0.06633998, 0.1127532, 0.2608319, 0.6789542");
                }
            }
        }
    }
}
