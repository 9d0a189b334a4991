/*
 * Kipin Liberty library kipin_sky130_fd_sc_hdll__tt_025C_1v80
 * Header from the kit's $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (section 4.3), with corner tt_025C_1v80: 1.8 V, 25 C, process section tt.
 * Measured on the plain netlists of sky130_fd_sc_hdll (section 2.4) by Kipin's ngspice runs; 3 cells.
 * Made by: python -m kipin.liberty.merge build
 * Commit: c25426825a7f
 */
library ("kipin_sky130_fd_sc_hdll__tt_025C_1v80") {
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
    slew_derate_from_library : 0.75;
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
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    lu_table_template ("kipin_delay_7x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }


/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=buf_1 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: c25426825a7f */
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
        capacitance : 0.001585509139;
        rise_capacitance : 0.001703823316;
        fall_capacitance : 0.001467194962;
        rise_capacitance_range (0.001703823316, 0.001703823316);
        fall_capacitance_range (0.001467194962, 0.001467194962);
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
                values ("0.0367747901, 0.04122993231, 0.04849545739, 0.06019073715, 0.08070799634, 0.1171782276, 0.1805074631, 0.288853363, 0.4874014976, 0.8483709127, 1.480061129", \
                    "0.04211955304, 0.04651041897, 0.05366203762, 0.06530662834, 0.08587413894, 0.1224588111, 0.1858718278, 0.2942581895, 0.4928199026, 0.8537905935, 1.485479393", \
                    "0.05480008412, 0.05910063756, 0.06614829671, 0.07770815886, 0.0983104934, 0.1350599161, 0.1986807074, 0.3072240151, 0.5058839768, 0.8669060954, 1.498619829", \
                    "0.07320795169, 0.07765781801, 0.08481584718, 0.09643676541, 0.1171766377, 0.1540791836, 0.2178099193, 0.3265056199, 0.5253034319, 0.8864172736, 1.518182375", \
                    "0.09638243465, 0.1014820826, 0.1091443469, 0.1209305558, 0.1415152352, 0.1783689752, 0.2423755321, 0.3514153689, 0.5503027785, 0.9115116409, 1.54334527", \
                    "0.1109786292, 0.1176341261, 0.1266821072, 0.1393707521, 0.1602486554, 0.1969405279, 0.2607170979, 0.3697138202, 0.5690350281, 0.9303784995, 1.562249466", \
                    "0.1137930175, 0.1217106631, 0.1322265389, 0.1462606183, 0.1678408201, 0.2045475737, 0.2682268535, 0.3770910577, 0.5763206204, 0.9380237822, 1.569902358");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.04730365674, 0.05048988151, 0.05523757136, 0.06212802494, 0.07311978226, 0.09142890602, 0.1223387992, 0.1748630588, 0.2709991984, 0.4457171796, 0.7514351775", \
                    "0.05345084121, 0.056611741, 0.06133325987, 0.06821307029, 0.07920885811, 0.09752708765, 0.1284428639, 0.1809703412, 0.2771078313, 0.4518262539, 0.7575445122", \
                    "0.0707647155, 0.07387790479, 0.07855310728, 0.08542118194, 0.09644875318, 0.1148193122, 0.1457796893, 0.1983371608, 0.294493825, 0.469223462, 0.774947792", \
                    "0.1082827253, 0.1116187748, 0.1165769895, 0.1238387389, 0.1353155722, 0.1539531192, 0.1850338988, 0.2376511127, 0.3338479068, 0.5086034137, 0.8143426272", \
                    "0.1719160457, 0.1760341977, 0.1819559697, 0.190135741, 0.2025275484, 0.2222211705, 0.2541528651, 0.3075403576, 0.4039044205, 0.5786025078, 0.8843120503", \
                    "0.2452915845, 0.2507525179, 0.2583394362, 0.2681830318, 0.2821467057, 0.3029597245, 0.3355169301, 0.3888456099, 0.4857275461, 0.6613643414, 0.9669243335", \
                    "0.3037182478, 0.3101130622, 0.3186982295, 0.3300893024, 0.3457070273, 0.3677790272, 0.4010413637, 0.4545444098, 0.551223862, 0.7267217793, 1.033235518");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01819898347, 0.02480812178, 0.03656667373, 0.05685412374, 0.09419254139, 0.1621276739, 0.2809878299, 0.4847320986, 0.8582428145, 1.537341579, 2.725759652", \
                    "0.01820784028, 0.02480811903, 0.03655339152, 0.05683512169, 0.09419170754, 0.1621258986, 0.2809911755, 0.4847320947, 0.8582421247, 1.537342061, 2.725759779", \
                    "0.0187588793, 0.02518285859, 0.03674997469, 0.05690954647, 0.0941987626, 0.1621291647, 0.2809916594, 0.4847328363, 0.8582426422, 1.537342178, 2.725759719", \
                    "0.02060010648, 0.02681710508, 0.03803177397, 0.05793841362, 0.09500505706, 0.1625852585, 0.2810715108, 0.4847325197, 0.8582437586, 1.537342301, 2.725759671", \
                    "0.02739249614, 0.03140560534, 0.04221530195, 0.05998477325, 0.09609967145, 0.1634342139, 0.2821945912, 0.4855394895, 0.8585309154, 1.53734904, 2.725764906", \
                    "0.03454224007, 0.041616704, 0.04881880536, 0.06599474162, 0.09883190875, 0.1644481372, 0.2825854626, 0.486328758, 0.859433146, 1.537951792, 2.725784398", \
                    "0.04156977131, 0.04929726144, 0.0580025171, 0.07261653589, 0.1029691443, 0.1663462871, 0.2832506679, 0.4865650979, 0.8599516823, 1.538534985, 2.726310297");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01292231289, 0.01615533932, 0.02153771515, 0.03043694713, 0.0464769119, 0.07599657773, 0.1288092389, 0.220594173, 0.3896623401, 0.6972509383, 1.235534423", \
                    "0.01293065657, 0.01616939732, 0.02154583355, 0.03041095512, 0.0464880346, 0.07600272919, 0.1288077391, 0.2205955565, 0.3896630443, 0.6972511859, 1.235534593", \
                    "0.01299417603, 0.01641068551, 0.02164362755, 0.03049769163, 0.0465400577, 0.07602166764, 0.1288124572, 0.2205953071, 0.3896625821, 0.6972508309, 1.235534454", \
                    "0.01545090621, 0.01856933615, 0.02397320665, 0.03261816077, 0.04812216435, 0.0768916998, 0.1290971359, 0.2206468761, 0.3896701906, 0.6972527713, 1.235535827", \
                    "0.0226163034, 0.02586784241, 0.03092286516, 0.03833767722, 0.05379316734, 0.08163169218, 0.1329129364, 0.2232037407, 0.3908859461, 0.6973098645, 1.235547195", \
                    "0.03330411856, 0.03628162198, 0.0416312834, 0.0485485714, 0.06187057624, 0.08773781961, 0.136544719, 0.2254565507, 0.3935079334, 0.6997403108, 1.236568886", \
                    "0.03948373946, 0.04403426612, 0.04922665928, 0.05651545249, 0.06996506258, 0.09381357024, 0.1405362907, 0.2277198147, 0.394273898, 0.7013693572, 1.238111285");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=inv_2 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: c25426825a7f */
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
        capacitance : 0.003972750489;
        rise_capacitance : 0.004232606716;
        fall_capacitance : 0.003712894263;
        rise_capacitance_range (0.004232606716, 0.004232606716);
        fall_capacitance_range (0.003712894263, 0.003712894263);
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
                values ("0.01615375519, 0.01945364055, 0.02486945329, 0.03366252168, 0.04920063131, 0.07690929949, 0.1250191, 0.207260751, 0.3578888194, 0.6316674574, 1.110729214", \
                    "0.02274217818, 0.02579382105, 0.03102381756, 0.03978671556, 0.05547174331, 0.08342639246, 0.1317648506, 0.2141729784, 0.36491549, 0.6387643292, 1.117866487", \
                    "0.03737477248, 0.04189890776, 0.04833161957, 0.05704292108, 0.07253874616, 0.1004877933, 0.1489881919, 0.2316135847, 0.3825534391, 0.6565454287, 1.135737159", \
                    "0.05966932424, 0.06759935365, 0.07878152319, 0.093669253, 0.1142750033, 0.1429903169, 0.1913297495, 0.2739873194, 0.4250975773, 0.6992894648, 1.17863955", \
                    "0.09564107644, 0.1092266078, 0.1285984424, 0.1546010788, 0.1904887739, 0.2380229504, 0.298316136, 0.3813752914, 0.5323216157, 0.8065617084, 1.286068439", \
                    "0.1396270797, 0.1587986338, 0.1867933834, 0.2253323541, 0.2795476953, 0.3519129106, 0.4430510502, 0.555847137, 0.7122337343, 0.9861742041, 1.465568614", \
                    "0.1772320337, 0.2002332515, 0.2342226235, 0.2816102805, 0.3494998466, 0.4413927365, 0.557884015, 0.7015263123, 0.8906470848, 1.166323724, 1.64545909");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.01031308184, 0.0119406359, 0.0146086485, 0.01896324013, 0.02665991743, 0.04043686172, 0.06440884873, 0.1054253978, 0.1805733191, 0.3171780225, 0.556220321", \
                    "0.01506704975, 0.01711874462, 0.02002616969, 0.02445211127, 0.03227979081, 0.04617459555, 0.07022672794, 0.111292614, 0.1864708498, 0.3230935725, 0.5621458571", \
                    "0.02142726667, 0.02492220656, 0.02996409147, 0.03685160092, 0.04660368533, 0.06076305098, 0.08488909126, 0.1260217654, 0.2012491697, 0.3379029743, 0.5769733467", \
                    "0.02793873358, 0.03374312386, 0.0420868124, 0.05349946511, 0.06962910096, 0.09167946273, 0.1204849143, 0.1616574325, 0.2368565799, 0.3735094578, 0.6125855065", \
                    "0.03040157475, 0.04010439017, 0.05402585092, 0.07301368539, 0.09980971539, 0.136326566, 0.1837138021, 0.2441148478, 0.3267746119, 0.4630152057, 0.7018803745", \
                    "0.0219565074, 0.03598800765, 0.05648115553, 0.08428627567, 0.1236777669, 0.1772936482, 0.2467271156, 0.3348359366, 0.4540605578, 0.6135030779, 0.8515538032", \
                    "0.007574325219, 0.02511645294, 0.05037318203, 0.08511318311, 0.1342912463, 0.2014063229, 0.2883320918, 0.3984911963, 0.5470612704, 0.7448151334, 1.002219779");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.01466218186, 0.01979118154, 0.02889740298, 0.04443166057, 0.07290150261, 0.1246720058, 0.2152803276, 0.3705956386, 0.6553386659, 1.173049651, 2.07904477", \
                    "0.01487836164, 0.01981029225, 0.0289024079, 0.04442918736, 0.07290221831, 0.1246753888, 0.2152827277, 0.3705970054, 0.6553375932, 1.17305031, 2.079044836", \
                    "0.02477691408, 0.02844222848, 0.03441068709, 0.04687872805, 0.07304784412, 0.1246809149, 0.2152811824, 0.3705944967, 0.655338797, 1.17304979, 2.079044883", \
                    "0.0424372814, 0.04882800173, 0.05807287986, 0.07082387697, 0.08985629977, 0.131259936, 0.2155692753, 0.37059434, 0.6553402807, 1.173050047, 2.079044495", \
                    "0.07491456775, 0.08630795126, 0.1019634061, 0.1223153736, 0.1506075416, 0.1900189747, 0.2523044893, 0.3822748994, 0.6553490462, 1.173052596, 2.079047017", \
                    "0.1128659479, 0.129871313, 0.1545568486, 0.1865769146, 0.2294692539, 0.28589623, 0.3588564419, 0.4629615536, 0.6901388187, 1.174028045, 2.079061347", \
                    "0.1441882071, 0.1649147968, 0.1954056934, 0.2369826406, 0.2928238744, 0.3652428022, 0.4560265361, 0.5727956456, 0.7685583319, 1.204498252, 2.079095965");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.006451965286, 0.00869669814, 0.01296248721, 0.02014638019, 0.03324485451, 0.05717877553, 0.09903113041, 0.1708168481, 0.3024220641, 0.5417057875, 0.9604556331", \
                    "0.008914105267, 0.0105910719, 0.01401182373, 0.02036277286, 0.03327151111, 0.05717758312, 0.09903780681, 0.1708188025, 0.3024225932, 0.541706302, 0.9604561902", \
                    "0.01630599797, 0.01920981015, 0.02348798341, 0.02948005994, 0.03896156874, 0.05914400288, 0.09903802274, 0.1708181012, 0.3024223416, 0.541705925, 0.960455708", \
                    "0.03016185497, 0.03500107121, 0.04187005451, 0.05113450211, 0.06438854426, 0.08321678813, 0.1132522541, 0.1749532733, 0.3024257772, 0.541708635, 0.9604562487", \
                    "0.05659604698, 0.06475978081, 0.07617055298, 0.09139484152, 0.1127053979, 0.1417659626, 0.1804560726, 0.2318553859, 0.3308721683, 0.545879727, 0.960470149", \
                    "0.09206511466, 0.1041467371, 0.1211950859, 0.1437513596, 0.1747491742, 0.2166152882, 0.2711818357, 0.3420821659, 0.4416630796, 0.6129102173, 0.9770829926", \
                    "0.1228931474, 0.138012623, 0.1594047445, 0.187694296, 0.227040914, 0.2790639708, 0.3467216861, 0.4334823011, 0.5538683138, 0.7220142421, 1.041068214");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=nand2_1 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: c25426825a7f */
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
        capacitance : 0.001926466888;
        rise_capacitance : 0.001963881776;
        fall_capacitance : 0.001889051999;
        rise_capacitance_range (0.001771204428, 0.001963881776);
        fall_capacitance_range (0.001606564389, 0.001889051999);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.002033143061;
        rise_capacitance : 0.00217674251;
        fall_capacitance : 0.001889543611;
        rise_capacitance_range (0.002114378246, 0.00217674251);
        fall_capacitance_range (0.001889543611, 0.001969196142);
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
                values ("0.01861481541, 0.02195945745, 0.02744472188, 0.03626769193, 0.05181547375, 0.0795238634, 0.1276324779, 0.2098722821, 0.3604991563, 0.6342766283, 1.113337917", \
                    "0.02481079271, 0.02798148754, 0.03337277561, 0.04231218822, 0.05813951433, 0.08615949915, 0.1345088616, 0.2169120299, 0.3676475082, 0.6414902679, 1.120588269", \
                    "0.04030355302, 0.04445222324, 0.05049222795, 0.05916113866, 0.07489462145, 0.1030768838, 0.1517185941, 0.2343929707, 0.3853379428, 0.6593214137, 1.138504078", \
                    "0.0645957651, 0.07178413909, 0.08220642758, 0.09645193076, 0.1165365217, 0.1451643268, 0.1937769778, 0.2766452884, 0.4278651242, 0.7020877897, 1.181435111", \
                    "0.1037545184, 0.1161257345, 0.1342457213, 0.1590803253, 0.1939126731, 0.2406962173, 0.3004525485, 0.383620695, 0.5348490225, 0.8092745197, 1.288856858", \
                    "0.1504035839, 0.168217651, 0.1946569672, 0.2316622449, 0.2843299232, 0.3555204894, 0.445829116, 0.5580730133, 0.7143842135, 0.9886322281, 1.468237323", \
                    "0.1893439549, 0.2108360548, 0.2431159439, 0.2889874891, 0.3550914385, 0.4456044693, 0.5611118725, 0.7040876428, 0.8927172341, 1.16853315, 1.647970191");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01698448909, 0.0196170599, 0.02400863203, 0.03122448825, 0.04407042174, 0.06711461182, 0.1072284174, 0.1758739673, 0.3016505435, 0.5302902975, 0.9303855541", \
                    "0.02133589137, 0.02400289042, 0.02849919268, 0.03590734678, 0.04899366956, 0.07224319868, 0.1124978794, 0.1812306491, 0.307060819, 0.5357320782, 0.9358446901", \
                    "0.03037873289, 0.03434825312, 0.04033254903, 0.04884177125, 0.06204581802, 0.08547867844, 0.1259334608, 0.1948185387, 0.3207554117, 0.5494928706, 0.9496435913", \
                    "0.04080039655, 0.04717958781, 0.05674607046, 0.07028662029, 0.09010285077, 0.1180859646, 0.1587739061, 0.2277357624, 0.353780518, 0.5826073421, 0.9828166043", \
                    "0.04925391886, 0.05962701786, 0.07508623353, 0.09703037106, 0.1289705877, 0.1737420585, 0.2333761492, 0.3114549882, 0.4371216834, 0.6657982747, 1.065966119", \
                    "0.04782065664, 0.06245879724, 0.08461996551, 0.116029015, 0.1619375664, 0.226351403, 0.3117956637, 0.4226415227, 0.576125413, 0.8056317012, 1.205206861", \
                    "0.0392290305, 0.05711803301, 0.08442039385, 0.1229332241, 0.1794685858, 0.2589577379, 0.3646888755, 0.5014415935, 0.6898221095, 0.9467618418, 1.345226063");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01791040689, 0.02307902828, 0.03218434369, 0.04772116914, 0.07619125567, 0.1279604634, 0.2185680155, 0.3738829465, 0.6586247386, 1.176336297, 2.08233117", \
                    "0.01793607047, 0.02308021629, 0.03219153791, 0.04771037296, 0.07618574665, 0.1279620363, 0.2185691552, 0.3738836319, 0.6586239362, 1.176336693, 2.082331199", \
                    "0.02729465761, 0.0302771484, 0.03660396864, 0.04951756481, 0.07619874757, 0.1279682263, 0.2185661793, 0.373881224, 0.6586247142, 1.176336527, 2.082331253", \
                    "0.04666109477, 0.05237952346, 0.06090925576, 0.07300964902, 0.09188168232, 0.1338346894, 0.2187260854, 0.3738852856, 0.6586263255, 1.176337369, 2.082331676", \
                    "0.08268866199, 0.0925936487, 0.1070702539, 0.1262478844, 0.1534655214, 0.1920528129, 0.2544393642, 0.3849357483, 0.6586421124, 1.176346581, 2.082336689", \
                    "0.1253688137, 0.1405788655, 0.163417162, 0.1930757221, 0.2343916181, 0.2891585957, 0.3611255009, 0.4650835449, 0.6926088748, 1.177257873, 2.082359869", \
                    "0.1601217914, 0.1794345317, 0.2075997183, 0.246464883, 0.3000394045, 0.3698866805, 0.4592716677, 0.5749129339, 0.7707179595, 1.207195192, 2.082399222");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01456491457, 0.01864898446, 0.02576771822, 0.03798666697, 0.06030087402, 0.100860237, 0.1718551292, 0.293547199, 0.5166483707, 0.9222859333, 1.632151603", \
                    "0.01502841006, 0.01876432076, 0.02575237183, 0.03798766682, 0.06030080394, 0.1008666462, 0.1718483261, 0.2935430417, 0.5166471018, 0.9222862127, 1.632151906", \
                    "0.02324391079, 0.02725795385, 0.03320912986, 0.04241963235, 0.06182974357, 0.1008552774, 0.1718554281, 0.2935469459, 0.5166475373, 0.9222863226, 1.63215191", \
                    "0.03930789925, 0.04506162876, 0.05350300059, 0.06581396904, 0.08470727154, 0.1150130129, 0.1762817832, 0.293550299, 0.5166471301, 0.9222870629, 1.632152636", \
                    "0.07007965341, 0.07930529119, 0.09255867612, 0.1114040766, 0.1386341868, 0.1777985217, 0.2335101441, 0.3256580059, 0.5236002925, 0.9222938354, 1.632154307", \
                    "0.1095442974, 0.1226320699, 0.1421803219, 0.1691820005, 0.2081231216, 0.2620684066, 0.3347829675, 0.4346123403, 0.5984366762, 0.9459024668, 1.632177948", \
                    "0.1438160859, 0.1594549201, 0.1838427384, 0.2173771471, 0.2653137462, 0.3318839938, 0.4200806524, 0.53725117, 0.7098665546, 1.017338505, 1.650727233");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02630961522, 0.02929269723, 0.03440489788, 0.04293556251, 0.0583046178, 0.08594105206, 0.1340439985, 0.2163084738, 0.3669701268, 0.6407804993, 1.119867224", \
                    "0.03256228499, 0.03560157409, 0.04080164277, 0.04945113845, 0.06496682458, 0.0927432501, 0.1409526967, 0.223288722, 0.3739971307, 0.6478360183, 1.126938888", \
                    "0.04998998197, 0.05295113109, 0.05806381101, 0.06670729572, 0.08227185587, 0.1101725868, 0.1585313564, 0.2409963495, 0.3918040832, 0.6657083866, 1.144850344", \
                    "0.08223478878, 0.08742640148, 0.09548992795, 0.1072672593, 0.1249441075, 0.1527853889, 0.2011641572, 0.2837306187, 0.4346668266, 0.7086804266, 1.187897709", \
                    "0.1353480029, 0.1442603563, 0.1582946007, 0.1787273764, 0.2091361164, 0.2519845199, 0.3087239715, 0.3913030538, 0.5422206493, 0.8163036018, 1.295611169", \
                    "0.1969182004, 0.2101789628, 0.2313009192, 0.2617928522, 0.3080104491, 0.3731849542, 0.4586922408, 0.5673960702, 0.7221975678, 0.9961195323, 1.475374644", \
                    "0.2463863947, 0.262630403, 0.2889884312, 0.3273384727, 0.3854889294, 0.4684107968, 0.577794655, 0.7161155068, 0.9012468871, 1.176295239, 1.655373368");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02053811347, 0.02310911924, 0.02740885439, 0.03452705707, 0.04730356022, 0.07029749457, 0.1103849768, 0.1790162852, 0.3047839054, 0.533418791, 0.9335112792", \
                    "0.02505966663, 0.02769937429, 0.03213481867, 0.03944327948, 0.05241968102, 0.07558017611, 0.1157769528, 0.1844746811, 0.3102841451, 0.5389432869, 0.9390493314", \
                    "0.03427741219, 0.03756393662, 0.04276423074, 0.05077321684, 0.06399247165, 0.08739021689, 0.1277930152, 0.1966355286, 0.3225420008, 0.5512603678, 0.9514001664", \
                    "0.04718800447, 0.05230371756, 0.0600929083, 0.07136806661, 0.08853272736, 0.1149430506, 0.156134516, 0.2253162062, 0.3514740614, 0.5803570528, 0.9805943122", \
                    "0.06003583936, 0.068757673, 0.08190009573, 0.1005803732, 0.127932889, 0.1665413282, 0.2197122231, 0.2959186056, 0.4232362885, 0.6526960293, 1.053285119", \
                    "0.06244456182, 0.07557922513, 0.09539478597, 0.1233294021, 0.1638966469, 0.2203767612, 0.2949802107, 0.3931740842, 0.5388864134, 0.7723176167, 1.17386424", \
                    "0.05600392627, 0.07292351805, 0.0977390891, 0.1330794224, 0.1842990289, 0.255313288, 0.3484494651, 0.4685456509, 0.6377712186, 0.8902246153, 1.293760885");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02573204789, 0.03099232974, 0.04004585125, 0.05565149722, 0.08418746657, 0.1360605735, 0.2267865249, 0.3822343264, 0.6671211987, 1.184978522, 2.091113395", \
                    "0.02572554769, 0.03093784862, 0.0400548843, 0.05565133003, 0.08419010161, 0.1360596399, 0.226788651, 0.3822362069, 0.6671199885, 1.184979111, 2.091113373", \
                    "0.02984394709, 0.03401971528, 0.04192756746, 0.05617599689, 0.08419242949, 0.1360665674, 0.2267845198, 0.3822334915, 0.6671211816, 1.184978694, 2.091113421", \
                    "0.05007610529, 0.05536843998, 0.06356325594, 0.07499851708, 0.09611177734, 0.1403139728, 0.2268030877, 0.3822339358, 0.6671227299, 1.184978924, 2.091113286", \
                    "0.08853919692, 0.09729510068, 0.1104882547, 0.1289459249, 0.1556727691, 0.1940467126, 0.2591108602, 0.3919995999, 0.6671347205, 1.184983016, 2.091116108", \
                    "0.1354391424, 0.1498347827, 0.1697754144, 0.1976280779, 0.2372303283, 0.291471965, 0.3633252677, 0.4688991744, 0.6993131965, 1.185684222, 2.091132044", \
                    "0.1726484348, 0.1906700116, 0.2166774453, 0.2525667227, 0.3039940752, 0.3729702599, 0.4614460101, 0.5769299754, 0.775690757, 1.214579996, 2.091148163");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01456932697, 0.01865087603, 0.02575765639, 0.03796557767, 0.06027878715, 0.1008645835, 0.1718517616, 0.2935453362, 0.5166479724, 0.9222859254, 1.63215179", \
                    "0.01467770404, 0.0187023392, 0.0257756752, 0.03798406891, 0.06029748507, 0.100858463, 0.1718549785, 0.2935470964, 0.5166481803, 0.9222860852, 1.632151716", \
                    "0.01983751224, 0.02345563457, 0.02947030203, 0.04019789647, 0.06114784485, 0.1008729148, 0.1718555259, 0.2935472822, 0.5166482262, 0.9222861308, 1.632151774", \
                    "0.0335172273, 0.03777366427, 0.04471435176, 0.05569603946, 0.07467652993, 0.1089923851, 0.1746729181, 0.2936045741, 0.5166475526, 0.9222873967, 1.632152639", \
                    "0.06259104887, 0.06878113439, 0.07867980218, 0.09310740071, 0.1157829442, 0.1517305509, 0.2102103615, 0.3130887908, 0.5216589648, 0.9222983327, 1.632155269", \
                    "0.1031642739, 0.1115236083, 0.1246991784, 0.1448164014, 0.1744999818, 0.2185810207, 0.2837671412, 0.3845463803, 0.5674442754, 0.9380363152, 1.632346314", \
                    "0.1388514298, 0.1496468803, 0.1647906617, 0.1891758382, 0.2251503069, 0.2771631702, 0.3515364374, 0.4592788424, 0.6407646293, 0.9815702624, 1.645975342");
            }
        }
    }
}
}
