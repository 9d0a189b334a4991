/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=a22oi_1 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: cd1860391561 */
cell ("sky130_fd_sc_hd__a22oi_1") {
    area : 7.5072;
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
    pin ("A1") {
        direction : "input";
        capacitance : 0.00211984;
        rise_capacitance : 0.00212757;
        fall_capacitance : 0.00211211;
        rise_capacitance_range (0.00212757, 0.00233763);
        fall_capacitance_range (0.00159048, 0.00211211);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("A2") {
        direction : "input";
        capacitance : 0.00219;
        rise_capacitance : 0.00230928;
        fall_capacitance : 0.00207072;
        rise_capacitance_range (0.00227418, 0.00230928);
        fall_capacitance_range (0.00201368, 0.00207072);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("B1") {
        direction : "input";
        capacitance : 0.00207873;
        rise_capacitance : 0.00214232;
        fall_capacitance : 0.00201514;
        rise_capacitance_range (0.00146744, 0.00227438);
        fall_capacitance_range (0.001546, 0.00201514);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("B2") {
        direction : "input";
        capacitance : 0.00216542;
        rise_capacitance : 0.002332;
        fall_capacitance : 0.00199884;
        rise_capacitance_range (0.00146521, 0.002332);
        fall_capacitance_range (0.00178136, 0.00202953);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)";
        max_capacitance : 0.0661231;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
        timing () {
            related_pin : "A1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "A2&!B1&!B2";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0824025, 0.0923, 0.11663, 0.178857, 0.339013, 0.78869, 1.97134", \
                    "0.093679, 0.103703, 0.12843, 0.191464, 0.3525, 0.802744, 1.98567", \
                    "0.128078, 0.137879, 0.162273, 0.22525, 0.386971, 0.83814, 2.02168", \
                    "0.196064, 0.20854, 0.236834, 0.300837, 0.462317, 0.914193, 2.09865", \
                    "0.27982, 0.297713, 0.336974, 0.419518, 0.588626, 1.04068, 2.22582", \
                    "0.365153, 0.389461, 0.442153, 0.549481, 0.75261, 1.20983, 2.39559", \
                    "0.452022, 0.483038, 0.55007, 0.685177, 0.93189, 1.4213, 2.60788");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0459991, 0.0507106, 0.0621846, 0.0910918, 0.164451, 0.368728, 0.90447", \
                    "0.0560215, 0.060761, 0.0722942, 0.101227, 0.174671, 0.378998, 0.914796", \
                    "0.0831551, 0.0884855, 0.100513, 0.129309, 0.202817, 0.406999, 0.942823", \
                    "0.118724, 0.12711, 0.146064, 0.186856, 0.267101, 0.470956, 1.00666", \
                    "0.147155, 0.159139, 0.186235, 0.2446, 0.35763, 0.578665, 1.11329", \
                    "0.162589, 0.178211, 0.213573, 0.289831, 0.437255, 0.716195, 1.25638", \
                    "0.16513, 0.184381, 0.228045, 0.322407, 0.504847, 0.848339, 1.43674");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0694005, 0.0822272, 0.114231, 0.197257, 0.412117, 1.0167, 2.60679", \
                    "0.0694428, 0.0822454, 0.114241, 0.197252, 0.412117, 1.01676, 2.60734", \
                    "0.0702469, 0.0826867, 0.114337, 0.19726, 0.412106, 1.01676, 2.60727", \
                    "0.0914266, 0.101466, 0.127641, 0.202113, 0.412109, 1.01676, 2.60676", \
                    "0.132105, 0.1441, 0.172001, 0.237649, 0.423907, 1.01663, 2.60668", \
                    "0.181902, 0.19599, 0.22808, 0.30048, 0.468787, 1.02134, 2.6068", \
                    "0.23791, 0.254347, 0.291566, 0.373243, 0.548083, 1.05325, 2.6073");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0392748, 0.0450664, 0.0594476, 0.0967688, 0.193478, 0.465888, 1.18197", \
                    "0.039095, 0.044944, 0.0593934, 0.0968537, 0.193476, 0.466231, 1.18324", \
                    "0.0487222, 0.0532929, 0.0652351, 0.0987752, 0.193475, 0.465843, 1.18257", \
                    "0.0776372, 0.0842963, 0.0991901, 0.131599, 0.208472, 0.466291, 1.18311", \
                    "0.116017, 0.12531, 0.145688, 0.188275, 0.27142, 0.490294, 1.18349", \
                    "0.157917, 0.170144, 0.19673, 0.251122, 0.353171, 0.564209, 1.19227", \
                    "0.202546, 0.217885, 0.251104, 0.318356, 0.44148, 0.680018, 1.24682");
            }
        }
        timing () {
            related_pin : "A1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "A2&!B1&B2";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0952214, 0.107852, 0.138913, 0.218431, 0.423217, 0.998225, 2.51066", \
                    "0.105702, 0.118494, 0.150057, 0.230584, 0.436479, 1.01227, 2.52506", \
                    "0.138498, 0.151001, 0.182142, 0.262617, 0.469371, 1.04633, 2.55985", \
                    "0.202746, 0.217371, 0.251337, 0.331593, 0.538, 1.11582, 2.63051", \
                    "0.284391, 0.303698, 0.346856, 0.441875, 0.65199, 1.22992, 2.74546", \
                    "0.369468, 0.394953, 0.450584, 0.566939, 0.802821, 1.38241, 2.89876", \
                    "0.456774, 0.488912, 0.558598, 0.700845, 0.973645, 1.57326, 3.09031");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0387493, 0.0435542, 0.0551717, 0.0842211, 0.157625, 0.36189, 0.897533", \
                    "0.0488088, 0.0535842, 0.0651948, 0.0942309, 0.16769, 0.371982, 0.907727", \
                    "0.0746516, 0.0804708, 0.0934168, 0.122382, 0.195816, 0.399914, 0.935646", \
                    "0.105127, 0.114361, 0.134859, 0.177913, 0.260245, 0.463936, 0.999469", \
                    "0.12752, 0.140714, 0.170073, 0.231802, 0.348436, 0.57174, 1.10618", \
                    "0.13677, 0.153955, 0.192271, 0.273011, 0.42528, 0.708406, 1.24935", \
                    "0.13307, 0.154234, 0.201503, 0.30138, 0.48996, 0.838768, 1.42974");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0805227, 0.0972172, 0.138902, 0.247117, 0.527557, 1.31681, 3.39335", \
                    "0.0805762, 0.0972364, 0.138907, 0.247123, 0.527557, 1.31687, 3.39364", \
                    "0.0811645, 0.0975585, 0.13898, 0.247124, 0.527557, 1.31688, 3.39361", \
                    "0.0980537, 0.112074, 0.148801, 0.250066, 0.527558, 1.31687, 3.39319", \
                    "0.1316, 0.147389, 0.184782, 0.276274, 0.53431, 1.31688, 3.39336", \
                    "0.175025, 0.192703, 0.233409, 0.328726, 0.566182, 1.31803, 3.39358", \
                    "0.225223, 0.245288, 0.290693, 0.392971, 0.627716, 1.33755, 3.39343");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0359579, 0.0416651, 0.0559397, 0.093003, 0.189426, 0.461919, 1.17791", \
                    "0.0353846, 0.0411458, 0.0556699, 0.093044, 0.189411, 0.461571, 1.17853", \
                    "0.0475125, 0.0521791, 0.0633481, 0.0957864, 0.189395, 0.461797, 1.17766", \
                    "0.0761713, 0.0829649, 0.0979666, 0.130462, 0.205978, 0.462107, 1.17883", \
                    "0.114225, 0.123736, 0.14439, 0.187163, 0.270328, 0.487439, 1.17897", \
                    "0.155708, 0.168263, 0.195298, 0.250018, 0.352092, 0.562418, 1.18777", \
                    "0.199958, 0.215738, 0.249569, 0.317289, 0.440529, 0.678837, 1.24362");
            }
        }
        timing () {
            related_pin : "A1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "A2&B1&!B2";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.116784, 0.129354, 0.160393, 0.240018, 0.445007, 1.02023, 2.53274", \
                    "0.127755, 0.1405, 0.171968, 0.252404, 0.458341, 1.03423, 2.54715", \
                    "0.160079, 0.172674, 0.203959, 0.284542, 0.491332, 1.06832, 2.58197", \
                    "0.227659, 0.241349, 0.273269, 0.353405, 0.55998, 1.13788, 2.65258", \
                    "0.317266, 0.334576, 0.37448, 0.465549, 0.673959, 1.25195, 2.76751", \
                    "0.412961, 0.435215, 0.485378, 0.595033, 0.82551, 1.40452, 2.92085", \
                    "0.511818, 0.539659, 0.601891, 0.73442, 0.999147, 1.59537, 3.11249");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0391654, 0.0439593, 0.0555721, 0.0846978, 0.158177, 0.362877, 0.899135", \
                    "0.0492253, 0.0539939, 0.0656001, 0.0946996, 0.168235, 0.373005, 0.909368", \
                    "0.0751914, 0.0809729, 0.0938457, 0.122851, 0.196369, 0.40087, 0.937255", \
                    "0.106096, 0.115258, 0.135639, 0.178602, 0.260779, 0.464969, 1.00106", \
                    "0.129123, 0.142212, 0.171386, 0.232918, 0.349317, 0.57277, 1.10786", \
                    "0.139184, 0.156223, 0.194273, 0.274696, 0.42662, 0.709558, 1.25108", \
                    "0.136502, 0.157458, 0.204371, 0.303794, 0.491877, 0.840349, 1.43134");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0962978, 0.113078, 0.154921, 0.263402, 0.544206, 1.3339, 3.41122", \
                    "0.0963124, 0.113085, 0.154919, 0.263391, 0.544205, 1.33399, 3.4111", \
                    "0.0964851, 0.113181, 0.154943, 0.263389, 0.544211, 1.33397, 3.41119", \
                    "0.108992, 0.123855, 0.162031, 0.265162, 0.544215, 1.33386, 3.41116", \
                    "0.142455, 0.158103, 0.195477, 0.288347, 0.549658, 1.33399, 3.41101", \
                    "0.185717, 0.203012, 0.243339, 0.338937, 0.579395, 1.33477, 3.41084", \
                    "0.236163, 0.255708, 0.30041, 0.402507, 0.638329, 1.35293, 3.41126");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0448591, 0.0504429, 0.0644956, 0.101433, 0.197677, 0.469758, 1.18564", \
                    "0.0442633, 0.0498999, 0.064243, 0.101383, 0.197693, 0.470155, 1.18695", \
                    "0.0566602, 0.0608309, 0.0718866, 0.104177, 0.197649, 0.469792, 1.18629", \
                    "0.0900058, 0.0958066, 0.109131, 0.139436, 0.214268, 0.470175, 1.18681", \
                    "0.134267, 0.142219, 0.160182, 0.199421, 0.279258, 0.495451, 1.18721", \
                    "0.182567, 0.192964, 0.216252, 0.265948, 0.363292, 0.570899, 1.19639", \
                    "0.233995, 0.247003, 0.276008, 0.337209, 0.454185, 0.687989, 1.2518");
            }
        }
        timing () {
            related_pin : "A2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "A1&!B1&!B2";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0964857, 0.10619, 0.130242, 0.19222, 0.352283, 0.801936, 1.98463", \
                    "0.10891, 0.118733, 0.14304, 0.205426, 0.36591, 0.815845, 1.99861", \
                    "0.143862, 0.153632, 0.17789, 0.240404, 0.401303, 0.851673, 2.03476", \
                    "0.216327, 0.227708, 0.25411, 0.316785, 0.477738, 0.928582, 2.11219", \
                    "0.309247, 0.325016, 0.360628, 0.438517, 0.604712, 1.05592, 2.23998", \
                    "0.405449, 0.426584, 0.473745, 0.573754, 0.770447, 1.22564, 2.41036", \
                    "0.503712, 0.530578, 0.590323, 0.715543, 0.953142, 1.43752, 2.62319");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0499068, 0.0546147, 0.0660847, 0.0949811, 0.168347, 0.372625, 0.908372", \
                    "0.0593168, 0.0640506, 0.0755672, 0.104516, 0.177926, 0.382235, 0.91803", \
                    "0.0819635, 0.0870986, 0.0992275, 0.128407, 0.202083, 0.406427, 0.942298", \
                    "0.11614, 0.123331, 0.139729, 0.176264, 0.25564, 0.46083, 0.997072", \
                    "0.146643, 0.15699, 0.180394, 0.230929, 0.331268, 0.550485, 1.08769", \
                    "0.165351, 0.179099, 0.210157, 0.276817, 0.405613, 0.661461, 1.20814", \
                    "0.171791, 0.189068, 0.228102, 0.311786, 0.47212, 0.77646, 1.35752");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.081398, 0.0942515, 0.126329, 0.209492, 0.424604, 1.02959, 2.62033", \
                    "0.0814116, 0.0942638, 0.12633, 0.209494, 0.424602, 1.02938, 2.62052", \
                    "0.0816757, 0.0944103, 0.126365, 0.209467, 0.424608, 1.02937, 2.62054", \
                    "0.0984401, 0.109017, 0.136639, 0.213008, 0.424614, 1.02939, 2.62031", \
                    "0.139152, 0.150949, 0.178669, 0.245177, 0.434804, 1.0296, 2.62026", \
                    "0.189069, 0.202841, 0.234504, 0.306786, 0.477298, 1.03372, 2.62015", \
                    "0.24524, 0.261402, 0.298111, 0.379308, 0.55452, 1.06426, 2.62019");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0392895, 0.045047, 0.0594387, 0.0968552, 0.193475, 0.465875, 1.18191", \
                    "0.0391655, 0.0449897, 0.0594216, 0.09677, 0.193476, 0.466323, 1.18332", \
                    "0.0445645, 0.0496514, 0.0627299, 0.0981564, 0.193482, 0.465807, 1.18254", \
                    "0.0657999, 0.0715674, 0.0851504, 0.118057, 0.202654, 0.466537, 1.18332", \
                    "0.0980179, 0.105386, 0.122074, 0.159386, 0.242806, 0.481077, 1.18298", \
                    "0.134905, 0.144254, 0.165107, 0.209869, 0.301768, 0.527948, 1.19136", \
                    "0.175338, 0.186866, 0.212372, 0.265957, 0.370685, 0.604905, 1.22351");
            }
        }
        timing () {
            related_pin : "A2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "A1&!B1&B2";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.113481, 0.125849, 0.156542, 0.235723, 0.440344, 1.01535, 2.52775", \
                    "0.125408, 0.13793, 0.168941, 0.248629, 0.453783, 1.02913, 2.54177", \
                    "0.158887, 0.171338, 0.202292, 0.282156, 0.487832, 1.06374, 2.57675", \
                    "0.226789, 0.24045, 0.272359, 0.352117, 0.557822, 1.13432, 2.64786", \
                    "0.316326, 0.333659, 0.373572, 0.46459, 0.672628, 1.24947, 2.76358", \
                    "0.411803, 0.434115, 0.484363, 0.594083, 0.824488, 1.40275, 2.91767", \
                    "0.510399, 0.538326, 0.600698, 0.733389, 0.998177, 1.59404, 3.10994");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0426759, 0.0474713, 0.0590759, 0.0881141, 0.161516, 0.365767, 0.901444", \
                    "0.052038, 0.0568281, 0.0684442, 0.0975029, 0.170942, 0.375227, 0.910968", \
                    "0.073927, 0.0793334, 0.0918915, 0.121384, 0.195052, 0.399337, 0.935119", \
                    "0.104481, 0.112347, 0.12995, 0.168021, 0.248588, 0.453768, 0.989933", \
                    "0.129593, 0.141005, 0.166371, 0.21974, 0.322813, 0.543435, 1.08051", \
                    "0.142419, 0.157629, 0.191393, 0.262088, 0.395086, 0.653743, 1.20101", \
                    "0.142673, 0.161808, 0.204307, 0.293193, 0.459061, 0.767667, 1.35041");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0959484, 0.112725, 0.154554, 0.263032, 0.543837, 1.33357, 3.41078", \
                    "0.0959635, 0.112725, 0.154561, 0.263034, 0.543838, 1.33352, 3.41074", \
                    "0.096147, 0.112838, 0.154583, 0.263026, 0.54384, 1.33349, 3.4108", \
                    "0.108925, 0.123774, 0.161908, 0.264917, 0.54383, 1.33345, 3.4107", \
                    "0.142203, 0.157858, 0.195228, 0.288322, 0.549463, 1.33355, 3.41052", \
                    "0.185509, 0.202817, 0.243157, 0.338751, 0.579349, 1.33446, 3.41049", \
                    "0.235942, 0.255522, 0.30026, 0.402361, 0.638285, 1.35271, 3.41084");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0358655, 0.0416024, 0.0558698, 0.0930866, 0.189414, 0.461761, 1.17771", \
                    "0.0355417, 0.0413166, 0.0557384, 0.0929433, 0.189424, 0.461755, 1.17865", \
                    "0.0424449, 0.0474709, 0.0599979, 0.0947863, 0.189413, 0.461822, 1.17763", \
                    "0.0643206, 0.0700657, 0.0835254, 0.116085, 0.199494, 0.462156, 1.17895", \
                    "0.0965627, 0.104007, 0.120759, 0.157947, 0.240832, 0.477816, 1.17818", \
                    "0.133428, 0.142896, 0.163904, 0.208697, 0.300265, 0.525383, 1.18734", \
                    "0.173891, 0.185583, 0.211302, 0.264965, 0.369472, 0.60288, 1.22002");
            }
        }
        timing () {
            related_pin : "A2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "A1&B1&!B2";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.134781, 0.147184, 0.177959, 0.257303, 0.46214, 1.03729, 2.54988", \
                    "0.147038, 0.159549, 0.190572, 0.270316, 0.475612, 1.05112, 2.56383", \
                    "0.180425, 0.192925, 0.223956, 0.303922, 0.509711, 1.08574, 2.59883", \
                    "0.250208, 0.262956, 0.294, 0.373867, 0.579725, 1.15632, 2.67001", \
                    "0.346072, 0.362099, 0.39972, 0.487642, 0.694553, 1.27151, 2.78567", \
                    "0.450179, 0.470307, 0.516651, 0.621155, 0.84681, 1.42477, 2.93971", \
                    "0.558596, 0.583546, 0.640448, 0.765441, 1.02326, 1.61612, 3.13207");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0430972, 0.0478824, 0.0594809, 0.0885811, 0.162062, 0.366715, 0.903047", \
                    "0.052452, 0.0572329, 0.0688448, 0.0979787, 0.171494, 0.37627, 0.912621", \
                    "0.0744036, 0.0797834, 0.0923181, 0.121835, 0.195605, 0.400299, 0.936726", \
                    "0.105221, 0.113039, 0.130556, 0.168581, 0.249138, 0.454822, 0.991592", \
                    "0.13079, 0.142119, 0.167348, 0.220601, 0.323531, 0.544392, 1.08212", \
                    "0.144202, 0.159291, 0.192861, 0.263346, 0.396083, 0.654916, 1.20265", \
                    "0.145191, 0.164161, 0.20639, 0.294945, 0.460449, 0.768917, 1.35203");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.111599, 0.128492, 0.170517, 0.279293, 0.560488, 1.35075, 3.4284", \
                    "0.111613, 0.128484, 0.170522, 0.279289, 0.560487, 1.35066, 3.42796", \
                    "0.111664, 0.128528, 0.170526, 0.279302, 0.560498, 1.35069, 3.42814", \
                    "0.121059, 0.136509, 0.175706, 0.280315, 0.560503, 1.35074, 3.42841", \
                    "0.153409, 0.16895, 0.206293, 0.300983, 0.564982, 1.35063, 3.42841", \
                    "0.196573, 0.21356, 0.253547, 0.349288, 0.592801, 1.35135, 3.42819", \
                    "0.247482, 0.266513, 0.310498, 0.412273, 0.649317, 1.36856, 3.42836");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0447581, 0.0503704, 0.0644488, 0.101423, 0.197695, 0.469836, 1.18566", \
                    "0.0444299, 0.0500905, 0.0642929, 0.101374, 0.197675, 0.470236, 1.18703", \
                    "0.0514025, 0.0560854, 0.0685347, 0.103094, 0.197674, 0.469758, 1.18626", \
                    "0.0756677, 0.0808462, 0.0933692, 0.124731, 0.207759, 0.470512, 1.18703", \
                    "0.112078, 0.118525, 0.133549, 0.168516, 0.249476, 0.485773, 1.18671", \
                    "0.153948, 0.161986, 0.180447, 0.221788, 0.31022, 0.533461, 1.1954", \
                    "0.199889, 0.209703, 0.232051, 0.281054, 0.381096, 0.611597, 1.22801");
            }
        }
        timing () {
            related_pin : "B1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "!A1&!A2&B2";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0568763, 0.0662009, 0.0890394, 0.147297, 0.297071, 0.717468, 1.82297", \
                    "0.067105, 0.0765167, 0.0997167, 0.158745, 0.309399, 0.730349, 1.83621", \
                    "0.101589, 0.110556, 0.133198, 0.191972, 0.343195, 0.765006, 1.87139", \
                    "0.164166, 0.178503, 0.20922, 0.271562, 0.421816, 0.843818, 1.951", \
                    "0.238951, 0.259734, 0.30425, 0.393105, 0.556135, 0.976883, 2.08393", \
                    "0.317932, 0.344914, 0.403131, 0.519906, 0.729227, 1.1561, 2.26211", \
                    "0.402501, 0.435206, 0.5064, 0.650826, 0.910641, 1.38188, 2.486");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0307541, 0.0351606, 0.0460436, 0.0740531, 0.146388, 0.349831, 0.884816", \
                    "0.0406099, 0.0451241, 0.056212, 0.0844421, 0.156987, 0.360479, 0.895624", \
                    "0.0609056, 0.0677011, 0.0823386, 0.112422, 0.18514, 0.388649, 0.923742", \
                    "0.0803955, 0.0914158, 0.115085, 0.162625, 0.249312, 0.452544, 0.987717", \
                    "0.0899513, 0.105862, 0.140041, 0.208586, 0.33228, 0.560119, 1.09426", \
                    "0.0863875, 0.107171, 0.151893, 0.241727, 0.403512, 0.69444, 1.23738", \
                    "0.0700846, 0.0956786, 0.150851, 0.262013, 0.462493, 0.821394, 1.4176");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0583155, 0.0707296, 0.101697, 0.182134, 0.390561, 0.97735, 2.52185", \
                    "0.058215, 0.0706664, 0.101688, 0.182121, 0.390568, 0.977544, 2.52185", \
                    "0.0646892, 0.0750287, 0.102871, 0.182104, 0.390566, 0.977541, 2.52191", \
                    "0.0998056, 0.110056, 0.132098, 0.194984, 0.390521, 0.977554, 2.52181", \
                    "0.146051, 0.159979, 0.189971, 0.252071, 0.414299, 0.977389, 2.52191", \
                    "0.194427, 0.212877, 0.252, 0.330055, 0.482492, 0.988078, 2.52187", \
                    "0.243744, 0.266804, 0.315929, 0.412601, 0.587985, 1.03959, 2.5217");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0274698, 0.0332172, 0.047528, 0.0848473, 0.181313, 0.453888, 1.16997", \
                    "0.0281809, 0.0335004, 0.0475088, 0.0847913, 0.181347, 0.453753, 1.16941", \
                    "0.043505, 0.0484533, 0.0592712, 0.0896394, 0.18131, 0.453893, 1.1693", \
                    "0.0728867, 0.079834, 0.0950429, 0.12763, 0.200965, 0.453768, 1.17044", \
                    "0.111216, 0.12103, 0.142056, 0.184984, 0.267865, 0.481212, 1.17018", \
                    "0.153043, 0.165897, 0.193327, 0.248286, 0.350086, 0.559382, 1.17994", \
                    "0.198246, 0.214158, 0.248127, 0.315864, 0.438798, 0.676194, 1.23723");
            }
        }
        timing () {
            related_pin : "B1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "!A1&A2&B2";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0733746, 0.0861353, 0.117384, 0.197092, 0.402001, 0.977107, 2.48958", \
                    "0.0816324, 0.0945264, 0.126307, 0.207131, 0.413295, 0.989236, 2.50204", \
                    "0.113708, 0.126035, 0.157103, 0.237628, 0.444616, 1.02181, 2.53544", \
                    "0.180638, 0.197261, 0.233256, 0.312791, 0.518569, 1.09616, 2.61093", \
                    "0.260338, 0.283994, 0.335016, 0.438411, 0.646208, 1.22217, 2.73702", \
                    "0.344037, 0.374443, 0.440404, 0.57421, 0.819394, 1.39269, 2.9063", \
                    "0.433345, 0.469935, 0.549994, 0.713927, 1.01406, 1.60802, 3.11923");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0308422, 0.0352441, 0.0461245, 0.0741391, 0.146479, 0.349925, 0.884911", \
                    "0.040888, 0.0454041, 0.0564909, 0.0847154, 0.157264, 0.360752, 0.8959", \
                    "0.0614276, 0.0682126, 0.0828075, 0.112831, 0.185544, 0.38904, 0.924129", \
                    "0.0809028, 0.0919531, 0.115668, 0.163199, 0.249772, 0.452994, 0.988147", \
                    "0.0901513, 0.106134, 0.140436, 0.209138, 0.332855, 0.560589, 1.09472", \
                    "0.0859979, 0.106931, 0.151895, 0.242034, 0.404056, 0.694958, 1.23784", \
                    "0.0687167, 0.0945798, 0.150195, 0.2619, 0.46285, 0.821933, 1.41806");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0803498, 0.097123, 0.138884, 0.247118, 0.527557, 1.31686, 3.3933", \
                    "0.0801187, 0.0970036, 0.138857, 0.24711, 0.527546, 1.3167, 3.39352", \
                    "0.0830409, 0.0982305, 0.138294, 0.24707, 0.527542, 1.31676, 3.39337", \
                    "0.116287, 0.12898, 0.15978, 0.252739, 0.527547, 1.31679, 3.39341", \
                    "0.163137, 0.180187, 0.217688, 0.298736, 0.537813, 1.31687, 3.39347", \
                    "0.213344, 0.235068, 0.281836, 0.378236, 0.589883, 1.31741, 3.39352", \
                    "0.264375, 0.291108, 0.348536, 0.464166, 0.684211, 1.34507, 3.39365");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0274141, 0.0331727, 0.0474999, 0.0848409, 0.181312, 0.45389, 1.16996", \
                    "0.0281172, 0.0334261, 0.0474859, 0.0847735, 0.181349, 0.453746, 1.16942", \
                    "0.0430856, 0.0480447, 0.0589266, 0.0894593, 0.1813, 0.453892, 1.16929", \
                    "0.0723876, 0.0793196, 0.094505, 0.127137, 0.200691, 0.453776, 1.17044", \
                    "0.110917, 0.120687, 0.141634, 0.184469, 0.267347, 0.481003, 1.17019", \
                    "0.15311, 0.165914, 0.19322, 0.247944, 0.349563, 0.558975, 1.17986", \
                    "0.198844, 0.214715, 0.248526, 0.315906, 0.438432, 0.675709, 1.23703");
            }
        }
        timing () {
            related_pin : "B1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "A1&!A2&B2";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0946978, 0.107336, 0.138491, 0.218249, 0.423333, 0.998569, 2.51112", \
                    "0.103443, 0.116263, 0.14789, 0.228543, 0.434706, 1.01075, 2.5237", \
                    "0.134632, 0.147202, 0.178486, 0.259126, 0.466128, 1.04334, 2.55706", \
                    "0.208017, 0.222499, 0.254778, 0.333991, 0.540057, 1.11772, 2.6325", \
                    "0.299588, 0.320075, 0.365675, 0.46192, 0.66753, 1.24373, 2.7586", \
                    "0.394767, 0.421238, 0.48027, 0.60461, 0.840676, 1.41418, 2.92788", \
                    "0.494627, 0.52676, 0.5988, 0.751332, 1.04002, 1.62945, 3.14085");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0311786, 0.0355828, 0.0464683, 0.0745634, 0.146991, 0.350953, 0.8865", \
                    "0.0412096, 0.0457327, 0.0568387, 0.0851631, 0.157788, 0.361663, 0.897467", \
                    "0.061971, 0.0687184, 0.0832458, 0.113249, 0.186062, 0.390054, 0.925694", \
                    "0.0819547, 0.0929146, 0.116488, 0.163897, 0.250292, 0.454019, 0.989774", \
                    "0.0919779, 0.107804, 0.141858, 0.210291, 0.333742, 0.561508, 1.09631", \
                    "0.088834, 0.109524, 0.154109, 0.243822, 0.405422, 0.696212, 1.23954", \
                    "0.0728651, 0.0983667, 0.153413, 0.264478, 0.464805, 0.823529, 1.41962");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0958789, 0.112689, 0.154549, 0.263023, 0.543825, 1.33359, 3.4106", \
                    "0.0958088, 0.112652, 0.154543, 0.263024, 0.543838, 1.33359, 3.41083", \
                    "0.0960427, 0.112262, 0.154275, 0.263029, 0.54384, 1.33362, 3.41082", \
                    "0.12314, 0.135717, 0.169328, 0.266337, 0.543836, 1.33362, 3.41051", \
                    "0.172203, 0.188586, 0.225172, 0.307129, 0.551844, 1.33346, 3.41043", \
                    "0.225051, 0.245629, 0.290653, 0.385419, 0.600364, 1.33374, 3.4103", \
                    "0.279178, 0.304501, 0.359523, 0.472411, 0.691549, 1.35913, 3.41071");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0355073, 0.0412305, 0.0555341, 0.0928498, 0.189286, 0.461832, 1.17761", \
                    "0.0361423, 0.0415163, 0.0555468, 0.0927713, 0.189334, 0.461382, 1.17776", \
                    "0.0526768, 0.0570193, 0.0669568, 0.0974671, 0.189298, 0.461722, 1.17679", \
                    "0.0872463, 0.0929141, 0.106028, 0.136115, 0.208682, 0.461951, 1.17833", \
                    "0.132968, 0.140654, 0.15821, 0.196826, 0.2762, 0.489119, 1.17834", \
                    "0.182915, 0.192821, 0.215377, 0.264185, 0.360634, 0.56672, 1.18744", \
                    "0.236756, 0.248894, 0.276576, 0.3363, 0.452031, 0.684468, 1.24512");
            }
        }
        timing () {
            related_pin : "B2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "!A1&!A2&B1";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0698321, 0.0789188, 0.101427, 0.159397, 0.309039, 0.729382, 1.83489", \
                    "0.0811952, 0.0903994, 0.113159, 0.171502, 0.321567, 0.742213, 1.84794", \
                    "0.11585, 0.124933, 0.147549, 0.205913, 0.356308, 0.777325, 1.8833", \
                    "0.187142, 0.199469, 0.226779, 0.286122, 0.435988, 0.857031, 1.96324", \
                    "0.273122, 0.290949, 0.330376, 0.412488, 0.570828, 0.990856, 2.09679", \
                    "0.36308, 0.386353, 0.438039, 0.545883, 0.746538, 1.1707, 2.2756", \
                    "0.458039, 0.486474, 0.549997, 0.683547, 0.932452, 1.39673, 2.49998");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0345529, 0.0389266, 0.0497616, 0.0777258, 0.150032, 0.35345, 0.888404", \
                    "0.0438847, 0.0483667, 0.0593903, 0.087558, 0.16003, 0.363461, 0.898628", \
                    "0.0624337, 0.0682454, 0.08139, 0.111256, 0.184198, 0.387856, 0.922973", \
                    "0.08418, 0.0933996, 0.113369, 0.154465, 0.237134, 0.442102, 0.977961", \
                    "0.0974109, 0.111156, 0.140656, 0.199788, 0.308228, 0.531519, 1.06829", \
                    "0.0975242, 0.116097, 0.155809, 0.234785, 0.376042, 0.640319, 1.18868", \
                    "0.084751, 0.108266, 0.158504, 0.258183, 0.434944, 0.751941, 1.33791");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0698851, 0.0823381, 0.113412, 0.194029, 0.402753, 0.990106, 2.53484", \
                    "0.0698523, 0.0823218, 0.113405, 0.194035, 0.402743, 0.990055, 2.53454", \
                    "0.0730003, 0.0842629, 0.113641, 0.194007, 0.402764, 0.990074, 2.53469", \
                    "0.10503, 0.115032, 0.137548, 0.204011, 0.402717, 0.990018, 2.53481", \
                    "0.152657, 0.165972, 0.195139, 0.256646, 0.423707, 0.990126, 2.53489", \
                    "0.203302, 0.220781, 0.258427, 0.335118, 0.488794, 0.999493, 2.53482", \
                    "0.254756, 0.276765, 0.324022, 0.418495, 0.592665, 1.04883, 2.53481");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0274735, 0.0332177, 0.0475176, 0.0848126, 0.181343, 0.453893, 1.16984", \
                    "0.0277741, 0.0333244, 0.0475352, 0.0848512, 0.181306, 0.453655, 1.16957", \
                    "0.0372143, 0.0421313, 0.0541224, 0.0875965, 0.181346, 0.453896, 1.16934", \
                    "0.0607356, 0.0665038, 0.0798295, 0.111692, 0.193173, 0.453914, 1.1704", \
                    "0.0941014, 0.101616, 0.118393, 0.155301, 0.236852, 0.471147, 1.16896", \
                    "0.132323, 0.141748, 0.16262, 0.207004, 0.297489, 0.520003, 1.17929", \
                    "0.174691, 0.186055, 0.211244, 0.264144, 0.367557, 0.599176, 1.2129");
            }
        }
        timing () {
            related_pin : "B2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "!A1&A2&B1";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.091322, 0.103724, 0.134466, 0.213713, 0.418383, 0.9934, 2.50585", \
                    "0.101222, 0.113789, 0.144894, 0.224688, 0.429957, 1.00538, 2.51803", \
                    "0.133635, 0.146055, 0.17699, 0.256848, 0.462611, 1.03859, 2.5516", \
                    "0.207447, 0.221865, 0.254072, 0.332917, 0.538046, 1.11415, 2.62769", \
                    "0.299412, 0.319823, 0.365275, 0.461281, 0.666429, 1.24137, 2.75464", \
                    "0.395094, 0.421447, 0.480259, 0.604281, 0.839981, 1.41263, 2.92476", \
                    "0.495646, 0.527606, 0.599319, 0.751375, 1.03957, 1.62839, 3.13844");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0346305, 0.0390035, 0.0498415, 0.0778114, 0.150123, 0.353543, 0.888498", \
                    "0.0441505, 0.0486349, 0.0596556, 0.0878236, 0.160303, 0.363731, 0.8989", \
                    "0.0628425, 0.0686622, 0.0818125, 0.111657, 0.184593, 0.388241, 0.923355", \
                    "0.0845816, 0.0938312, 0.113851, 0.154968, 0.237599, 0.442548, 0.978386", \
                    "0.0977125, 0.111493, 0.141059, 0.200288, 0.308753, 0.531991, 1.06874", \
                    "0.0975899, 0.116228, 0.156049, 0.235176, 0.376561, 0.640824, 1.18915", \
                    "0.0842641, 0.107927, 0.158403, 0.258366, 0.435376, 0.752459, 1.33839");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0962321, 0.113036, 0.154914, 0.263407, 0.544219, 1.33393, 3.41093", \
                    "0.0961416, 0.112994, 0.1549, 0.2634, 0.544206, 1.33402, 3.41125", \
                    "0.0965806, 0.112751, 0.15458, 0.263389, 0.544209, 1.33402, 3.41121", \
                    "0.12366, 0.136353, 0.169995, 0.266928, 0.544209, 1.33402, 3.41085", \
                    "0.172499, 0.188882, 0.225464, 0.307817, 0.552443, 1.33381, 3.41076", \
                    "0.225178, 0.245787, 0.29087, 0.385692, 0.601067, 1.33413, 3.41077", \
                    "0.278888, 0.304306, 0.359476, 0.47256, 0.692106, 1.3598, 3.41115");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0274314, 0.0331811, 0.0474943, 0.0848036, 0.181345, 0.453894, 1.16984", \
                    "0.0277181, 0.0332953, 0.0475247, 0.0848531, 0.181301, 0.453646, 1.16959", \
                    "0.0369581, 0.0419144, 0.0539314, 0.087517, 0.181336, 0.453896, 1.16932", \
                    "0.0604092, 0.0661532, 0.0794695, 0.111375, 0.193002, 0.453871, 1.17041", \
                    "0.0937958, 0.101295, 0.118027, 0.154876, 0.236498, 0.471023, 1.16894", \
                    "0.132069, 0.141488, 0.162331, 0.206638, 0.297054, 0.519723, 1.17924", \
                    "0.174622, 0.185987, 0.211139, 0.263912, 0.367162, 0.598778, 1.21278");
            }
        }
        timing () {
            related_pin : "B2";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "A1&!A2&B1";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.112236, 0.124657, 0.15546, 0.234848, 0.439717, 1.01491, 2.52743", \
                    "0.122492, 0.13504, 0.166124, 0.245946, 0.451329, 1.02689, 2.53965", \
                    "0.154695, 0.167183, 0.198213, 0.278175, 0.484033, 1.06013, 2.57325", \
                    "0.231368, 0.244352, 0.274825, 0.354086, 0.559455, 1.1357, 2.64925", \
                    "0.333539, 0.351799, 0.393301, 0.483592, 0.687721, 1.26289, 2.7762", \
                    "0.439385, 0.462995, 0.516676, 0.633062, 0.861085, 1.43411, 2.9463", \
                    "0.54956, 0.578343, 0.643997, 0.786754, 1.06484, 1.64977, 3.16001");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0349538, 0.0393297, 0.05019, 0.0782581, 0.15065, 0.35456, 0.890063", \
                    "0.0444871, 0.0489736, 0.0600016, 0.0882432, 0.160821, 0.364625, 0.900472", \
                    "0.0632736, 0.0690833, 0.0822045, 0.112089, 0.185104, 0.389258, 0.924922", \
                    "0.0853595, 0.0945487, 0.11447, 0.155505, 0.238137, 0.443494, 0.98006", \
                    "0.0990349, 0.112707, 0.1421, 0.201164, 0.309461, 0.532901, 1.07031", \
                    "0.099636, 0.118101, 0.157648, 0.236487, 0.377578, 0.641947, 1.19071", \
                    "0.0872573, 0.110658, 0.160722, 0.260223, 0.436792, 0.753696, 1.33993");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.111579, 0.128476, 0.170515, 0.279276, 0.560496, 1.35065, 3.42842", \
                    "0.11155, 0.12846, 0.170509, 0.279293, 0.560502, 1.35068, 3.42832", \
                    "0.111003, 0.128027, 0.170397, 0.279291, 0.560502, 1.35064, 3.42841", \
                    "0.131474, 0.145181, 0.180948, 0.281127, 0.560501, 1.35063, 3.42837", \
                    "0.18188, 0.19764, 0.233309, 0.317121, 0.566793, 1.35073, 3.42835", \
                    "0.236986, 0.256542, 0.299984, 0.393105, 0.611957, 1.35081, 3.42828", \
                    "0.29391, 0.317891, 0.370676, 0.48101, 0.699894, 1.37425, 3.42794");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0355173, 0.0412518, 0.0555527, 0.0927639, 0.189337, 0.46174, 1.17745", \
                    "0.0358205, 0.0413559, 0.0555556, 0.0928557, 0.189298, 0.461241, 1.17789", \
                    "0.0456343, 0.0502905, 0.061914, 0.095548, 0.189308, 0.461747, 1.17683", \
                    "0.0720895, 0.0771284, 0.0893001, 0.119832, 0.200978, 0.461925, 1.1784", \
                    "0.110487, 0.116669, 0.131232, 0.165353, 0.244951, 0.478881, 1.17736", \
                    "0.154559, 0.162066, 0.179684, 0.219893, 0.306891, 0.527927, 1.18721", \
                    "0.203372, 0.212213, 0.233071, 0.28033, 0.378675, 0.607171, 1.22067");
            }
        }
    }
}
