/*
 * Kipin Liberty library kipin_sky130_fd_sc_hdll__tt_025C_1v80
 * Header from the kit's $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (section 4.3), with corner tt_025C_1v80: 1.8 V, 25 C, process section tt.
 * Measured on the plain netlists of sky130_fd_sc_hdll (section 2.4) by Kipin's ngspice runs; 3 cells.
 * Made by: python -m kipin.liberty.merge build
 * Commit: 0f3a2671b902
 */
library ("kipin_sky130_fd_sc_hdll__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 0.75;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_fanout_load : 1;
    default_max_transition : 1.5;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    /* corner tt_025C_1v80: process section tt of the model library */
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    lu_table_template ("kipin_delay_12x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }


/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=buf_1 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 0f3a2671b902 */
cell ("sky130_fd_sc_hdll__buf_1") {
    area : 5.0048;
    pg_pin ("VGND") {
        pg_type : "primary_ground";
        related_bias_pin : "VNB";
        voltage_name : "VGND";
    }
    pg_pin ("VNB") {
        pg_type : "pwell";
        physical_connection : "device_layer";
        voltage_name : "VNB";
    }
    pg_pin ("VPB") {
        pg_type : "nwell";
        physical_connection : "device_layer";
        voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
        pg_type : "primary_power";
        related_bias_pin : "VPB";
        voltage_name : "VPWR";
    }
    pin ("A") {
        direction : "input";
        capacitance : 0.00155383;
        rise_capacitance : 0.00169115;
        fall_capacitance : 0.00141652;
        rise_capacitance_range (0.00149289, 0.00170696);
        fall_capacitance_range (0.00131024, 0.00141652);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("X") {
        direction : "output";
        function : "(A)";
        max_capacitance : 0.16;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
        timing () {
            related_pin : "A";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            cell_rise ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0367836, 0.0412415, 0.0484961, 0.0601899, 0.0807249, 0.117184, 0.18051, 0.288869, 0.487428, 0.848503, 1.4802", \
                    "0.0386098, 0.0430518, 0.0502795, 0.0619616, 0.0824866, 0.11898, 0.182322, 0.290707, 0.489245, 0.850256, 1.48216", \
                    "0.0421262, 0.0465161, 0.0536716, 0.0653104, 0.085893, 0.122461, 0.185875, 0.294275, 0.492858, 0.853957, 1.48558", \
                    "0.0475837, 0.051892, 0.0589704, 0.0705671, 0.0911409, 0.127804, 0.191323, 0.299781, 0.498377, 0.859449, 1.49124", \
                    "0.0548165, 0.0591174, 0.0661559, 0.0777145, 0.0983706, 0.135106, 0.198728, 0.307229, 0.505882, 0.867018, 1.49868", \
                    "0.0637531, 0.0681269, 0.0752545, 0.0869382, 0.107501, 0.144273, 0.20796, 0.316405, 0.515139, 0.876375, 1.50815", \
                    "0.0732082, 0.0776543, 0.0848096, 0.096436, 0.117209, 0.154114, 0.217835, 0.326445, 0.5252, 0.886263, 1.51815", \
                    "0.0848258, 0.0894856, 0.0967771, 0.108415, 0.129106, 0.166073, 0.230051, 0.338752, 0.537594, 0.898404, 1.52998", \
                    "0.0963784, 0.101456, 0.109074, 0.120855, 0.141492, 0.178356, 0.242361, 0.351262, 0.550115, 0.910878, 1.54286", \
                    "0.10481, 0.110473, 0.118606, 0.130676, 0.151347, 0.188119, 0.252045, 0.361163, 0.560246, 0.921004, 1.55294", \
                    "0.111229, 0.117698, 0.126692, 0.139347, 0.160208, 0.196897, 0.260733, 0.369795, 0.569086, 0.930002, 1.56168", \
                    "0.114188, 0.121848, 0.132347, 0.146365, 0.167887, 0.204602, 0.268303, 0.377313, 0.57654, 0.937815, 1.56974");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0473069, 0.0504898, 0.0552362, 0.0621284, 0.0731717, 0.0914657, 0.122368, 0.17498, 0.271067, 0.445827, 0.751765", \
                    "0.0492937, 0.0524701, 0.0572093, 0.0640992, 0.0751026, 0.0934119, 0.124313, 0.176919, 0.273021, 0.44787, 0.753575", \
                    "0.0534449, 0.0566127, 0.0613323, 0.0682105, 0.0792066, 0.0975116, 0.128421, 0.181052, 0.277139, 0.451921, 0.757886", \
                    "0.0602599, 0.0633938, 0.0680911, 0.0749626, 0.0859699, 0.104294, 0.135218, 0.187833, 0.283931, 0.458721, 0.764592", \
                    "0.0707633, 0.073881, 0.0785557, 0.0854228, 0.0964857, 0.114845, 0.145799, 0.198398, 0.294519, 0.469352, 0.775274", \
                    "0.0879091, 0.091036, 0.095729, 0.102638, 0.11375, 0.132175, 0.163186, 0.215818, 0.311976, 0.486874, 0.792657", \
                    "0.108294, 0.111611, 0.116572, 0.123834, 0.135343, 0.153982, 0.185054, 0.2378, 0.333956, 0.50877, 0.814707", \
                    "0.137023, 0.140671, 0.145952, 0.153529, 0.165452, 0.184733, 0.21642, 0.269211, 0.365358, 0.540145, 0.845913", \
                    "0.17191, 0.176137, 0.18203, 0.190133, 0.202532, 0.222225, 0.254151, 0.307576, 0.403936, 0.578866, 0.884736", \
                    "0.20572, 0.210514, 0.217137, 0.225969, 0.238963, 0.259132, 0.291298, 0.344793, 0.441811, 0.616544, 0.922389", \
                    "0.245535, 0.250958, 0.258451, 0.268307, 0.282223, 0.303044, 0.335593, 0.389105, 0.485967, 0.661689, 0.967181", \
                    "0.304038, 0.310286, 0.318931, 0.330268, 0.345837, 0.367901, 0.40116, 0.454849, 0.551507, 0.727421, 1.03362");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0182084, 0.0248133, 0.0365811, 0.0568626, 0.0942435, 0.162153, 0.281021, 0.484898, 0.858357, 1.53805, 2.72703", \
                    "0.0182068, 0.0248592, 0.0365825, 0.0568639, 0.0942803, 0.162183, 0.281009, 0.48501, 0.858414, 1.53815, 2.72647", \
                    "0.0182057, 0.0248158, 0.0365879, 0.0568673, 0.0942739, 0.162172, 0.281021, 0.484856, 0.858335, 1.53789, 2.72691", \
                    "0.0182728, 0.024856, 0.0366111, 0.0568635, 0.0942797, 0.162175, 0.281021, 0.485004, 0.858405, 1.53815, 2.727", \
                    "0.0187665, 0.0251808, 0.0367641, 0.0569053, 0.0942807, 0.162169, 0.281022, 0.484975, 0.858391, 1.53806, 2.72689", \
                    "0.0194976, 0.0260172, 0.0375309, 0.0574602, 0.0945041, 0.16218, 0.280995, 0.48489, 0.858349, 1.53753, 2.72651", \
                    "0.0207359, 0.0268097, 0.0380672, 0.05796, 0.0950013, 0.162601, 0.281085, 0.485016, 0.858397, 1.53804, 2.72701", \
                    "0.0226185, 0.0285094, 0.0392976, 0.0586138, 0.0954499, 0.163171, 0.281665, 0.485218, 0.858376, 1.53771, 2.7269", \
                    "0.0259881, 0.0314288, 0.0414939, 0.0599355, 0.0959978, 0.163409, 0.282175, 0.485677, 0.858619, 1.53803, 2.7265", \
                    "0.0298045, 0.0350487, 0.0444512, 0.0618796, 0.0969557, 0.163682, 0.282358, 0.486211, 0.859132, 1.53768, 2.7268", \
                    "0.034507, 0.0399466, 0.0488898, 0.0650753, 0.0985561, 0.164347, 0.28257, 0.486511, 0.859509, 1.53868, 2.72715", \
                    "0.0414762, 0.0474714, 0.0564369, 0.0714493, 0.102396, 0.165984, 0.283143, 0.486631, 0.859947, 1.53888, 2.72707");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0129276, 0.0161591, 0.0215514, 0.0304809, 0.046608, 0.076067, 0.12888, 0.221144, 0.390038, 0.698065, 1.23863", \
                    "0.0129239, 0.016165, 0.0215242, 0.030397, 0.0467533, 0.0761374, 0.128825, 0.221005, 0.389936, 0.69852, 1.23685", \
                    "0.012932, 0.0161725, 0.0215358, 0.0304124, 0.0466229, 0.0760719, 0.128881, 0.221136, 0.390064, 0.698272, 1.23864", \
                    "0.01295, 0.0161953, 0.0215973, 0.0304458, 0.0466535, 0.0761183, 0.128878, 0.221127, 0.390004, 0.698328, 1.23844", \
                    "0.0129895, 0.0162602, 0.0216301, 0.0305038, 0.0466957, 0.0760976, 0.128883, 0.221119, 0.390071, 0.698779, 1.23843", \
                    "0.0135911, 0.0167604, 0.0220359, 0.0308043, 0.0468493, 0.0761775, 0.12892, 0.220901, 0.389855, 0.698939, 1.23782", \
                    "0.0153843, 0.0185668, 0.0238994, 0.0326008, 0.0483506, 0.0770215, 0.129155, 0.221205, 0.389951, 0.698764, 1.23842", \
                    "0.0183319, 0.0213382, 0.0263766, 0.0348705, 0.0507823, 0.079509, 0.130863, 0.221784, 0.389966, 0.698897, 1.23678", \
                    "0.0225718, 0.0256292, 0.0303644, 0.0383231, 0.0532998, 0.0815275, 0.132943, 0.223526, 0.391087, 0.699013, 1.23872", \
                    "0.0267757, 0.0301171, 0.0349261, 0.0424588, 0.0566458, 0.0839407, 0.134216, 0.225166, 0.392364, 0.699443, 1.23868", \
                    "0.0316202, 0.0354104, 0.0406158, 0.0479955, 0.0613394, 0.0874335, 0.13634, 0.225916, 0.393719, 0.701138, 1.23908", \
                    "0.0383581, 0.0426963, 0.0485735, 0.0565035, 0.0691983, 0.0932733, 0.140209, 0.227689, 0.394188, 0.701796, 1.24108");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=inv_2 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 0f3a2671b902 */
cell ("sky130_fd_sc_hdll__inv_2") {
    area : 5.0048;
    pg_pin ("VGND") {
        pg_type : "primary_ground";
        related_bias_pin : "VNB";
        voltage_name : "VGND";
    }
    pg_pin ("VNB") {
        pg_type : "pwell";
        physical_connection : "device_layer";
        voltage_name : "VNB";
    }
    pg_pin ("VPB") {
        pg_type : "nwell";
        physical_connection : "device_layer";
        voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
        pg_type : "primary_power";
        related_bias_pin : "VPB";
        voltage_name : "VPWR";
    }
    pin ("A") {
        direction : "input";
        capacitance : 0.00390641;
        rise_capacitance : 0.00420941;
        fall_capacitance : 0.00360341;
        rise_capacitance_range (0.00392184, 0.0042966);
        fall_capacitance_range (0.00334926, 0.00360341);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A)";
        max_capacitance : 0.32;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.0161588, 0.0194364, 0.0248698, 0.0336607, 0.0492218, 0.0769194, 0.125027, 0.207274, 0.357924, 0.631771, 1.11088", \
                    "0.018281, 0.0214746, 0.0268412, 0.0356661, 0.0513354, 0.0791552, 0.127365, 0.209713, 0.360355, 0.634231, 1.1134", \
                    "0.022748, 0.0257758, 0.0310247, 0.0397833, 0.0554604, 0.0834015, 0.131743, 0.21418, 0.364902, 0.638845, 1.11808", \
                    "0.0295252, 0.0328041, 0.037906, 0.0465365, 0.0621307, 0.0901238, 0.138574, 0.221092, 0.371927, 0.646004, 1.12529", \
                    "0.0373661, 0.0418953, 0.0483296, 0.0570491, 0.072517, 0.100465, 0.14896, 0.231558, 0.382472, 0.656643, 1.13594", \
                    "0.0478733, 0.0539488, 0.0625284, 0.0740254, 0.0902369, 0.118041, 0.166495, 0.24909, 0.40012, 0.674324, 1.15372", \
                    "0.0596713, 0.0676074, 0.0787789, 0.0936648, 0.114261, 0.142992, 0.191321, 0.2739, 0.42501, 0.699259, 1.1786", \
                    "0.0758994, 0.0864417, 0.101337, 0.121194, 0.148502, 0.184921, 0.234261, 0.316688, 0.467783, 0.74209, 1.22154", \
                    "0.0956734, 0.109236, 0.128617, 0.154633, 0.190495, 0.238033, 0.298319, 0.381309, 0.532254, 0.806413, 1.28612", \
                    "0.115421, 0.131682, 0.1552, 0.187112, 0.231417, 0.290234, 0.364405, 0.456935, 0.607746, 0.881749, 1.36135", \
                    "0.139709, 0.158866, 0.18689, 0.225434, 0.279584, 0.351929, 0.443091, 0.555828, 0.71222, 0.986036, 1.46538", \
                    "0.177339, 0.200306, 0.234267, 0.281702, 0.349532, 0.441428, 0.557903, 0.701519, 0.89064, 1.16614, 1.64527");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.0103024, 0.0119353, 0.0146154, 0.0189601, 0.0266801, 0.0404435, 0.0644149, 0.10549, 0.18058, 0.317388, 0.556556", \
                    "0.0120918, 0.0137243, 0.0164306, 0.020842, 0.0286093, 0.0424174, 0.0664212, 0.107473, 0.182628, 0.31929, 0.55832", \
                    "0.0150763, 0.0171307, 0.0200255, 0.0244575, 0.0322582, 0.0461337, 0.0701843, 0.111293, 0.186431, 0.323077, 0.562246", \
                    "0.0181808, 0.0208794, 0.024781, 0.0301092, 0.0380047, 0.0519443, 0.0760405, 0.117141, 0.192281, 0.329053, 0.568251", \
                    "0.0214255, 0.0249067, 0.0299621, 0.0368405, 0.0465649, 0.0607486, 0.0848684, 0.125889, 0.201118, 0.33791, 0.577066", \
                    "0.0249728, 0.0295286, 0.0361118, 0.0451092, 0.0577968, 0.0752575, 0.0996849, 0.140627, 0.215861, 0.352746, 0.592014", \
                    "0.0279397, 0.0337375, 0.0420908, 0.0534972, 0.0695982, 0.0916707, 0.12047, 0.161589, 0.236742, 0.373425, 0.612453", \
                    "0.0302724, 0.0378162, 0.04867, 0.0634849, 0.0843776, 0.11293, 0.150045, 0.197513, 0.272599, 0.409258, 0.648212", \
                    "0.0304513, 0.040124, 0.0540489, 0.0730362, 0.099823, 0.13634, 0.183713, 0.243954, 0.326729, 0.462962, 0.702105", \
                    "0.0279844, 0.0397306, 0.0566412, 0.0797062, 0.112275, 0.156616, 0.214065, 0.287011, 0.386253, 0.526022, 0.76464", \
                    "0.0219592, 0.0361123, 0.0565101, 0.0843565, 0.123713, 0.177349, 0.246774, 0.334777, 0.454044, 0.613078, 0.851681", \
                    "0.00758777, 0.0251452, 0.0505077, 0.0852146, 0.134372, 0.201474, 0.288395, 0.398478, 0.54706, 0.744533, 1.00201");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.0147103, 0.0197939, 0.0288604, 0.0444413, 0.0730227, 0.124751, 0.215317, 0.370872, 0.655537, 1.17369, 2.07997", \
                    "0.0147048, 0.019853, 0.0289087, 0.044447, 0.0730086, 0.124749, 0.2153, 0.370855, 0.655467, 1.17311, 2.07958", \
                    "0.0149284, 0.019793, 0.0288755, 0.0444468, 0.073002, 0.124746, 0.215288, 0.370804, 0.655483, 1.1732, 2.07934", \
                    "0.0182518, 0.0221357, 0.0296921, 0.044443, 0.0730186, 0.124751, 0.2153, 0.370672, 0.655537, 1.1737, 2.07969", \
                    "0.0249145, 0.0284714, 0.0344527, 0.046876, 0.0731341, 0.124726, 0.215308, 0.370817, 0.65546, 1.17372, 2.07938", \
                    "0.0325388, 0.0378639, 0.0453716, 0.0555113, 0.0779342, 0.125169, 0.215308, 0.370869, 0.6554, 1.17369, 2.0797", \
                    "0.0424791, 0.0488266, 0.0580876, 0.0708165, 0.0899541, 0.131329, 0.215646, 0.370635, 0.65552, 1.17323, 2.07985", \
                    "0.0568899, 0.0653999, 0.0772537, 0.0931387, 0.116038, 0.151021, 0.224716, 0.371292, 0.655551, 1.17357, 2.07991", \
                    "0.0746285, 0.0859862, 0.101638, 0.122171, 0.150551, 0.190031, 0.252292, 0.382731, 0.655447, 1.17316, 2.0791", \
                    "0.0919064, 0.106027, 0.125724, 0.151362, 0.186122, 0.232698, 0.295444, 0.410391, 0.662379, 1.17315, 2.07903", \
                    "0.112514, 0.129651, 0.154022, 0.1861, 0.22922, 0.285549, 0.35863, 0.463254, 0.690316, 1.17586, 2.08003", \
                    "0.143606, 0.164537, 0.19509, 0.236393, 0.292591, 0.364999, 0.455549, 0.572753, 0.768585, 1.20556, 2.08015");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.0064669, 0.00874004, 0.0129987, 0.0201776, 0.0333839, 0.0572119, 0.0991167, 0.171224, 0.302495, 0.54292, 0.962544", \
                    "0.00658809, 0.00869947, 0.0129504, 0.0201378, 0.0333877, 0.0572463, 0.0991335, 0.171063, 0.302692, 0.542841, 0.962421", \
                    "0.00901968, 0.0106246, 0.0139699, 0.0203634, 0.0333868, 0.0572314, 0.0991278, 0.171009, 0.302705, 0.542763, 0.962206", \
                    "0.0120049, 0.0143965, 0.0178853, 0.0231102, 0.0343346, 0.0572592, 0.0990579, 0.171197, 0.302547, 0.542327, 0.961596", \
                    "0.0162771, 0.019226, 0.0235471, 0.0295552, 0.0390119, 0.0593183, 0.0990656, 0.171096, 0.302652, 0.54229, 0.961874", \
                    "0.022537, 0.0263295, 0.0318132, 0.0392665, 0.0501733, 0.0672792, 0.102564, 0.171141, 0.302628, 0.54294, 0.962533", \
                    "0.0302073, 0.0349965, 0.0418582, 0.0511172, 0.0644797, 0.0832722, 0.113307, 0.175667, 0.302658, 0.542653, 0.962403", \
                    "0.0415871, 0.0479207, 0.0567943, 0.0686761, 0.0855051, 0.108857, 0.140433, 0.192923, 0.307742, 0.542938, 0.962433", \
                    "0.0565625, 0.0647305, 0.0761384, 0.091351, 0.112614, 0.14168, 0.180373, 0.232509, 0.331134, 0.547306, 0.962502", \
                    "0.0722351, 0.0821888, 0.0961088, 0.114601, 0.140318, 0.175213, 0.221103, 0.281948, 0.372336, 0.568495, 0.963938", \
                    "0.0919774, 0.104032, 0.12092, 0.143365, 0.174481, 0.216381, 0.27098, 0.34243, 0.441948, 0.614503, 0.982075", \
                    "0.122849, 0.137956, 0.159194, 0.187441, 0.226484, 0.278859, 0.346514, 0.433631, 0.553891, 0.723447, 1.0438");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=nand2_1 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 0f3a2671b902 */
cell ("sky130_fd_sc_hdll__nand2_1") {
    area : 5.0048;
    pg_pin ("VGND") {
        pg_type : "primary_ground";
        related_bias_pin : "VNB";
        voltage_name : "VGND";
    }
    pg_pin ("VNB") {
        pg_type : "pwell";
        physical_connection : "device_layer";
        voltage_name : "VNB";
    }
    pg_pin ("VPB") {
        pg_type : "nwell";
        physical_connection : "device_layer";
        voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
        pg_type : "primary_power";
        related_bias_pin : "VPB";
        voltage_name : "VPWR";
    }
    pin ("A") {
        direction : "input";
        capacitance : 0.00189336;
        rise_capacitance : 0.00195858;
        fall_capacitance : 0.00182815;
        rise_capacitance_range (0.00193042, 0.00211812);
        fall_capacitance_range (0.00126375, 0.00182815);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.00200513;
        rise_capacitance : 0.00216768;
        fall_capacitance : 0.00184258;
        rise_capacitance_range (0.00204293, 0.00216768);
        fall_capacitance_range (0.00163199, 0.00184258);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A) | (!B)";
        max_capacitance : 0.16;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0186043, 0.0219637, 0.0274335, 0.0362634, 0.0518177, 0.0795324, 0.12763, 0.209944, 0.360537, 0.634439, 1.11364", \
                    "0.0205911, 0.0238828, 0.0293673, 0.038302, 0.0540126, 0.0818389, 0.130043, 0.212394, 0.363033, 0.637015, 1.11622", \
                    "0.0248305, 0.02798, 0.0333624, 0.0423063, 0.0581096, 0.0861238, 0.13446, 0.216934, 0.367634, 0.641545, 1.12074", \
                    "0.0317732, 0.0347915, 0.0400363, 0.0488671, 0.0646954, 0.0928347, 0.141334, 0.223896, 0.374691, 0.648721, 1.12796", \
                    "0.0403086, 0.0444503, 0.0504914, 0.0591662, 0.0748952, 0.103056, 0.151693, 0.234348, 0.385265, 0.659353, 1.13855", \
                    "0.0517146, 0.0572403, 0.0652747, 0.0763143, 0.0923678, 0.120436, 0.169114, 0.251923, 0.402978, 0.677231, 1.15662", \
                    "0.064597, 0.071784, 0.0822083, 0.096451, 0.116521, 0.145166, 0.193771, 0.276613, 0.427788, 0.702149, 1.1815", \
                    "0.0823285, 0.0918829, 0.105772, 0.124721, 0.151271, 0.187148, 0.236466, 0.319203, 0.470458, 0.744944, 1.22435", \
                    "0.103773, 0.116143, 0.134258, 0.159093, 0.193924, 0.240695, 0.300463, 0.383619, 0.534804, 0.809139, 1.28894", \
                    "0.124907, 0.139841, 0.161914, 0.192443, 0.235496, 0.293341, 0.366828, 0.459016, 0.610115, 0.88441, 1.36418", \
                    "0.150521, 0.168249, 0.194698, 0.231691, 0.284388, 0.355542, 0.445862, 0.558029, 0.71438, 0.988386, 1.46809", \
                    "0.189536, 0.210987, 0.243276, 0.289035, 0.35523, 0.445719, 0.561149, 0.704091, 0.892722, 1.16851, 1.64775");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0169817, 0.0196197, 0.0240105, 0.0312196, 0.0440864, 0.0671133, 0.107227, 0.175919, 0.301674, 0.53035, 0.930515", \
                    "0.0183197, 0.0209975, 0.0254686, 0.0327916, 0.0457382, 0.0688579, 0.109021, 0.177741, 0.303501, 0.532274, 0.932476", \
                    "0.0213406, 0.0239935, 0.028497, 0.035905, 0.0489521, 0.0722017, 0.112451, 0.181212, 0.307028, 0.535699, 0.935831", \
                    "0.0257086, 0.0288757, 0.0335555, 0.0409568, 0.0541101, 0.0774654, 0.117819, 0.186585, 0.312425, 0.541197, 0.941365", \
                    "0.0303774, 0.0343441, 0.0403386, 0.0488365, 0.0620333, 0.0854677, 0.125916, 0.194688, 0.320624, 0.54941, 0.949531", \
                    "0.0357926, 0.0408788, 0.0485311, 0.0593813, 0.075283, 0.099021, 0.139516, 0.208366, 0.334377, 0.563224, 0.963482", \
                    "0.0408003, 0.0471895, 0.0567478, 0.0702928, 0.0900779, 0.118078, 0.158771, 0.227642, 0.353677, 0.58258, 0.982789", \
                    "0.0458653, 0.0540556, 0.0663014, 0.0836266, 0.108886, 0.144413, 0.192005, 0.260967, 0.386928, 0.615705, 1.01602", \
                    "0.0492978, 0.0596317, 0.0751228, 0.0970374, 0.128971, 0.173751, 0.233378, 0.311421, 0.437093, 0.6654, 1.06594", \
                    "0.0500182, 0.0624064, 0.0809845, 0.107302, 0.145702, 0.199511, 0.270971, 0.363898, 0.496032, 0.724183, 1.12418", \
                    "0.0478352, 0.0625809, 0.0847071, 0.1161, 0.162013, 0.226411, 0.311847, 0.42264, 0.576102, 0.805536, 1.20485", \
                    "0.0392736, 0.0573301, 0.0844508, 0.122992, 0.179516, 0.259063, 0.364721, 0.501461, 0.689823, 0.946658, 1.34492");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0179095, 0.0230946, 0.0321592, 0.0477358, 0.0763139, 0.128034, 0.218604, 0.374102, 0.658826, 1.17735, 2.08387", \
                    "0.0179062, 0.0230948, 0.0321594, 0.0477358, 0.0762299, 0.128001, 0.218589, 0.374219, 0.658725, 1.17729, 2.08395", \
                    "0.0179521, 0.0230934, 0.0321595, 0.0476992, 0.0762918, 0.128026, 0.218607, 0.374033, 0.658841, 1.17716, 2.08341", \
                    "0.0204764, 0.0245668, 0.0325941, 0.0477189, 0.0762718, 0.128021, 0.218608, 0.374201, 0.658757, 1.17736, 2.08374", \
                    "0.0273041, 0.0302237, 0.0366109, 0.0495303, 0.0762306, 0.127987, 0.218607, 0.374236, 0.658691, 1.17729, 2.08319", \
                    "0.0359116, 0.0405782, 0.0474571, 0.0575576, 0.0803055, 0.128324, 0.218604, 0.37419, 0.658777, 1.17733, 2.08407", \
                    "0.0466718, 0.052379, 0.0608977, 0.0729597, 0.0920417, 0.133949, 0.218741, 0.374082, 0.658835, 1.17741, 2.08344", \
                    "0.0627215, 0.070183, 0.0809556, 0.0959723, 0.118092, 0.152992, 0.22734, 0.374511, 0.658791, 1.17726, 2.08321", \
                    "0.0826336, 0.09255, 0.106763, 0.125984, 0.153335, 0.191936, 0.254415, 0.385151, 0.658853, 1.17741, 2.08404", \
                    "0.102102, 0.114523, 0.132384, 0.156347, 0.189697, 0.235202, 0.297297, 0.412712, 0.66534, 1.17721, 2.08401", \
                    "0.125241, 0.140478, 0.162665, 0.192646, 0.233912, 0.28876, 0.360871, 0.465361, 0.692782, 1.17854, 2.08363", \
                    "0.159825, 0.178685, 0.206763, 0.245489, 0.299174, 0.369522, 0.458642, 0.574868, 0.770698, 1.20883, 2.08324");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0145849, 0.0186623, 0.0257636, 0.0379925, 0.0604504, 0.100946, 0.17187, 0.293721, 0.516972, 0.92383, 1.63481", \
                    "0.0145572, 0.0186365, 0.0257725, 0.0379654, 0.0603129, 0.10096, 0.171908, 0.294019, 0.516905, 0.923659, 1.63424", \
                    "0.0150261, 0.0187481, 0.0257639, 0.0379546, 0.0603042, 0.100927, 0.17191, 0.293815, 0.516972, 0.923667, 1.63435", \
                    "0.0186119, 0.021606, 0.0273966, 0.0384154, 0.060464, 0.100963, 0.171904, 0.294079, 0.51685, 0.923892, 1.63478", \
                    "0.0232271, 0.0272559, 0.0332455, 0.0424348, 0.0618708, 0.100917, 0.171904, 0.294096, 0.516797, 0.923874, 1.6343", \
                    "0.0303155, 0.034989, 0.0421734, 0.0529056, 0.0696875, 0.10426, 0.171927, 0.294072, 0.516852, 0.923252, 1.63495", \
                    "0.0393093, 0.0450441, 0.0534954, 0.0657862, 0.0847072, 0.115117, 0.176355, 0.294003, 0.516923, 0.9235, 1.63486", \
                    "0.0527083, 0.0599444, 0.0705932, 0.0855534, 0.108082, 0.141262, 0.194296, 0.300772, 0.516965, 0.92344, 1.63496", \
                    "0.0698831, 0.0790803, 0.0925559, 0.111245, 0.138562, 0.177743, 0.233453, 0.326077, 0.523946, 0.923647, 1.63381", \
                    "0.0874578, 0.0985799, 0.114835, 0.137329, 0.169749, 0.21536, 0.278573, 0.368851, 0.548127, 0.926704, 1.6347", \
                    "0.109221, 0.122547, 0.14207, 0.169097, 0.20784, 0.261695, 0.33453, 0.435094, 0.598638, 0.94781, 1.63374", \
                    "0.142782, 0.15924, 0.183415, 0.216959, 0.265037, 0.331402, 0.419477, 0.53722, 0.709925, 1.01912, 1.65468");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0262878, 0.0292789, 0.0343895, 0.0429267, 0.058298, 0.0859382, 0.134043, 0.216346, 0.366992, 0.640886, 1.12012", \
                    "0.028365, 0.0313928, 0.0365554, 0.0451528, 0.0605775, 0.0882766, 0.136419, 0.218759, 0.369418, 0.643401, 1.12264", \
                    "0.0325383, 0.0356112, 0.0407898, 0.0494506, 0.0649189, 0.0926957, 0.140906, 0.223261, 0.373959, 0.647837, 1.12703", \
                    "0.0393775, 0.0423915, 0.0475734, 0.0562497, 0.0717857, 0.0996404, 0.147928, 0.230343, 0.381075, 0.655018, 1.13425", \
                    "0.0499877, 0.0529402, 0.0580714, 0.0667034, 0.0822456, 0.110145, 0.158503, 0.240954, 0.391739, 0.665682, 1.14483", \
                    "0.0649703, 0.0690146, 0.0753057, 0.0844488, 0.0999332, 0.127819, 0.176219, 0.258731, 0.409583, 0.683682, 1.16298", \
                    "0.0822451, 0.0874557, 0.0954915, 0.10727, 0.124937, 0.152776, 0.201154, 0.283655, 0.434567, 0.708698, 1.1879", \
                    "0.106317, 0.113189, 0.123866, 0.13945, 0.162668, 0.19562, 0.24413, 0.326596, 0.477535, 0.751712, 1.23086", \
                    "0.135449, 0.144406, 0.158356, 0.178758, 0.20913, 0.251987, 0.308724, 0.391251, 0.542151, 0.816118, 1.29565", \
                    "0.163778, 0.174729, 0.191871, 0.21702, 0.254558, 0.307509, 0.377162, 0.466885, 0.617704, 0.891656, 1.3711", \
                    "0.197365, 0.210582, 0.231347, 0.262022, 0.308092, 0.373219, 0.458738, 0.567333, 0.722193, 0.995933, 1.47516", \
                    "0.247141, 0.26339, 0.289109, 0.327465, 0.385644, 0.468588, 0.577855, 0.716113, 0.901246, 1.17622, 1.65521");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0205382, 0.0231045, 0.0274089, 0.0345261, 0.0473051, 0.0703069, 0.11039, 0.17905, 0.304811, 0.533459, 0.933623", \
                    "0.0221404, 0.0247577, 0.0291421, 0.0363541, 0.0492035, 0.0722505, 0.112378, 0.181086, 0.306843, 0.535593, 0.935798", \
                    "0.0250683, 0.0277011, 0.0321372, 0.0394424, 0.0523742, 0.0755244, 0.115718, 0.184449, 0.310262, 0.538947, 0.939063", \
                    "0.0292631, 0.0321231, 0.0366388, 0.0439997, 0.0570544, 0.080325, 0.120607, 0.189369, 0.315182, 0.543914, 0.944073", \
                    "0.0342804, 0.0375604, 0.0427653, 0.0507737, 0.0639994, 0.0873833, 0.127785, 0.196572, 0.322462, 0.551225, 0.951361", \
                    "0.0407504, 0.0448123, 0.0510707, 0.060368, 0.0751653, 0.0990557, 0.139631, 0.208576, 0.334593, 0.563423, 0.963678", \
                    "0.0471882, 0.0523075, 0.060095, 0.071364, 0.0885213, 0.11494, 0.156136, 0.225329, 0.35147, 0.580449, 0.9807", \
                    "0.0543001, 0.0610104, 0.0711498, 0.0856362, 0.107065, 0.13826, 0.183787, 0.253864, 0.380281, 0.60939, 1.0099", \
                    "0.0600117, 0.0687634, 0.0819354, 0.100622, 0.127936, 0.166546, 0.219719, 0.295923, 0.423255, 0.652634, 1.05349", \
                    "0.0626156, 0.0734268, 0.0896482, 0.112578, 0.145904, 0.19253, 0.25496, 0.340083, 0.47305, 0.703105, 1.10429", \
                    "0.0622392, 0.0755154, 0.0953882, 0.123405, 0.163995, 0.220426, 0.295012, 0.393129, 0.538881, 0.772371, 1.17399", \
                    "0.0559008, 0.0727112, 0.097843, 0.133234, 0.184446, 0.255428, 0.348554, 0.468545, 0.637771, 0.890174, 1.29404");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0257266, 0.0309454, 0.0400936, 0.0556416, 0.0842284, 0.136076, 0.22682, 0.382588, 0.667313, 1.18577, 2.09239", \
                    "0.0257243, 0.0309461, 0.0400916, 0.0556495, 0.0843122, 0.136137, 0.226822, 0.38241, 0.667345, 1.18603, 2.09288", \
                    "0.0257341, 0.0309435, 0.0400436, 0.0556568, 0.0842285, 0.1361, 0.226813, 0.382618, 0.667219, 1.18544, 2.0918", \
                    "0.0260031, 0.0310261, 0.0400884, 0.0556305, 0.0842386, 0.136102, 0.226814, 0.382464, 0.667346, 1.18578, 2.09223", \
                    "0.0297549, 0.0340315, 0.0418706, 0.0562198, 0.0842776, 0.136118, 0.226805, 0.382346, 0.667342, 1.18565, 2.09166", \
                    "0.0390976, 0.0433253, 0.0497134, 0.0619218, 0.0866606, 0.136095, 0.226826, 0.382505, 0.667344, 1.18603, 2.0927", \
                    "0.0500595, 0.0553945, 0.0634945, 0.0750065, 0.0961118, 0.140421, 0.226842, 0.382607, 0.667279, 1.18594, 2.09183", \
                    "0.0669172, 0.0736603, 0.083795, 0.0983635, 0.120223, 0.157336, 0.23401, 0.382574, 0.667265, 1.18602, 2.09164", \
                    "0.0885162, 0.0972472, 0.110326, 0.128705, 0.155641, 0.194002, 0.259136, 0.392583, 0.667177, 1.18596, 2.09264", \
                    "0.10992, 0.120886, 0.137131, 0.159728, 0.192152, 0.237323, 0.300109, 0.418279, 0.673199, 1.18605, 2.09291", \
                    "0.1352, 0.148827, 0.169092, 0.19717, 0.236934, 0.29108, 0.363028, 0.469176, 0.699422, 1.18682, 2.09204", \
                    "0.171615, 0.189134, 0.215356, 0.251902, 0.303462, 0.372396, 0.460909, 0.577041, 0.775698, 1.21623, 2.09245");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0145737, 0.0186636, 0.0258397, 0.0379554, 0.0602855, 0.10091, 0.171907, 0.2939, 0.516957, 0.923749, 1.63472", \
                    "0.0145785, 0.0186636, 0.0258324, 0.0380029, 0.0604515, 0.100948, 0.17187, 0.293809, 0.516965, 0.923794, 1.63441", \
                    "0.0147071, 0.0187076, 0.02578, 0.0380036, 0.0603052, 0.100963, 0.171902, 0.294007, 0.51691, 0.923538, 1.63419", \
                    "0.0165009, 0.0199097, 0.0264922, 0.0381487, 0.0603095, 0.100896, 0.171889, 0.293968, 0.516929, 0.92385, 1.63469", \
                    "0.0198586, 0.0234548, 0.0294846, 0.0402647, 0.0611672, 0.100964, 0.171879, 0.294109, 0.516747, 0.923841, 1.63421", \
                    "0.0256492, 0.0294371, 0.0358708, 0.0463953, 0.0655254, 0.102958, 0.171987, 0.294077, 0.516843, 0.923266, 1.63495", \
                    "0.0335044, 0.0378437, 0.0447049, 0.0556786, 0.0746765, 0.109066, 0.17475, 0.293921, 0.516968, 0.923374, 1.63491", \
                    "0.0458641, 0.050999, 0.0590549, 0.0713305, 0.0916166, 0.125602, 0.185286, 0.298575, 0.516938, 0.923702, 1.63505", \
                    "0.0625473, 0.0687524, 0.0784346, 0.0928684, 0.115531, 0.151625, 0.210153, 0.313799, 0.521941, 0.923943, 1.63287", \
                    "0.0803268, 0.087573, 0.0988917, 0.115622, 0.141453, 0.180792, 0.241449, 0.340914, 0.536423, 0.926032, 1.63503", \
                    "0.103037, 0.111449, 0.124656, 0.14418, 0.173976, 0.218243, 0.283441, 0.385015, 0.56763, 0.939879, 1.63544", \
                    "0.138733, 0.148744, 0.164635, 0.188257, 0.224204, 0.276607, 0.350748, 0.459274, 0.640713, 0.983395, 1.64909");
            }
        }
    }
}
}
