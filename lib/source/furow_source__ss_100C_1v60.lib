/* ==============================================================================
   furow_source__ss_100C_1v60.lib : written by char/liberty.tcl from ngspice runs
   ============================================================================== */

library ("furow_source__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, "pf");

    nom_process : 1;
    nom_voltage : 1.60;
    nom_temperature : 100;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        voltage : 1.60;
        temperature : 100;
    }
    default_operating_conditions : "ss_100C_1v60";

    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5000000000;

    voltage_map ("VPWR", 1.60);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.60);
    voltage_map ("VNB", 0);

    lu_table_template ("delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
    }
    power_lut_template ("energy_7") {
        variable_1 : input_transition_time;
        index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
    }

    cell ("fu_inv_1") {
        area : 3.753600;
        cell_leakage_power : 5.3269;
        leakage_power () {
            when : "!A";
            value : 6.7374;
        }
        leakage_power () {
            when : "A";
            value : 3.9163;
        }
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
            capacitance : 0.002365;
            rise_capacitance : 0.002365;
            fall_capacitance : 0.002365;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1812840000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.036101, 0.045240, 0.068792, 0.130055, 0.292696, 0.726626, 1.883933", \
                            "0.041446, 0.050641, 0.074427, 0.136193, 0.298661, 0.733070, 1.890383", \
                            "0.055601, 0.064641, 0.088318, 0.150354, 0.313722, 0.747197, 1.902345", \
                            "0.087691, 0.098630, 0.122260, 0.184164, 0.347901, 0.781366, 1.940753", \
                            "0.141352, 0.159738, 0.196573, 0.263634, 0.426976, 0.860956, 2.018379", \
                            "0.228303, 0.259501, 0.321958, 0.430812, 0.611462, 1.046289, 2.203961", \
                            "0.369802, 0.421734, 0.526127, 0.710626, 1.002165, 1.472988, 2.631062");
                }
                rise_transition ("delay_7x7") {
                    values ("0.030454, 0.042450, 0.074480, 0.159995, 0.388451, 0.998520, 2.626774", \
                            "0.030459, 0.042415, 0.074483, 0.160046, 0.388337, 0.998606, 2.626582", \
                            "0.030861, 0.042449, 0.074491, 0.159967, 0.388483, 0.998228, 2.625939", \
                            "0.042534, 0.050728, 0.077157, 0.160046, 0.388567, 0.997907, 2.627419", \
                            "0.072376, 0.083273, 0.105578, 0.170049, 0.388506, 0.998063, 2.625813", \
                            "0.126113, 0.143325, 0.177859, 0.240515, 0.411798, 0.998515, 2.627120", \
                            "0.217149, 0.247314, 0.305990, 0.405183, 0.571189, 1.041484, 2.627684");
                }
                cell_fall ("delay_7x7") {
                    values ("0.020393, 0.024703, 0.035847, 0.065114, 0.142978, 0.350533, 0.904760", \
                            "0.025516, 0.029895, 0.041202, 0.070601, 0.148488, 0.356154, 0.910370", \
                            "0.036851, 0.042180, 0.053734, 0.083277, 0.161246, 0.368976, 0.923337", \
                            "0.053631, 0.062275, 0.080060, 0.112816, 0.190855, 0.398546, 0.952803", \
                            "0.076031, 0.090287, 0.119197, 0.171268, 0.259624, 0.467130, 1.020719", \
                            "0.100466, 0.124085, 0.171843, 0.257127, 0.396900, 0.626100, 1.179595", \
                            "0.111418, 0.150744, 0.230499, 0.371641, 0.599107, 0.955569, 1.546748");
                }
                fall_transition ("delay_7x7") {
                    values ("0.013696, 0.019128, 0.033714, 0.072606, 0.176336, 0.453421, 1.193514", \
                            "0.013702, 0.019135, 0.033695, 0.072574, 0.176333, 0.453373, 1.193541", \
                            "0.018435, 0.022295, 0.034712, 0.072599, 0.176361, 0.453401, 1.193315", \
                            "0.030922, 0.036248, 0.047654, 0.077422, 0.176436, 0.453711, 1.194171", \
                            "0.054020, 0.062005, 0.078724, 0.110543, 0.188467, 0.453493, 1.194221", \
                            "0.096896, 0.109416, 0.135081, 0.182635, 0.266128, 0.477339, 1.193555", \
                            "0.175893, 0.197088, 0.238584, 0.311315, 0.437078, 0.650003, 1.234039");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    values ("0.0057710, 0.0058482, 0.0059407, 0.0060098, 0.0060454, 0.0060607, 0.0060669", \
                            "0.0055948, 0.0056821, 0.0058140, 0.0059383, 0.0060134, 0.0060478, 0.0060619", \
                            "0.0054413, 0.0055104, 0.0056407, 0.0058116, 0.0059473, 0.0060195, 0.0060507", \
                            "0.0053504, 0.0053927, 0.0054818, 0.0056402, 0.0058277, 0.0059604, 0.0060259", \
                            "0.0053437, 0.0053589, 0.0054000, 0.0054952, 0.0056647, 0.0058519, 0.0059741", \
                            "0.0054834, 0.0054708, 0.0054568, 0.0054669, 0.0055428, 0.0057057, 0.0058804", \
                            "0.0059730, 0.0059172, 0.0058234, 0.0057074, 0.0056210, 0.0056338, 0.0057646");
                }
                fall_power ("energy_7x7") {
                    values ("-0.0001184, -0.0000689, -0.0000166, 0.0000172, 0.0000331, 0.0000396, 0.0000422", \
                            "-0.0002684, -0.0001899, -0.0000915, -0.0000188, 0.0000182, 0.0000339, 0.0000400", \
                            "-0.0004653, -0.0003713, -0.0002272, -0.0000928, -0.0000142, 0.0000209, 0.0000351", \
                            "-0.0006391, -0.0005643, -0.0004163, -0.0002259, -0.0000810, -0.0000073, 0.0000240", \
                            "-0.0007095, -0.0006728, -0.0005803, -0.0004030, -0.0001993, -0.0000633, 0.0000009", \
                            "-0.0005969, -0.0006006, -0.0005896, -0.0005145, -0.0003434, -0.0001565, -0.0000412", \
                            "-0.0000859, -0.0001453, -0.0002435, -0.0003387, -0.0003473, -0.0002308, -0.0000939");
                }
            }
        }
    }

    cell ("fu_tap") {
        area : 1.251200;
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
    }

    cell ("fu_fill") {
        area : 1.251200;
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
    }

    cell ("fu_th22_1") {
        area : 11.260800;
        cell_leakage_power : 11.3809;
        leakage_power () {
            when : "!A&!B&!Z";
            value : 9.0065;
        }
        leakage_power () {
            when : "A&B&Z";
            value : 9.4992;
        }
        leakage_power () {
            when : "A&!B&!Z";
            value : 14.8958;
        }
        leakage_power () {
            when : "!A&B&!Z";
            value : 14.4506;
        }
        leakage_power () {
            when : "!A&B&Z";
            value : 10.5620;
        }
        leakage_power () {
            when : "A&!B&Z";
            value : 9.8712;
        }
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
            capacitance : 0.004518;
            rise_capacitance : 0.004508;
            fall_capacitance : 0.004529;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!B&!Z";
                rise_power ("energy_7") {
                    values ("-0.0053912, -0.0053909, -0.0053904, -0.0053891, -0.0053863, -0.0053813, -0.0053734");
                }
                fall_power ("energy_7") {
                    values ("0.0062077, 0.0062035, 0.0061997, 0.0061971, 0.0061968, 0.0061980, 0.0062027");
                }
            }
            internal_power () {
                when : "B&Z";
                rise_power ("energy_7") {
                    values ("-0.0041250, -0.0041500, -0.0041819, -0.0042115, -0.0042316, -0.0042421, -0.0042429");
                }
                fall_power ("energy_7") {
                    values ("0.0050869, 0.0050874, 0.0050884, 0.0050905, 0.0050943, 0.0051009, 0.0051121");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004081;
            rise_capacitance : 0.004076;
            fall_capacitance : 0.004086;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!A&!Z";
                rise_power ("energy_7") {
                    values ("-0.0053314, -0.0053316, -0.0053319, -0.0053322, -0.0053324, -0.0053325, -0.0053325");
                }
                fall_power ("energy_7") {
                    values ("0.0053633, 0.0053547, 0.0053510, 0.0053487, 0.0053473, 0.0053465, 0.0053455");
                }
            }
            internal_power () {
                when : "A&Z";
                rise_power ("energy_7") {
                    values ("-0.0049635, -0.0050406, -0.0051144, -0.0051704, -0.0052081, -0.0052340, -0.0052528");
                }
                fall_power ("energy_7") {
                    values ("0.0053374, 0.0053375, 0.0053374, 0.0053375, 0.0053374, 0.0053375, 0.0053376");
                }
            }
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
        }
        pin ("Z") {
            direction : "output";
            state_function : "IQ";
            max_capacitance : 0.1812840000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                when : "B";
                sdf_cond : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.183769, 0.194383, 0.220957, 0.286601, 0.452645, 0.887680, 2.044490", \
                            "0.188628, 0.199227, 0.225833, 0.291511, 0.457620, 0.892484, 2.049050", \
                            "0.199804, 0.210398, 0.236916, 0.302633, 0.468870, 0.903773, 2.060553", \
                            "0.225566, 0.236070, 0.262327, 0.327780, 0.494220, 0.929575, 2.086031", \
                            "0.283595, 0.293947, 0.319919, 0.385000, 0.551724, 0.988283, 2.145691", \
                            "0.379447, 0.390072, 0.416388, 0.481817, 0.649180, 1.086131, 2.244838", \
                            "0.513483, 0.524736, 0.551849, 0.617360, 0.783965, 1.222367, 2.381387");
                }
                rise_transition ("delay_7x7") {
                    values ("0.065828, 0.077267, 0.108037, 0.191796, 0.418913, 1.028047, 2.654556", \
                            "0.065825, 0.077245, 0.108005, 0.191721, 0.418843, 1.027546, 2.654644", \
                            "0.065840, 0.077215, 0.107978, 0.191699, 0.418699, 1.027549, 2.654445", \
                            "0.065840, 0.077268, 0.108024, 0.191675, 0.418641, 1.027609, 2.653771", \
                            "0.066457, 0.077789, 0.108338, 0.191807, 0.418645, 1.027403, 2.653627", \
                            "0.070924, 0.081931, 0.111826, 0.194477, 0.420018, 1.027484, 2.653594", \
                            "0.081652, 0.091538, 0.119132, 0.198308, 0.422117, 1.029496, 2.654011");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                sdf_cond : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.260272, 0.268345, 0.287055, 0.327408, 0.415285, 0.627521, 1.183165", \
                            "0.263890, 0.271953, 0.290695, 0.331092, 0.419000, 0.631174, 1.186830", \
                            "0.273530, 0.281595, 0.300263, 0.340653, 0.428585, 0.640744, 1.196302", \
                            "0.299639, 0.307607, 0.326167, 0.366429, 0.454388, 0.666456, 1.222015", \
                            "0.367057, 0.374926, 0.393331, 0.433487, 0.521536, 0.733861, 1.289383", \
                            "0.524425, 0.532490, 0.551340, 0.592179, 0.680943, 0.893809, 1.449630", \
                            "0.797223, 0.806646, 0.827812, 0.871854, 0.964477, 1.180888, 1.737862");
                }
                fall_transition ("delay_7x7") {
                    values ("0.055754, 0.061451, 0.076179, 0.113750, 0.212060, 0.481945, 1.219693", \
                            "0.055720, 0.061448, 0.076128, 0.113710, 0.211970, 0.481822, 1.218710", \
                            "0.055735, 0.061440, 0.076121, 0.113670, 0.211881, 0.481780, 1.219008", \
                            "0.055727, 0.061449, 0.076126, 0.113727, 0.211929, 0.481653, 1.219264", \
                            "0.055831, 0.061546, 0.076356, 0.113845, 0.212057, 0.481801, 1.219380", \
                            "0.059891, 0.065463, 0.079740, 0.116311, 0.213012, 0.481948, 1.219112", \
                            "0.079853, 0.084462, 0.096567, 0.129958, 0.223608, 0.488326, 1.220985");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.178417, 0.189053, 0.215653, 0.281336, 0.447676, 0.883319, 2.040531", \
                            "0.183504, 0.194151, 0.220767, 0.286461, 0.452705, 0.888151, 2.045725", \
                            "0.194089, 0.204760, 0.231333, 0.297055, 0.463451, 0.899049, 2.055778", \
                            "0.217121, 0.227703, 0.254134, 0.319731, 0.486281, 0.921961, 2.079657", \
                            "0.267454, 0.277961, 0.304208, 0.369593, 0.536509, 0.972896, 2.130795", \
                            "0.356760, 0.367632, 0.394419, 0.460169, 0.627308, 1.064413, 2.223321", \
                            "0.489769, 0.501514, 0.529696, 0.596623, 0.763911, 1.201624, 2.360638");
                }
                rise_transition ("delay_7x7") {
                    values ("0.065846, 0.077269, 0.108007, 0.191636, 0.418879, 1.027842, 2.653257", \
                            "0.065806, 0.077232, 0.107992, 0.191621, 0.418592, 1.027729, 2.654219", \
                            "0.065850, 0.077213, 0.107966, 0.191634, 0.418596, 1.027563, 2.653756", \
                            "0.065850, 0.077242, 0.107989, 0.191695, 0.418652, 1.027423, 2.653803", \
                            "0.066521, 0.077816, 0.108393, 0.191785, 0.418653, 1.027411, 2.653566", \
                            "0.071055, 0.082100, 0.111873, 0.193880, 0.419284, 1.027483, 2.653611", \
                            "0.080861, 0.091166, 0.119507, 0.198676, 0.421469, 1.028173, 2.653384");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                sdf_cond : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.259294, 0.267514, 0.286515, 0.327344, 0.415902, 0.628659, 1.184852", \
                            "0.264743, 0.272964, 0.291972, 0.332803, 0.421360, 0.634173, 1.190299", \
                            "0.278120, 0.286362, 0.305389, 0.346272, 0.434881, 0.647652, 1.203880", \
                            "0.307320, 0.315579, 0.334619, 0.375588, 0.464362, 0.677372, 1.233641", \
                            "0.371842, 0.380018, 0.398987, 0.439970, 0.528938, 0.742089, 1.298552", \
                            "0.511593, 0.520036, 0.539547, 0.581451, 0.671268, 0.885018, 1.441762", \
                            "0.764398, 0.774008, 0.796074, 0.842476, 0.938275, 1.155679, 1.712970");
                }
                fall_transition ("delay_7x7") {
                    values ("0.055751, 0.061424, 0.076165, 0.113707, 0.211939, 0.481685, 1.219374", \
                            "0.055716, 0.061443, 0.076107, 0.113687, 0.211906, 0.481677, 1.218768", \
                            "0.055721, 0.061456, 0.076130, 0.113659, 0.211908, 0.481640, 1.219333", \
                            "0.055731, 0.061446, 0.076172, 0.113768, 0.211939, 0.481662, 1.218784", \
                            "0.055806, 0.061529, 0.076308, 0.113799, 0.211983, 0.481529, 1.219328", \
                            "0.059520, 0.065171, 0.079558, 0.116119, 0.212930, 0.481806, 1.219310", \
                            "0.073281, 0.078958, 0.093487, 0.129938, 0.224396, 0.486906, 1.220029");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    values ("0.0101786, 0.0103202, 0.0106292, 0.0111179, 0.0115585, 0.0118294, 0.0120261", \
                            "0.0101226, 0.0102634, 0.0105721, 0.0110705, 0.0115257, 0.0117902, 0.0119747", \
                            "0.0099935, 0.0101304, 0.0104297, 0.0109267, 0.0114028, 0.0116692, 0.0118384", \
                            "0.0097184, 0.0098415, 0.0101039, 0.0105503, 0.0110527, 0.0113761, 0.0115527", \
                            "0.0091218, 0.0092184, 0.0094309, 0.0098230, 0.0103655, 0.0108360, 0.0111043", \
                            "0.0085668, 0.0086415, 0.0088119, 0.0091426, 0.0096576, 0.0102345, 0.0106564", \
                            "0.0084502, 0.0085069, 0.0086382, 0.0089013, 0.0093485, 0.0099329, 0.0104746");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("energy_7x7") {
                    values ("0.0220168, 0.0221558, 0.0224465, 0.0228657, 0.0232125, 0.0234242, 0.0235770", \
                            "0.0218995, 0.0220357, 0.0223233, 0.0227407, 0.0230824, 0.0232843, 0.0234309", \
                            "0.0216813, 0.0218135, 0.0220938, 0.0225063, 0.0228424, 0.0230302, 0.0231639", \
                            "0.0213764, 0.0215018, 0.0217671, 0.0221646, 0.0225036, 0.0226851, 0.0228026", \
                            "0.0210713, 0.0211792, 0.0214070, 0.0217708, 0.0221353, 0.0223599, 0.0224865", \
                            "0.0207576, 0.0208451, 0.0210391, 0.0213820, 0.0218091, 0.0221469, 0.0223430", \
                            "0.0207983, 0.0208674, 0.0210154, 0.0213087, 0.0217462, 0.0221727, 0.0224588");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    values ("0.0091155, 0.0092538, 0.0095494, 0.0100164, 0.0104767, 0.0108076, 0.0110497", \
                            "0.0089964, 0.0091318, 0.0094247, 0.0098893, 0.0103455, 0.0106670, 0.0109017", \
                            "0.0088653, 0.0089991, 0.0092851, 0.0097449, 0.0102008, 0.0105134, 0.0107349", \
                            "0.0087001, 0.0088224, 0.0090834, 0.0095191, 0.0099974, 0.0103410, 0.0105685", \
                            "0.0084051, 0.0085079, 0.0087315, 0.0091352, 0.0096544, 0.0100891, 0.0103719", \
                            "0.0080994, 0.0081790, 0.0083579, 0.0087028, 0.0092214, 0.0097569, 0.0101481", \
                            "0.0079905, 0.0080465, 0.0081786, 0.0084501, 0.0089066, 0.0094833, 0.0099861");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("energy_7x7") {
                    values ("0.0219183, 0.0220573, 0.0223482, 0.0227788, 0.0231735, 0.0234421, 0.0236365", \
                            "0.0218400, 0.0219776, 0.0222649, 0.0226889, 0.0230691, 0.0233189, 0.0234961", \
                            "0.0217509, 0.0218856, 0.0221693, 0.0225914, 0.0229687, 0.0232085, 0.0233711", \
                            "0.0216487, 0.0217803, 0.0220553, 0.0224691, 0.0228493, 0.0230904, 0.0232469", \
                            "0.0215324, 0.0216497, 0.0219007, 0.0222992, 0.0226970, 0.0229634, 0.0231316", \
                            "0.0213089, 0.0214058, 0.0216211, 0.0219995, 0.0224478, 0.0227932, 0.0230128", \
                            "0.0211700, 0.0212353, 0.0213935, 0.0217069, 0.0221572, 0.0225843, 0.0228739");
                }
            }
        }
        statetable ("A B", "IQ") {
            table : "H H : - : H, \
                     L L : - : L, \
                     H L : - : N, \
                     L H : - : N";
        }
    }
}
