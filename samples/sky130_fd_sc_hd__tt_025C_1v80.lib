/*
 * Kipin Liberty library kipin_sky130_fd_sc_hd__tt_025C_1v80
 * Header from the kit's $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (section 4.3), with corner tt_025C_1v80: 1.8 V, 25 C, process section tt.
 * Measured on the extracted netlists of sky130_fd_sc_hd (section 2.4) by Kipin's ngspice runs; 3 cells.
 * Made by: python -m kipin.liberty.merge build
 * Commit: 0f3a2671b902
 */
library ("kipin_sky130_fd_sc_hd__tt_025C_1v80") {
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
    slew_derate_from_library : 1;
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
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    lu_table_template ("kipin_delay_12x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }


/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=buf_1 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 0f3a2671b902 */
cell ("sky130_fd_sc_hd__buf_1") {
    area : 3.7536;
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
        capacitance : 0.00183679;
        rise_capacitance : 0.00196932;
        fall_capacitance : 0.00170426;
        rise_capacitance_range (0.00176688, 0.00196932);
        fall_capacitance_range (0.00161695, 0.00170426);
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
                values ("0.0536571, 0.0579101, 0.0650918, 0.0769819, 0.0981466, 0.135737, 0.200871, 0.31212, 0.515877, 0.886295, 1.53441", \
                    "0.0561082, 0.0603472, 0.0675111, 0.0793865, 0.100518, 0.13814, 0.203304, 0.31462, 0.518348, 0.888772, 1.53689", \
                    "0.0607226, 0.0649238, 0.0720355, 0.0838699, 0.105014, 0.142721, 0.207962, 0.319309, 0.523075, 0.893527, 1.54151", \
                    "0.0678372, 0.0719938, 0.0790513, 0.0908373, 0.111957, 0.149716, 0.215068, 0.326453, 0.530276, 0.900753, 1.54891", \
                    "0.0773011, 0.081434, 0.0884539, 0.100196, 0.121376, 0.159165, 0.224616, 0.336087, 0.540006, 0.910446, 1.55861", \
                    "0.0888389, 0.0930448, 0.100148, 0.112012, 0.133128, 0.170889, 0.236386, 0.347872, 0.551879, 0.922373, 1.57061", \
                    "0.100599, 0.104861, 0.111989, 0.123792, 0.145027, 0.183018, 0.248503, 0.360045, 0.564131, 0.934811, 1.58297", \
                    "0.114436, 0.118851, 0.126114, 0.137955, 0.159079, 0.19697, 0.262787, 0.374541, 0.57867, 0.948755, 1.59745", \
                    "0.127096, 0.131835, 0.139418, 0.151459, 0.17257, 0.210313, 0.275968, 0.388042, 0.592309, 0.962496, 1.61102", \
                    "0.134943, 0.140146, 0.148235, 0.160663, 0.181913, 0.219542, 0.285049, 0.397036, 0.601656, 0.972171, 1.62023", \
                    "0.138585, 0.144448, 0.15337, 0.166547, 0.188202, 0.2258, 0.291139, 0.403121, 0.607635, 0.978451, 1.62625", \
                    "0.133626, 0.14048, 0.150815, 0.165614, 0.18848, 0.226373, 0.291528, 0.403325, 0.607672, 0.978801, 1.62682");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0683333, 0.0712002, 0.0757035, 0.0825132, 0.0935107, 0.111556, 0.141332, 0.191493, 0.28276, 0.448714, 0.739169", \
                    "0.0708501, 0.0737122, 0.0782118, 0.0850201, 0.0959874, 0.114041, 0.143819, 0.193975, 0.285243, 0.451257, 0.741508", \
                    "0.0761303, 0.0789878, 0.083476, 0.0902762, 0.101256, 0.11931, 0.149095, 0.199267, 0.290529, 0.456539, 0.746899", \
                    "0.0848745, 0.0877155, 0.0921929, 0.0989901, 0.109994, 0.128064, 0.157865, 0.20798, 0.299256, 0.465252, 0.755604", \
                    "0.0984899, 0.10132, 0.105789, 0.112588, 0.123641, 0.141749, 0.17158, 0.221713, 0.313007, 0.478968, 0.769409", \
                    "0.12102, 0.123869, 0.128373, 0.135218, 0.146323, 0.164496, 0.194381, 0.2445, 0.3358, 0.501852, 0.792206", \
                    "0.148375, 0.151482, 0.156312, 0.163555, 0.175126, 0.193606, 0.223614, 0.273908, 0.365208, 0.531233, 0.821569", \
                    "0.186973, 0.190472, 0.195821, 0.203637, 0.215855, 0.235155, 0.265958, 0.316697, 0.407965, 0.5739, 0.863974", \
                    "0.234246, 0.238297, 0.244415, 0.253189, 0.266399, 0.286609, 0.317981, 0.368972, 0.460849, 0.626908, 0.917019", \
                    "0.280633, 0.285197, 0.292085, 0.301886, 0.31634, 0.33768, 0.369828, 0.421149, 0.513126, 0.679983, 0.9707", \
                    "0.336122, 0.341255, 0.348994, 0.359982, 0.376016, 0.398989, 0.432315, 0.484167, 0.576057, 0.74324, 1.03429", \
                    "0.41923, 0.425101, 0.433973, 0.446553, 0.464839, 0.490537, 0.526072, 0.579055, 0.671036, 0.837726, 1.12891");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0239046, 0.0290075, 0.038085, 0.0537793, 0.0827684, 0.135548, 0.227954, 0.386547, 0.676886, 1.20541, 2.12974", \
                    "0.0238763, 0.0290198, 0.038081, 0.0537766, 0.0827352, 0.135553, 0.227943, 0.38648, 0.676909, 1.20522, 2.1293", \
                    "0.0238898, 0.0290107, 0.0380991, 0.0537862, 0.082788, 0.135533, 0.227956, 0.386527, 0.676915, 1.20543, 2.12994", \
                    "0.0239689, 0.0290668, 0.0381137, 0.0537898, 0.0827463, 0.135552, 0.227941, 0.386417, 0.676924, 1.20502, 2.12928", \
                    "0.0243689, 0.0293706, 0.0383059, 0.0538721, 0.0827835, 0.135552, 0.227946, 0.386522, 0.676883, 1.20538, 2.12984", \
                    "0.0252657, 0.0302719, 0.0391634, 0.0545058, 0.0831502, 0.13564, 0.227946, 0.386446, 0.676937, 1.20523, 2.12989", \
                    "0.0263972, 0.031186, 0.0398404, 0.0550821, 0.0837591, 0.136109, 0.228215, 0.386422, 0.67693, 1.20542, 2.12979", \
                    "0.0285763, 0.0331303, 0.0412824, 0.0560239, 0.0841991, 0.136636, 0.228736, 0.386935, 0.676904, 1.20533, 2.12986", \
                    "0.0321538, 0.0363056, 0.0439112, 0.0578222, 0.0851957, 0.136912, 0.229144, 0.387372, 0.677449, 1.20528, 2.12935", \
                    "0.0363164, 0.0402636, 0.047387, 0.0604012, 0.0866632, 0.137522, 0.229289, 0.387792, 0.677841, 1.20569, 2.12971", \
                    "0.0417294, 0.0456419, 0.0523676, 0.0644752, 0.0892456, 0.138691, 0.229664, 0.387936, 0.678219, 1.20631, 2.12993", \
                    "0.0498228, 0.0540342, 0.0607959, 0.0721046, 0.0947459, 0.141575, 0.230745, 0.388296, 0.678538, 1.20675, 2.13013");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0164623, 0.0187086, 0.0225259, 0.0288509, 0.0404124, 0.0609374, 0.0977714, 0.162571, 0.282924, 0.502576, 0.887809", \
                    "0.01644, 0.0187149, 0.0225282, 0.0288536, 0.0403746, 0.060946, 0.0977667, 0.162857, 0.282727, 0.502982, 0.887061", \
                    "0.0164682, 0.0187331, 0.0225387, 0.028903, 0.0404064, 0.0608957, 0.0977569, 0.162758, 0.282894, 0.50269, 0.887657", \
                    "0.0164855, 0.0187698, 0.0225771, 0.0288956, 0.0404351, 0.0609156, 0.0977646, 0.162862, 0.282718, 0.502899, 0.887059", \
                    "0.0165775, 0.018848, 0.0226569, 0.0289578, 0.0403483, 0.0609456, 0.0977641, 0.162581, 0.282924, 0.502673, 0.887769", \
                    "0.0172044, 0.0193889, 0.0231239, 0.0293266, 0.0406762, 0.0610558, 0.0978114, 0.16279, 0.282855, 0.502706, 0.887555", \
                    "0.0196028, 0.0217416, 0.0253859, 0.0314125, 0.0422378, 0.0622062, 0.0983368, 0.162976, 0.282875, 0.502834, 0.886954", \
                    "0.0233043, 0.0254228, 0.0289345, 0.0347998, 0.0453504, 0.0650036, 0.100532, 0.16405, 0.283198, 0.502479, 0.886623", \
                    "0.0282752, 0.030526, 0.0340716, 0.0397469, 0.0497836, 0.0685378, 0.103143, 0.166384, 0.284525, 0.503709, 0.886468", \
                    "0.033084, 0.0355579, 0.0393629, 0.0451439, 0.0550195, 0.0727591, 0.106021, 0.168041, 0.285958, 0.503836, 0.888486", \
                    "0.0386047, 0.0413279, 0.0455009, 0.0516442, 0.0615677, 0.0786404, 0.110308, 0.170728, 0.286908, 0.505329, 0.889297", \
                    "0.0462727, 0.0493718, 0.05407, 0.0608701, 0.0714026, 0.0881098, 0.117902, 0.175286, 0.289, 0.505923, 0.889819");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=inv_2 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 0f3a2671b902 */
cell ("sky130_fd_sc_hd__inv_2") {
    area : 3.7536;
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
        capacitance : 0.00408385;
        rise_capacitance : 0.00432337;
        fall_capacitance : 0.00384433;
        rise_capacitance_range (0.00407868, 0.00444394);
        fall_capacitance_range (0.00362847, 0.00384433);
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
                values ("0.0213744, 0.0247124, 0.0303783, 0.0397696, 0.0565253, 0.0863854, 0.138195, 0.226698, 0.388705, 0.683131, 1.19828", \
                    "0.0241819, 0.0274564, 0.0330514, 0.0424447, 0.0592646, 0.0892715, 0.141196, 0.229799, 0.391864, 0.686324, 1.20151", \
                    "0.029994, 0.0331448, 0.0386288, 0.0479201, 0.0647002, 0.0947883, 0.146868, 0.235583, 0.397741, 0.692301, 1.2075", \
                    "0.038865, 0.0423848, 0.0477253, 0.056864, 0.0735233, 0.10359, 0.155736, 0.244573, 0.406873, 0.701493, 1.21676", \
                    "0.0495076, 0.0541126, 0.0610327, 0.0707483, 0.0872314, 0.117156, 0.169277, 0.258159, 0.420552, 0.7153, 1.23068", \
                    "0.0641068, 0.070163, 0.0792146, 0.0919826, 0.110555, 0.140244, 0.19222, 0.281033, 0.443526, 0.738341, 1.25382", \
                    "0.0810057, 0.0887765, 0.100365, 0.11663, 0.140151, 0.173031, 0.224752, 0.313429, 0.475889, 0.770787, 1.28639", \
                    "0.105151, 0.115275, 0.130436, 0.151735, 0.182422, 0.224846, 0.281082, 0.369429, 0.531691, 0.826506, 1.34225", \
                    "0.135867, 0.148681, 0.168029, 0.195421, 0.235009, 0.28958, 0.36084, 0.454074, 0.615923, 0.910559, 1.42613", \
                    "0.167636, 0.182844, 0.205994, 0.239078, 0.287287, 0.353923, 0.440625, 0.551199, 0.714688, 1.00885, 1.52426", \
                    "0.207765, 0.225554, 0.252838, 0.292218, 0.350225, 0.431056, 0.536378, 0.669956, 0.851524, 1.14509, 1.66003", \
                    "0.271545, 0.292758, 0.325513, 0.37327, 0.444603, 0.545432, 0.677918, 0.845873, 1.07185, 1.3808, 1.89487");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.0121552, 0.0135984, 0.0160153, 0.0200274, 0.0272397, 0.040173, 0.0627121, 0.101313, 0.171961, 0.300485, 0.525406", \
                    "0.0146162, 0.0160536, 0.0184988, 0.0225517, 0.0297776, 0.0427455, 0.0653146, 0.103904, 0.174586, 0.303106, 0.527888", \
                    "0.0180106, 0.0200234, 0.0230739, 0.0273339, 0.0346069, 0.0476085, 0.0702045, 0.108873, 0.179501, 0.308125, 0.533128", \
                    "0.0214354, 0.0241259, 0.0281448, 0.0338333, 0.0421235, 0.055145, 0.0777717, 0.116344, 0.187054, 0.315746, 0.540703", \
                    "0.024712, 0.0281851, 0.0334154, 0.0408008, 0.0515067, 0.0665848, 0.0891829, 0.127763, 0.198398, 0.327102, 0.552035", \
                    "0.0277309, 0.0322827, 0.0391188, 0.0487873, 0.0628301, 0.0824155, 0.108374, 0.146785, 0.217455, 0.345752, 0.570978", \
                    "0.0293297, 0.035126, 0.0438217, 0.0561135, 0.0739236, 0.0987504, 0.131457, 0.173806, 0.244326, 0.37275, 0.597685", \
                    "0.028433, 0.0359759, 0.0472964, 0.0632811, 0.0864394, 0.118618, 0.160897, 0.215103, 0.29062, 0.418561, 0.643458", \
                    "0.022695, 0.032356, 0.0468683, 0.0673744, 0.0971132, 0.138361, 0.192425, 0.261567, 0.355932, 0.487983, 0.712455", \
                    "0.0124848, 0.0241814, 0.0417672, 0.0666631, 0.10282, 0.152988, 0.21866, 0.302415, 0.416412, 0.568586, 0.793223", \
                    "-0.00509416, 0.00894434, 0.0301012, 0.0601138, 0.103792, 0.1645, 0.243986, 0.345287, 0.482527, 0.665131, 0.905199", \
                    "-0.0406701, -0.0233579, 0.00282934, 0.0401166, 0.09458, 0.170522, 0.270139, 0.397056, 0.568578, 0.796224, 1.08863");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.0159024, 0.0200908, 0.0274358, 0.0400119, 0.0631213, 0.105057, 0.178478, 0.304375, 0.535153, 0.955154, 1.68877", \
                    "0.0158786, 0.0201062, 0.0274253, 0.0399937, 0.0631503, 0.105067, 0.178465, 0.304374, 0.535168, 0.955069, 1.68905", \
                    "0.0164351, 0.0202028, 0.027437, 0.0400178, 0.0631308, 0.105047, 0.178478, 0.304508, 0.535198, 0.95519, 1.68891", \
                    "0.0199191, 0.0229572, 0.0289885, 0.0403563, 0.0631521, 0.105077, 0.178459, 0.304382, 0.535091, 0.955171, 1.68901", \
                    "0.0262802, 0.0293773, 0.0341541, 0.0438689, 0.0642906, 0.105082, 0.178464, 0.304495, 0.535204, 0.955066, 1.68894", \
                    "0.0346852, 0.0386673, 0.0448143, 0.053387, 0.0706375, 0.107142, 0.178477, 0.304518, 0.535167, 0.954915, 1.68905", \
                    "0.0450467, 0.050005, 0.0573764, 0.068031, 0.0840792, 0.115721, 0.180873, 0.304497, 0.53516, 0.954818, 1.68931", \
                    "0.0599919, 0.0664943, 0.0760558, 0.0894371, 0.109184, 0.138166, 0.194411, 0.307687, 0.535193, 0.95499, 1.6895", \
                    "0.0783517, 0.0868835, 0.0994676, 0.116802, 0.141607, 0.176466, 0.226697, 0.326173, 0.53753, 0.954795, 1.68929", \
                    "0.0964372, 0.1069, 0.122468, 0.144004, 0.174456, 0.216067, 0.272168, 0.360077, 0.553551, 0.95526, 1.68932", \
                    "0.118379, 0.130865, 0.149752, 0.176262, 0.213851, 0.264437, 0.33049, 0.419206, 0.591567, 0.966205, 1.68978", \
                    "0.152099, 0.167088, 0.190197, 0.223424, 0.271467, 0.336338, 0.418932, 0.525057, 0.683006, 1.01649, 1.69517");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.00631911, 0.00814925, 0.010985, 0.0160605, 0.0253827, 0.0422985, 0.0718211, 0.122661, 0.215594, 0.384953, 0.68122", \
                    "0.00697936, 0.00840236, 0.0110717, 0.0160788, 0.0254402, 0.0423258, 0.0718506, 0.122727, 0.215583, 0.385176, 0.681391", \
                    "0.00980705, 0.0110701, 0.0131743, 0.0172642, 0.0257443, 0.0422694, 0.0718463, 0.122707, 0.215465, 0.384762, 0.680966", \
                    "0.0131073, 0.0149159, 0.0175709, 0.0212644, 0.0283383, 0.0432234, 0.0718115, 0.122716, 0.215594, 0.384956, 0.681008", \
                    "0.0177024, 0.0198441, 0.023083, 0.0278386, 0.0348934, 0.0474104, 0.0733042, 0.122794, 0.215541, 0.38511, 0.68089", \
                    "0.0243403, 0.0270974, 0.0312571, 0.0371216, 0.0459897, 0.0587224, 0.0804552, 0.125187, 0.215604, 0.385338, 0.681335", \
                    "0.0324694, 0.0359369, 0.0411398, 0.0484357, 0.0592593, 0.0746636, 0.0958747, 0.134578, 0.217826, 0.38533, 0.680826", \
                    "0.0445434, 0.0490812, 0.0557988, 0.0651882, 0.078902, 0.0981104, 0.124281, 0.160289, 0.232025, 0.387185, 0.681307", \
                    "0.0604726, 0.0662689, 0.0748759, 0.0868796, 0.104209, 0.128369, 0.160633, 0.203931, 0.267986, 0.404932, 0.683231", \
                    "0.0771879, 0.0842206, 0.0946591, 0.109233, 0.130223, 0.159247, 0.197753, 0.248575, 0.320007, 0.440803, 0.697538", \
                    "0.0983356, 0.106804, 0.119403, 0.137019, 0.162366, 0.197312, 0.243313, 0.303405, 0.386991, 0.506575, 0.734862", \
                    "0.131743, 0.142228, 0.157917, 0.179959, 0.211689, 0.255384, 0.31253, 0.386299, 0.487834, 0.629714, 0.83354");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=nand2_1 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 0f3a2671b902 */
cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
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
        capacitance : 0.00205932;
        rise_capacitance : 0.0020833;
        fall_capacitance : 0.00203534;
        rise_capacitance_range (0.00208019, 0.00225437);
        fall_capacitance_range (0.0014726, 0.00203534);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.00218959;
        rise_capacitance : 0.00230994;
        fall_capacitance : 0.00206924;
        rise_capacitance_range (0.00221774, 0.00233325);
        fall_capacitance_range (0.00189482, 0.00206924);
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
                values ("0.0287878, 0.032082, 0.0377088, 0.0470527, 0.063756, 0.0935935, 0.14538, 0.233884, 0.395899, 0.690478, 1.20575", \
                    "0.0313459, 0.0346486, 0.0402906, 0.0497247, 0.0665485, 0.0965482, 0.148466, 0.237107, 0.399118, 0.69375, 1.20907", \
                    "0.0367457, 0.0399699, 0.0455762, 0.0550079, 0.0719274, 0.102098, 0.154194, 0.24293, 0.405097, 0.699719, 1.21503", \
                    "0.0457051, 0.0488417, 0.0543081, 0.063637, 0.0805319, 0.110791, 0.163054, 0.251963, 0.414233, 0.708937, 1.22429", \
                    "0.0583413, 0.0621463, 0.0680416, 0.0771889, 0.0939182, 0.124128, 0.17649, 0.265476, 0.427952, 0.722806, 1.2382", \
                    "0.0754636, 0.080403, 0.0881344, 0.099558, 0.11693, 0.146913, 0.199201, 0.288295, 0.450854, 0.745897, 1.26154", \
                    "0.0953513, 0.10166, 0.111501, 0.125969, 0.147765, 0.179398, 0.231456, 0.320487, 0.483128, 0.778157, 1.29403", \
                    "0.123614, 0.13187, 0.144752, 0.163651, 0.191964, 0.232386, 0.287455, 0.376204, 0.538769, 0.833933, 1.34952", \
                    "0.158982, 0.169554, 0.186116, 0.210486, 0.24701, 0.298891, 0.368116, 0.460493, 0.622737, 0.917675, 1.43356", \
                    "0.194783, 0.207485, 0.227487, 0.257081, 0.301641, 0.364996, 0.449153, 0.55791, 0.721213, 1.01571, 1.53151", \
                    "0.239067, 0.254114, 0.277926, 0.313406, 0.367244, 0.444189, 0.546406, 0.677738, 0.857765, 1.15175, 1.66714", \
                    "0.307884, 0.326071, 0.355002, 0.398445, 0.465073, 0.561365, 0.690057, 0.855176, 1.07901, 1.38709, 1.90166");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0223462, 0.0246347, 0.0285673, 0.0351799, 0.0471292, 0.0686663, 0.106197, 0.170493, 0.288183, 0.502295, 0.876877", \
                    "0.0244045, 0.0267233, 0.0306997, 0.0373791, 0.0493932, 0.0709915, 0.108574, 0.172868, 0.290622, 0.504726, 0.87923", \
                    "0.0285364, 0.0308602, 0.0348678, 0.0416019, 0.0536906, 0.0753726, 0.113036, 0.177391, 0.295147, 0.509297, 0.883901", \
                    "0.0343723, 0.0371744, 0.0416104, 0.0483329, 0.0604686, 0.0822304, 0.119961, 0.184296, 0.30212, 0.516271, 0.890851", \
                    "0.0403986, 0.0439504, 0.0495736, 0.0579769, 0.0708658, 0.0926379, 0.13042, 0.194767, 0.312619, 0.526796, 0.901455", \
                    "0.0470207, 0.0516013, 0.0588349, 0.0696153, 0.086103, 0.110273, 0.148014, 0.212357, 0.330238, 0.544529, 0.919007", \
                    "0.0526107, 0.0583678, 0.0674428, 0.0809529, 0.10158, 0.13162, 0.172939, 0.237212, 0.355085, 0.569278, 0.943861", \
                    "0.0571337, 0.0645202, 0.0761701, 0.0934994, 0.119889, 0.158227, 0.2105, 0.280221, 0.397849, 0.611814, 0.986452", \
                    "0.0578408, 0.067179, 0.0819226, 0.103868, 0.137313, 0.185761, 0.251603, 0.338418, 0.462464, 0.675895, 1.05031", \
                    "0.0538447, 0.0650272, 0.0827061, 0.109074, 0.149308, 0.207644, 0.286756, 0.390687, 0.535947, 0.751358, 1.12524", \
                    "0.0435999, 0.0568913, 0.07793, 0.10937, 0.15748, 0.227348, 0.322132, 0.446417, 0.619123, 0.856058, 1.22893", \
                    "0.0187741, 0.0350056, 0.0607423, 0.099289, 0.158474, 0.244766, 0.36214, 0.516039, 0.728978, 1.01845, 1.40935");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0239468, 0.0281543, 0.0355083, 0.0480867, 0.0712104, 0.113138, 0.186526, 0.312623, 0.543167, 0.963281, 1.69808", \
                    "0.0239472, 0.0281667, 0.0354849, 0.0480747, 0.0711819, 0.113147, 0.18654, 0.312528, 0.543246, 0.963288, 1.69783", \
                    "0.0239839, 0.0281408, 0.0355054, 0.0480867, 0.0712168, 0.113128, 0.18653, 0.312554, 0.543231, 0.963337, 1.69803", \
                    "0.0257933, 0.02936, 0.0359886, 0.0480684, 0.0712154, 0.113122, 0.186531, 0.312444, 0.543253, 0.963017, 1.69722", \
                    "0.031534, 0.0343914, 0.0399158, 0.0504232, 0.0716035, 0.113128, 0.186545, 0.31261, 0.543184, 0.963339, 1.69798", \
                    "0.0418665, 0.0451681, 0.0501842, 0.0586481, 0.0769415, 0.114446, 0.186538, 0.312606, 0.543226, 0.962919, 1.69782", \
                    "0.0539359, 0.0579097, 0.0642256, 0.0738094, 0.089278, 0.122082, 0.188284, 0.312539, 0.54325, 0.963227, 1.69766", \
                    "0.0718086, 0.0769234, 0.0848931, 0.0966971, 0.115064, 0.143418, 0.200845, 0.315132, 0.543255, 0.963337, 1.6977", \
                    "0.094178, 0.100874, 0.111226, 0.126301, 0.149001, 0.182175, 0.232104, 0.332864, 0.545308, 0.963287, 1.69808", \
                    "0.116238, 0.124532, 0.137379, 0.156015, 0.183627, 0.222962, 0.277476, 0.365906, 0.560585, 0.963253, 1.69804", \
                    "0.142606, 0.152716, 0.168499, 0.191503, 0.22548, 0.273027, 0.336865, 0.424569, 0.59778, 0.973558, 1.69711", \
                    "0.182179, 0.194642, 0.214354, 0.243529, 0.287078, 0.347795, 0.427234, 0.53133, 0.68863, 1.02325, 1.7024");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0172469, 0.0201491, 0.025131, 0.0337534, 0.0495795, 0.0781242, 0.128177, 0.214217, 0.371586, 0.658683, 1.16009", \
                    "0.0172285, 0.0201099, 0.025125, 0.0337272, 0.0494874, 0.0781475, 0.128194, 0.214363, 0.371461, 0.658684, 1.16031", \
                    "0.0179579, 0.0205462, 0.0252317, 0.0337252, 0.0495552, 0.0781659, 0.128211, 0.214424, 0.371597, 0.658475, 1.1597", \
                    "0.0217574, 0.0238544, 0.0278777, 0.035237, 0.0498945, 0.0781439, 0.128195, 0.214386, 0.371485, 0.658193, 1.15978", \
                    "0.0273848, 0.0300489, 0.0344241, 0.0406315, 0.0533048, 0.0791768, 0.128203, 0.214441, 0.371565, 0.658665, 1.15972", \
                    "0.0356143, 0.0387185, 0.0437134, 0.0513925, 0.0635867, 0.0858334, 0.130288, 0.214447, 0.371575, 0.657883, 1.16028", \
                    "0.0458676, 0.0495903, 0.0554923, 0.0644267, 0.0786324, 0.100593, 0.139648, 0.217235, 0.371472, 0.658651, 1.16002", \
                    "0.061107, 0.0657867, 0.0731541, 0.0841178, 0.101186, 0.126986, 0.164799, 0.232426, 0.374698, 0.658327, 1.16004", \
                    "0.0806642, 0.0865904, 0.0958641, 0.109563, 0.130501, 0.161335, 0.205305, 0.269168, 0.395321, 0.661606, 1.15975", \
                    "0.100655, 0.107785, 0.118949, 0.13542, 0.160376, 0.196637, 0.247229, 0.318182, 0.433874, 0.678247, 1.15921", \
                    "0.125393, 0.13392, 0.147283, 0.167019, 0.196876, 0.239918, 0.298909, 0.379791, 0.500175, 0.721022, 1.17171", \
                    "0.163627, 0.174091, 0.190549, 0.214938, 0.251911, 0.305101, 0.377138, 0.473431, 0.612814, 0.824656, 1.2291");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0377248, 0.040858, 0.0462519, 0.0553725, 0.0718732, 0.101608, 0.153362, 0.241893, 0.403883, 0.698466, 1.21376", \
                    "0.0405235, 0.0436688, 0.0491114, 0.0582853, 0.0748306, 0.104637, 0.156445, 0.244993, 0.40705, 0.701623, 1.21698", \
                    "0.0460466, 0.0492194, 0.0546737, 0.0638947, 0.0805142, 0.110405, 0.162299, 0.250912, 0.412984, 0.707525, 1.22283", \
                    "0.0549866, 0.0581331, 0.0635872, 0.0728059, 0.0894572, 0.119415, 0.171393, 0.260051, 0.422212, 0.716876, 1.2322", \
                    "0.0688566, 0.0719485, 0.077343, 0.0865103, 0.103133, 0.1331, 0.185131, 0.273864, 0.436054, 0.730721, 1.24602", \
                    "0.0897144, 0.0936601, 0.100023, 0.109804, 0.126317, 0.156195, 0.20821, 0.296939, 0.459226, 0.754042, 1.2695", \
                    "0.113979, 0.118955, 0.126995, 0.139312, 0.15869, 0.188882, 0.240772, 0.329435, 0.491769, 0.786546, 1.30212", \
                    "0.148547, 0.155018, 0.165478, 0.181473, 0.206512, 0.24376, 0.297024, 0.385518, 0.547754, 0.842459, 1.3579", \
                    "0.191546, 0.19986, 0.213324, 0.233925, 0.266138, 0.313804, 0.379444, 0.470138, 0.63205, 0.926554, 1.44205", \
                    "0.234529, 0.244607, 0.260954, 0.286034, 0.32534, 0.383475, 0.463153, 0.568402, 0.73077, 1.02499, 1.54023", \
                    "0.286864, 0.29891, 0.318532, 0.348762, 0.396366, 0.466966, 0.563644, 0.690561, 0.867542, 1.16127, 1.67623", \
                    "0.366679, 0.381392, 0.405453, 0.44276, 0.501972, 0.590454, 0.712149, 0.871635, 1.09095, 1.39691, 1.91109");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0262929, 0.0285364, 0.032407, 0.0389583, 0.0508493, 0.0723492, 0.109859, 0.174115, 0.29182, 0.505933, 0.880512", \
                    "0.0285411, 0.0308157, 0.0347372, 0.041343, 0.0532762, 0.0748242, 0.112365, 0.176676, 0.294393, 0.508498, 0.883006", \
                    "0.032381, 0.0346773, 0.038633, 0.0452948, 0.0573078, 0.0789163, 0.116517, 0.180841, 0.298563, 0.512702, 0.887298", \
                    "0.0376913, 0.0402337, 0.0444006, 0.051137, 0.0632333, 0.0849351, 0.122615, 0.18695, 0.304732, 0.518849, 0.893416", \
                    "0.0439038, 0.0468442, 0.0516605, 0.059278, 0.0719866, 0.093808, 0.131604, 0.196007, 0.313843, 0.528025, 0.902675", \
                    "0.0515602, 0.0552392, 0.0611545, 0.0702166, 0.0848474, 0.108417, 0.146453, 0.211046, 0.32901, 0.543326, 0.917829", \
                    "0.0586577, 0.0633139, 0.0707288, 0.0819255, 0.0994163, 0.126258, 0.167038, 0.231975, 0.350121, 0.564523, 0.939247", \
                    "0.0653844, 0.0714966, 0.0811895, 0.0957027, 0.118004, 0.150936, 0.198047, 0.267399, 0.386061, 0.600881, 0.975772", \
                    "0.0685955, 0.0765714, 0.0891813, 0.10797, 0.136619, 0.178265, 0.235551, 0.314875, 0.439521, 0.654664, 1.03023", \
                    "0.0666649, 0.0765106, 0.092048, 0.115141, 0.150218, 0.200864, 0.269558, 0.361314, 0.498375, 0.717513, 1.09356", \
                    "0.0584064, 0.0704747, 0.0894957, 0.117728, 0.16053, 0.222094, 0.304969, 0.413621, 0.568951, 0.803048, 1.18037", \
                    "0.0360447, 0.0512593, 0.0752514, 0.110878, 0.164906, 0.242526, 0.346612, 0.481769, 0.669191, 0.935002, 1.32942");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0316933, 0.0358891, 0.0432485, 0.0558767, 0.0790925, 0.121111, 0.194617, 0.320674, 0.551629, 0.9719, 1.70678", \
                    "0.0316673, 0.0359049, 0.0432703, 0.0558933, 0.0790584, 0.121113, 0.194624, 0.320824, 0.551547, 0.971897, 1.70669", \
                    "0.0316919, 0.0358716, 0.0432574, 0.0558904, 0.0790957, 0.121109, 0.194619, 0.320781, 0.551617, 0.971793, 1.70662", \
                    "0.032033, 0.0360335, 0.0432558, 0.0558862, 0.0790958, 0.121109, 0.194617, 0.320825, 0.551562, 0.971366, 1.70579", \
                    "0.0354187, 0.0390083, 0.0454081, 0.0568924, 0.0791221, 0.121076, 0.194629, 0.320699, 0.55163, 0.971819, 1.70652", \
                    "0.0448477, 0.0477796, 0.0531486, 0.063044, 0.0828835, 0.121823, 0.194615, 0.320797, 0.551578, 0.971504, 1.70668", \
                    "0.0571049, 0.0609216, 0.0670546, 0.0763067, 0.0933036, 0.128032, 0.195762, 0.320846, 0.551514, 0.971502, 1.70658", \
                    "0.0755676, 0.080351, 0.0879806, 0.0994805, 0.117626, 0.147254, 0.206867, 0.322905, 0.551565, 0.971829, 1.7061", \
                    "0.0991658, 0.105331, 0.115057, 0.129525, 0.151774, 0.184767, 0.236134, 0.339077, 0.553316, 0.971893, 1.70675", \
                    "0.122607, 0.13024, 0.142237, 0.159959, 0.186784, 0.225668, 0.280056, 0.370813, 0.567677, 0.971431, 1.7066", \
                    "0.150364, 0.159788, 0.17462, 0.196488, 0.229319, 0.276039, 0.339525, 0.42765, 0.603795, 0.981272, 1.70619", \
                    "0.190838, 0.202842, 0.221802, 0.249884, 0.292053, 0.351499, 0.430176, 0.533984, 0.692566, 1.02966, 1.71117");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0172836, 0.0201095, 0.0251676, 0.0337449, 0.0494938, 0.0781408, 0.128201, 0.214217, 0.371498, 0.658623, 1.16", \
                    "0.0172591, 0.0201376, 0.0251323, 0.0337506, 0.049589, 0.0781079, 0.128183, 0.214441, 0.371563, 0.658622, 1.16029", \
                    "0.0174705, 0.0202318, 0.0251761, 0.0337624, 0.0494934, 0.0781594, 0.128203, 0.214335, 0.371608, 0.658325, 1.15954", \
                    "0.0193876, 0.0218526, 0.0263983, 0.034467, 0.0497502, 0.0781532, 0.128205, 0.21444, 0.371555, 0.658316, 1.15987", \
                    "0.0232779, 0.0257902, 0.0300929, 0.0373184, 0.051548, 0.0788153, 0.128213, 0.214437, 0.371585, 0.658643, 1.15966", \
                    "0.0296662, 0.0323381, 0.0368013, 0.0442568, 0.0575763, 0.0824813, 0.129581, 0.214442, 0.371552, 0.657803, 1.16026", \
                    "0.038296, 0.0412387, 0.0461365, 0.0540213, 0.0677224, 0.0914943, 0.134956, 0.21621, 0.371551, 0.658712, 1.15987", \
                    "0.0517236, 0.0552453, 0.060978, 0.0699546, 0.0848256, 0.109481, 0.1506, 0.225131, 0.374018, 0.658, 1.16025", \
                    "0.0698202, 0.0740688, 0.0809383, 0.0915489, 0.108689, 0.135748, 0.178326, 0.24862, 0.386312, 0.660912, 1.15896", \
                    "0.0890586, 0.0940007, 0.102005, 0.114319, 0.133952, 0.164173, 0.209771, 0.281357, 0.410145, 0.671451, 1.16075", \
                    "0.113571, 0.119281, 0.128571, 0.142904, 0.165656, 0.200162, 0.250585, 0.325996, 0.453913, 0.697628, 1.1698", \
                    "0.152067, 0.158834, 0.169944, 0.187199, 0.21462, 0.255881, 0.314645, 0.398735, 0.532543, 0.764273, 1.20332");
            }
        }
    }
}
}
