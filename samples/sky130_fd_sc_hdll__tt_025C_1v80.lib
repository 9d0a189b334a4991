/*
 * Kipin Liberty library kipin_sky130_fd_sc_hdll__tt_025C_1v80
 * Header from the kit's $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (section 4.3), with corner tt_025C_1v80: 1.8 V, 25 C, process section tt.
 * Measured on the plain netlists of sky130_fd_sc_hdll (section 2.4) by Kipin's ngspice runs; 3 cells.
 * Made by: python -m kipin.liberty.merge build
 * Commit: edf5eed639cd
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
 * Commit: edf5eed639cd */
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
                values ("0.03676490603, 0.04123100989, 0.04849660778, 0.06018828979, 0.08070474983, 0.1171712695, 0.1805019545, 0.28886576, 0.4874035497, 0.848400075, 1.480110451", \
                    "0.04212959516, 0.04651577479, 0.05367021749, 0.06531070246, 0.0858885439, 0.1224731284, 0.1858853842, 0.2942786296, 0.4928318803, 0.8538249544, 1.485548021", \
                    "0.054808091, 0.05910896948, 0.06614393668, 0.07771097563, 0.09834722783, 0.1350931911, 0.1987096251, 0.3072438042, 0.5058913803, 0.866892957, 1.498630422", \
                    "0.07320325853, 0.0776506937, 0.08480427066, 0.09643625275, 0.1171909455, 0.1540894939, 0.2178163309, 0.3264848755, 0.5252734091, 0.8861315551, 1.517994418", \
                    "0.09638067299, 0.101455459, 0.1090735466, 0.1208533434, 0.1414661635, 0.1783411521, 0.2423448538, 0.3514654301, 0.5503476484, 0.9113367305, 1.542858991", \
                    "0.111227556, 0.1177002536, 0.1266922595, 0.1393462087, 0.1601849078, 0.1968854506, 0.2607189976, 0.3697963942, 0.5691101825, 0.9304215423, 1.561843577", \
                    "0.114184811, 0.1218520255, 0.1323473834, 0.1463632402, 0.1678754159, 0.2045843709, 0.2682929764, 0.3772766286, 0.5764998931, 0.9382659575, 1.569968684");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.04730275273, 0.05048972655, 0.05523585258, 0.06212751436, 0.07313663162, 0.09144074107, 0.122345266, 0.174934932, 0.2710568517, 0.4457985733, 0.7515647876", \
                    "0.05344750737, 0.05661333001, 0.06133234169, 0.06821188807, 0.07919506448, 0.09751061074, 0.1284212443, 0.1810088477, 0.2771344301, 0.4518636731, 0.7576419006", \
                    "0.0707674594, 0.07387797427, 0.07855368595, 0.08542241657, 0.09646190548, 0.1148278961, 0.1457862104, 0.1983885822, 0.2945334965, 0.4692442482, 0.7750168662", \
                    "0.1082953811, 0.1116106312, 0.1165730982, 0.1238336902, 0.1353242991, 0.1539622088, 0.1850402257, 0.2377678687, 0.3339481309, 0.5086877002, 0.8144288765", \
                    "0.1719115335, 0.1761342646, 0.1820320685, 0.1901334459, 0.202529834, 0.2222138362, 0.2541447897, 0.3075435338, 0.4039108137, 0.5786343694, 0.8845250277", \
                    "0.2455351897, 0.250962022, 0.2584484243, 0.2683049869, 0.2822181767, 0.3030354049, 0.3355823405, 0.3889739826, 0.4858479126, 0.6618758261, 0.9669526612", \
                    "0.304043513, 0.3102902554, 0.318931823, 0.3302675765, 0.345851076, 0.3678931032, 0.401151984, 0.4547149216, 0.5513916249, 0.7271539826, 1.033283051");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01821069191, 0.02480782325, 0.03655562663, 0.05685223887, 0.09420051317, 0.1621471772, 0.2809961084, 0.4848103319, 0.8582913606, 1.537463869, 2.726044847", \
                    "0.01821740263, 0.02482113619, 0.03655992868, 0.0568622307, 0.09422714408, 0.1621434337, 0.2810003033, 0.4848159344, 0.8582889242, 1.537507575, 2.72607117", \
                    "0.01876181018, 0.025169887, 0.03675533814, 0.05690722284, 0.09421979465, 0.1621500304, 0.2809899117, 0.4847636316, 0.8582792415, 1.537459711, 2.726068192", \
                    "0.02056575395, 0.026806048, 0.03802999355, 0.05793261363, 0.09501371581, 0.1626030474, 0.2810703619, 0.4847933214, 0.8582648563, 1.537518017, 2.725864795", \
                    "0.0259939648, 0.03142314157, 0.04142056773, 0.05995145401, 0.09597886845, 0.1633748342, 0.2821588665, 0.4855368322, 0.8585516351, 1.537565833, 2.725935866", \
                    "0.03451152387, 0.03994405823, 0.0487979721, 0.0650877185, 0.09857913138, 0.1643280587, 0.2825469119, 0.4862948017, 0.8594160061, 1.538152787, 2.726075905", \
                    "0.04145975711, 0.04747173273, 0.0565034349, 0.07141420077, 0.1024490615, 0.1659225352, 0.2831416811, 0.486599666, 0.8599257892, 1.53856391, 2.726503001");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01292482607, 0.01615658598, 0.021537099, 0.03045736231, 0.04659342482, 0.07604730125, 0.1288314795, 0.2207337299, 0.3897195753, 0.6977982409, 1.236501885", \
                    "0.01292492229, 0.01620339915, 0.02156004564, 0.03040947753, 0.04659870487, 0.07602169161, 0.128812093, 0.2207811316, 0.3897267521, 0.6977666432, 1.236453146", \
                    "0.01298757757, 0.01625456213, 0.02165872607, 0.03057021174, 0.04653401205, 0.07608494213, 0.1288425441, 0.2207785532, 0.3897232272, 0.6977456548, 1.236359659", \
                    "0.01538550502, 0.01855909368, 0.02395230521, 0.03269200483, 0.0482653365, 0.07694631102, 0.1291280667, 0.2207474104, 0.3897425336, 0.697798877, 1.236188313", \
                    "0.02257324349, 0.02563043823, 0.03036184765, 0.03831787783, 0.05324810836, 0.08142416625, 0.132882771, 0.223397435, 0.3909752051, 0.6978335526, 1.236413682", \
                    "0.03161391538, 0.03535643349, 0.04054556073, 0.04798708524, 0.06129936022, 0.08729098996, 0.136295277, 0.2255832815, 0.3935404485, 0.7002315454, 1.237334733", \
                    "0.03831853549, 0.04269341588, 0.04857707966, 0.05648679941, 0.06916460853, 0.09333958327, 0.1401274549, 0.2273990922, 0.3939985179, 0.7013776803, 1.238973684");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=inv_2 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: edf5eed639cd */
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
                values ("0.01615726829, 0.01943867417, 0.02486747308, 0.03365975347, 0.04920830914, 0.07691497411, 0.1250227691, 0.2072813215, 0.3578910336, 0.6317215974, 1.110798141", \
                    "0.02275106879, 0.02579181123, 0.03101951327, 0.03978468469, 0.0554534806, 0.08340769039, 0.1317466863, 0.21415588, 0.3648851794, 0.6387433816, 1.117916999", \
                    "0.03737566224, 0.0419050743, 0.04833581356, 0.05704657162, 0.07252720312, 0.1004747198, 0.1489762718, 0.2315633482, 0.3824864334, 0.6564916932, 1.135688768", \
                    "0.0596750708, 0.067609912, 0.07877792886, 0.09366792303, 0.1142680075, 0.1429906396, 0.1913293662, 0.273934896, 0.425038187, 0.6991845782, 1.178533386", \
                    "0.09567813817, 0.1092351561, 0.1286177863, 0.1546311087, 0.1904976212, 0.2380456128, 0.2983252816, 0.3813653864, 0.5323093406, 0.8064446822, 1.285885991", \
                    "0.1397086497, 0.1588666486, 0.1868894483, 0.2254341802, 0.2795917264, 0.3519335789, 0.4430950898, 0.5558607109, 0.712223139, 0.9861085146, 1.465422126", \
                    "0.177341605, 0.2003070342, 0.234267387, 0.2816999345, 0.3495374011, 0.4414306089, 0.5579049561, 0.7015716334, 0.8906794517, 1.166306898, 1.645337766");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.01030244741, 0.01193662659, 0.01461535068, 0.01896096893, 0.02666972533, 0.04044226062, 0.06441007143, 0.1054452826, 0.180577953, 0.3172357962, 0.5563045552", \
                    "0.0150706454, 0.017124776, 0.02002667835, 0.02445291652, 0.03227432425, 0.04616234725, 0.07021012993, 0.11125063, 0.1864165479, 0.3230553919, 0.5621647311", \
                    "0.02142092967, 0.02491773318, 0.02996419487, 0.03684405155, 0.04658592229, 0.06076089183, 0.08488288608, 0.1259500803, 0.2011724959, 0.3378060553, 0.5768307333", \
                    "0.02794047017, 0.03373795177, 0.0420951215, 0.0534969356, 0.06961878687, 0.09167071321, 0.1204773479, 0.1616169551, 0.2368164973, 0.3733170568, 0.6124603047", \
                    "0.03044835738, 0.0401231436, 0.0540471312, 0.07303671551, 0.09984429186, 0.1363466951, 0.1837245569, 0.2441077931, 0.3267633044, 0.4629257463, 0.701720873", \
                    "0.02195694711, 0.03611205376, 0.05650898496, 0.08435628429, 0.1237207921, 0.1773487106, 0.2467793395, 0.3348567314, 0.4540718298, 0.6133578886, 0.8513923826", \
                    "0.007589360316, 0.02514643496, 0.05051031648, 0.08521607621, 0.1343807534, 0.2014800294, 0.2883993694, 0.3985474247, 0.5471273247, 0.7447505041, 1.002165549");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.01469412472, 0.01982314959, 0.02891455623, 0.04444002029, 0.07294693232, 0.1246898027, 0.2152970569, 0.3707102541, 0.6553958205, 1.173328063, 2.079502651", \
                    "0.01489325863, 0.01983018433, 0.0288727888, 0.04442640297, 0.07292575037, 0.1246857688, 0.2152881791, 0.3706724761, 0.6553655875, 1.173240363, 2.079397006", \
                    "0.02490962952, 0.02846017877, 0.03441906764, 0.04689336206, 0.07307060721, 0.1246903571, 0.2152833403, 0.3707084337, 0.6554020999, 1.173243083, 2.079123044", \
                    "0.04241644685, 0.04889014423, 0.05807822161, 0.0708086819, 0.08991125819, 0.1312709545, 0.2155993699, 0.3706336378, 0.6553607299, 1.173356728, 2.079162879", \
                    "0.07463841683, 0.08598045466, 0.1016495365, 0.1221603598, 0.1505469177, 0.1899566622, 0.2522686571, 0.382417386, 0.6554049267, 1.173271121, 2.079375313", \
                    "0.1125115197, 0.1296441024, 0.1540174541, 0.1860983173, 0.2291915848, 0.2855049174, 0.3586158291, 0.4630441989, 0.6900669066, 1.174564673, 2.079354582", \
                    "0.1436110488, 0.1645367888, 0.1950891755, 0.2363962943, 0.2925627938, 0.3649585417, 0.4555251406, 0.5723423219, 0.7683723213, 1.204838188, 2.07951368");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.006473050113, 0.008765134548, 0.01298368651, 0.02015861994, 0.03333626403, 0.0572153443, 0.09907943443, 0.1710661159, 0.30258035, 0.5420030059, 0.9616787982", \
                    "0.008862613695, 0.01057767588, 0.01401525662, 0.02036930897, 0.03331944592, 0.05721690787, 0.09907915748, 0.1711042334, 0.3025693601, 0.5423978036, 0.9609876637", \
                    "0.01627118611, 0.01921818399, 0.02356719681, 0.02955774064, 0.03908464304, 0.05920201392, 0.09906770643, 0.1710390007, 0.3024783519, 0.5420755558, 0.9615197163", \
                    "0.03015904032, 0.03505030473, 0.04185594658, 0.05111798283, 0.06443239802, 0.08326237498, 0.1132844711, 0.1753030978, 0.302518378, 0.5424059696, 0.9616944955", \
                    "0.05656045343, 0.06472745248, 0.07614242788, 0.09134802015, 0.1125991834, 0.14165907, 0.1803345974, 0.2320427527, 0.3310407605, 0.5468665491, 0.9609584685", \
                    "0.09197056905, 0.1040331546, 0.1209130816, 0.1433644553, 0.1744444878, 0.2163528968, 0.270939314, 0.3420040894, 0.4415286261, 0.6134785282, 0.9788334452", \
                    "0.122848851, 0.1379525869, 0.1591927536, 0.1874393596, 0.2264805691, 0.278847759, 0.3464923997, 0.4333461702, 0.5536571772, 0.722386661, 1.042399738");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hdll corner=tt_025C_1v80 cell=nand2_1 kind=plain
 * Figures from Kipin's ngspice runs on the plain netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: edf5eed639cd */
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
                values ("0.01860440872, 0.02196550101, 0.02743752341, 0.03626682411, 0.05181496012, 0.07952236281, 0.1276302397, 0.2098748182, 0.3605067924, 0.6343044378, 1.113430105", \
                    "0.02483122934, 0.02797043018, 0.03337406151, 0.04231377392, 0.05812497659, 0.08614152711, 0.134488623, 0.2168730256, 0.3676057647, 0.6414798045, 1.120622154", \
                    "0.04030404483, 0.04445333422, 0.05049182076, 0.05916368674, 0.07489331632, 0.1030692685, 0.151706803, 0.2343454313, 0.3852862591, 0.6592292852, 1.138485869", \
                    "0.06459839875, 0.07178860077, 0.08221229704, 0.09644970583, 0.1165285251, 0.1451634759, 0.1937750167, 0.2765922306, 0.4278104072, 0.7019874428, 1.18136781", \
                    "0.1037739352, 0.1161417057, 0.1342576897, 0.1590918416, 0.1939290956, 0.2406980332, 0.300464185, 0.3836208764, 0.5348343982, 0.8091282848, 1.288621566", \
                    "0.1505187107, 0.1682495754, 0.1946988802, 0.2316916974, 0.2843958382, 0.3555506138, 0.4458670315, 0.5580830525, 0.7143785417, 0.9885782178, 1.468022676", \
                    "0.189535122, 0.2109870517, 0.2432764274, 0.2890360843, 0.3552392386, 0.4457250376, 0.5611529333, 0.7041098025, 0.8927328385, 1.16853254, 1.647854317");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01698403001, 0.01961781411, 0.0240105788, 0.03121792282, 0.04407630399, 0.067114943, 0.1072287228, 0.1758836965, 0.3016538942, 0.5303254978, 0.9304183245", \
                    "0.02134078039, 0.02399943827, 0.0285018662, 0.03590768668, 0.048979548, 0.0722301064, 0.112481139, 0.1811843014, 0.3070068166, 0.5357066245, 0.9358010175", \
                    "0.03037800594, 0.03434514221, 0.04033209897, 0.04883982186, 0.06203854741, 0.08547315012, 0.1259246045, 0.1947408864, 0.3206735201, 0.5493614323, 0.9495254361", \
                    "0.04079893304, 0.04718234917, 0.05674999181, 0.07029110558, 0.09009919295, 0.1180822873, 0.1587727215, 0.2277070016, 0.3537427541, 0.5824707363, 0.9827014093", \
                    "0.04929420828, 0.05963360239, 0.07512279761, 0.09703622758, 0.1289801047, 0.1737599947, 0.2333844234, 0.3114437998, 0.4371143917, 0.6656885085, 1.065729455", \
                    "0.04783588683, 0.06258094352, 0.08470899345, 0.1160983291, 0.1620143399, 0.22641542, 0.3118486817, 0.4226668256, 0.5761420312, 0.8055795834, 1.205030495", \
                    "0.03927469775, 0.05733147952, 0.08445104623, 0.122990562, 0.1795224705, 0.2590664905, 0.3647247399, 0.5014965578, 0.6898629979, 0.9467385971, 1.34515178");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01789149327, 0.02308673117, 0.03218202973, 0.04769936341, 0.07622211907, 0.1279955661, 0.2185704523, 0.3739793461, 0.6586873869, 1.176598637, 2.082657458", \
                    "0.01797180896, 0.02309002119, 0.03215862514, 0.04771974084, 0.07620019616, 0.1279818635, 0.218570498, 0.3739885325, 0.6586936452, 1.176636749, 2.082777049", \
                    "0.027299287, 0.03021233797, 0.03660518351, 0.04954019857, 0.07619730466, 0.1279907392, 0.218575068, 0.3739524624, 0.6586758091, 1.176512214, 2.082731629", \
                    "0.04670664887, 0.05242874893, 0.06089495706, 0.07298075436, 0.09194022397, 0.1338534787, 0.2187348918, 0.3739842681, 0.6586936506, 1.176641756, 2.0825721", \
                    "0.08263016672, 0.09254663287, 0.1067483982, 0.1259901327, 0.1532917122, 0.1919002986, 0.2543665535, 0.3850636726, 0.6586826635, 1.176629632, 2.082743992", \
                    "0.1252440409, 0.1404674762, 0.1626694643, 0.1926360319, 0.2338522245, 0.2887132281, 0.3608296108, 0.465007485, 0.6925398574, 1.177761194, 2.082430799", \
                    "0.159817433, 0.1786832009, 0.2067638039, 0.2454829284, 0.2991564056, 0.3695149874, 0.45862496, 0.5744905632, 0.7705538282, 1.207567161, 2.082651235");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.0145648971, 0.01864807413, 0.02576940817, 0.03798925415, 0.06035111041, 0.1008638721, 0.1718740085, 0.2936924798, 0.5166852675, 0.9227076142, 1.632559617", \
                    "0.01502463872, 0.01876577132, 0.0257589259, 0.03795011749, 0.06028224727, 0.1009035833, 0.1718629491, 0.2936714243, 0.5166782083, 0.9227112234, 1.632702153", \
                    "0.02322349293, 0.02726193273, 0.03322528033, 0.04245122976, 0.06190028978, 0.1009036687, 0.171870546, 0.2937092513, 0.5167415768, 0.9225156073, 1.632458909", \
                    "0.03936853054, 0.04504001641, 0.05348782612, 0.06579221652, 0.08476783414, 0.1150604942, 0.1763104297, 0.2936511122, 0.5167329246, 0.9224952713, 1.632899029", \
                    "0.06988216592, 0.07909112183, 0.09255069903, 0.11124095, 0.138479283, 0.1776647994, 0.233439529, 0.3257130055, 0.5236898984, 0.922684447, 1.632617245", \
                    "0.1092218057, 0.1225518968, 0.1420714269, 0.1690888965, 0.207809004, 0.2616650473, 0.3344968435, 0.4345382112, 0.5983156201, 0.9463006184, 1.632857245", \
                    "0.1427832429, 0.1592387564, 0.1834151251, 0.2169581631, 0.2650207376, 0.331390311, 0.4194550127, 0.5368657928, 0.7097348902, 1.017738029, 1.651654766");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02628357911, 0.02930058823, 0.03439317625, 0.04293092112, 0.05829654783, 0.08593668025, 0.1340404352, 0.2163184955, 0.3669717467, 0.6408252855, 1.119948155", \
                    "0.03256339843, 0.03559730964, 0.04079706325, 0.04945231396, 0.06493925106, 0.09271920417, 0.140928928, 0.2232523797, 0.3739550813, 0.6478382797, 1.126957682", \
                    "0.04998910899, 0.05294508034, 0.05806524618, 0.06670502557, 0.08225674814, 0.1101584628, 0.1585172073, 0.240953274, 0.3917447141, 0.6656427395, 1.144823086", \
                    "0.08226863783, 0.08744320999, 0.09551145654, 0.1072722253, 0.1249413891, 0.152782288, 0.2011610992, 0.2836793272, 0.4346075894, 0.7085842764, 1.187843805", \
                    "0.1354522967, 0.1444113171, 0.158364852, 0.1787594524, 0.2091388397, 0.252006294, 0.308731115, 0.3912904098, 0.5422080133, 0.8161499083, 1.295404448", \
                    "0.1973672929, 0.2105732062, 0.231346633, 0.2620228124, 0.3080934465, 0.3732220973, 0.4587424108, 0.5674132059, 0.7221968336, 0.9960711379, 1.47515562", \
                    "0.2471303796, 0.2633905397, 0.2891141165, 0.3274648498, 0.3856540255, 0.4685921091, 0.5778618979, 0.7161763992, 0.9012933493, 1.176278977, 1.65524734");
            }
            cell_fall ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02052752557, 0.02310811082, 0.02740851552, 0.03452815059, 0.04730965683, 0.07029974028, 0.1103875387, 0.1790217704, 0.3047890357, 0.5334522112, 0.9335348472", \
                    "0.02506545218, 0.02769757206, 0.03213464841, 0.03944499282, 0.05241343785, 0.07557491464, 0.1157676418, 0.1844289753, 0.3102391084, 0.5389260439, 0.9390171827", \
                    "0.03427834226, 0.0375639836, 0.04276451481, 0.05077349283, 0.06399589419, 0.08738920751, 0.1277905488, 0.1966193968, 0.3225194481, 0.5511909653, 0.9513358597", \
                    "0.0471876362, 0.05230684951, 0.06009622671, 0.07136542807, 0.08852734809, 0.1149430025, 0.1561361296, 0.2253131477, 0.3514670823, 0.5803532048, 0.9805971022", \
                    "0.06001398994, 0.06876388165, 0.08193506777, 0.1006228373, 0.1279447697, 0.1665551722, 0.2197192816, 0.295919387, 0.4232376678, 0.6526687062, 1.053318143", \
                    "0.06223915841, 0.07551450879, 0.09538793203, 0.1234056033, 0.1640032666, 0.2204343438, 0.2950197998, 0.3931707407, 0.5388895665, 0.7723174693, 1.173852275", \
                    "0.05590324142, 0.0727124898, 0.09784315406, 0.133234012, 0.1844545574, 0.25543517, 0.3485598052, 0.4686170776, 0.6378013227, 0.8902143205, 1.293769719");
            }
            rise_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02573621908, 0.03094294169, 0.04007627421, 0.05564994696, 0.08423925869, 0.1360921481, 0.2268013653, 0.3822719336, 0.6671606772, 1.185275859, 2.091579666", \
                    "0.02573892925, 0.03094012431, 0.04007053524, 0.05564993657, 0.08422896359, 0.1360935048, 0.2267963959, 0.3822963866, 0.6671706354, 1.185257122, 2.091618234", \
                    "0.02977560463, 0.03402329987, 0.04193716248, 0.05621491894, 0.08424224111, 0.1360874524, 0.2268055358, 0.3822781542, 0.6671357445, 1.185265063, 2.091612904", \
                    "0.05006578218, 0.05540316218, 0.06350881671, 0.07499970066, 0.09614169278, 0.1403715444, 0.2268123953, 0.3823019557, 0.6671747652, 1.185219902, 2.091256541", \
                    "0.08849011289, 0.09723291981, 0.110324037, 0.1287025475, 0.1555519114, 0.1939771054, 0.2591027228, 0.3921340781, 0.6671858796, 1.185153995, 2.091384917", \
                    "0.1351956613, 0.1488138042, 0.1690691844, 0.1971609527, 0.2368991756, 0.2910210662, 0.3630152979, 0.4689459739, 0.6992666906, 1.186176101, 2.091425419", \
                    "0.1716186285, 0.1891379241, 0.2153581038, 0.2518969847, 0.3034364176, 0.3723685206, 0.4608925062, 0.5767240381, 0.7753729405, 1.214796873, 2.091583053");
            }
            fall_transition ("kipin_delay_7x11") {
                index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01458220355, 0.01864220793, 0.02581299066, 0.03797239911, 0.0603558273, 0.1008752496, 0.1718770513, 0.2937100129, 0.5167399081, 0.9227082778, 1.632658489", \
                    "0.01467501309, 0.01870048638, 0.02577140441, 0.03799273966, 0.06030224591, 0.1009011452, 0.1718577762, 0.2937134343, 0.5167349301, 0.9227013575, 1.63277705", \
                    "0.01982979217, 0.02345830693, 0.02955801114, 0.04025870661, 0.06124573347, 0.1008803408, 0.1718715959, 0.2936784609, 0.516742541, 0.9225724643, 1.632526556", \
                    "0.0335127635, 0.0378406389, 0.04470964913, 0.05567673825, 0.07465242564, 0.1090362186, 0.1747078965, 0.2937664298, 0.5167441578, 0.922413596, 1.63290532", \
                    "0.06253660983, 0.06875307203, 0.0784374352, 0.09285560641, 0.1155824706, 0.1515793806, 0.2101139513, 0.3132717923, 0.5217562293, 0.9225360948, 1.632869982", \
                    "0.103034777, 0.1114470044, 0.1246562018, 0.1441768061, 0.1739457089, 0.2182133257, 0.2833997574, 0.3844827397, 0.5673465577, 0.9385106447, 1.632971945", \
                    "0.1387322739, 0.1487509247, 0.1646342698, 0.1882515246, 0.2241717779, 0.2765697209, 0.3507096639, 0.4588650785, 0.6404754871, 0.9820118619, 1.646889364");
            }
        }
    }
}
}
