/*
 * Kipin Liberty library kipin_sky130_fd_sc_hdll__tt_025C_1v80
 * Header from the kit's $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (section 4.3), with corner tt_025C_1v80: 1.8 V, 25 C, process section tt.
 * Measured on the plain netlists of sky130_fd_sc_hdll (section 2.4) by Kipin's ngspice runs; 3 cells.
 * Made by: python -m kipin.liberty.merge build
 * Commit: 2046bac46cd4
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
    lu_table_template ("kipin_delay_12x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }


/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=buf_1 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 2046bac46cd4 */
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
        capacitance : 0.001553832928;
        rise_capacitance : 0.001691148228;
        fall_capacitance : 0.001416517629;
        rise_capacitance_range (0.001492893652, 0.001706960211);
        fall_capacitance_range (0.001310239116, 0.001416517629);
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
            cell_rise ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.03676490603, 0.04123100989, 0.04849660778, 0.06018828979, 0.08070474983, 0.1171712695, 0.1805019545, 0.28886576, 0.4874035497, 0.848400075, 1.480110451", \
                    "0.03860064748, 0.04304235241, 0.05028153324, 0.06196482215, 0.08249236928, 0.1189881223, 0.1823326005, 0.2906785439, 0.4892223039, 0.8502214199, 1.481923959", \
                    "0.04212959516, 0.04651577479, 0.05367021749, 0.06531070246, 0.0858885439, 0.1224731284, 0.1858853842, 0.2942786296, 0.4928318803, 0.8538249544, 1.485548021", \
                    "0.04756911049, 0.05187900349, 0.05896613153, 0.07056271928, 0.091138042, 0.1278188113, 0.1913363255, 0.2997600034, 0.4983579595, 0.859382356, 1.491081503", \
                    "0.054808091, 0.05910896948, 0.06614393668, 0.07771097563, 0.09834722783, 0.1350931911, 0.1987096251, 0.3072438042, 0.5058913803, 0.866892957, 1.498630422", \
                    "0.06375963079, 0.06813273336, 0.07525745328, 0.08694040368, 0.1075195227, 0.1442961957, 0.2079904764, 0.3164700205, 0.5151893071, 0.8762666935, 1.508037412", \
                    "0.07320325853, 0.0776506937, 0.08480427066, 0.09643625275, 0.1171909455, 0.1540894939, 0.2178163309, 0.3264848755, 0.5252734091, 0.8861315551, 1.517994418", \
                    "0.08482397015, 0.08948224239, 0.0967749492, 0.1084101675, 0.1290731645, 0.1660516472, 0.2300299378, 0.338770456, 0.5376159819, 0.8985729485, 1.53037847", \
                    "0.09638067299, 0.101455459, 0.1090735466, 0.1208533434, 0.1414661635, 0.1783411521, 0.2423448538, 0.3514654301, 0.5503476484, 0.9113367305, 1.542858991", \
                    "0.1048057889, 0.1104765309, 0.1186035861, 0.130674763, 0.1513256534, 0.1881060813, 0.2520347462, 0.3611965037, 0.5603241014, 0.9214604879, 1.552901654", \
                    "0.111227556, 0.1177002536, 0.1266922595, 0.1393462087, 0.1601849078, 0.1968854506, 0.2607189976, 0.3697963942, 0.5691101825, 0.9304215423, 1.561843577", \
                    "0.114184811, 0.1218520255, 0.1323473834, 0.1463632402, 0.1678754159, 0.2045843709, 0.2682929764, 0.3772766286, 0.5764998931, 0.9382659575, 1.569968684");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.04730275273, 0.05048972655, 0.05523585258, 0.06212751436, 0.07313663162, 0.09144074107, 0.122345266, 0.174934932, 0.2710568517, 0.4457985733, 0.7515647876", \
                    "0.04929446929, 0.05247345386, 0.05721251742, 0.0641021818, 0.07508716496, 0.09339570638, 0.1243021299, 0.1768743447, 0.2730066874, 0.4477634104, 0.7534969181", \
                    "0.05344750737, 0.05661333001, 0.06133234169, 0.06821188807, 0.07919506448, 0.09751061074, 0.1284212443, 0.1810088477, 0.2771344301, 0.4518636731, 0.7576419006", \
                    "0.06025846244, 0.06339378186, 0.06809199189, 0.07496253586, 0.08596155172, 0.1042927366, 0.1352181912, 0.1877918487, 0.2839230866, 0.4586705234, 0.7644353358", \
                    "0.0707674594, 0.07387797427, 0.07855368595, 0.08542241657, 0.09646190548, 0.1148278961, 0.1457862104, 0.1983885822, 0.2945334965, 0.4692442482, 0.7750168662", \
                    "0.08790832869, 0.0910410222, 0.09572953927, 0.1026375069, 0.1137382721, 0.1321746772, 0.1631856871, 0.2157896841, 0.3119694386, 0.4867309979, 0.792473746", \
                    "0.1082953811, 0.1116106312, 0.1165730982, 0.1238336902, 0.1353242991, 0.1539622088, 0.1850402257, 0.2377678687, 0.3339481309, 0.5086877002, 0.8144288765", \
                    "0.1370145283, 0.1406795617, 0.1459494308, 0.1535271199, 0.1654364174, 0.1847107419, 0.2164052239, 0.2691859246, 0.365363152, 0.5400620519, 0.8457912438", \
                    "0.1719115335, 0.1761342646, 0.1820320685, 0.1901334459, 0.202529834, 0.2222138362, 0.2541447897, 0.3075435338, 0.4039108137, 0.5786343694, 0.8845250277", \
                    "0.205716702, 0.210505322, 0.2171317153, 0.2259686709, 0.2389597729, 0.2591203501, 0.2912870419, 0.3446636544, 0.4417329411, 0.6166168505, 0.9220529046", \
                    "0.2455351897, 0.250962022, 0.2584484243, 0.2683049869, 0.2822181767, 0.3030354049, 0.3355823405, 0.3889739826, 0.4858479126, 0.6618758261, 0.9669526612", \
                    "0.304043513, 0.3102902554, 0.318931823, 0.3302675765, 0.345851076, 0.3678931032, 0.401151984, 0.4547149216, 0.5513916249, 0.7271539826, 1.033283051");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01821069191, 0.02480782325, 0.03655562663, 0.05685223887, 0.09420051317, 0.1621471772, 0.2809961084, 0.4848103319, 0.8582913606, 1.537463869, 2.726044847", \
                    "0.01819039918, 0.02481223291, 0.0365718245, 0.05684123824, 0.09419498729, 0.1621497378, 0.280989452, 0.4847823972, 0.8582699325, 1.53754534, 2.726015916", \
                    "0.01821740263, 0.02482113619, 0.03655992868, 0.0568622307, 0.09422714408, 0.1621434337, 0.2810003033, 0.4848159344, 0.8582889242, 1.537507575, 2.72607117", \
                    "0.01825237328, 0.02487835727, 0.03659254422, 0.05685514328, 0.09422753163, 0.1621243697, 0.2810034255, 0.4847563593, 0.8582830975, 1.537392497, 2.725975558", \
                    "0.01876181018, 0.025169887, 0.03675533814, 0.05690722284, 0.09421979465, 0.1621500304, 0.2809899117, 0.4847636316, 0.8582792415, 1.537459711, 2.726068192", \
                    "0.0194998886, 0.02594169391, 0.03752880931, 0.05745945311, 0.09450109575, 0.162154182, 0.2809998068, 0.4848185373, 0.8582797058, 1.537503648, 2.726128041", \
                    "0.02056575395, 0.026806048, 0.03802999355, 0.05793261363, 0.09501371581, 0.1626030474, 0.2810703619, 0.4847933214, 0.8582648563, 1.537518017, 2.725864795", \
                    "0.02263594441, 0.02861369896, 0.03926688389, 0.05860904401, 0.09539625151, 0.1631393385, 0.2816387938, 0.4850463853, 0.8582763239, 1.537556968, 2.72612517", \
                    "0.0259939648, 0.03142314157, 0.04142056773, 0.05995145401, 0.09597886845, 0.1633748342, 0.2821588665, 0.4855368322, 0.8585516351, 1.537565833, 2.725935866", \
                    "0.02979494326, 0.03505360105, 0.04444257681, 0.06186692375, 0.09692897596, 0.163674066, 0.2823412016, 0.4860126133, 0.8590127387, 1.537671987, 2.726091288", \
                    "0.03451152387, 0.03994405823, 0.0487979721, 0.0650877185, 0.09857913138, 0.1643280587, 0.2825469119, 0.4862948017, 0.8594160061, 1.538152787, 2.726075905", \
                    "0.04145975711, 0.04747173273, 0.0565034349, 0.07141420077, 0.1024490615, 0.1659225352, 0.2831416811, 0.486599666, 0.8599257892, 1.53856391, 2.726503001");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01292482607, 0.01615658598, 0.021537099, 0.03045736231, 0.04659342482, 0.07604730125, 0.1288314795, 0.2207337299, 0.3897195753, 0.6977982409, 1.236501885", \
                    "0.01292862281, 0.01616347462, 0.02154844582, 0.03044882202, 0.04646262773, 0.07603997313, 0.1288244522, 0.2207656238, 0.389785685, 0.6975715962, 1.236181196", \
                    "0.01292492229, 0.01620339915, 0.02156004564, 0.03040947753, 0.04659870487, 0.07602169161, 0.128812093, 0.2207811316, 0.3897267521, 0.6977666432, 1.236453146", \
                    "0.01294871875, 0.01619704573, 0.02158823392, 0.03050356327, 0.0466227317, 0.07605039238, 0.1288283817, 0.2206731672, 0.3897488761, 0.697796862, 1.236514986", \
                    "0.01298757757, 0.01625456213, 0.02165872607, 0.03057021174, 0.04653401205, 0.07608494213, 0.1288425441, 0.2207785532, 0.3897232272, 0.6977456548, 1.236359659", \
                    "0.01363430354, 0.01679593114, 0.02206481123, 0.03080349047, 0.04672816529, 0.07617823843, 0.1288709849, 0.2207928503, 0.3897849453, 0.6975146336, 1.23599008", \
                    "0.01538550502, 0.01855909368, 0.02395230521, 0.03269200483, 0.0482653365, 0.07694631102, 0.1291280667, 0.2207474104, 0.3897425336, 0.697798877, 1.236188313", \
                    "0.01833400572, 0.02136733963, 0.02637933208, 0.03490454069, 0.05047258215, 0.07937400419, 0.1308221136, 0.2215809371, 0.3898309137, 0.6977575975, 1.236250007", \
                    "0.02257324349, 0.02563043823, 0.03036184765, 0.03831787783, 0.05324810836, 0.08142416625, 0.132882771, 0.223397435, 0.3909752051, 0.6978335526, 1.236413682", \
                    "0.02677785478, 0.03011358685, 0.03491936562, 0.04253712742, 0.05660582261, 0.08385787236, 0.1342104779, 0.2246990104, 0.3922574772, 0.6989554128, 1.235858918", \
                    "0.03161391538, 0.03535643349, 0.04054556073, 0.04798708524, 0.06129936022, 0.08729098996, 0.136295277, 0.2255832815, 0.3935404485, 0.7002315454, 1.237334733", \
                    "0.03831853549, 0.04269341588, 0.04857707966, 0.05648679941, 0.06916460853, 0.09333958327, 0.1401274549, 0.2273990922, 0.3939985179, 0.7013776803, 1.238973684");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=inv_2 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 2046bac46cd4 */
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
        capacitance : 0.003906406064;
        rise_capacitance : 0.004209406859;
        fall_capacitance : 0.00360340527;
        rise_capacitance_range (0.003921835506, 0.004296596797);
        fall_capacitance_range (0.003349257799, 0.00360340527);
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
            cell_rise ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.01615726829, 0.01943867417, 0.02486747308, 0.03365975347, 0.04920830914, 0.07691497411, 0.1250227691, 0.2072813215, 0.3578910336, 0.6317215974, 1.110798141", \
                    "0.01830049068, 0.02147886158, 0.02684603991, 0.03567316614, 0.05132570416, 0.07915530248, 0.1273599901, 0.2096699324, 0.3603457238, 0.6341630329, 1.113309797", \
                    "0.02275106879, 0.02579181123, 0.03101951327, 0.03978468469, 0.0554534806, 0.08340769039, 0.1317466863, 0.21415588, 0.3648851794, 0.6387433816, 1.117916999", \
                    "0.0295274353, 0.03280592666, 0.03790245053, 0.04653597742, 0.06214118456, 0.09013902579, 0.1385874769, 0.2210709241, 0.3719028904, 0.645847539, 1.12499935", \
                    "0.03737566224, 0.0419050743, 0.04833581356, 0.05704657162, 0.07252720312, 0.1004747198, 0.1489762718, 0.2315633482, 0.3824864334, 0.6564916932, 1.135688768", \
                    "0.04787213077, 0.05395499754, 0.06253512986, 0.07402786747, 0.0902410587, 0.1180473614, 0.1665045527, 0.2491240636, 0.4001657395, 0.6742483376, 1.153572065", \
                    "0.0596750708, 0.067609912, 0.07877792886, 0.09366792303, 0.1142680075, 0.1429906396, 0.1913293662, 0.273934896, 0.425038187, 0.6991845782, 1.178533386", \
                    "0.07590326833, 0.08643873344, 0.1013380771, 0.1211944853, 0.1485100992, 0.1849346207, 0.2342604796, 0.3167647255, 0.4678392808, 0.7420033857, 1.221444352", \
                    "0.09567813817, 0.1092351561, 0.1286177863, 0.1546311087, 0.1904976212, 0.2380456128, 0.2983252816, 0.3813653864, 0.5323093406, 0.8064446822, 1.285885991", \
                    "0.1154224122, 0.1316821231, 0.1551976703, 0.1871105809, 0.2314227237, 0.2902404435, 0.3644061048, 0.4569642295, 0.6077745137, 0.8818093994, 1.36125047", \
                    "0.1397086497, 0.1588666486, 0.1868894483, 0.2254341802, 0.2795917264, 0.3519335789, 0.4430950898, 0.5558607109, 0.712223139, 0.9861085146, 1.465422126", \
                    "0.177341605, 0.2003070342, 0.234267387, 0.2816999345, 0.3495374011, 0.4414306089, 0.5579049561, 0.7015716334, 0.8906794517, 1.166306898, 1.645337766");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.01030244741, 0.01193662659, 0.01461535068, 0.01896096893, 0.02666972533, 0.04044226062, 0.06441007143, 0.1054452826, 0.180577953, 0.3172357962, 0.5563045552", \
                    "0.01209638231, 0.01373255959, 0.01643990064, 0.02084226084, 0.0285949832, 0.04241655313, 0.06641555206, 0.1074683063, 0.1826242233, 0.3192668844, 0.5583659356", \
                    "0.0150706454, 0.017124776, 0.02002667835, 0.02445291652, 0.03227432425, 0.04616234725, 0.07021012993, 0.11125063, 0.1864165479, 0.3230553919, 0.5621647311", \
                    "0.01818626786, 0.02088068565, 0.02478054333, 0.03011377541, 0.03802800706, 0.05196373409, 0.07606047738, 0.1170771305, 0.1922802922, 0.3289443924, 0.5679833486", \
                    "0.02142092967, 0.02491773318, 0.02996419487, 0.03684405155, 0.04658592229, 0.06076089183, 0.08488288608, 0.1259500803, 0.2011724959, 0.3378060553, 0.5768307333", \
                    "0.02498189392, 0.02953252954, 0.03611090823, 0.04510456949, 0.05783146664, 0.07526951378, 0.09968878954, 0.1407731781, 0.2159960863, 0.3525950896, 0.5917348482", \
                    "0.02794047017, 0.03373795177, 0.0420951215, 0.0534969356, 0.06961878687, 0.09167071321, 0.1204773479, 0.1616169551, 0.2368164973, 0.3733170568, 0.6124603047", \
                    "0.0302728638, 0.03781584155, 0.04867386321, 0.0634868158, 0.0843930488, 0.1129326474, 0.1500615066, 0.1976138636, 0.272657338, 0.4091052067, 0.6481180734", \
                    "0.03044835738, 0.0401231436, 0.0540471312, 0.07303671551, 0.09984429186, 0.1363466951, 0.1837245569, 0.2441077931, 0.3267633044, 0.4629257463, 0.701720873", \
                    "0.02798449124, 0.03973377016, 0.05664119306, 0.07970497816, 0.1122720965, 0.1566205747, 0.2140713103, 0.2870849609, 0.3863027128, 0.526029031, 0.7644580185", \
                    "0.02195694711, 0.03611205376, 0.05650898496, 0.08435628429, 0.1237207921, 0.1773487106, 0.2467793395, 0.3348567314, 0.4540718298, 0.6133578886, 0.8513923826", \
                    "0.007589360316, 0.02514643496, 0.05051031648, 0.08521607621, 0.1343807534, 0.2014800294, 0.2883993694, 0.3985474247, 0.5471273247, 0.7447505041, 1.002165549");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.01469412472, 0.01982314959, 0.02891455623, 0.04444002029, 0.07294693232, 0.1246898027, 0.2152970569, 0.3707102541, 0.6553958205, 1.173328063, 2.079502651", \
                    "0.01467250058, 0.01984888058, 0.02891249175, 0.04443248207, 0.07294190899, 0.1246810683, 0.2152950209, 0.3706610963, 0.6553905391, 1.173307487, 2.079502865", \
                    "0.01489325863, 0.01983018433, 0.0288727888, 0.04442640297, 0.07292575037, 0.1246857688, 0.2152881791, 0.3706724761, 0.6553655875, 1.173240363, 2.079397006", \
                    "0.01832699413, 0.022152321, 0.02974362956, 0.04443516476, 0.07290532453, 0.1247025746, 0.2152876151, 0.3706758677, 0.6553989088, 1.173159128, 2.079115452", \
                    "0.02490962952, 0.02846017877, 0.03441906764, 0.04689336206, 0.07307060721, 0.1246903571, 0.2152833403, 0.3707084337, 0.6554020999, 1.173243083, 2.079123044", \
                    "0.03252807503, 0.0377413484, 0.04536721157, 0.05553018473, 0.07785481578, 0.1251774175, 0.2152906199, 0.3706315499, 0.6553603801, 1.173216465, 2.079548262", \
                    "0.04241644685, 0.04889014423, 0.05807822161, 0.0708086819, 0.08991125819, 0.1312709545, 0.2155993699, 0.3706336378, 0.6553607299, 1.173356728, 2.079162879", \
                    "0.05689444034, 0.0653784831, 0.07723987424, 0.09312607638, 0.115942429, 0.1509526434, 0.2246997329, 0.3709420972, 0.6553553588, 1.173321428, 2.079465774", \
                    "0.07463841683, 0.08598045466, 0.1016495365, 0.1221603598, 0.1505469177, 0.1899566622, 0.2522686571, 0.382417386, 0.6554049267, 1.173271121, 2.079375313", \
                    "0.09189756939, 0.1060221054, 0.1257193189, 0.1513665056, 0.1860610863, 0.2326694825, 0.2954150675, 0.4100080737, 0.6622312894, 1.173230925, 2.079433616", \
                    "0.1125115197, 0.1296441024, 0.1540174541, 0.1860983173, 0.2291915848, 0.2855049174, 0.3586158291, 0.4630441989, 0.6900669066, 1.174564673, 2.079354582", \
                    "0.1436110488, 0.1645367888, 0.1950891755, 0.2363962943, 0.2925627938, 0.3649585417, 0.4555251406, 0.5723423219, 0.7683723213, 1.204838188, 2.07951368");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.006473050113, 0.008765134548, 0.01298368651, 0.02015861994, 0.03333626403, 0.0572153443, 0.09907943443, 0.1710661159, 0.30258035, 0.5420030059, 0.9616787982", \
                    "0.006662983091, 0.008741253507, 0.01300347439, 0.02015423713, 0.03332988422, 0.05721574751, 0.09907939921, 0.1710222848, 0.3024915176, 0.5423190678, 0.9610533995", \
                    "0.008862613695, 0.01057767588, 0.01401525662, 0.02036930897, 0.03331944592, 0.05721690787, 0.09907915748, 0.1711042334, 0.3025693601, 0.5423978036, 0.9609876637", \
                    "0.01201097925, 0.01434726376, 0.01789744437, 0.02305778998, 0.0343850655, 0.0572318636, 0.09907893944, 0.1710674674, 0.3024891805, 0.5423013523, 0.9614635932", \
                    "0.01627118611, 0.01921818399, 0.02356719681, 0.02955774064, 0.03908464304, 0.05920201392, 0.09906770643, 0.1710390007, 0.3024783519, 0.5420755558, 0.9615197163", \
                    "0.02253431301, 0.02633065004, 0.03181239873, 0.03923596924, 0.05020886192, 0.06724512182, 0.1024697073, 0.1709304526, 0.3025566693, 0.5423496861, 0.9611802211", \
                    "0.03015904032, 0.03505030473, 0.04185594658, 0.05111798283, 0.06443239802, 0.08326237498, 0.1132844711, 0.1753030978, 0.302518378, 0.5424059696, 0.9616944955", \
                    "0.04158997857, 0.04792303179, 0.05677727208, 0.06867922655, 0.08549010375, 0.1088037161, 0.14038102, 0.1926467156, 0.3076015639, 0.5421395142, 0.9610187247", \
                    "0.05656045343, 0.06472745248, 0.07614242788, 0.09134802015, 0.1125991834, 0.14165907, 0.1803345974, 0.2320427527, 0.3310407605, 0.5468665491, 0.9609584685", \
                    "0.07223312945, 0.08217989101, 0.09609709202, 0.1145984371, 0.140321356, 0.1751851824, 0.2210508474, 0.2815657374, 0.3720179299, 0.5674861063, 0.9619165802", \
                    "0.09197056905, 0.1040331546, 0.1209130816, 0.1433644553, 0.1744444878, 0.2163528968, 0.270939314, 0.3420040894, 0.4415286261, 0.6134785282, 0.9788334452", \
                    "0.122848851, 0.1379525869, 0.1591927536, 0.1874393596, 0.2264805691, 0.278847759, 0.3464923997, 0.4333461702, 0.5536571772, 0.722386661, 1.042399738");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=nand2_1 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 2046bac46cd4 */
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
        capacitance : 0.001893362869;
        rise_capacitance : 0.00195857516;
        fall_capacitance : 0.001828150579;
        rise_capacitance_range (0.001930420658, 0.00211812453);
        fall_capacitance_range (0.00126374886, 0.001828150579);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.002005127528;
        rise_capacitance : 0.002167675701;
        fall_capacitance : 0.001842579355;
        rise_capacitance_range (0.002042931273, 0.002167675701);
        fall_capacitance_range (0.00163198544, 0.001842579355);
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
            cell_rise ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01860440872, 0.02196550101, 0.02743752341, 0.03626682411, 0.05181496012, 0.07952236281, 0.1276302397, 0.2098748182, 0.3605067924, 0.6343044378, 1.113430105", \
                    "0.0205882961, 0.02388803573, 0.0293665762, 0.03830406362, 0.0539920689, 0.08183318116, 0.1300365255, 0.212350672, 0.3630086529, 0.6368401036, 1.11592939", \
                    "0.02483122934, 0.02797043018, 0.03337406151, 0.04231377392, 0.05812497659, 0.08614152711, 0.134488623, 0.2168730256, 0.3676057647, 0.6414798045, 1.120622154", \
                    "0.03177277033, 0.03479830331, 0.0400361684, 0.04886935455, 0.06469999248, 0.09284538589, 0.1413530654, 0.2238482514, 0.3746683694, 0.6485659528, 1.127781027", \
                    "0.04030404483, 0.04445333422, 0.05049182076, 0.05916368674, 0.07489331632, 0.1030692685, 0.151706803, 0.2343454313, 0.3852862591, 0.6592292852, 1.138485869", \
                    "0.05171768118, 0.05723836834, 0.06527819591, 0.07631595858, 0.09236687863, 0.1204395706, 0.1691274127, 0.2518876544, 0.402979495, 0.6770695563, 1.15632978", \
                    "0.06459839875, 0.07178860077, 0.08221229704, 0.09644970583, 0.1165285251, 0.1451634759, 0.1937750167, 0.2765922306, 0.4278104072, 0.7019874428, 1.18136781", \
                    "0.08233046514, 0.09188558491, 0.1057734028, 0.124722095, 0.1512808861, 0.1871491222, 0.2364661305, 0.3192340068, 0.4705285037, 0.7447896586, 1.224199587", \
                    "0.1037739352, 0.1161417057, 0.1342576897, 0.1590918416, 0.1939290956, 0.2406980332, 0.300464185, 0.3836208764, 0.5348343982, 0.8091282848, 1.288621566", \
                    "0.1249059997, 0.1398409332, 0.1619133883, 0.1924447602, 0.2355071005, 0.2933432145, 0.3668341719, 0.4590208799, 0.6101293556, 0.8844146078, 1.363875832", \
                    "0.1505187107, 0.1682495754, 0.1946988802, 0.2316916974, 0.2843958382, 0.3555506138, 0.4458670315, 0.5580830525, 0.7143785417, 0.9885782178, 1.468022676", \
                    "0.189535122, 0.2109870517, 0.2432764274, 0.2890360843, 0.3552392386, 0.4457250376, 0.5611529333, 0.7041098025, 0.8927328385, 1.16853254, 1.647854317");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01698403001, 0.01961781411, 0.0240105788, 0.03121792282, 0.04407630399, 0.067114943, 0.1072287228, 0.1758836965, 0.3016538942, 0.5303254978, 0.9304183245", \
                    "0.01831754631, 0.02100793093, 0.02547877601, 0.03279546646, 0.04572959567, 0.06885345882, 0.1090179465, 0.1777084321, 0.3034976239, 0.5321665556, 0.9323034098", \
                    "0.02134078039, 0.02399943827, 0.0285018662, 0.03590768668, 0.048979548, 0.0722301064, 0.112481139, 0.1811843014, 0.3070068166, 0.5357066245, 0.9358010175", \
                    "0.0257121463, 0.02887673103, 0.03355510566, 0.04095331668, 0.0541186049, 0.07748118871, 0.1178372112, 0.1865608674, 0.3124289975, 0.5411473392, 0.9412873723", \
                    "0.03037800594, 0.03434514221, 0.04033209897, 0.04883982186, 0.06203854741, 0.08547315012, 0.1259246045, 0.1947408864, 0.3206735201, 0.5493614323, 0.9495254361", \
                    "0.03578962327, 0.04087800293, 0.04853342745, 0.05937837832, 0.07530093396, 0.0990294087, 0.1395223031, 0.2084294264, 0.3344241166, 0.5631258752, 0.9633214114", \
                    "0.04079893304, 0.04718234917, 0.05674999181, 0.07029110558, 0.09009919295, 0.1180822873, 0.1587727215, 0.2277070016, 0.3537427541, 0.5824707363, 0.9827014093", \
                    "0.04586920833, 0.05404962512, 0.06630225206, 0.08362492036, 0.1088952483, 0.1444230788, 0.1920100792, 0.2609955667, 0.3869698601, 0.6156533288, 1.015871548", \
                    "0.04929420828, 0.05963360239, 0.07512279761, 0.09703622758, 0.1289801047, 0.1737599947, 0.2333844234, 0.3114437998, 0.4371143917, 0.6656885085, 1.065729455", \
                    "0.0500188497, 0.06240678483, 0.08098599222, 0.1073013412, 0.1457135523, 0.1995173138, 0.2709752847, 0.3639855768, 0.49604269, 0.7242820992, 1.12410489", \
                    "0.04783588683, 0.06258094352, 0.08470899345, 0.1160983291, 0.1620143399, 0.22641542, 0.3118486817, 0.4226668256, 0.5761420312, 0.8055795834, 1.205030495", \
                    "0.03927469775, 0.05733147952, 0.08445104623, 0.122990562, 0.1795224705, 0.2590664905, 0.3647247399, 0.5014965578, 0.6898629979, 0.9467385971, 1.34515178");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01789149327, 0.02308673117, 0.03218202973, 0.04769936341, 0.07622211907, 0.1279955661, 0.2185704523, 0.3739793461, 0.6586873869, 1.176598637, 2.082657458", \
                    "0.01791583421, 0.02309249494, 0.03218900754, 0.04770157205, 0.07624121359, 0.1279904648, 0.218583358, 0.3739183306, 0.6586528642, 1.176392835, 2.082694707", \
                    "0.01797180896, 0.02309002119, 0.03215862514, 0.04771974084, 0.07620019616, 0.1279818635, 0.218570498, 0.3739885325, 0.6586936452, 1.176636749, 2.082777049", \
                    "0.0204611054, 0.02455487163, 0.03250488741, 0.04772569263, 0.07619125614, 0.1279884544, 0.2185711591, 0.3739897073, 0.6586938973, 1.176533205, 2.082637194", \
                    "0.027299287, 0.03021233797, 0.03660518351, 0.04954019857, 0.07619730466, 0.1279907392, 0.218575068, 0.3739524624, 0.6586758091, 1.176512214, 2.082731629", \
                    "0.0359083479, 0.04063994491, 0.04746161427, 0.05753937021, 0.08033765925, 0.1282323412, 0.2185773264, 0.3739602628, 0.6586814387, 1.17662478, 2.082660359", \
                    "0.04670664887, 0.05242874893, 0.06089495706, 0.07298075436, 0.09194022397, 0.1338534787, 0.2187348918, 0.3739842681, 0.6586936506, 1.176641756, 2.0825721", \
                    "0.062725372, 0.0701490443, 0.08096955055, 0.0959524261, 0.1180025289, 0.1529879328, 0.2272972575, 0.3741056064, 0.6586867168, 1.176540929, 2.08277766", \
                    "0.08263016672, 0.09254663287, 0.1067483982, 0.1259901327, 0.1532917122, 0.1919002986, 0.2543665535, 0.3850636726, 0.6586826635, 1.176629632, 2.082743992", \
                    "0.1021001336, 0.1144999763, 0.1323728029, 0.156343385, 0.1896336894, 0.2351427622, 0.2972490722, 0.4123675426, 0.6651767579, 1.176479612, 2.082807182", \
                    "0.1252440409, 0.1404674762, 0.1626694643, 0.1926360319, 0.2338522245, 0.2887132281, 0.3608296108, 0.465007485, 0.6925398574, 1.177761194, 2.082430799", \
                    "0.159817433, 0.1786832009, 0.2067638039, 0.2454829284, 0.2991564056, 0.3695149874, 0.45862496, 0.5744905632, 0.7705538282, 1.207567161, 2.082651235");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0145648971, 0.01864807413, 0.02576940817, 0.03798925415, 0.06035111041, 0.1008638721, 0.1718740085, 0.2936924798, 0.5166852675, 0.9227076142, 1.632559617", \
                    "0.01458403829, 0.01865165641, 0.02576913325, 0.03796921876, 0.06033381185, 0.1008839437, 0.1718661709, 0.2936214917, 0.5167289429, 0.9225234314, 1.632792868", \
                    "0.01502463872, 0.01876577132, 0.0257589259, 0.03795011749, 0.06028224727, 0.1009035833, 0.1718629491, 0.2936714243, 0.5166782083, 0.9227112234, 1.632702153", \
                    "0.01860666051, 0.0216662629, 0.02747871268, 0.0384671022, 0.0603538825, 0.1008715598, 0.1718692901, 0.2936172445, 0.5167065838, 0.9226114045, 1.632398184", \
                    "0.02322349293, 0.02726193273, 0.03322528033, 0.04245122976, 0.06190028978, 0.1009036687, 0.171870546, 0.2937092513, 0.5167415768, 0.9225156073, 1.632458909", \
                    "0.03031126879, 0.0349968969, 0.04223937968, 0.05289066205, 0.06952991296, 0.1041900477, 0.1718921483, 0.2936854735, 0.5166846123, 0.9226921207, 1.632890558", \
                    "0.03936853054, 0.04504001641, 0.05348782612, 0.06579221652, 0.08476783414, 0.1150604942, 0.1763104297, 0.2936511122, 0.5167329246, 0.9224952713, 1.632899029", \
                    "0.05271611074, 0.05993396671, 0.07057511672, 0.08556124556, 0.1079670627, 0.1412452343, 0.1942899088, 0.3002336574, 0.5167373288, 0.9224748491, 1.632478168", \
                    "0.06988216592, 0.07909112183, 0.09255069903, 0.11124095, 0.138479283, 0.1776647994, 0.233439529, 0.3257130055, 0.5236898984, 0.922684447, 1.632617245", \
                    "0.08745965238, 0.09857035137, 0.1148361613, 0.1373256554, 0.1697012014, 0.2153509991, 0.2785518427, 0.3685275875, 0.5478706378, 0.9249907623, 1.632845767", \
                    "0.1092218057, 0.1225518968, 0.1420714269, 0.1690888965, 0.207809004, 0.2616650473, 0.3344968435, 0.4345382112, 0.5983156201, 0.9463006184, 1.632857245", \
                    "0.1427832429, 0.1592387564, 0.1834151251, 0.2169581631, 0.2650207376, 0.331390311, 0.4194550127, 0.5368657928, 0.7097348902, 1.017738029, 1.651654766");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02628357911, 0.02930058823, 0.03439317625, 0.04293092112, 0.05829654783, 0.08593668025, 0.1340404352, 0.2163184955, 0.3669717467, 0.6408252855, 1.119948155", \
                    "0.02836102642, 0.03141383733, 0.03655775716, 0.04515773363, 0.06058252659, 0.08827481428, 0.1364178832, 0.2187206669, 0.369389083, 0.6432197524, 1.122372539", \
                    "0.03256339843, 0.03559730964, 0.04079706325, 0.04945231396, 0.06493925106, 0.09271920417, 0.140928928, 0.2232523797, 0.3739550813, 0.6478382797, 1.126957682", \
                    "0.03936426832, 0.04239276941, 0.04758393896, 0.05625436529, 0.07179900172, 0.09965662966, 0.1479441057, 0.230307693, 0.3810532229, 0.654946502, 1.134110804", \
                    "0.04998910899, 0.05294508034, 0.05806524618, 0.06670502557, 0.08225674814, 0.1101584628, 0.1585172073, 0.240953274, 0.3917447141, 0.6656427395, 1.144823086", \
                    "0.06500863122, 0.06903754668, 0.07529868166, 0.08445088498, 0.09994442572, 0.1278298124, 0.1762300779, 0.2587202106, 0.4095831012, 0.6835392187, 1.162743301", \
                    "0.08226863783, 0.08744320999, 0.09551145654, 0.1072722253, 0.1249413891, 0.152782288, 0.2011610992, 0.2836793272, 0.4346075894, 0.7085842764, 1.187843805", \
                    "0.1063406838, 0.1131987004, 0.1238633032, 0.1394408866, 0.1626615836, 0.1956381866, 0.2441323128, 0.3266401282, 0.4775944433, 0.7515522537, 1.230814902", \
                    "0.1354522967, 0.1444113171, 0.158364852, 0.1787594524, 0.2091388397, 0.252006294, 0.308731115, 0.3912904098, 0.5422080133, 0.8161499083, 1.295404448", \
                    "0.1637799225, 0.1747365165, 0.1918660048, 0.2170171529, 0.2545777827, 0.3075176078, 0.3771698155, 0.4669007405, 0.6177317668, 0.891638288, 1.370788029", \
                    "0.1973672929, 0.2105732062, 0.231346633, 0.2620228124, 0.3080934465, 0.3732220973, 0.4587424108, 0.5674132059, 0.7221968336, 0.9960711379, 1.47515562", \
                    "0.2471303796, 0.2633905397, 0.2891141165, 0.3274648498, 0.3856540255, 0.4685921091, 0.5778618979, 0.7161763992, 0.9012933493, 1.176278977, 1.65524734");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02052752557, 0.02310811082, 0.02740851552, 0.03452815059, 0.04730965683, 0.07029974028, 0.1103875387, 0.1790217704, 0.3047890357, 0.5334522112, 0.9335348472", \
                    "0.02213483649, 0.02475068465, 0.02913803048, 0.03635715766, 0.04919351369, 0.07225206199, 0.1123783482, 0.1810499574, 0.3068260801, 0.5354977254, 0.9356238653", \
                    "0.02506545218, 0.02769757206, 0.03213464841, 0.03944499282, 0.05241343785, 0.07557491464, 0.1157676418, 0.1844289753, 0.3102391084, 0.5389260439, 0.9390171827", \
                    "0.02926452944, 0.03212216439, 0.03663550409, 0.04400297712, 0.05708267432, 0.08034877743, 0.1206359473, 0.189333141, 0.3151737714, 0.543882983, 0.9440037169", \
                    "0.03427834226, 0.0375639836, 0.04276451481, 0.05077349283, 0.06399589419, 0.08738920751, 0.1277905488, 0.1966193968, 0.3225194481, 0.5511909653, 0.9513358597", \
                    "0.04074712225, 0.04481037897, 0.0510715717, 0.06036993331, 0.07517009126, 0.09905988548, 0.1396328717, 0.2085952962, 0.3345931844, 0.5633248569, 0.9635183575", \
                    "0.0471876362, 0.05230684951, 0.06009622671, 0.07136542807, 0.08852734809, 0.1149430025, 0.1561361296, 0.2253131477, 0.3514670823, 0.5803532048, 0.9805971022", \
                    "0.05429800869, 0.06100867659, 0.07115067772, 0.08563700268, 0.1070731708, 0.1382624213, 0.1837873938, 0.2538191963, 0.3802662798, 0.6093598862, 1.009760224", \
                    "0.06001398994, 0.06876388165, 0.08193506777, 0.1006228373, 0.1279447697, 0.1665551722, 0.2197192816, 0.295919387, 0.4232376678, 0.6526687062, 1.053318143", \
                    "0.06261603719, 0.07342610515, 0.08964941561, 0.1125796916, 0.1459172757, 0.1925276093, 0.2549664858, 0.3401143121, 0.4730482178, 0.7030845202, 1.103998397", \
                    "0.06223915841, 0.07551450879, 0.09538793203, 0.1234056033, 0.1640032666, 0.2204343438, 0.2950197998, 0.3931707407, 0.5388895665, 0.7723174693, 1.173852275", \
                    "0.05590324142, 0.0727124898, 0.09784315406, 0.133234012, 0.1844545574, 0.25543517, 0.3485598052, 0.4686170776, 0.6378013227, 0.8902143205, 1.293769719");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02573621908, 0.03094294169, 0.04007627421, 0.05564994696, 0.08423925869, 0.1360921481, 0.2268013653, 0.3822719336, 0.6671606772, 1.185275859, 2.091579666", \
                    "0.02573438798, 0.03099952416, 0.04007256407, 0.05564523381, 0.08422738636, 0.1360730286, 0.2268055551, 0.382320436, 0.6671586663, 1.185206086, 2.091309699", \
                    "0.02573892925, 0.03094012431, 0.04007053524, 0.05564993657, 0.08422896359, 0.1360935048, 0.2267963959, 0.3822963866, 0.6671706354, 1.185257122, 2.091618234", \
                    "0.02601548312, 0.0309295228, 0.04007855845, 0.05565771288, 0.08423761002, 0.1360919805, 0.2268031116, 0.3823055134, 0.6671735963, 1.18526967, 2.091564011", \
                    "0.02977560463, 0.03402329987, 0.04193716248, 0.05621491894, 0.08424224111, 0.1360874524, 0.2268055358, 0.3822781542, 0.6671357445, 1.185265063, 2.091612904", \
                    "0.03921261082, 0.04331493987, 0.04975310392, 0.06189945957, 0.08671585825, 0.1360933161, 0.2268053585, 0.3822590372, 0.6671500853, 1.185153212, 2.091257465", \
                    "0.05006578218, 0.05540316218, 0.06350881671, 0.07499970066, 0.09614169278, 0.1403715444, 0.2268123953, 0.3823019557, 0.6671747652, 1.185219902, 2.091256541", \
                    "0.06690224334, 0.07360814981, 0.08380177379, 0.09836212462, 0.1201808472, 0.1573061941, 0.2339776011, 0.3823025735, 0.6671663464, 1.185081114, 2.091452957", \
                    "0.08849011289, 0.09723291981, 0.110324037, 0.1287025475, 0.1555519114, 0.1939771054, 0.2591027228, 0.3921340781, 0.6671858796, 1.185153995, 2.091384917", \
                    "0.1099358827, 0.1208746452, 0.1371294663, 0.1597287792, 0.1920935883, 0.2372822733, 0.3000673976, 0.4179252824, 0.6729393953, 1.185161498, 2.091521831", \
                    "0.1351956613, 0.1488138042, 0.1690691844, 0.1971609527, 0.2368991756, 0.2910210662, 0.3630152979, 0.4689459739, 0.6992666906, 1.186176101, 2.091425419", \
                    "0.1716186285, 0.1891379241, 0.2153581038, 0.2518969847, 0.3034364176, 0.3723685206, 0.4608925062, 0.5767240381, 0.7753729405, 1.214796873, 2.091583053");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01458220355, 0.01864220793, 0.02581299066, 0.03797239911, 0.0603558273, 0.1008752496, 0.1718770513, 0.2937100129, 0.5167399081, 0.9227082778, 1.632658489", \
                    "0.01457663174, 0.01865415764, 0.02578910792, 0.03798470466, 0.06029249116, 0.1008810362, 0.1718699069, 0.2936876654, 0.5166821795, 0.9226166366, 1.632721456", \
                    "0.01467501309, 0.01870048638, 0.02577140441, 0.03799273966, 0.06030224591, 0.1009011452, 0.1718577762, 0.2937134343, 0.5167349301, 0.9227013575, 1.63277705", \
                    "0.01632858554, 0.02003205323, 0.02649033359, 0.03816106011, 0.0603684172, 0.1008811882, 0.1718766143, 0.2937016649, 0.5167030193, 0.9226659201, 1.632503812", \
                    "0.01982979217, 0.02345830693, 0.02955801114, 0.04025870661, 0.06124573347, 0.1008803408, 0.1718715959, 0.2936784609, 0.516742541, 0.9225724643, 1.632526556", \
                    "0.02570411557, 0.02944777141, 0.03580823577, 0.04633229214, 0.06535988325, 0.1028774412, 0.1719571703, 0.2936886756, 0.5166892128, 0.9226940797, 1.632889118", \
                    "0.0335127635, 0.0378406389, 0.04470964913, 0.05567673825, 0.07465242564, 0.1090362186, 0.1747078965, 0.2937664298, 0.5167441578, 0.922413596, 1.63290532", \
                    "0.04588209348, 0.05097242157, 0.05903867821, 0.07130903132, 0.09146872802, 0.1254990303, 0.1852089535, 0.2980690757, 0.5166866853, 0.9225816284, 1.632440129", \
                    "0.06253660983, 0.06875307203, 0.0784374352, 0.09285560641, 0.1155824706, 0.1515793806, 0.2101139513, 0.3132717923, 0.5217562293, 0.9225360948, 1.632869982", \
                    "0.08032409508, 0.08757111067, 0.09889436208, 0.1156248392, 0.1414103947, 0.1807356334, 0.2414384456, 0.3404357838, 0.5361499454, 0.9252544385, 1.632435167", \
                    "0.103034777, 0.1114470044, 0.1246562018, 0.1441768061, 0.1739457089, 0.2182133257, 0.2833997574, 0.3844827397, 0.5673465577, 0.9385106447, 1.632971945", \
                    "0.1387322739, 0.1487509247, 0.1646342698, 0.1882515246, 0.2241717779, 0.2765697209, 0.3507096639, 0.4588650785, 0.6404754871, 0.9820118619, 1.646889364");
            }
        }
    }
}
}
