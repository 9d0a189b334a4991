/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=buf_1 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: cd1860391561 */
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
        capacitance : 0.00184183;
        rise_capacitance : 0.00196932;
        fall_capacitance : 0.00171434;
        rise_capacitance_range (0.00191236, 0.00196932);
        fall_capacitance_range (0.00171072, 0.00171434);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("X") {
        direction : "output";
        function : "(A)";
        max_capacitance : 0.11223;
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
