/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=mux2i_1 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 467ea180d104 */
cell ("sky130_fd_sc_hdll__mux2i_1") {
    area : 11.2608;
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
    pin ("A0") {
        direction : "input";
        capacitance : 0.00183797;
        rise_capacitance : 0.001995;
        fall_capacitance : 0.00168095;
        rise_capacitance_range (0.00111549, 0.00207739);
        fall_capacitance_range (0.00124446, 0.00170954);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("A1") {
        direction : "input";
        capacitance : 0.00183285;
        rise_capacitance : 0.00199538;
        fall_capacitance : 0.00167032;
        rise_capacitance_range (0.00111548, 0.00207768);
        fall_capacitance_range (0.00124487, 0.0017074);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("S") {
        direction : "input";
        capacitance : 0.00391476;
        rise_capacitance : 0.00423331;
        fall_capacitance : 0.00359621;
        rise_capacitance_range (0.00411753, 0.00423331);
        fall_capacitance_range (0.00356507, 0.00361685);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A0&!S) | (!A1&S)";
        max_capacitance : 0.0520772;
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
        timing () {
            related_pin : "A0";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "!A1&!S";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.041006, 0.0544559, 0.0855476, 0.162979, 0.361378, 0.918474, 2.38378", \
                    "0.0465671, 0.0597383, 0.0913862, 0.170125, 0.369632, 0.927332, 2.39291", \
                    "0.0705955, 0.083245, 0.113864, 0.192495, 0.393097, 0.951873, 2.41805", \
                    "0.109483, 0.13012, 0.169595, 0.248239, 0.448355, 1.00792, 2.47504", \
                    "0.153839, 0.183621, 0.240642, 0.343081, 0.543582, 1.10266, 2.5703", \
                    "0.199533, 0.237748, 0.312104, 0.446291, 0.672872, 1.23047, 2.6979", \
                    "0.248128, 0.293831, 0.384396, 0.55037, 0.828319, 1.39166, 2.8581");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0278617, 0.0332381, 0.0457978, 0.0766591, 0.154702, 0.372503, 0.944453", \
                    "0.0356563, 0.0410959, 0.0538273, 0.0848595, 0.16311, 0.381039, 0.953104", \
                    "0.0550686, 0.0617147, 0.0754891, 0.106569, 0.185117, 0.403167, 0.975277", \
                    "0.078514, 0.0890365, 0.110877, 0.153535, 0.234836, 0.452852, 1.02518", \
                    "0.0981005, 0.113045, 0.14426, 0.205368, 0.314459, 0.536415, 1.10828", \
                    "0.110332, 0.129736, 0.170362, 0.250149, 0.392246, 0.648881, 1.2196", \
                    "0.115352, 0.139204, 0.189274, 0.287899, 0.463583, 0.77799, 1.35965");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0895386, 0.111265, 0.16515, 0.30411, 0.663749, 1.67665, 4.34235", \
                    "0.0893518, 0.11121, 0.165149, 0.304061, 0.663737, 1.67663, 4.34213", \
                    "0.0977357, 0.115226, 0.165019, 0.304105, 0.663737, 1.67645, 4.342", \
                    "0.140701, 0.153203, 0.189706, 0.308192, 0.663745, 1.67667, 4.34198", \
                    "0.192879, 0.211612, 0.254651, 0.352401, 0.667789, 1.67665, 4.34222", \
                    "0.250409, 0.273755, 0.326286, 0.437428, 0.709887, 1.67663, 4.34225", \
                    "0.309671, 0.337962, 0.401974, 0.533336, 0.797068, 1.6851, 4.34219");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0270466, 0.0353081, 0.0557116, 0.108729, 0.245585, 0.631568, 1.647", \
                    "0.0266699, 0.0351014, 0.055657, 0.108594, 0.2456, 0.631609, 1.64812", \
                    "0.0364651, 0.0440653, 0.0605635, 0.109316, 0.245621, 0.632263, 1.64816", \
                    "0.0601007, 0.0709686, 0.092997, 0.137049, 0.252342, 0.631634, 1.6482", \
                    "0.0919543, 0.107502, 0.137978, 0.195574, 0.303781, 0.639107, 1.64824", \
                    "0.126867, 0.147484, 0.187484, 0.260759, 0.390429, 0.688547, 1.64736", \
                    "0.164614, 0.190459, 0.240391, 0.330726, 0.485457, 0.787299, 1.66649");
            }
        }
        timing () {
            related_pin : "A0";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "A1&!S";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0588278, 0.0716297, 0.102342, 0.1798, 0.378378, 0.935466, 2.40046", \
                    "0.0644398, 0.077404, 0.1087, 0.187172, 0.386686, 0.944331, 2.40965", \
                    "0.0875877, 0.100135, 0.131009, 0.209675, 0.41024, 0.96891, 2.43475", \
                    "0.136917, 0.153488, 0.187731, 0.265246, 0.465519, 1.02501, 2.49174", \
                    "0.193839, 0.217737, 0.266855, 0.361347, 0.560669, 1.11978, 2.587", \
                    "0.251196, 0.282302, 0.346613, 0.470191, 0.689846, 1.24756, 2.71468", \
                    "0.310119, 0.347946, 0.426972, 0.580044, 0.847532, 1.40865, 2.87487");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0195585, 0.0245839, 0.0365008, 0.0666127, 0.144007, 0.361635, 0.933628", \
                    "0.0266781, 0.0319409, 0.0442633, 0.0747591, 0.152406, 0.370069, 0.942291", \
                    "0.0396681, 0.048251, 0.0647099, 0.0963831, 0.174384, 0.392348, 0.964603", \
                    "0.0521125, 0.0659712, 0.0925552, 0.140407, 0.224126, 0.441868, 1.01452", \
                    "0.0590872, 0.0789883, 0.117218, 0.18608, 0.30155, 0.525635, 1.09762", \
                    "0.0587418, 0.0847068, 0.134599, 0.224662, 0.375368, 0.637993, 1.20884", \
                    "0.0513101, 0.0833011, 0.144856, 0.256192, 0.44268, 0.765111, 1.34902");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0676085, 0.0891761, 0.142917, 0.282112, 0.64245, 1.656, 4.3224", \
                    "0.0675847, 0.0891708, 0.14292, 0.282115, 0.642442, 1.65599, 4.32239", \
                    "0.069701, 0.0896947, 0.142857, 0.282134, 0.642456, 1.65611, 4.32199", \
                    "0.0991487, 0.118399, 0.159467, 0.284137, 0.642441, 1.65614, 4.32196", \
                    "0.137063, 0.163094, 0.215579, 0.322174, 0.645023, 1.65617, 4.32226", \
                    "0.179223, 0.212391, 0.277668, 0.401719, 0.68323, 1.65618, 4.32247", \
                    "0.222189, 0.26316, 0.343329, 0.490984, 0.766721, 1.66291, 4.32244");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0266523, 0.0348909, 0.0552639, 0.108225, 0.245053, 0.631087, 1.64618", \
                    "0.0277046, 0.0350895, 0.0552189, 0.108214, 0.245013, 0.631112, 1.64675", \
                    "0.0441435, 0.0505275, 0.064784, 0.110067, 0.245043, 0.631355, 1.64715", \
                    "0.0756963, 0.0840404, 0.102699, 0.143458, 0.25411, 0.631151, 1.64707", \
                    "0.117155, 0.128672, 0.153836, 0.205977, 0.30975, 0.639606, 1.64712", \
                    "0.162597, 0.177352, 0.209753, 0.275406, 0.399104, 0.691548, 1.64649", \
                    "0.211758, 0.229717, 0.269467, 0.349751, 0.496729, 0.792877, 1.66669");
            }
        }
        timing () {
            related_pin : "A1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "!A0&S";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0408377, 0.054281, 0.0853696, 0.162804, 0.361206, 0.918304, 2.38361", \
                    "0.0464704, 0.0596299, 0.0912784, 0.170019, 0.369528, 0.927229, 2.39281", \
                    "0.0705733, 0.0831941, 0.113784, 0.19242, 0.393024, 0.9518, 2.41798", \
                    "0.109472, 0.130101, 0.169559, 0.248175, 0.448294, 1.00786, 2.47498", \
                    "0.153832, 0.18361, 0.240623, 0.343041, 0.543526, 1.10261, 2.57024", \
                    "0.199527, 0.23774, 0.312091, 0.446265, 0.672817, 1.23042, 2.69785", \
                    "0.248123, 0.293826, 0.384387, 0.550352, 0.82828, 1.39161, 2.85805");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0280504, 0.0334282, 0.0459763, 0.0768172, 0.154838, 0.372626, 0.944569", \
                    "0.0357452, 0.0411911, 0.0539204, 0.084937, 0.163168, 0.381085, 0.953144", \
                    "0.055086, 0.0617353, 0.0755197, 0.106615, 0.185142, 0.403176, 0.975278", \
                    "0.0785153, 0.0890376, 0.11088, 0.153548, 0.234863, 0.452853, 1.02517", \
                    "0.098097, 0.11304, 0.144254, 0.205366, 0.31447, 0.536424, 1.10827", \
                    "0.110326, 0.129729, 0.170353, 0.250141, 0.392244, 0.648904, 1.21959", \
                    "0.115345, 0.139195, 0.189264, 0.287888, 0.463576, 0.777998, 1.35965");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0895739, 0.111321, 0.165212, 0.304172, 0.663816, 1.67672, 4.34242", \
                    "0.0892905, 0.11121, 0.165202, 0.304124, 0.663804, 1.67671, 4.34221", \
                    "0.0976821, 0.115184, 0.165003, 0.304166, 0.663805, 1.67652, 4.34208", \
                    "0.14065, 0.15315, 0.189684, 0.308203, 0.663813, 1.67674, 4.34205", \
                    "0.192858, 0.211586, 0.25462, 0.352396, 0.667827, 1.67672, 4.34229", \
                    "0.250401, 0.273742, 0.326265, 0.437411, 0.709907, 1.6767, 4.34232", \
                    "0.30967, 0.337956, 0.401961, 0.533319, 0.797077, 1.68516, 4.34227");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0270423, 0.0352877, 0.0556387, 0.108595, 0.245416, 0.631384, 1.64681", \
                    "0.0267291, 0.0351287, 0.0556092, 0.108467, 0.24543, 0.631431, 1.64794", \
                    "0.0364739, 0.0440782, 0.0605688, 0.109254, 0.245459, 0.632084, 1.64798", \
                    "0.0600878, 0.0709558, 0.0929882, 0.13704, 0.252253, 0.63146, 1.64801", \
                    "0.0919347, 0.107482, 0.13796, 0.195563, 0.303746, 0.638982, 1.64805", \
                    "0.126845, 0.147462, 0.187464, 0.260744, 0.390413, 0.688461, 1.64718", \
                    "0.164591, 0.190436, 0.240371, 0.33071, 0.485444, 0.787247, 1.66634");
            }
        }
        timing () {
            related_pin : "A1";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "A0&S";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.058658, 0.0714838, 0.10222, 0.179701, 0.378293, 0.935389, 2.40039", \
                    "0.0643512, 0.0773351, 0.108654, 0.187146, 0.386671, 0.944323, 2.40964", \
                    "0.0875307, 0.100084, 0.130983, 0.209675, 0.410253, 0.968931, 2.43477", \
                    "0.136907, 0.15348, 0.187719, 0.265242, 0.465538, 1.02504, 2.49178", \
                    "0.193835, 0.217737, 0.266857, 0.361342, 0.560681, 1.11981, 2.58704", \
                    "0.251195, 0.282305, 0.34662, 0.470196, 0.689843, 1.24759, 2.71472", \
                    "0.31012, 0.347951, 0.426982, 0.580054, 0.847534, 1.40867, 2.87491");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0197095, 0.0247572, 0.0367094, 0.0668205, 0.144216, 0.36184, 0.933832", \
                    "0.0267239, 0.0320186, 0.0443816, 0.074893, 0.15254, 0.370199, 0.942423", \
                    "0.0396814, 0.0482735, 0.064753, 0.0964751, 0.174479, 0.392441, 0.964694", \
                    "0.0521198, 0.0659822, 0.0925743, 0.140445, 0.224203, 0.441943, 1.01459", \
                    "0.0590938, 0.0789959, 0.117229, 0.186101, 0.301594, 0.525705, 1.09769", \
                    "0.0587486, 0.0847134, 0.134608, 0.224676, 0.375396, 0.638061, 1.2089", \
                    "0.0513171, 0.0833074, 0.144862, 0.256202, 0.4427, 0.765156, 1.34909");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0677701, 0.0893442, 0.143086, 0.28228, 0.642621, 1.65617, 4.32258", \
                    "0.0677054, 0.089318, 0.143086, 0.282283, 0.642612, 1.65617, 4.32256", \
                    "0.069704, 0.0897294, 0.142962, 0.282302, 0.642626, 1.65629, 4.32217", \
                    "0.09916, 0.1184, 0.159505, 0.284242, 0.642613, 1.65632, 4.32214", \
                    "0.1371, 0.16312, 0.215598, 0.322233, 0.645157, 1.65634, 4.32244", \
                    "0.179267, 0.212428, 0.277693, 0.40175, 0.683329, 1.65635, 4.32265", \
                    "0.222235, 0.2632, 0.343358, 0.49101, 0.766788, 1.66306, 4.32261");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0267287, 0.0349449, 0.0552882, 0.108183, 0.244975, 0.630987, 1.64607", \
                    "0.027788, 0.0351794, 0.0552807, 0.108191, 0.244938, 0.631017, 1.64665", \
                    "0.0441689, 0.050571, 0.0648413, 0.110087, 0.244974, 0.631264, 1.64705", \
                    "0.0756953, 0.0840476, 0.102722, 0.143493, 0.254095, 0.631059, 1.64698", \
                    "0.117146, 0.128669, 0.153842, 0.205997, 0.309759, 0.639554, 1.64702", \
                    "0.162582, 0.177344, 0.209753, 0.275416, 0.399119, 0.691522, 1.64639", \
                    "0.211739, 0.229704, 0.269463, 0.349756, 0.496743, 0.792868, 1.66663");
            }
        }
        timing () {
            related_pin : "S";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            when : "!A0&A1";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0685454, 0.0807561, 0.110611, 0.187153, 0.384939, 0.941336, 2.40575", \
                    "0.077639, 0.0900328, 0.120226, 0.197177, 0.395309, 0.951906, 2.41648", \
                    "0.101221, 0.113533, 0.143703, 0.220893, 0.419557, 0.976553, 2.44134", \
                    "0.144709, 0.159531, 0.192752, 0.270096, 0.469008, 1.02652, 2.49177", \
                    "0.19873, 0.218102, 0.259875, 0.349659, 0.55035, 1.10837, 2.57403", \
                    "0.253649, 0.279285, 0.332374, 0.440164, 0.65855, 1.21722, 2.68339", \
                    "0.308565, 0.34095, 0.407459, 0.536918, 0.785436, 1.35319, 2.82004");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0302856, 0.0354758, 0.0477737, 0.0783829, 0.156262, 0.373959, 0.945817", \
                    "0.0376458, 0.0428852, 0.0552647, 0.0858754, 0.163802, 0.381535, 0.953473", \
                    "0.0545772, 0.0606269, 0.0740096, 0.105004, 0.183171, 0.400951, 0.972926", \
                    "0.0790584, 0.0879336, 0.106584, 0.144908, 0.226222, 0.444458, 1.0168", \
                    "0.10159, 0.114481, 0.141327, 0.194018, 0.292951, 0.516653, 1.08943", \
                    "0.117233, 0.134414, 0.170136, 0.239692, 0.364129, 0.611544, 1.18617", \
                    "0.125941, 0.147535, 0.192501, 0.27985, 0.433759, 0.719037, 1.30642");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0678538, 0.0892243, 0.142597, 0.281405, 0.641513, 1.65511, 4.32157", \
                    "0.0678717, 0.0892494, 0.142597, 0.281412, 0.641526, 1.65514, 4.32139", \
                    "0.068755, 0.0896815, 0.142846, 0.281609, 0.641729, 1.65509, 4.32132", \
                    "0.0872671, 0.106414, 0.153401, 0.284072, 0.642074, 1.65557, 4.32128", \
                    "0.119261, 0.140423, 0.189539, 0.308865, 0.646068, 1.65566, 4.32142", \
                    "0.161901, 0.185399, 0.238174, 0.360639, 0.673252, 1.65586, 4.32204", \
                    "0.210398, 0.237468, 0.296233, 0.425659, 0.728473, 1.6665, 4.3218");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0270748, 0.0352953, 0.0556168, 0.108587, 0.245409, 0.631204, 1.6466", \
                    "0.0269537, 0.0351814, 0.0556165, 0.108525, 0.245379, 0.631332, 1.64783", \
                    "0.0332472, 0.0407674, 0.0589517, 0.109383, 0.245416, 0.632053, 1.64801", \
                    "0.0526941, 0.0614492, 0.080914, 0.12664, 0.250411, 0.631926, 1.64808", \
                    "0.0811969, 0.0927321, 0.116997, 0.168043, 0.28262, 0.637602, 1.64809", \
                    "0.113728, 0.128547, 0.159027, 0.219453, 0.341529, 0.668065, 1.64855", \
                    "0.149558, 0.167864, 0.205194, 0.277143, 0.412671, 0.731093, 1.66102");
            }
        }
        timing () {
            related_pin : "S";
            timing_sense : "positive_unate";
            timing_type : "combinational";
            when : "A0&!A1";
            cell_rise ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0856877, 0.0980407, 0.128081, 0.204754, 0.402584, 0.958981, 2.42344", \
                    "0.0946575, 0.107065, 0.137252, 0.214105, 0.412109, 0.968604, 2.43314", \
                    "0.111646, 0.124074, 0.154398, 0.231492, 0.429973, 0.986884, 2.45162", \
                    "0.13242, 0.144867, 0.175318, 0.25281, 0.451585, 1.00846, 2.47364", \
                    "0.150819, 0.163247, 0.193626, 0.27119, 0.470297, 1.02726, 2.49227", \
                    "0.163055, 0.175569, 0.205947, 0.283486, 0.482651, 1.03984, 2.50471", \
                    "0.169076, 0.181784, 0.212281, 0.289781, 0.488914, 1.04645, 2.51173");
            }
            cell_fall ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0672667, 0.0727059, 0.0853175, 0.116207, 0.194156, 0.411885, 0.983836", \
                    "0.0768084, 0.0822345, 0.0948621, 0.125721, 0.203703, 0.421522, 0.993505", \
                    "0.10435, 0.109832, 0.122541, 0.153539, 0.231593, 0.449379, 1.02143", \
                    "0.152356, 0.158052, 0.171137, 0.202665, 0.280928, 0.498818, 1.07078", \
                    "0.20911, 0.21504, 0.228481, 0.26037, 0.339125, 0.557259, 1.12941", \
                    "0.267162, 0.273413, 0.287339, 0.319755, 0.398721, 0.61735, 1.18951", \
                    "0.3267, 0.333468, 0.348102, 0.381205, 0.460504, 0.679214, 1.25171");
            }
            rise_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0672434, 0.0887276, 0.142276, 0.281291, 0.641504, 1.6552, 4.32178", \
                    "0.0676461, 0.0891571, 0.14279, 0.281828, 0.641937, 1.65545, 4.32126", \
                    "0.0678474, 0.0893769, 0.143045, 0.282205, 0.642442, 1.6559, 4.32203", \
                    "0.0683474, 0.0899197, 0.143547, 0.282487, 0.642572, 1.65605, 4.32206", \
                    "0.0688486, 0.0901713, 0.14363, 0.282841, 0.642924, 1.65604, 4.32243", \
                    "0.0702737, 0.0911685, 0.144038, 0.282779, 0.643145, 1.6563, 4.32267", \
                    "0.0728902, 0.0932009, 0.145071, 0.283024, 0.643207, 1.65671, 4.32208");
            }
            fall_transition ("kipin_delay_7x7") {
                index_1 ("0.01, 0.04, 0.12, 0.3, 0.6, 1, 1.5");
                index_2 ("0.0005, 0.0013, 0.0033, 0.0085, 0.022, 0.06, 0.16");
                values ("0.0284001, 0.0365944, 0.0566215, 0.108973, 0.245584, 0.631338, 1.64786", \
                    "0.0284221, 0.0365303, 0.0566277, 0.109055, 0.245661, 0.631432, 1.64774", \
                    "0.028491, 0.0366031, 0.0566881, 0.109078, 0.245605, 0.632069, 1.64729", \
                    "0.0299164, 0.0379657, 0.0579555, 0.109919, 0.245833, 0.631863, 1.6469", \
                    "0.0321776, 0.0400199, 0.0595851, 0.111083, 0.246679, 0.632411, 1.64755", \
                    "0.0358181, 0.0433106, 0.0621236, 0.112583, 0.247182, 0.632984, 1.64846", \
                    "0.0404118, 0.0476802, 0.0657523, 0.114436, 0.247775, 0.632735, 1.64883");
            }
        }
    }
}
