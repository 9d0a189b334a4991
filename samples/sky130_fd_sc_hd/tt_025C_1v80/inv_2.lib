/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=inv_2 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: cd1860391561 */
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
        capacitance : 0.00409387;
        rise_capacitance : 0.00432337;
        fall_capacitance : 0.00386438;
        rise_capacitance_range (0.00432337, 0.00434296);
        fall_capacitance_range (0.00379905, 0.00386438);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A)";
        max_capacitance : 0.279739;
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
