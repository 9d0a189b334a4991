/*
 * Kipin Liberty library kipin_sky130_fd_sc_hd__tt_025C_1v80
 * Header from the kit's $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (section 4.3), with corner tt_025C_1v80: 1.8 V, 25 C, process section tt.
 * Measured on the extracted netlists of sky130_fd_sc_hd (section 2.4) by Kipin's ngspice runs; 3 cells.
 * Made by: python -m kipin.liberty.merge build
 * Commit: 2046bac46cd4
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
    lu_table_template ("kipin_delay_12x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }


/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=buf_1 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 2046bac46cd4 */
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
        capacitance : 0.001836789803;
        rise_capacitance : 0.001969317448;
        fall_capacitance : 0.001704262157;
        rise_capacitance_range (0.001766884027, 0.001969317448);
        fall_capacitance_range (0.001616948274, 0.001704262157);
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
                values ("0.05365354943, 0.05790312234, 0.06509424615, 0.07698277858, 0.09812025643, 0.1357302243, 0.2008715845, 0.3121154529, 0.5158667984, 0.886237201, 1.534300594", \
                    "0.05610452595, 0.06034119079, 0.06751387607, 0.07939002523, 0.1005154619, 0.1381530728, 0.203321557, 0.3145773152, 0.5183257365, 0.8886896925, 1.5367085", \
                    "0.06072523004, 0.06492218364, 0.07204043742, 0.08387005929, 0.1050192669, 0.1427159426, 0.2079620714, 0.3192886374, 0.5230732531, 0.893453675, 1.541535113", \
                    "0.06783883604, 0.07199223924, 0.07904766675, 0.09083915276, 0.1119689174, 0.1497371293, 0.2150902602, 0.3264148041, 0.53025604, 0.9006761341, 1.54871957", \
                    "0.07730204645, 0.08143652026, 0.08845696599, 0.1001941781, 0.1213279005, 0.1591316264, 0.2245825118, 0.3361337702, 0.5400538759, 0.9104087384, 1.558513165", \
                    "0.08884029031, 0.09304400266, 0.1001461164, 0.1120126508, 0.1331323505, 0.1709086037, 0.236402106, 0.3479229496, 0.5519325787, 0.9223076639, 1.570521186", \
                    "0.1005964614, 0.1048563018, 0.1119866796, 0.1237917569, 0.1450008247, 0.1829996753, 0.2484885905, 0.3601235553, 0.5642096187, 0.9342913542, 1.582879932", \
                    "0.1144338, 0.1188492657, 0.1261115631, 0.1379527199, 0.1590608059, 0.196954099, 0.2627759841, 0.3745752048, 0.5787268634, 0.9491979692, 1.597048736", \
                    "0.12709521, 0.1318338978, 0.1394171562, 0.1514556214, 0.1725588865, 0.2102969938, 0.2759547518, 0.3880945021, 0.5923797688, 0.9627583014, 1.610931066", \
                    "0.1349424319, 0.1401460687, 0.1482337735, 0.1606614613, 0.181899907, 0.2195255257, 0.2850361977, 0.3970487932, 0.6017011249, 0.972250602, 1.62038518", \
                    "0.1385883081, 0.1444476403, 0.1533698084, 0.1665465555, 0.1881884494, 0.2257825786, 0.2911295691, 0.4029921161, 0.6075274565, 0.9786926969, 1.626824498", \
                    "0.1336269204, 0.1404825091, 0.1508130417, 0.1656139687, 0.1884692871, 0.2263605912, 0.2915201464, 0.4031922546, 0.6075645886, 0.978797186, 1.627229729");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.06833467071, 0.07120207129, 0.07570417846, 0.08251242936, 0.09349302804, 0.1115426739, 0.1413250271, 0.1914444897, 0.2827242337, 0.4486633751, 0.7389210455", \
                    "0.07085550745, 0.07371720297, 0.07821592106, 0.08502311557, 0.09600422797, 0.1140564823, 0.143841532, 0.1939184016, 0.2852017794, 0.451139181, 0.7413596277", \
                    "0.07613269987, 0.07898489545, 0.08347566064, 0.09027756856, 0.1012679452, 0.1193271772, 0.1491132211, 0.199205122, 0.290489896, 0.4564221218, 0.7466823019", \
                    "0.08487361825, 0.08771882676, 0.09219709245, 0.0989911438, 0.1099966085, 0.1280713713, 0.1578754653, 0.2079253391, 0.2992150225, 0.4651609433, 0.7553930928", \
                    "0.09849112701, 0.1013197042, 0.1057892172, 0.1125883164, 0.1236251476, 0.1417312096, 0.171567797, 0.2216623299, 0.3129665602, 0.4789041567, 0.7691716195", \
                    "0.1210126019, 0.123868617, 0.1283722738, 0.1352189594, 0.1463162202, 0.1644932357, 0.1943798783, 0.2444694512, 0.3358016864, 0.5017318734, 0.7920068632", \
                    "0.1483827268, 0.1514775673, 0.156307812, 0.1635541926, 0.1751165065, 0.1935941768, 0.2236047129, 0.2737835198, 0.3651185214, 0.531131698, 0.8213439855", \
                    "0.1869788246, 0.1904714335, 0.1958190105, 0.2036392767, 0.2158502759, 0.2351442429, 0.265947778, 0.316439828, 0.4077228598, 0.573748672, 0.8640254633", \
                    "0.2342462803, 0.2382933279, 0.2444172096, 0.2531910657, 0.2664066913, 0.2866080299, 0.3179761207, 0.3689204574, 0.4608421462, 0.6265875637, 0.916924944", \
                    "0.2806409406, 0.2852013416, 0.2920863379, 0.3018892321, 0.3163508257, 0.3376749753, 0.3698207112, 0.4210474034, 0.5130417068, 0.6796773319, 0.9702676618", \
                    "0.3361251183, 0.3412542597, 0.3489956817, 0.3599806171, 0.3760340463, 0.3989901274, 0.432309285, 0.4840457307, 0.5759460599, 0.742781147, 1.033760729", \
                    "0.4192290809, 0.425102789, 0.4339722464, 0.4465545991, 0.4648535265, 0.4905453912, 0.526070859, 0.578951644, 0.6709482216, 0.8374356259, 1.128779545");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02387217303, 0.02902336553, 0.03808548324, 0.05376677929, 0.08275650872, 0.1355322782, 0.2279424473, 0.3863778147, 0.6768478683, 1.204946545, 2.129300331", \
                    "0.02390742133, 0.02902593029, 0.03808749077, 0.05376702259, 0.08275722639, 0.135529642, 0.227943369, 0.3864099676, 0.6768337778, 1.205038849, 2.129106297", \
                    "0.02392511763, 0.0290332312, 0.03809739832, 0.05377420974, 0.08274938058, 0.1355202056, 0.2279440013, 0.386393843, 0.6768493287, 1.204998146, 2.129338392", \
                    "0.02393004462, 0.02907298908, 0.03810254243, 0.05379535668, 0.08273147597, 0.1355309218, 0.2279395137, 0.3864211475, 0.6768310102, 1.205045038, 2.129103805", \
                    "0.0243937278, 0.0293626219, 0.03829669181, 0.05386861242, 0.08277819785, 0.1355286489, 0.2279443575, 0.3864133419, 0.6768484921, 1.204990003, 2.129270536", \
                    "0.02526267712, 0.03027042939, 0.03914207961, 0.05450246401, 0.08311668328, 0.135617984, 0.2279395025, 0.3864219109, 0.6768316662, 1.20506705, 2.12926023", \
                    "0.02645225859, 0.03117918502, 0.03983759392, 0.05506763809, 0.08371496467, 0.1360973128, 0.2282033959, 0.3864233312, 0.6768401205, 1.205068463, 2.129272882", \
                    "0.02858057245, 0.03307904018, 0.04130588948, 0.05601211769, 0.0841783555, 0.1366460796, 0.2287197892, 0.3868307543, 0.6768458946, 1.20501288, 2.129152282", \
                    "0.03216087968, 0.03635949812, 0.04391465317, 0.05783770761, 0.08512865461, 0.1369174007, 0.2291272043, 0.3873441673, 0.6773448107, 1.205036057, 2.129317098", \
                    "0.03637723329, 0.04028807001, 0.04738516577, 0.06038857511, 0.08660105911, 0.137506241, 0.2292788578, 0.3877275129, 0.6777616311, 1.205372834, 2.129167443", \
                    "0.0417110559, 0.04564100646, 0.05236342225, 0.06447573212, 0.08918382507, 0.1386650842, 0.2296508415, 0.3878462684, 0.6781806606, 1.205788922, 2.129571493", \
                    "0.04981666247, 0.05403756545, 0.06078761541, 0.07209575992, 0.09475042824, 0.1415480916, 0.2307267149, 0.3882648874, 0.6784748194, 1.206405292, 2.129935342");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01645662192, 0.01871265729, 0.02252776188, 0.02884174668, 0.04020055373, 0.06085107316, 0.09772738108, 0.1625544876, 0.2826758373, 0.5021292498, 0.8859176325", \
                    "0.01646166514, 0.01871499881, 0.02253092223, 0.02888310965, 0.0401912059, 0.0608396197, 0.09773313729, 0.1625986903, 0.282697564, 0.5022564634, 0.8862816023", \
                    "0.01647373176, 0.01872820619, 0.02254124636, 0.02890542066, 0.04020932776, 0.06087022232, 0.09773382098, 0.1625124112, 0.2826512741, 0.5020049455, 0.8859428615", \
                    "0.01650451601, 0.01876466211, 0.02258137232, 0.02889498747, 0.04029361474, 0.06087173866, 0.09774355707, 0.1625961344, 0.2826967818, 0.5022528109, 0.8862660318", \
                    "0.01657966322, 0.01884325631, 0.02265342312, 0.02896198579, 0.04027674272, 0.06087839119, 0.09774185261, 0.1625914148, 0.2826950189, 0.5021096208, 0.8858337378", \
                    "0.01718852423, 0.01939592524, 0.02311838918, 0.02932090392, 0.04060502802, 0.06104716816, 0.09779651075, 0.1625117887, 0.2826392066, 0.5020162853, 0.8860194197", \
                    "0.01958817639, 0.02174368405, 0.02538599892, 0.0314157781, 0.04221779782, 0.06215693061, 0.0983032222, 0.1627790409, 0.2827194145, 0.5022550726, 0.8862853227", \
                    "0.02330877814, 0.02542863164, 0.02898575056, 0.03473608308, 0.04529943288, 0.06497835208, 0.1005002319, 0.1639631312, 0.2829688218, 0.5021983011, 0.8859682047", \
                    "0.0282767311, 0.03052855611, 0.03409554656, 0.03974593956, 0.04974580452, 0.06846587286, 0.103092997, 0.1661179756, 0.2843325058, 0.5024445104, 0.8857540636", \
                    "0.03308124607, 0.03554949378, 0.03937744136, 0.04513958255, 0.05486175992, 0.07272476443, 0.1059765852, 0.1677238321, 0.2857174007, 0.5036299171, 0.8867198053", \
                    "0.03859084009, 0.04133513772, 0.04549860525, 0.05165078021, 0.06149466265, 0.07855633807, 0.1102670878, 0.1701184086, 0.2867684819, 0.504811198, 0.887264454", \
                    "0.04626941065, 0.04937332826, 0.05407469801, 0.0608693427, 0.07132099687, 0.08802476263, 0.1178644833, 0.1747366961, 0.2886660904, 0.5056354509, 0.8889256686");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=inv_2 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 2046bac46cd4 */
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
        capacitance : 0.004083851939;
        rise_capacitance : 0.00432337346;
        fall_capacitance : 0.003844330418;
        rise_capacitance_range (0.004078675778, 0.004443937416);
        fall_capacitance_range (0.00362847049, 0.003844330418);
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
                values ("0.02136774464, 0.02470897719, 0.03037529352, 0.03976738332, 0.05652075264, 0.08638611845, 0.1381912859, 0.2266828094, 0.3886884358, 0.6831022009, 1.198323364", \
                    "0.02418951645, 0.0274559501, 0.03305463373, 0.04245250363, 0.05926065059, 0.08926702382, 0.1411957289, 0.2297777026, 0.3918477483, 0.6863148668, 1.201547171", \
                    "0.02999600759, 0.03314885333, 0.03862715516, 0.04792132323, 0.06470709001, 0.09479951652, 0.1468719258, 0.2355843552, 0.3977396947, 0.6922965619, 1.207510312", \
                    "0.03887028857, 0.04238537021, 0.04772750496, 0.05686688089, 0.0735354442, 0.1035970601, 0.1557510465, 0.2445498899, 0.4068397838, 0.7015066089, 1.216745626", \
                    "0.04951384346, 0.05411857862, 0.06103444247, 0.07074870461, 0.08723560964, 0.1171583101, 0.1692891229, 0.2581586068, 0.4205663366, 0.7153079739, 1.230630779", \
                    "0.06410814705, 0.07016649145, 0.07921813602, 0.09198507231, 0.1105558136, 0.1402502963, 0.1922242696, 0.2810627364, 0.4435579749, 0.7383565548, 1.25385021", \
                    "0.0810075235, 0.08877561559, 0.1003655211, 0.1166307281, 0.1401667307, 0.1730318437, 0.224753918, 0.3134705049, 0.4759309122, 0.7707785511, 1.286372741", \
                    "0.1051503944, 0.1152778727, 0.1304364496, 0.1517375243, 0.182423257, 0.2248560747, 0.2810802433, 0.3694891296, 0.5317416528, 0.8265468203, 1.342164751", \
                    "0.1358681842, 0.1486803121, 0.1680294274, 0.1954219321, 0.2350164218, 0.2895866764, 0.3608446234, 0.4541153852, 0.6159709609, 0.9105408612, 1.426058102", \
                    "0.1676361087, 0.1828412152, 0.2059927349, 0.2390790182, 0.2872851384, 0.3539228135, 0.4406303828, 0.5512334248, 0.7147002392, 1.008884769, 1.524195349", \
                    "0.2077653782, 0.2255546585, 0.2528396091, 0.2922183924, 0.3502291984, 0.4310587885, 0.5363816003, 0.6699956095, 0.8515224515, 1.145169643, 1.659973146", \
                    "0.2715454958, 0.2927573973, 0.3255127007, 0.3732705231, 0.4446058459, 0.5454348265, 0.6779183492, 0.8459126168, 1.071876982, 1.380900883, 1.894906104");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.01215145137, 0.013598521, 0.01601539103, 0.02003404255, 0.02722849447, 0.04017598517, 0.06270925074, 0.1012833071, 0.1719508336, 0.3004401275, 0.5252173006", \
                    "0.01461760922, 0.01605455177, 0.0184927579, 0.02254783712, 0.02978112189, 0.04275854509, 0.06531932282, 0.1038959936, 0.1745792819, 0.3030630708, 0.5278553473", \
                    "0.01801687955, 0.02003270621, 0.02306454635, 0.02733129485, 0.0346015972, 0.04762395442, 0.07022559946, 0.1088134735, 0.1794904976, 0.3080190405, 0.5328486313", \
                    "0.02143148096, 0.02411509027, 0.02814971256, 0.03383439609, 0.04213137043, 0.05516372243, 0.07778355775, 0.116328158, 0.1870327731, 0.3155556769, 0.5404223414", \
                    "0.02472436149, 0.02818415864, 0.03341498379, 0.04080115794, 0.05152911511, 0.06659261442, 0.08919150822, 0.1277704088, 0.1984740622, 0.3268999237, 0.5517788027", \
                    "0.02773305881, 0.03228443035, 0.03912176092, 0.04879018896, 0.06282273013, 0.08241047411, 0.1083789641, 0.1468973376, 0.2175560255, 0.345875748, 0.5705925494", \
                    "0.02933241063, 0.035129345, 0.04382797535, 0.05611094967, 0.07393753179, 0.09875156372, 0.1314637835, 0.1738505208, 0.244383776, 0.3725766183, 0.597432082", \
                    "0.02843158365, 0.03597522088, 0.04729278118, 0.06328039551, 0.08645073378, 0.1186253836, 0.160900753, 0.2151975014, 0.2906567001, 0.418701491, 0.6431501117", \
                    "0.02269901017, 0.03235675903, 0.04686711075, 0.06737526645, 0.0971148471, 0.1383702961, 0.1924227402, 0.261597725, 0.3559557165, 0.4880949301, 0.7122299677", \
                    "0.01248292404, 0.02417911406, 0.04176964689, 0.06666360541, 0.1028224907, 0.1529902954, 0.2186680875, 0.3025094657, 0.4164212747, 0.5690465885, 0.7931865869", \
                    "-0.005093774527, 0.008944866831, 0.03010151187, 0.06011405702, 0.1037987287, 0.1645054822, 0.2439914907, 0.3453277726, 0.4825682247, 0.6655923484, 0.9053272666", \
                    "-0.04067122973, -0.02335766739, 0.002829732351, 0.04011619491, 0.09458470501, 0.1705273194, 0.2701428702, 0.3971169925, 0.5686235902, 0.7964357902, 1.089404318");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.01591399273, 0.02007224402, 0.02742912805, 0.04001104806, 0.06310815963, 0.1050412944, 0.1784621, 0.3043800125, 0.5350908519, 0.9547143911, 1.688915119", \
                    "0.01586983632, 0.02008901131, 0.02742181532, 0.03999647832, 0.06310606197, 0.1050489725, 0.1784604557, 0.3043803473, 0.5350907182, 0.9546849326, 1.68882727", \
                    "0.01645242748, 0.02015100206, 0.02743241715, 0.04000419641, 0.06308210526, 0.1050482472, 0.1784514571, 0.3043223482, 0.5350701426, 0.9547639988, 1.689051281", \
                    "0.01983512088, 0.02298557954, 0.02899277367, 0.04035607114, 0.06309389763, 0.1050441693, 0.1784555252, 0.3043776341, 0.5350865899, 0.9547366893, 1.689068089", \
                    "0.02627123842, 0.02938166275, 0.03416258383, 0.04384115293, 0.06420144152, 0.1050408631, 0.1784573821, 0.3043735363, 0.5350818622, 0.9546190888, 1.68907109", \
                    "0.03474594995, 0.0387082014, 0.0447993642, 0.05338118675, 0.07056358861, 0.1071364946, 0.1784607721, 0.3043793431, 0.5350867369, 0.9546220918, 1.68899405", \
                    "0.04505081205, 0.0499788305, 0.05737899358, 0.06802203171, 0.08403503264, 0.1156864308, 0.1808360101, 0.3043531749, 0.535086022, 0.9547648947, 1.688925607", \
                    "0.05998264208, 0.06647089778, 0.07605732261, 0.0894353947, 0.1091554803, 0.1381473893, 0.1943988065, 0.3074675292, 0.5350586558, 0.9547601175, 1.688989204", \
                    "0.07834630927, 0.08688818539, 0.09945902918, 0.1168060389, 0.1415804813, 0.1764435292, 0.2266573645, 0.3259563797, 0.5374449546, 0.95474958, 1.689054216", \
                    "0.09644258892, 0.1068969813, 0.1224666494, 0.1440036513, 0.1744163431, 0.2160371021, 0.272145079, 0.3598918827, 0.5533823886, 0.9547776968, 1.689045975", \
                    "0.1183787079, 0.1308691125, 0.1497504939, 0.1762617415, 0.2138261374, 0.2644311034, 0.330470195, 0.4190609019, 0.5914207725, 0.9651052866, 1.689071132", \
                    "0.1521024296, 0.1670881471, 0.1901983824, 0.2234200479, 0.2714579432, 0.3363329372, 0.4189285912, 0.5249417829, 0.6828849538, 1.015500415, 1.694296993");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.001, 0.0018, 0.0032, 0.0056, 0.01, 0.018, 0.032, 0.056, 0.1, 0.18, 0.32");
                values ("0.006486866, 0.00813435154, 0.01106237746, 0.01609442066, 0.02538675535, 0.04225966488, 0.07179941626, 0.1226846729, 0.2154708408, 0.3846658938, 0.6807950345", \
                    "0.007086092387, 0.008471532693, 0.0111509524, 0.01603869804, 0.02543998794, 0.04225909974, 0.07181188452, 0.1226728583, 0.215485573, 0.3845845396, 0.6809506754", \
                    "0.00976997143, 0.0110469748, 0.01311481308, 0.01717419326, 0.02567582339, 0.0422816862, 0.07181706993, 0.1226920863, 0.2154889138, 0.3849171339, 0.6805658029", \
                    "0.01310529125, 0.01481675333, 0.01753465176, 0.02125870643, 0.02834339251, 0.04311775394, 0.07181372887, 0.1225970749, 0.21552481, 0.3848764111, 0.6807855391", \
                    "0.01770045398, 0.01983424714, 0.02307268604, 0.02782529837, 0.03493508429, 0.04738315305, 0.07321532913, 0.1225834611, 0.2155320429, 0.3846385203, 0.6808998686", \
                    "0.0243446139, 0.02713095026, 0.03125293828, 0.03711986655, 0.04595245281, 0.05865978396, 0.080403043, 0.1250249778, 0.2154641761, 0.3847826988, 0.6809281334", \
                    "0.032454397, 0.03594843784, 0.04112797863, 0.04843794107, 0.05919989839, 0.07462851599, 0.09587495377, 0.1344858638, 0.2175539539, 0.3845691887, 0.6806237645", \
                    "0.04454402052, 0.04908362854, 0.05578958917, 0.06518982673, 0.07885793052, 0.09809766638, 0.1242309225, 0.1600611448, 0.2318704536, 0.386853617, 0.6810442735", \
                    "0.06046941529, 0.06627343128, 0.07487522417, 0.08687367322, 0.1042006591, 0.1283280662, 0.160614086, 0.2036419008, 0.267754581, 0.4044321992, 0.6816591431", \
                    "0.07718268723, 0.08421858873, 0.09465352829, 0.1092320105, 0.1301994573, 0.1592414999, 0.1977306096, 0.2483185173, 0.3197918572, 0.4401716605, 0.6956891199", \
                    "0.09832853201, 0.1068002722, 0.1194017671, 0.1370185827, 0.1623483929, 0.197303572, 0.2432957302, 0.3031382154, 0.3866935901, 0.5057374366, 0.733631007", \
                    "0.1317413606, 0.1422254581, 0.1579174119, 0.1799576176, 0.2116770634, 0.2553710568, 0.3125208551, 0.38615788, 0.4878071697, 0.6286921512, 0.8321572376");
            }
        }
    }
}
/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=nand2_1 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: 2046bac46cd4 */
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
        capacitance : 0.002059319493;
        rise_capacitance : 0.002083300068;
        fall_capacitance : 0.002035338918;
        rise_capacitance_range (0.002080185446, 0.00225436531);
        fall_capacitance_range (0.001472599064, 0.002035338918);
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("B") {
        direction : "input";
        capacitance : 0.002189591997;
        rise_capacitance : 0.002309943929;
        fall_capacitance : 0.002069240065;
        rise_capacitance_range (0.002217738942, 0.002333253294);
        fall_capacitance_range (0.001894817568, 0.002069240065);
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
                values ("0.02877510183, 0.03208651727, 0.03770134538, 0.04705254162, 0.06374073556, 0.09358521268, 0.1453788284, 0.2338798941, 0.3958705169, 0.6903129589, 1.205495857", \
                    "0.03134734511, 0.03465110629, 0.04029314768, 0.04973017667, 0.0665432229, 0.09654513729, 0.1484664128, 0.2370461244, 0.3991141654, 0.6935896651, 1.208771459", \
                    "0.03674565065, 0.03997587877, 0.04557708363, 0.05500636601, 0.07192878313, 0.102098382, 0.1542025168, 0.2429002522, 0.4050668818, 0.6995920031, 1.2148646", \
                    "0.04570634939, 0.04883723735, 0.05431568914, 0.06364077448, 0.08053579791, 0.1107966691, 0.1630639722, 0.2519120168, 0.4142053983, 0.708848492, 1.224131165", \
                    "0.0583462958, 0.06214537545, 0.06804126984, 0.07719274046, 0.09393207705, 0.1241384222, 0.1764953912, 0.2655085444, 0.4279503597, 0.7226983543, 1.238061282", \
                    "0.07546027188, 0.0804021698, 0.08813614874, 0.09955862677, 0.116921343, 0.1469165446, 0.1992059882, 0.2882928662, 0.450908891, 0.7457836667, 1.261251726", \
                    "0.09535045196, 0.1016597195, 0.1115051133, 0.1259688245, 0.1477663459, 0.1794010863, 0.2314537386, 0.3204920937, 0.4831780158, 0.7781325959, 1.293777303", \
                    "0.1236169649, 0.1318703932, 0.1447538336, 0.1636502138, 0.1919651123, 0.2323862392, 0.2874539489, 0.3761917262, 0.5388074042, 0.8337654795, 1.349505333", \
                    "0.1589819541, 0.1695540906, 0.1861185256, 0.2104843327, 0.2470131577, 0.2988946791, 0.3681168756, 0.4605112186, 0.6227473524, 0.9176265592, 1.433296751", \
                    "0.1947839535, 0.2074874166, 0.2274871443, 0.2570818772, 0.3016429108, 0.3650012184, 0.4491562038, 0.5579537078, 0.7212007702, 1.01578908, 1.531321205", \
                    "0.2390677445, 0.2541130505, 0.2779261295, 0.3134062954, 0.3672424169, 0.4441926076, 0.5464078691, 0.6777438957, 0.8577616289, 1.151827037, 1.666995908", \
                    "0.3078842674, 0.3260710245, 0.3550013433, 0.3984454878, 0.4650759476, 0.5613673659, 0.6900596364, 0.855187755, 1.079017119, 1.387186174, 1.901626844");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02234674677, 0.02463482344, 0.02856863705, 0.03518168141, 0.04712455377, 0.06866061435, 0.1061988371, 0.1704635961, 0.2881789402, 0.5022152594, 0.8767085599", \
                    "0.0244086352, 0.02672625046, 0.03070574884, 0.03738303806, 0.04938519672, 0.07098792224, 0.1085727028, 0.1728642971, 0.2905987905, 0.504644145, 0.8791584348", \
                    "0.02854451082, 0.03086642258, 0.03487093869, 0.04160335698, 0.05370075951, 0.07539449195, 0.1130524649, 0.1773513839, 0.2951237393, 0.5091895385, 0.8836952682", \
                    "0.03437868312, 0.03717759912, 0.0416112549, 0.04833269299, 0.06046942533, 0.08223577839, 0.1199731873, 0.1842712597, 0.3020861178, 0.5161884079, 0.8906926641", \
                    "0.0403991604, 0.04394980836, 0.04958040132, 0.05797995889, 0.070869496, 0.09263850092, 0.1304273561, 0.1948189681, 0.312675056, 0.526691129, 0.9012667685", \
                    "0.04701571576, 0.05159645935, 0.05883425021, 0.06961682538, 0.08611561095, 0.1102765112, 0.1480152662, 0.2124479181, 0.3303391294, 0.5443433957, 0.9189672172", \
                    "0.05261771549, 0.05836605271, 0.06744497577, 0.08095491475, 0.101583719, 0.1316248775, 0.1729414861, 0.2372783706, 0.3551424155, 0.5691007013, 0.9437755735", \
                    "0.05713758569, 0.06452092649, 0.07617367914, 0.0935015971, 0.1199019427, 0.1582268551, 0.2105103966, 0.2802482587, 0.3978784298, 0.6117826084, 0.9862493088", \
                    "0.05784125979, 0.06717982932, 0.08192118473, 0.103869086, 0.1373121602, 0.185767641, 0.2516043583, 0.3384993678, 0.4624910314, 0.6760539186, 1.050190548", \
                    "0.0538429047, 0.06502741744, 0.08270878995, 0.1090728389, 0.1493168557, 0.2076437569, 0.2867576482, 0.390778494, 0.5359823003, 0.7514063649, 1.125208792", \
                    "0.04360101444, 0.05689291726, 0.07793069029, 0.1093690119, 0.1574772553, 0.227347146, 0.3221318089, 0.4464640094, 0.6191633902, 0.8561550063, 1.229177001", \
                    "0.01877469156, 0.0350060562, 0.06074174521, 0.09928920401, 0.1584764258, 0.2447693446, 0.3621413521, 0.5160568487, 0.7290104924, 1.018702149, 1.409410516");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02397614469, 0.02814022662, 0.03550500689, 0.04807898614, 0.07116834688, 0.1131017633, 0.1865298446, 0.3124484146, 0.5431598179, 0.9628309033, 1.697126354", \
                    "0.02397404742, 0.02814071476, 0.03550643937, 0.04807806158, 0.07116850541, 0.113105063, 0.1865283779, 0.3124223991, 0.5431365757, 0.9628330083, 1.697076542", \
                    "0.02394505741, 0.02816622355, 0.03548099667, 0.04808266335, 0.07114582228, 0.1131209227, 0.1865218691, 0.3124135794, 0.5431500934, 0.9628164117, 1.69713208", \
                    "0.025798922, 0.02941237755, 0.03597253326, 0.04808637829, 0.07116540353, 0.1131196345, 0.186530702, 0.3124365616, 0.5431457345, 0.9626962252, 1.69701068", \
                    "0.03151731163, 0.03439057123, 0.03993821021, 0.05042439747, 0.07157892976, 0.1131203515, 0.1865231828, 0.3124375503, 0.5431622138, 0.9628313315, 1.697123495", \
                    "0.04185835157, 0.04516226134, 0.05018556695, 0.05866169135, 0.07685741609, 0.1144375357, 0.186530546, 0.3124339355, 0.5431403939, 0.962830264, 1.697003934", \
                    "0.05392655266, 0.05791205176, 0.06422392494, 0.07380979763, 0.08923681977, 0.1220655117, 0.1882544556, 0.3124365273, 0.5431622371, 0.9628317666, 1.697123746", \
                    "0.07180196251, 0.07691747862, 0.08488194263, 0.09669848305, 0.1150018336, 0.1433790794, 0.200833283, 0.3148730005, 0.5431435025, 0.962786376, 1.696998877", \
                    "0.09417656613, 0.1008748673, 0.1112219477, 0.1262961357, 0.1489648796, 0.182139089, 0.2320714413, 0.3325434975, 0.5451509922, 0.9628355082, 1.696960542", \
                    "0.1162343916, 0.1245289702, 0.1373819528, 0.1560117705, 0.1836133294, 0.2229343076, 0.277459079, 0.3657002823, 0.5603988277, 0.9627873675, 1.697123831", \
                    "0.1426075948, 0.1527153999, 0.1684961196, 0.1915026135, 0.2254612483, 0.2729986856, 0.3368518088, 0.424244489, 0.5977239174, 0.9727108372, 1.697090564", \
                    "0.1821772542, 0.1946413264, 0.2143542562, 0.2435271502, 0.2870647983, 0.3477803662, 0.4272227732, 0.5311220508, 0.6884062059, 1.022129244, 1.702145298");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01724366269, 0.02011231611, 0.02516320435, 0.03374676594, 0.04951618572, 0.07810931303, 0.1281828151, 0.2141136119, 0.3714193831, 0.6577829675, 1.15868365", \
                    "0.0172328, 0.02010554465, 0.02514395431, 0.03374763746, 0.04949699358, 0.07811859405, 0.1281783947, 0.2140517946, 0.3714354421, 0.6577977771, 1.158522257", \
                    "0.01795483132, 0.02054208436, 0.025229041, 0.03373589861, 0.04948576338, 0.07812047093, 0.1281777488, 0.2140454724, 0.3714353304, 0.6577773122, 1.158702378", \
                    "0.02180254554, 0.0238541868, 0.0278398471, 0.03522461181, 0.04984196364, 0.07812245159, 0.128173049, 0.214132678, 0.3713858491, 0.6576029359, 1.158658582", \
                    "0.02739266891, 0.0300510927, 0.03442134725, 0.04062931788, 0.05334460448, 0.07911767324, 0.1281768733, 0.214111226, 0.3714222834, 0.6577267333, 1.158534323", \
                    "0.03561313907, 0.03871870151, 0.04368846329, 0.05138440951, 0.06360706049, 0.08577486025, 0.1302435533, 0.2141125625, 0.3714236282, 0.6575775863, 1.158720418", \
                    "0.04586739829, 0.04957388391, 0.05548368303, 0.06441630519, 0.07865332013, 0.100564898, 0.139631909, 0.216758383, 0.3713897782, 0.6576010819, 1.158437888", \
                    "0.06110354058, 0.06578679006, 0.07314634219, 0.08410738369, 0.1011599831, 0.126937108, 0.1647445437, 0.2320604853, 0.3745230939, 0.6577628211, 1.158483339", \
                    "0.08066227847, 0.08658646677, 0.09586017982, 0.1095556292, 0.1304606054, 0.1613082711, 0.2052920444, 0.2689649594, 0.3951240737, 0.6599121117, 1.158605375", \
                    "0.1006496708, 0.107787208, 0.1189523509, 0.1354184942, 0.1603513027, 0.1966155847, 0.2472074316, 0.3180364894, 0.4335878563, 0.6773170825, 1.158635766", \
                    "0.1253935264, 0.1339154905, 0.1472825602, 0.1670161586, 0.1968616435, 0.2398955272, 0.2988998275, 0.3794825972, 0.5000549492, 0.7200450808, 1.169862713", \
                    "0.1636241598, 0.1740913632, 0.1905481635, 0.2149372898, 0.2518981767, 0.3050886203, 0.3771311211, 0.4732278885, 0.6126824508, 0.8237533798, 1.2272249");
            }
        }
        timing () {
            related_pin : "B";
            timing_sense : "negative_unate";
            timing_type : "combinational";
            cell_rise ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.03773629749, 0.04085447022, 0.04625694245, 0.05537370918, 0.07187228705, 0.1016064615, 0.1533590827, 0.2418562022, 0.4038704085, 0.6983377528, 1.213556393", \
                    "0.04052881833, 0.04367414946, 0.04911496191, 0.05828751386, 0.07483308034, 0.1046356476, 0.1564428855, 0.2449789137, 0.4070235151, 0.7014946213, 1.216723137", \
                    "0.04605118468, 0.04921804505, 0.0546777275, 0.06390039742, 0.08052647252, 0.1104186878, 0.16231014, 0.2508775555, 0.4129774867, 0.7074866138, 1.222729085", \
                    "0.05498860077, 0.05813888473, 0.06358378936, 0.07280708801, 0.08946949229, 0.1194284541, 0.1714054765, 0.2600379612, 0.4221864097, 0.7167586351, 1.231961265", \
                    "0.06885702713, 0.07195425234, 0.07734078279, 0.0865101606, 0.1031452393, 0.1331113248, 0.1851433334, 0.2738469502, 0.4360784777, 0.7306503326, 1.245969352", \
                    "0.08973227535, 0.09365369108, 0.100026873, 0.1098040833, 0.1263220105, 0.1562015615, 0.2082144519, 0.29696184, 0.4592576, 0.7538757788, 1.269194181", \
                    "0.1139916704, 0.118953051, 0.1269983827, 0.1393183253, 0.1587022906, 0.1888853471, 0.2407749415, 0.329484748, 0.4918109963, 0.7864368541, 1.301862802", \
                    "0.1485388181, 0.1550116034, 0.1654808212, 0.1814707953, 0.2065227122, 0.2437657551, 0.2970230985, 0.385550345, 0.547797019, 0.8423897613, 1.357757328", \
                    "0.1915443592, 0.1998610593, 0.2133242971, 0.2339242172, 0.2661520295, 0.3138111674, 0.3794488248, 0.4701332134, 0.6320869501, 0.9265395974, 1.441800087", \
                    "0.2345304336, 0.2446050699, 0.2609525233, 0.2860321725, 0.3253496689, 0.383478837, 0.4631536983, 0.5684402165, 0.7307880069, 1.025026632, 1.540124322", \
                    "0.2868677527, 0.2989114166, 0.3185282168, 0.3487610174, 0.3963716404, 0.4669691573, 0.5636470799, 0.6906141775, 0.8675322675, 1.161289848, 1.67608563", \
                    "0.3666796475, 0.381394998, 0.4054543785, 0.4427575696, 0.5019746307, 0.5904594901, 0.71215052, 0.8716417899, 1.090974749, 1.396941176, 1.91100653");
            }
            cell_fall ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.02629167014, 0.02853541305, 0.03241147823, 0.03896481221, 0.05085187363, 0.07234531468, 0.1098563738, 0.1740975635, 0.2918082938, 0.5058405056, 0.8803229172", \
                    "0.0285504596, 0.03082325406, 0.03473953566, 0.04134499353, 0.05325954598, 0.0748028207, 0.1123484413, 0.1766401748, 0.294371411, 0.5084049918, 0.8829066116", \
                    "0.0323827185, 0.03467873505, 0.03863148166, 0.04529487827, 0.05731399656, 0.07893027815, 0.1165313459, 0.1807982606, 0.2985516267, 0.5125923996, 0.8870802616", \
                    "0.03769249967, 0.04023369505, 0.04440022896, 0.05113413166, 0.06323700535, 0.08493937721, 0.1226212199, 0.1869022165, 0.304684059, 0.5187732991, 0.8932791423", \
                    "0.04390352554, 0.04684456736, 0.05166181008, 0.05927808814, 0.07198575139, 0.0938143992, 0.1316058065, 0.1960248426, 0.3138675773, 0.5279107691, 0.9024847851", \
                    "0.05155904339, 0.05524255346, 0.0611552146, 0.07021871858, 0.08485496471, 0.1084184032, 0.1464555651, 0.2110577688, 0.3290248627, 0.5431435336, 0.9177840654", \
                    "0.05865611838, 0.06331452178, 0.07072854979, 0.08192392078, 0.09941982584, 0.1262630008, 0.1670371932, 0.2319464014, 0.3501200326, 0.564408659, 0.9391344494", \
                    "0.0653847278, 0.07149723857, 0.08119022675, 0.09570417719, 0.1180083742, 0.1509428572, 0.1980475409, 0.2674016798, 0.3860607857, 0.6006375383, 0.975600535", \
                    "0.06859531476, 0.07657228331, 0.08918226102, 0.1079703978, 0.1366254947, 0.1782693286, 0.2355573714, 0.3148887654, 0.4395224773, 0.6547563841, 1.029970741", \
                    "0.06666443644, 0.07651074801, 0.0920483617, 0.1151421998, 0.1502272683, 0.2008746043, 0.2695639469, 0.3613374865, 0.4983820858, 0.7174779201, 1.093325595", \
                    "0.05840795849, 0.07047516354, 0.08949574483, 0.1177280816, 0.1605369406, 0.222098352, 0.3049756367, 0.4137011722, 0.5689714613, 0.8030721612, 1.180352713", \
                    "0.03604509541, 0.05125986079, 0.07525156577, 0.1108786003, 0.1649109679, 0.2425259493, 0.3466141388, 0.4818127044, 0.6692126876, 0.9351080097, 1.329260575");
            }
            rise_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.03168679646, 0.03587542396, 0.04326700065, 0.05587648095, 0.07905462594, 0.1210788081, 0.1946175415, 0.3206691142, 0.5515253663, 0.9712482339, 1.705778319", \
                    "0.03168642203, 0.03588033124, 0.04326671836, 0.05588156399, 0.07905273773, 0.1210747212, 0.194617829, 0.3206537344, 0.5515082706, 0.9712611438, 1.705801114", \
                    "0.0316662042, 0.03589547704, 0.04325457416, 0.05589048003, 0.0790223785, 0.121086007, 0.1946080201, 0.3206177786, 0.5515098917, 0.9711962359, 1.705745252", \
                    "0.0319806938, 0.03603236989, 0.04324499011, 0.0558904826, 0.07904858131, 0.1210911242, 0.1946138558, 0.320662921, 0.5515153194, 0.9713408845, 1.70565922", \
                    "0.03541712558, 0.0390058601, 0.04540039262, 0.05690561119, 0.07906524298, 0.121089892, 0.1946094816, 0.3206524824, 0.5515237007, 0.9713283971, 1.705783844", \
                    "0.04484250978, 0.04775872485, 0.05315813169, 0.06304309087, 0.0828099744, 0.1217662207, 0.1946152436, 0.3206558813, 0.5515077314, 0.9713298783, 1.705673454", \
                    "0.05710718142, 0.06089280211, 0.06704062316, 0.07629886744, 0.09323839728, 0.1280121487, 0.1957616396, 0.3206583748, 0.5515253782, 0.9712473952, 1.705699159", \
                    "0.07557466311, 0.08035624647, 0.08797323403, 0.09948018683, 0.1176098855, 0.1472166329, 0.2068668666, 0.3225943509, 0.5515140924, 0.9712667742, 1.70568699", \
                    "0.09916559065, 0.1053399389, 0.1150599435, 0.129524113, 0.1517344854, 0.1847216315, 0.2361351072, 0.3388600952, 0.5531332736, 0.9712665374, 1.705718331", \
                    "0.1225962892, 0.1302375365, 0.1422348454, 0.1599600337, 0.1867641721, 0.2256336446, 0.2800478492, 0.3706319102, 0.5674955102, 0.9713279834, 1.705778639", \
                    "0.1503589027, 0.1597882571, 0.1746189315, 0.1964864618, 0.2292977157, 0.2760254135, 0.3395119385, 0.4274323976, 0.6036306063, 0.9806554784, 1.705799233", \
                    "0.1908415986, 0.2028428519, 0.2218030059, 0.2498828426, 0.2920405372, 0.3514885726, 0.4301723321, 0.5338004951, 0.692439096, 1.028889405, 1.710319997");
            }
            fall_transition ("kipin_delay_12x11") {
                index_1 ("0.01, 0.017, 0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.71, 1, 1.5");
                index_2 ("0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16");
                values ("0.01725119842, 0.02013440911, 0.0251244355, 0.03374810762, 0.04952081954, 0.07810462918, 0.1281838684, 0.2140522105, 0.3714348498, 0.6577141795, 1.158711069", \
                    "0.01724482802, 0.02011954426, 0.02512911927, 0.03374273676, 0.04951121955, 0.07811312603, 0.1281814176, 0.2141153129, 0.3714109868, 0.6577439577, 1.158605906", \
                    "0.01746977662, 0.02022856749, 0.02519524253, 0.03373888008, 0.04949221914, 0.07811990634, 0.1281774718, 0.2141247492, 0.3713982309, 0.6577090891, 1.158719606", \
                    "0.01939592262, 0.0218932211, 0.0263972141, 0.03447577259, 0.04968423015, 0.07810795551, 0.1281838281, 0.2141058551, 0.3714242831, 0.6575908659, 1.158622232", \
                    "0.02320462187, 0.02572617506, 0.0300839258, 0.03729578909, 0.05151345705, 0.07877111698, 0.1281769642, 0.214083941, 0.3714318002, 0.6577485471, 1.158565717", \
                    "0.02966177493, 0.03233144022, 0.03680789871, 0.04423830404, 0.05748543981, 0.08245866577, 0.1295687471, 0.2141322342, 0.3714072384, 0.6575713792, 1.158722395", \
                    "0.03827824759, 0.04125042815, 0.04614887197, 0.0540332996, 0.0676703358, 0.09142091102, 0.1349206788, 0.2159554632, 0.3714358568, 0.6577258401, 1.158341887", \
                    "0.05171447878, 0.0552418704, 0.06097636706, 0.06995325802, 0.08483676751, 0.1094630308, 0.1505583066, 0.2250163947, 0.373868794, 0.6577851336, 1.158464368", \
                    "0.06981849198, 0.07406375403, 0.08093836707, 0.091553775, 0.1086602177, 0.1356820859, 0.1782872483, 0.2482409183, 0.3860673469, 0.6598222875, 1.15869677", \
                    "0.0890626054, 0.09400069724, 0.1020040822, 0.1143172398, 0.1339147216, 0.1641258317, 0.2097333188, 0.2810443, 0.4098953273, 0.6705880098, 1.158982766", \
                    "0.1135688149, 0.1192781277, 0.1285745187, 0.1429066212, 0.1656244292, 0.2001167094, 0.2505536093, 0.325785821, 0.4536668982, 0.6965733738, 1.1672695", \
                    "0.1520696435, 0.1588306919, 0.169945226, 0.187196923, 0.2145985388, 0.2558686801, 0.3146396693, 0.3984080301, 0.5323408985, 0.7631795179, 1.201953415");
            }
        }
    }
}
}
