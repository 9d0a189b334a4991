/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=nand2_1 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: cd1860391561 */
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
        capacitance : 0.00206589;
        rise_capacitance : 0.0020833;
        fall_capacitance : 0.00204848;
        rise_capacitance_range (0.0020833, 0.00222713);
        fall_capacitance_range (0.00152986, 0.00204848);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.00219485;
        rise_capacitance : 0.00230994;
        fall_capacitance : 0.00207975;
        rise_capacitance_range (0.00228084, 0.00230994);
        fall_capacitance_range (0.00202519, 0.00207975);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A) | (!B)";
        max_capacitance : 0.13831;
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
