/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=buf_1 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: cd1860391561 */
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
        capacitance : 0.00156079;
        rise_capacitance : 0.00169115;
        fall_capacitance : 0.00143043;
        rise_capacitance_range (0.00165618, 0.00169115);
        fall_capacitance_range (0.00141552, 0.00143043);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("X") {
        direction : "output";
        function : "(A)";
        max_capacitance : 0.0877093;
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
