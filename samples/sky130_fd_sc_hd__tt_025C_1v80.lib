/*
 * Kipin Liberty library kipin_sky130_fd_sc_hd__tt_025C_1v80
 * Header from the kit's $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (section 4.3), with corner tt_025C_1v80: 1.8 V, 25 C, process section tt.
 * Measured on the extracted netlists of sky130_fd_sc_hd (section 2.4) by Kipin's ngspice runs; 3 cells.
 * Made by: python -m kipin.liberty.merge build
 * Commit: c25426825a7f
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
    lu_table_template ("kipin_delay_7x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }


/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=buf_1 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: c25426825a7f */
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
        capacitance : 0.001871383337;
        rise_capacitance : 0.00199429311;
        fall_capacitance : 0.001748473563;
        rise_capacitance_range (0.00199429311, 0.00199429311);
        fall_capacitance_range (0.001748473563, 0.001748473563);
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
            cell_rise ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.05366080128, 0.05791242, 0.06509468367, 0.07698709748, 0.0981215851, 0.1357315226, 0.2008751057, 0.3121386733, 0.5158902011, 0.8862294386, 1.534268649", \
                    "0.060726426, 0.06492495326, 0.07203368502, 0.08386864145, 0.1050130838, 0.1427118668, 0.2079549663, 0.3192834638, 0.523066051, 0.8934160102, 1.541457801", \
                    "0.0772957996, 0.08143014941, 0.08845491789, 0.1001944463, 0.1213075591, 0.1591135327, 0.2245632621, 0.3360931627, 0.5400254733, 0.9104637017, 1.558551367", \
                    "0.1006133238, 0.1048695622, 0.1120016227, 0.1238078863, 0.1449921713, 0.1829996195, 0.248486606, 0.3601584516, 0.5642612615, 0.9348343372, 1.583005628", \
                    "0.1271088569, 0.1319183636, 0.1395418829, 0.1515847787, 0.1726497116, 0.2103635119, 0.2760041325, 0.3880671592, 0.5923535044, 0.9630274552, 1.611294502", \
                    "0.1385814771, 0.1443245573, 0.1533898014, 0.1667054719, 0.188371619, 0.2260053707, 0.2912903998, 0.4030190311, 0.6075614935, 0.9786408011, 1.626921195", \
                    "0.13347469, 0.1401200772, 0.150820679, 0.1656294902, 0.1885611542, 0.2264426356, 0.2916569304, 0.4031928793, 0.6075359869, 0.9786843276, 1.627260652");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0683311606, 0.07120154808, 0.07570362442, 0.08251110143, 0.09351131134, 0.111562567, 0.141345527, 0.1913492963, 0.2826440587, 0.4485176776, 0.7387427055", \
                    "0.07613676564, 0.07898633706, 0.08347641053, 0.09027871181, 0.1012810423, 0.1193413132, 0.1491322878, 0.1991401113, 0.2904363898, 0.4563109884, 0.7465365238", \
                    "0.09849015831, 0.1013219214, 0.105790963, 0.1125875517, 0.1236172054, 0.1417248608, 0.1715616792, 0.2216034022, 0.3129233627, 0.4788119528, 0.7690452767", \
                    "0.148386788, 0.1514847301, 0.156304016, 0.1635542657, 0.1751168289, 0.1935930579, 0.2236046682, 0.2737040258, 0.3650497178, 0.5309576663, 0.8212023818", \
                    "0.2341221191, 0.2382557352, 0.2443405504, 0.2531628493, 0.266379667, 0.2866036297, 0.3179824361, 0.3689156864, 0.4608329354, 0.6265953695, 0.9167507925", \
                    "0.3358043103, 0.3408805062, 0.3488242098, 0.3596944518, 0.3759204602, 0.3989081308, 0.4322582343, 0.4839602676, 0.5758558041, 0.7424111377, 1.032894829", \
                    "0.4189726767, 0.4245471429, 0.4335658476, 0.4463386312, 0.4647190035, 0.4904291658, 0.525986426, 0.578840571, 0.6708331021, 0.8370614966, 1.127990342");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02387357525, 0.02902056366, 0.0380795424, 0.05376669708, 0.08273027491, 0.1355209984, 0.2279356194, 0.3863660881, 0.6768171381, 1.204908587, 2.129067051", \
                    "0.02389726469, 0.02903158786, 0.03808442084, 0.05377690649, 0.0827282453, 0.1355205341, 0.2279365997, 0.3863656685, 0.6768174782, 1.204908724, 2.129066958", \
                    "0.02439694438, 0.02937036494, 0.03828881586, 0.05386888051, 0.08275549664, 0.1355186838, 0.2279353802, 0.3863659073, 0.6768168352, 1.204908518, 2.129067074", \
                    "0.02642141173, 0.03119905603, 0.03980730819, 0.05508364364, 0.08371158044, 0.1361063614, 0.228202732, 0.3863665521, 0.6768193602, 1.204909073, 2.129067929", \
                    "0.03219931969, 0.0363486238, 0.04393173803, 0.05783147887, 0.08527770085, 0.1369391775, 0.2291726959, 0.3873300365, 0.6773456448, 1.204921466, 2.129068935", \
                    "0.04422440048, 0.04692536357, 0.05391669505, 0.06447263413, 0.09052057823, 0.1392296414, 0.2297305911, 0.3878138259, 0.678190209, 1.205750646, 2.129347902", \
                    "0.05242604519, 0.0553028748, 0.06082525034, 0.07322852395, 0.09620333563, 0.1422337158, 0.2312105892, 0.3883295383, 0.6785622509, 1.206329968, 2.129910213");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01645274031, 0.01871173879, 0.02251794983, 0.0288790715, 0.04020480328, 0.06082137574, 0.09770900385, 0.1624440845, 0.2826060345, 0.5018103423, 0.8855364604", \
                    "0.01646849451, 0.0187274458, 0.02257879848, 0.02885760597, 0.04021370706, 0.06082749204, 0.09771462362, 0.1624405977, 0.2826044937, 0.5018116976, 0.8855368423", \
                    "0.01657669637, 0.01884218129, 0.02265166659, 0.02895686504, 0.04027175892, 0.06085834221, 0.09772103613, 0.1624458424, 0.282606102, 0.5018104613, 0.8855364992", \
                    "0.01958551871, 0.02178307234, 0.02547793034, 0.03143335989, 0.04221014731, 0.06213398942, 0.09828434062, 0.1626168695, 0.2826330889, 0.5018160712, 0.8855378157", \
                    "0.02825868778, 0.03060187228, 0.03410149547, 0.03974568122, 0.05017281922, 0.06876530946, 0.1032913141, 0.1660296234, 0.2842693493, 0.502323407, 0.8855578595", \
                    "0.03859876836, 0.0413288658, 0.04550509502, 0.05210717577, 0.06236307861, 0.07936216821, 0.1107590498, 0.1700766794, 0.2869474122, 0.5045323387, 0.8870116168", \
                    "0.0463016975, 0.05041091288, 0.05408714971, 0.0619108125, 0.07132143922, 0.08860059885, 0.1183606464, 0.1749185816, 0.2887976224, 0.505688636, 0.8883986922");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=inv_2 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: c25426825a7f */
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
        capacitance : 0.004143632434;
        rise_capacitance : 0.004360917775;
        fall_capacitance : 0.003926347093;
        rise_capacitance_range (0.004360917775, 0.004360917775);
        fall_capacitance_range (0.003926347093, 0.003926347093);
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
            cell_rise ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.02136979181, 0.0247090995, 0.03037739549, 0.03977100062, 0.05650782464, 0.08638083778, 0.1381871172, 0.2266741605, 0.3886796738, 0.683093117, 1.198236145", \
                    "0.02998569787, 0.03314960338, 0.03862841205, 0.04791637327, 0.06472079543, 0.09481496121, 0.1468899265, 0.2356036712, 0.3977780449, 0.692301374, 1.207508938", \
                    "0.0495118561, 0.05411462089, 0.06103795138, 0.0707482422, 0.08723403326, 0.1171651788, 0.169298744, 0.2582168069, 0.4206338459, 0.7153574351, 1.230699931", \
                    "0.08100107612, 0.08877185425, 0.1003636602, 0.1166233403, 0.1401613612, 0.1730320874, 0.2247540312, 0.3134943471, 0.4759693409, 0.7708860029, 1.286426022", \
                    "0.1358563716, 0.1486358073, 0.1680226326, 0.1953908941, 0.2350044226, 0.2895661952, 0.360832129, 0.4541058488, 0.6159765427, 0.9106220386, 1.426180625", \
                    "0.2077396825, 0.2254654191, 0.2527534859, 0.2921685016, 0.3501961811, 0.4310036843, 0.5363587721, 0.6699964529, 0.8515329405, 1.145191493, 1.660127478", \
                    "0.2715090946, 0.2926740958, 0.3254983461, 0.3732258883, 0.4445901159, 0.5453780311, 0.6778252807, 0.84585175, 1.071879323, 1.380900033, 1.894960727");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.01216865224, 0.01359909319, 0.01602023151, 0.0200377901, 0.02723810789, 0.04018279975, 0.06272025589, 0.1012890854, 0.1719554887, 0.3004121738, 0.5251964382", \
                    "0.01802300394, 0.02004321268, 0.02306183704, 0.02733475948, 0.03461311045, 0.04763662852, 0.0702399615, 0.1088523055, 0.1795459108, 0.3080192943, 0.532813251", \
                    "0.02471827879, 0.02818633427, 0.03341111196, 0.04080161969, 0.05154398085, 0.06659741116, 0.08919739696, 0.1278296408, 0.1985479261, 0.3270393697, 0.5518444585", \
                    "0.02931804642, 0.03512697484, 0.04381179619, 0.05610104372, 0.07394005924, 0.09875895884, 0.1314708095, 0.1738803734, 0.2444187856, 0.3728230322, 0.5975861236", \
                    "0.02269425141, 0.0323462494, 0.04683185558, 0.0673116386, 0.09708697215, 0.1383345472, 0.192407001, 0.2616205652, 0.3559725446, 0.4881857354, 0.7124478301", \
                    "-0.005106918751, 0.008916957205, 0.03008340565, 0.06003569345, 0.1037651588, 0.1644300108, 0.2439332472, 0.3452828482, 0.4825309101, 0.6656749041, 0.9054452277", \
                    "-0.04070705913, -0.02336678443, 0.002826984335, 0.03999954578, 0.09448849418, 0.1703974778, 0.2700645342, 0.3970376623, 0.5685801661, 0.7964192373, 1.089616844");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.01588778769, 0.02008649817, 0.02742723228, 0.04000309637, 0.0630815348, 0.1050349046, 0.1784490398, 0.3043117403, 0.535053955, 0.9545837822, 1.688762328", \
                    "0.01644736507, 0.0201505007, 0.02741900875, 0.04000820574, 0.06308099044, 0.1050319782, 0.1784499883, 0.3043116053, 0.5350536329, 0.9545839215, 1.688762518", \
                    "0.02634422746, 0.02936633576, 0.03413763397, 0.0438498693, 0.06417069451, 0.1050356389, 0.178452074, 0.3043109198, 0.5350536865, 0.9545841298, 1.688762231", \
                    "0.04509283924, 0.04997908743, 0.05744732688, 0.06806426895, 0.08403719577, 0.1156821761, 0.1808307964, 0.3043118258, 0.5350556307, 0.9545846823, 1.688763028", \
                    "0.07867349408, 0.08718672464, 0.09964698075, 0.1170251037, 0.1417660361, 0.1765416436, 0.2267895872, 0.3259225817, 0.537445976, 0.9545972132, 1.688768676", \
                    "0.1185993164, 0.1311340526, 0.1501757928, 0.1765527138, 0.2141714882, 0.2647716141, 0.3307450011, 0.4192578434, 0.5915483431, 0.96511922, 1.688787221", \
                    "0.1525451478, 0.1674578437, 0.190576326, 0.2236809066, 0.2717847516, 0.3367063144, 0.4193681007, 0.5253610106, 0.6830956063, 1.015480513, 1.693924725");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.006455530634, 0.00812579602, 0.01104928817, 0.01606518734, 0.02533549137, 0.04222455595, 0.07178391209, 0.1224735175, 0.2154002483, 0.384365009, 0.6800519794", \
                    "0.009782519092, 0.01105668628, 0.0131375386, 0.01717815059, 0.02561781815, 0.04222817622, 0.07179211943, 0.1224742842, 0.2154026038, 0.3843652317, 0.6800513433", \
                    "0.01770253853, 0.0198637567, 0.02312467497, 0.02780488461, 0.0348718555, 0.047342708, 0.07317315593, 0.1224740134, 0.2154003409, 0.3843650404, 0.6800519754", \
                    "0.03244461542, 0.03593083259, 0.04116135913, 0.0484755006, 0.05920491913, 0.07460314809, 0.09586101217, 0.1342205745, 0.2174180498, 0.3843668809, 0.6800544848", \
                    "0.06051217377, 0.06631690065, 0.07497038478, 0.08706861386, 0.1042844682, 0.1284548984, 0.1606963356, 0.2035788084, 0.2676810943, 0.4038855377, 0.6807358465", \
                    "0.09845700366, 0.1073534083, 0.1194515064, 0.1374721691, 0.1624770495, 0.1976298862, 0.2434517428, 0.3032535639, 0.3868658636, 0.5051135297, 0.7328402614", \
                    "0.1319793045, 0.1431331217, 0.1581534596, 0.1802028825, 0.2118432184, 0.2557254346, 0.3128038111, 0.3862403687, 0.4879384724, 0.6282648985, 0.8313214712");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=nand2_1 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: c25426825a7f */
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
        capacitance : 0.00208270471;
        rise_capacitance : 0.002090874243;
        fall_capacitance : 0.002074535176;
        rise_capacitance_range (0.001885420231, 0.002090874243);
        fall_capacitance_range (0.001754383003, 0.002074535176);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.002205592225;
        rise_capacitance : 0.002317030444;
        fall_capacitance : 0.002094154006;
        rise_capacitance_range (0.002248224966, 0.002317030444);
        fall_capacitance_range (0.002094154006, 0.002147638958);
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
            cell_rise ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02877183441, 0.03208204094, 0.03770351855, 0.04704860765, 0.06374825795, 0.09359328827, 0.1453888016, 0.2338734077, 0.3958780568, 0.6902914914, 1.20543442", \
                    "0.03674500268, 0.03997275349, 0.04557463421, 0.05500933588, 0.07193893823, 0.1021169363, 0.1542214618, 0.242937474, 0.4051069377, 0.6996249306, 1.214828796", \
                    "0.05834318157, 0.06214487089, 0.06804095516, 0.07719132111, 0.09393112125, 0.1241479123, 0.1765051643, 0.2655410221, 0.4280016177, 0.7227309291, 1.238068555", \
                    "0.09534711745, 0.1016571494, 0.1115019179, 0.1259639999, 0.1477662009, 0.1794031336, 0.231454828, 0.3205158713, 0.4832193899, 0.7782411474, 1.293811121", \
                    "0.158940308, 0.1695301643, 0.1860920011, 0.2104549879, 0.2470030463, 0.298872453, 0.3681017997, 0.460508475, 0.6227488837, 0.9177310289, 1.433477642", \
                    "0.2390109526, 0.2540329478, 0.2778704551, 0.313327176, 0.3671569577, 0.4441499725, 0.5463522263, 0.6777311721, 0.8577537683, 1.151833149, 1.667141664", \
                    "0.3078632215, 0.325937084, 0.3549517505, 0.3983439004, 0.4649416638, 0.5612373501, 0.6899858118, 0.8551211676, 1.078967148, 1.387163329, 1.901663614");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02235614632, 0.02464339278, 0.02857482497, 0.03518873892, 0.04714038875, 0.06868073572, 0.1062219991, 0.1704738586, 0.2881992143, 0.5022003781, 0.8766769184", \
                    "0.02854301404, 0.03086641901, 0.03487029998, 0.04160194372, 0.05371011269, 0.07540651014, 0.1130681309, 0.1774013882, 0.2951802268, 0.509213745, 0.8837086488", \
                    "0.04039966461, 0.04395040139, 0.04957701128, 0.05797821354, 0.07087281261, 0.09264558375, 0.1304334828, 0.194884154, 0.312754145, 0.5268481547, 0.9013791745", \
                    "0.05260340512, 0.05836816699, 0.06743431943, 0.0809478792, 0.1015842498, 0.1316323835, 0.1729418788, 0.2372980302, 0.3551697194, 0.5692971632, 0.943858871", \
                    "0.05777759699, 0.06711757843, 0.08186948618, 0.103852071, 0.1373036273, 0.1857439803, 0.2515950191, 0.3384982292, 0.4624929043, 0.6761277394, 1.050447717", \
                    "0.04356836443, 0.05685796204, 0.07783443558, 0.1093171952, 0.1574332425, 0.2272864546, 0.3220732559, 0.4464295379, 0.6191202407, 0.8561780291, 1.229269329", \
                    "0.01876797268, 0.0348892882, 0.06068474131, 0.09905191045, 0.1583385845, 0.2446198125, 0.3620343935, 0.5159784415, 0.7289300876, 1.018721417, 1.409440932");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0239403898, 0.02815724729, 0.03549987046, 0.048075884, 0.07115280437, 0.1131042448, 0.1865183835, 0.3123801967, 0.5431221168, 0.9626517507, 1.696830076", \
                    "0.02393955999, 0.02814808735, 0.03547851847, 0.04807768185, 0.07114907829, 0.1131001964, 0.1865196814, 0.3123801882, 0.5431219234, 0.9626515994, 1.696830259", \
                    "0.03148693966, 0.03438385808, 0.03992811401, 0.05043302342, 0.07157330043, 0.1131033652, 0.1865198187, 0.3123790415, 0.5431217281, 0.9626520284, 1.696830016", \
                    "0.05392078493, 0.05793987605, 0.06426758973, 0.07386151262, 0.0892413992, 0.1220511459, 0.1882513661, 0.3123854232, 0.543124245, 0.9626536299, 1.696831081", \
                    "0.09445160538, 0.100900407, 0.1114579091, 0.1265338971, 0.1491030241, 0.1823084336, 0.2321407732, 0.3324475645, 0.5451097294, 0.9626643628, 1.696835837", \
                    "0.1430407707, 0.1532211889, 0.1690616366, 0.1919693677, 0.225847849, 0.2733357314, 0.3371862158, 0.4244044618, 0.5978740722, 0.9725429163, 1.696850232", \
                    "0.1831250665, 0.1954406001, 0.2148785858, 0.2440634734, 0.2875525572, 0.3483819768, 0.4277725686, 0.5315772584, 0.6888214451, 1.022194975, 1.701636575");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01728491251, 0.0201482242, 0.02512310657, 0.03374367535, 0.04947877208, 0.07809549662, 0.128167059, 0.2139991906, 0.3713612154, 0.6574687044, 1.15815647", \
                    "0.01795133125, 0.02053686391, 0.02526551461, 0.03372524885, 0.04948248938, 0.07809216336, 0.1281676749, 0.2139984324, 0.3713612784, 0.6574686614, 1.158156465", \
                    "0.02743281232, 0.03009998585, 0.03441459532, 0.04059506361, 0.05328854907, 0.07907800735, 0.128167347, 0.2139988363, 0.371361331, 0.6574686262, 1.158156466", \
                    "0.04585105729, 0.04956500991, 0.05551694505, 0.06446268848, 0.07865741396, 0.1005442964, 0.1396308447, 0.2166042112, 0.3713656619, 0.6574717745, 1.158158103", \
                    "0.08070357881, 0.08662057582, 0.09605854511, 0.1097652644, 0.1305913678, 0.1613699197, 0.2054140245, 0.2689313068, 0.3950642479, 0.6596003326, 1.158162279", \
                    "0.1254860859, 0.1340058119, 0.147368672, 0.1673367177, 0.1971341767, 0.2402072662, 0.2993161296, 0.3797340494, 0.5001083232, 0.7197178127, 1.169337596", \
                    "0.1645574818, 0.1742911456, 0.190713789, 0.2156768137, 0.2522630957, 0.3055474754, 0.3776632587, 0.4736090571, 0.6131246983, 0.8235368075, 1.226540784");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.03773178358, 0.04086489653, 0.04625585755, 0.05537712846, 0.07188410835, 0.101617543, 0.1533695265, 0.2418532217, 0.4038778345, 0.6983166859, 1.213481535", \
                    "0.04606175226, 0.04921622365, 0.05467898233, 0.06390106283, 0.08054734258, 0.1104388894, 0.1623303835, 0.2509180069, 0.4130159034, 0.7075010982, 1.222693026", \
                    "0.06885802614, 0.07195216147, 0.07734463791, 0.08651048227, 0.1031528359, 0.1331196903, 0.1851520698, 0.273893065, 0.4361264322, 0.7307093461, 1.245962491", \
                    "0.1139596607, 0.1189422912, 0.1269750859, 0.1393023873, 0.1587087285, 0.1888855995, 0.2407751665, 0.3295182264, 0.4918490151, 0.7865547573, 1.301906195", \
                    "0.191377102, 0.1997169979, 0.2132763547, 0.2338373039, 0.2660898793, 0.3137895503, 0.3794456464, 0.4701279935, 0.632092199, 0.9266643773, 1.442024872", \
                    "0.2865109618, 0.2985326828, 0.3182409536, 0.3485283117, 0.3962310058, 0.4668500264, 0.563571367, 0.6906058353, 0.8675423186, 1.161310361, 1.676203756", \
                    "0.3660538575, 0.381160931, 0.4052609312, 0.4425227728, 0.501815386, 0.5903505179, 0.7120249206, 0.8715500762, 1.090943279, 1.396937545, 1.911046817");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02629971454, 0.02854268493, 0.03241765804, 0.03896952411, 0.05086612921, 0.07236475064, 0.1098777235, 0.1741128162, 0.2918276113, 0.50582267, 0.8802958427", \
                    "0.03237923823, 0.03467726033, 0.03863145168, 0.04529433948, 0.05731865039, 0.07893679705, 0.1165408564, 0.1808371022, 0.2985918561, 0.5126110922, 0.8870980007", \
                    "0.04390311489, 0.04684651428, 0.05166170967, 0.05927836172, 0.07198453387, 0.0938124063, 0.1316070218, 0.1960473997, 0.3139041061, 0.5279879179, 0.9025124764", \
                    "0.0586548254, 0.06330252023, 0.07071952438, 0.08192206854, 0.09942096493, 0.1262610794, 0.1670371019, 0.231936724, 0.3501193262, 0.564417384, 0.9390706694", \
                    "0.06858517534, 0.07654960354, 0.08916388684, 0.1079203984, 0.1365972352, 0.1782460395, 0.2355366331, 0.3148937003, 0.439520446, 0.6547684738, 1.029989683", \
                    "0.05844159037, 0.07045091865, 0.08940969407, 0.1176142701, 0.1604529836, 0.2219856478, 0.3048800869, 0.4136530625, 0.5689491682, 0.8030764391, 1.180356118", \
                    "0.03606364004, 0.05129488006, 0.07524046293, 0.1107239947, 0.164780787, 0.242344995, 0.3463967215, 0.4816632052, 0.6691871487, 0.9351180582, 1.329273245");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.03167858447, 0.0358779222, 0.04325231131, 0.05587882426, 0.07902715996, 0.1210729089, 0.194604627, 0.320597668, 0.5514863613, 0.97116855, 1.705495606", \
                    "0.03165078238, 0.03588649848, 0.04326352848, 0.05588824089, 0.07902873147, 0.12107141, 0.1946051714, 0.3205976559, 0.551486331, 0.9711686755, 1.705495649", \
                    "0.0354548726, 0.03898975878, 0.04539453714, 0.05688491221, 0.07904753689, 0.1210719219, 0.194607393, 0.3205975074, 0.551486245, 0.9711689842, 1.705495506", \
                    "0.05718185677, 0.06097880297, 0.0670562476, 0.07634352325, 0.09320167148, 0.128000917, 0.195748027, 0.3205995414, 0.55148941, 0.971169777, 1.705496626", \
                    "0.09925137081, 0.105678377, 0.1152790832, 0.1297033029, 0.1518466123, 0.1848514165, 0.2362072959, 0.3388334347, 0.5531010196, 0.9711729084, 1.705504239", \
                    "0.150848349, 0.1604205666, 0.1751695661, 0.1970467804, 0.229604942, 0.2763904158, 0.3398498946, 0.4275903924, 0.6036606939, 0.9803545301, 1.705529928", \
                    "0.1919214675, 0.2039421519, 0.2226703584, 0.2505071607, 0.292629762, 0.3521437953, 0.4308471586, 0.53413688, 0.6925349767, 1.028741461, 1.709951616");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01728890082, 0.02015062552, 0.02512730963, 0.03374328898, 0.04948224626, 0.07809243498, 0.1281678045, 0.2139991222, 0.3713613314, 0.657468184, 1.158156303", \
                    "0.01746448458, 0.02023386841, 0.02520397285, 0.03373339967, 0.04948176745, 0.07809033804, 0.1281670199, 0.2140005953, 0.3713610492, 0.6574678207, 1.158156092", \
                    "0.0232061657, 0.02571948152, 0.03007563513, 0.03731039828, 0.05152361991, 0.07873482688, 0.1281631685, 0.2140014207, 0.3713602624, 0.6574684136, 1.158155924", \
                    "0.03826450729, 0.04131215637, 0.04613766352, 0.05406740348, 0.06765966511, 0.09141385987, 0.134917247, 0.2158690551, 0.3713636244, 0.6574688862, 1.158156581", \
                    "0.0698796749, 0.07411767514, 0.08098800158, 0.09161730356, 0.1088492309, 0.135846128, 0.1784301863, 0.2480990194, 0.3860578442, 0.6596136563, 1.158170899", \
                    "0.1136453226, 0.1196658384, 0.1290890347, 0.143055589, 0.1662663616, 0.2005335833, 0.2511387634, 0.3260074805, 0.4538785671, 0.6962083475, 1.166807517", \
                    "0.1523068526, 0.158888254, 0.1701600096, 0.1878299156, 0.2153205242, 0.2566441279, 0.3155547934, 0.3990153083, 0.5325678084, 0.762908883, 1.201399427");
            }
        }
    }
}
}
