/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=nand2_1 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: cd1860391561 */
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
        capacitance : 0.0019049;
        rise_capacitance : 0.00195858;
        fall_capacitance : 0.00185123;
        rise_capacitance_range (0.00195858, 0.00209078);
        fall_capacitance_range (0.00137443, 0.00185123);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.00201506;
        rise_capacitance : 0.00216768;
        fall_capacitance : 0.00186245;
        rise_capacitance_range (0.00210335, 0.00216768);
        fall_capacitance_range (0.00181667, 0.0018731);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A) | (!B)";
        max_capacitance : 0.112669;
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
