/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=inv_2 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: cd1860391561 */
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
        capacitance : 0.00392164;
        rise_capacitance : 0.00420941;
        fall_capacitance : 0.00363388;
        rise_capacitance_range (0.00419195, 0.00420941);
        fall_capacitance_range (0.0035795, 0.00363388);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("Y") {
        direction : "output";
        function : "(!A)";
        max_capacitance : 0.227132;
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
