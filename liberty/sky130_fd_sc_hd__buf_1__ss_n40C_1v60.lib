/* written by uvoc write from its own ngspice runs at ss_n40C_1v60 */
library ("sky130_fd_sc_hd__buf_1__ss_n40C_1v60") {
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
    nom_voltage : 1.6;
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40;
        voltage : 1.6;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_n40C_1v60";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);
    lu_table_template ("delay_buf_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.202365, 1.77477, 3.387385, 5");
        index_2("0.0005, 0.0013571, 0.00252026, 0.00368342, 0.0099975, 0.0271351, 0.07365, 0.1999");
    }
    lu_table_template ("waveform_buf_1") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.202365, 1.77477, 3.387385, 5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
    }
    normalized_driver_waveform ("waveform_buf_1") {
        driver_waveform_name : "buf_1_A_rise";
        index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.202365, 1.77477, 3.387385, 5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0003052536, 0.0007631341, 0.001511783, 0.002978787, 0.004437622, 0.005918814, 0.007446718, 0.009064005, 0.01080122, 0.01297879, 0.01738239, 0.02245019, 0.02926961, 0.03381588", \
                    "0, 0.0008117287, 0.002029322, 0.004040333, 0.008067904, 0.01215852, 0.01637619, 0.02076122, 0.02539226, 0.03033383, 0.0362406, 0.04596322, 0.05570759, 0.06813594, 0.07642151", \
                    "0, 0.002210152, 0.00552538, 0.01105367, 0.02228284, 0.0338214, 0.04576891, 0.05820706, 0.07131329, 0.08539544, 0.1016529, 0.1255871, 0.14746, 0.1740861, 0.1918369", \
                    "0, 0.006154126, 0.01538532, 0.03088911, 0.06254596, 0.09518326, 0.1289733, 0.1641746, 0.2011902, 0.2409042, 0.286153, 0.3496522, 0.4060018, 0.4758075, 0.5223446", \
                    "0, 0.01729562, 0.04323904, 0.08694465, 0.1762267, 0.2683012, 0.3636548, 0.4629925, 0.5674864, 0.6794564, 0.8061877, 0.9814078, 1.135237, 1.325688, 1.452654", \
                    "0, 0.03301115, 0.08252787, 0.1659475, 0.3363789, 0.5121684, 0.6942278, 0.8839016, 1.08341, 1.29716, 1.538744, 1.87136, 2.162413, 2.522609, 2.762741", \
                    "0, 0.04872479, 0.121812, 0.2449449, 0.4965258, 0.7560292, 1.024793, 1.304801, 1.599324, 1.914847, 2.271296, 2.761291, 3.189604, 3.719513, 4.072786", \
                    "0, 0.09299438, 0.232486, 0.4674983, 0.9476941, 1.443033, 1.956062, 2.490561, 3.052763, 3.655003, 4.335079, 5.268444, 6.083414, 7.091428, 7.763438", \
                    "0, 0.1372633, 0.3431582, 0.6900513, 1.398861, 2.130037, 2.887331, 3.676321, 4.5062, 5.395159, 6.398861, 7.775597, 8.977256, 10.46338, 11.45412");
    }
    normalized_driver_waveform ("waveform_buf_1") {
        driver_waveform_name : "buf_1_A_fall";
        index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.202365, 1.77477, 3.387385, 5");
        index_2("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
        values("0, 0.0004767433, 0.001191858, 0.002286298, 0.004283055, 0.006104911, 0.007801926, 0.009432874, 0.01102562, 0.0126235, 0.01428306, 0.01655005, 0.01883839, 0.02228601, 0.02458443", \
                    "0, 0.001417268, 0.003543169, 0.006690473, 0.01221814, 0.01717716, 0.02185973, 0.02640036, 0.03089895, 0.03546326, 0.04039084, 0.04701562, 0.05273422, 0.05991385, 0.06470027", \
                    "0, 0.003762403, 0.009406006, 0.01732041, 0.03110538, 0.0439431, 0.05654085, 0.06921487, 0.08216106, 0.09565014, 0.1104755, 0.1308067, 0.1480748, 0.1697209, 0.1841517", \
                    "0, 0.008521463, 0.02130366, 0.03968175, 0.07410221, 0.1084888, 0.1435503, 0.1794961, 0.2165586, 0.2552625, 0.2977092, 0.3551656, 0.4052404, 0.4669414, 0.5080754", \
                    "0, 0.019861, 0.04965251, 0.09671236, 0.1914232, 0.2880864, 0.3869514, 0.4883682, 0.5929417, 0.7020902, 0.8213842, 0.9824363, 1.123553, 1.298333, 1.414852", \
                    "0, 0.03588803, 0.08972007, 0.1788044, 0.3595397, 0.5440576, 0.7327936, 0.926407, 1.12605, 1.334391, 1.561905, 1.869018, 2.13834, 2.472037, 2.694502", \
                    "0, 0.05238168, 0.1309542, 0.2623986, 0.5291786, 0.8015496, 1.080154, 1.365958, 1.660664, 1.968199, 2.303949, 2.757109, 3.1546, 3.647236, 3.97566", \
                    "0, 0.09960241, 0.249006, 0.4998788, 1.009071, 1.528949, 2.060731, 2.606265, 3.168795, 3.755777, 4.396456, 5.261091, 6.019678, 6.959979, 7.586847", \
                    "0, 0.1470016, 0.3675039, 0.7378076, 1.489412, 2.256796, 3.041758, 3.847021, 4.677373, 5.543804, 6.489412, 7.765536, 8.885217, 10.27317, 11.19848");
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
            capacitance : 0.001413211;
            rise_capacitance : 0.001548219;
            fall_capacitance : 0.001278203;
            max_transition : 5;
            driver_waveform_rise : "buf_1_A_rise";
            driver_waveform_fall : "buf_1_A_fall";
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "A";
            max_capacitance : 0.05996767;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_buf_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.202365, 1.77477, 3.387385, 5");
                    index_2("0.0005, 0.0013571, 0.00252026, 0.00368342, 0.0099975, 0.0271351, 0.07365, 0.1999");
                    values("0.05787743, 0.07533946, 0.09786623, 0.1198019, 0.2360408, 0.5488248, 1.397266, 3.700175", \
                    "0.06747409, 0.08476944, 0.1072417, 0.1292406, 0.2458848, 0.5588687, 1.407294, 3.710165", \
                    "0.08918357, 0.1063915, 0.1287987, 0.1507946, 0.2677499, 0.5812698, 1.429875, 3.732753", \
                    "0.1335632, 0.1506761, 0.1729707, 0.1949381, 0.3121139, 0.6261892, 1.475249, 3.778276", \
                    "0.2190506, 0.2364539, 0.2585943, 0.2803931, 0.3973646, 0.7119465, 1.561586, 3.864923", \
                    "0.3049269, 0.3233944, 0.3456664, 0.36734, 0.4838399, 0.7982276, 1.648353, 3.951954", \
                    "0.3716047, 0.3917403, 0.4145059, 0.4361689, 0.5522453, 0.866308, 1.716511, 4.020378", \
                    "0.5063861, 0.5327779, 0.558939, 0.581489, 0.6967615, 1.009759, 1.859504, 4.16374", \
                    "0.5944203, 0.6270837, 0.6584077, 0.6836306, 0.7997467, 1.111419, 1.960391, 4.264524");
                }
                rise_transition ("delay_buf_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.202365, 1.77477, 3.387385, 5");
                    index_2("0.0005, 0.0013571, 0.00252026, 0.00368342, 0.0099975, 0.0271351, 0.07365, 0.1999");
                    values("0.02451083, 0.04574979, 0.07458418, 0.1034972, 0.2601242, 0.6853269, 1.839499, 4.972229", \
                    "0.02455868, 0.04576624, 0.07458358, 0.1034935, 0.260134, 0.6853253, 1.8395, 4.972229", \
                    "0.02491756, 0.04601027, 0.07484887, 0.1036923, 0.2601346, 0.6853232, 1.839501, 4.97223", \
                    "0.02572139, 0.04667724, 0.07546728, 0.1042218, 0.260631, 0.6853975, 1.839499, 4.97223", \
                    "0.02860742, 0.04832519, 0.07648624, 0.1050626, 0.2614102, 0.6861694, 1.839676, 4.972229", \
                    "0.03429143, 0.05207855, 0.07864346, 0.1063335, 0.2619348, 0.6867569, 1.840243, 4.972296", \
                    "0.04060023, 0.05698765, 0.08175482, 0.1084693, 0.2624303, 0.6871104, 1.840684, 4.972508", \
                    "0.05927788, 0.0748085, 0.09530895, 0.1182424, 0.2647024, 0.6880166, 1.841442, 4.973213", \
                    "0.07743372, 0.09467863, 0.1140435, 0.1338618, 0.2690912, 0.6889504, 1.841987, 4.973763");
                }
                cell_fall ("delay_buf_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.202365, 1.77477, 3.387385, 5");
                    index_2("0.0005, 0.0013571, 0.00252026, 0.00368342, 0.0099975, 0.0271351, 0.07365, 0.1999");
                    values("0.07908849, 0.08709274, 0.09563434, 0.1031385, 0.1390287, 0.2311137, 0.4799801, 1.155296", \
                    "0.09038443, 0.09834095, 0.1068759, 0.1143867, 0.150293, 0.2423788, 0.4912371, 1.166555", \
                    "0.1287867, 0.1367135, 0.145277, 0.1528286, 0.1888358, 0.2809586, 0.529824, 1.205139", \
                    "0.2233276, 0.2320112, 0.241118, 0.2490391, 0.2859684, 0.3785636, 0.6273781, 1.302668", \
                    "0.4379501, 0.449017, 0.4599223, 0.4688819, 0.5079853, 0.6012809, 0.8506229, 1.525903", \
                    "0.6925783, 0.7061755, 0.7194299, 0.7300499, 0.7726549, 0.8671935, 1.116505, 1.792261", \
                    "0.9248948, 0.9405087, 0.9555601, 0.9675254, 1.013711, 1.109548, 1.35874, 2.034415", \
                    "1.512261, 1.533236, 1.553207, 1.568867, 1.627058, 1.729768, 1.978197, 2.653463", \
                    "2.043422, 2.068871, 2.092902, 2.1116, 2.180331, 2.293729, 2.542664, 3.216676");
                }
                fall_transition ("delay_buf_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.202365, 1.77477, 3.387385, 5");
                    index_2("0.0005, 0.0013571, 0.00252026, 0.00368342, 0.0099975, 0.0271351, 0.07365, 0.1999");
                    values("0.0133791, 0.01945032, 0.02733725, 0.03503472, 0.0768445, 0.1943844, 0.5175773, 1.395365", \
                    "0.01338875, 0.01948206, 0.0273523, 0.03504422, 0.07682627, 0.194388, 0.5175673, 1.395358", \
                    "0.01356849, 0.01965194, 0.02746856, 0.03512656, 0.07685099, 0.1943547, 0.5175528, 1.395358", \
                    "0.01639583, 0.02223003, 0.02977522, 0.0372462, 0.07834491, 0.1949354, 0.5175789, 1.395362", \
                    "0.02385358, 0.02990104, 0.03704642, 0.04386845, 0.08239447, 0.1966608, 0.518611, 1.39553", \
                    "0.03205574, 0.03902935, 0.04667869, 0.05345688, 0.08919352, 0.1993812, 0.5196432, 1.396389", \
                    "0.03932754, 0.0466628, 0.05475125, 0.0617398, 0.0959102, 0.2019832, 0.5204088, 1.397179", \
                    "0.059895, 0.06842841, 0.0778001, 0.08587314, 0.1199977, 0.2135849, 0.5224451, 1.398523", \
                    "0.07860919, 0.08793885, 0.09835549, 0.1073113, 0.1444099, 0.2304839, 0.5260094, 1.399405");
                }
            }
        }
    }
}
