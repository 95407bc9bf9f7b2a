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
                    values ("0.036085, 0.045241, 0.068782, 0.130169, 0.292928, 0.725748, 1.883393", \
                            "0.041454, 0.050636, 0.074461, 0.136253, 0.298710, 0.733095, 1.887943", \
                            "0.055604, 0.064651, 0.088346, 0.150251, 0.313345, 0.747514, 1.902790", \
                            "0.087695, 0.098640, 0.122208, 0.184084, 0.347901, 0.782347, 1.940676", \
                            "0.141390, 0.159647, 0.196459, 0.263591, 0.427145, 0.861443, 2.018791", \
                            "0.228248, 0.259596, 0.321719, 0.430877, 0.611497, 1.045403, 2.205168", \
                            "0.369990, 0.421376, 0.526128, 0.710674, 1.002022, 1.472700, 2.631501");
                }
                rise_transition ("delay_7x7") {
                    values ("0.030455, 0.042460, 0.074482, 0.159949, 0.388581, 0.997923, 2.626616", \
                            "0.030443, 0.042452, 0.074498, 0.160102, 0.388318, 0.998561, 2.625870", \
                            "0.030804, 0.042450, 0.074487, 0.159999, 0.388351, 0.998406, 2.626063", \
                            "0.042548, 0.050719, 0.076981, 0.160045, 0.388565, 0.998554, 2.627450", \
                            "0.072527, 0.083428, 0.105581, 0.169881, 0.388493, 0.998345, 2.626616", \
                            "0.126156, 0.142916, 0.177458, 0.240709, 0.411740, 0.998091, 2.627393", \
                            "0.216768, 0.247712, 0.305988, 0.405264, 0.572207, 1.041627, 2.627885");
                }
                cell_fall ("delay_7x7") {
                    values ("0.020400, 0.024704, 0.035862, 0.065144, 0.142978, 0.350551, 0.904596", \
                            "0.025513, 0.029907, 0.041203, 0.070602, 0.148491, 0.356168, 0.910267", \
                            "0.036856, 0.042183, 0.053738, 0.083246, 0.161237, 0.368981, 0.923217", \
                            "0.053622, 0.062273, 0.080058, 0.112810, 0.190813, 0.398286, 0.952939", \
                            "0.076070, 0.090191, 0.119108, 0.171312, 0.259641, 0.466945, 1.020802", \
                            "0.100609, 0.124255, 0.171876, 0.257153, 0.396802, 0.626267, 1.179590", \
                            "0.111410, 0.150804, 0.230527, 0.371536, 0.599075, 0.955348, 1.547026");
                }
                fall_transition ("delay_7x7") {
                    values ("0.013682, 0.019126, 0.033699, 0.072552, 0.176337, 0.453390, 1.193541", \
                            "0.013700, 0.019127, 0.033683, 0.072585, 0.176337, 0.453483, 1.193930", \
                            "0.018420, 0.022308, 0.034713, 0.072616, 0.176344, 0.453747, 1.193540", \
                            "0.030873, 0.036232, 0.047654, 0.077356, 0.176438, 0.453557, 1.194350", \
                            "0.054003, 0.061997, 0.078631, 0.110626, 0.188564, 0.453766, 1.193554", \
                            "0.096765, 0.109528, 0.135216, 0.182648, 0.266328, 0.477643, 1.193602", \
                            "0.175969, 0.197218, 0.238544, 0.311532, 0.436340, 0.650033, 1.234273");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    values ("0.0057710, 0.0058481, 0.0059406, 0.0060098, 0.0060454, 0.0060607, 0.0060669", \
                            "0.0055948, 0.0056821, 0.0058140, 0.0059384, 0.0060134, 0.0060479, 0.0060619", \
                            "0.0054411, 0.0055103, 0.0056407, 0.0058116, 0.0059473, 0.0060195, 0.0060507", \
                            "0.0053505, 0.0053923, 0.0054817, 0.0056404, 0.0058277, 0.0059602, 0.0060259", \
                            "0.0053438, 0.0053589, 0.0054001, 0.0054952, 0.0056648, 0.0058518, 0.0059741", \
                            "0.0054837, 0.0054708, 0.0054568, 0.0054668, 0.0055428, 0.0057057, 0.0058803", \
                            "0.0059728, 0.0059172, 0.0058234, 0.0057074, 0.0056210, 0.0056340, 0.0057647");
                }
                fall_power ("energy_7x7") {
                    values ("-0.0001184, -0.0000689, -0.0000167, 0.0000172, 0.0000331, 0.0000396, 0.0000421", \
                            "-0.0002683, -0.0001898, -0.0000917, -0.0000187, 0.0000183, 0.0000339, 0.0000400", \
                            "-0.0004649, -0.0003714, -0.0002271, -0.0000928, -0.0000143, 0.0000209, 0.0000351", \
                            "-0.0006394, -0.0005643, -0.0004165, -0.0002260, -0.0000811, -0.0000072, 0.0000240", \
                            "-0.0007079, -0.0006728, -0.0005803, -0.0004029, -0.0001993, -0.0000632, 0.0000009", \
                            "-0.0005969, -0.0006015, -0.0005895, -0.0005144, -0.0003434, -0.0001563, -0.0000411", \
                            "-0.0000860, -0.0001462, -0.0002429, -0.0003381, -0.0003477, -0.0002307, -0.0000941");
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
            capacitance : 0.004520;
            rise_capacitance : 0.004511;
            fall_capacitance : 0.004530;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!B&!Z";
                rise_power ("energy_7") {
                    values ("-0.0053061, -0.0053060, -0.0053057, -0.0053054, -0.0053047, -0.0053034, -0.0053010");
                }
                fall_power ("energy_7") {
                    values ("0.0061992, 0.0061938, 0.0061893, 0.0061863, 0.0061848, 0.0061838, 0.0061843");
                }
            }
            internal_power () {
                when : "B&Z";
                rise_power ("energy_7") {
                    values ("-0.0041082, -0.0041357, -0.0041696, -0.0042004, -0.0042224, -0.0042370, -0.0042460");
                }
                fall_power ("energy_7") {
                    values ("0.0051800, 0.0051802, 0.0051804, 0.0051809, 0.0051818, 0.0051835, 0.0051869");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004086;
            rise_capacitance : 0.004082;
            fall_capacitance : 0.004090;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!A&!Z";
                rise_power ("energy_7") {
                    values ("-0.0053324, -0.0053324, -0.0053324, -0.0053324, -0.0053324, -0.0053324, -0.0053323");
                }
                fall_power ("energy_7") {
                    values ("0.0053897, 0.0053630, 0.0053542, 0.0053506, 0.0053486, 0.0053471, 0.0053460");
                }
            }
            internal_power () {
                when : "A&Z";
                rise_power ("energy_7") {
                    values ("-0.0049349, -0.0050268, -0.0051112, -0.0051697, -0.0052080, -0.0052339, -0.0052528");
                }
                fall_power ("energy_7") {
                    values ("0.0053375, 0.0053373, 0.0053375, 0.0053375, 0.0053374, 0.0053376, 0.0053376");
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
                    values ("0.183763, 0.194380, 0.220960, 0.286607, 0.452577, 0.887515, 2.044567", \
                            "0.188625, 0.199234, 0.225800, 0.291535, 0.457593, 0.892442, 2.049461", \
                            "0.199795, 0.210397, 0.236897, 0.302660, 0.468871, 0.903884, 2.060446", \
                            "0.225577, 0.236074, 0.262346, 0.327801, 0.494296, 0.929599, 2.085764", \
                            "0.283595, 0.293948, 0.319922, 0.385001, 0.551733, 0.988309, 2.145320", \
                            "0.379457, 0.390052, 0.416410, 0.481869, 0.649257, 1.086331, 2.244811", \
                            "0.513492, 0.524728, 0.551835, 0.617326, 0.783893, 1.222257, 2.381386");
                }
                rise_transition ("delay_7x7") {
                    values ("0.065858, 0.077257, 0.108037, 0.191793, 0.418863, 1.027716, 2.654226", \
                            "0.065836, 0.077223, 0.108006, 0.191743, 0.418845, 1.027903, 2.654522", \
                            "0.065795, 0.077214, 0.107990, 0.191633, 0.418799, 1.027547, 2.654299", \
                            "0.065854, 0.077272, 0.107981, 0.191694, 0.418681, 1.027579, 2.653589", \
                            "0.066474, 0.077787, 0.108339, 0.191806, 0.418639, 1.027393, 2.653111", \
                            "0.070945, 0.081943, 0.111826, 0.194505, 0.420005, 1.027443, 2.653207", \
                            "0.081638, 0.091609, 0.119148, 0.198353, 0.422140, 1.029623, 2.654011");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                sdf_cond : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.260278, 0.268344, 0.287060, 0.327409, 0.415293, 0.627504, 1.183249", \
                            "0.263888, 0.271960, 0.290694, 0.331088, 0.418998, 0.631176, 1.186835", \
                            "0.273552, 0.281568, 0.300264, 0.340671, 0.428598, 0.640660, 1.196303", \
                            "0.299626, 0.307606, 0.326164, 0.366441, 0.454387, 0.666578, 1.222028", \
                            "0.367044, 0.374936, 0.393330, 0.433484, 0.521520, 0.733857, 1.289379", \
                            "0.524416, 0.532473, 0.551355, 0.592183, 0.680936, 0.893801, 1.449621", \
                            "0.797211, 0.806670, 0.827815, 0.871829, 0.964484, 1.180892, 1.737853");
                }
                fall_transition ("delay_7x7") {
                    values ("0.055777, 0.061474, 0.076140, 0.113812, 0.212068, 0.481914, 1.218918", \
                            "0.055737, 0.061442, 0.076112, 0.113733, 0.211969, 0.481807, 1.218685", \
                            "0.055738, 0.061440, 0.076120, 0.113708, 0.211965, 0.481634, 1.219308", \
                            "0.055722, 0.061462, 0.076136, 0.113734, 0.211951, 0.481802, 1.219379", \
                            "0.055814, 0.061566, 0.076315, 0.113889, 0.211914, 0.481742, 1.219154", \
                            "0.059881, 0.065431, 0.079715, 0.116359, 0.213127, 0.481903, 1.219363", \
                            "0.079832, 0.084457, 0.096553, 0.130020, 0.223612, 0.488514, 1.220988");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.178801, 0.189398, 0.215906, 0.281499, 0.447745, 0.883145, 2.040503", \
                            "0.183921, 0.194508, 0.221015, 0.286620, 0.452771, 0.888307, 2.045425", \
                            "0.194578, 0.205147, 0.231621, 0.297235, 0.463531, 0.898846, 2.055901", \
                            "0.217591, 0.228121, 0.254429, 0.319930, 0.486439, 0.922002, 2.079318", \
                            "0.267953, 0.278388, 0.304508, 0.369804, 0.536648, 0.972966, 2.131020", \
                            "0.357330, 0.368144, 0.394827, 0.460415, 0.627429, 1.064657, 2.223075", \
                            "0.490430, 0.502115, 0.530167, 0.596939, 0.764097, 1.201764, 2.360628");
                }
                rise_transition ("delay_7x7") {
                    values ("0.065824, 0.077241, 0.108002, 0.191706, 0.418881, 1.027551, 2.653324", \
                            "0.065813, 0.077243, 0.107991, 0.191612, 0.418655, 1.027399, 2.653987", \
                            "0.065831, 0.077251, 0.107937, 0.191569, 0.418650, 1.027563, 2.653926", \
                            "0.065860, 0.077264, 0.107965, 0.191669, 0.418646, 1.027422, 2.653700", \
                            "0.066523, 0.077812, 0.108369, 0.191777, 0.418633, 1.027329, 2.653350", \
                            "0.071001, 0.082067, 0.111823, 0.193905, 0.419283, 1.027392, 2.653980", \
                            "0.080735, 0.091108, 0.119414, 0.198666, 0.421535, 1.028151, 2.654053");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                sdf_cond : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.260613, 0.268638, 0.287335, 0.327817, 0.416111, 0.628802, 1.184916", \
                            "0.266039, 0.274081, 0.292777, 0.333266, 0.421550, 0.634267, 1.190301", \
                            "0.279513, 0.287553, 0.306252, 0.346760, 0.435083, 0.647833, 1.203884", \
                            "0.308936, 0.316956, 0.335643, 0.376173, 0.464620, 0.677435, 1.233681", \
                            "0.373457, 0.381458, 0.400090, 0.440594, 0.529224, 0.742195, 1.298612", \
                            "0.513234, 0.521507, 0.540708, 0.582160, 0.671593, 0.885205, 1.441854", \
                            "0.765862, 0.775329, 0.797151, 0.843232, 0.938642, 1.155848, 1.712997");
                }
                fall_transition ("delay_7x7") {
                    values ("0.055741, 0.061441, 0.076159, 0.113684, 0.211995, 0.481667, 1.219320", \
                            "0.055744, 0.061441, 0.076156, 0.113670, 0.211945, 0.481794, 1.219186", \
                            "0.055743, 0.061439, 0.076129, 0.113664, 0.211912, 0.481730, 1.219187", \
                            "0.055739, 0.061448, 0.076130, 0.113678, 0.211858, 0.481457, 1.219268", \
                            "0.055797, 0.061544, 0.076273, 0.113820, 0.211968, 0.481671, 1.218632", \
                            "0.059434, 0.065104, 0.079499, 0.116204, 0.213051, 0.481986, 1.219417", \
                            "0.073169, 0.078844, 0.093408, 0.129914, 0.224175, 0.486858, 1.219889");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    values ("0.0102122, 0.0103515, 0.0106554, 0.0111355, 0.0115679, 0.0118337, 0.0120277", \
                            "0.0101496, 0.0102890, 0.0105932, 0.0110867, 0.0115342, 0.0117940, 0.0119764", \
                            "0.0100079, 0.0101451, 0.0104432, 0.0109370, 0.0114096, 0.0116731, 0.0118399", \
                            "0.0097226, 0.0098458, 0.0101079, 0.0105546, 0.0110562, 0.0113780, 0.0115540", \
                            "0.0091236, 0.0092192, 0.0094317, 0.0098237, 0.0103665, 0.0108369, 0.0111051", \
                            "0.0085653, 0.0086412, 0.0088111, 0.0091425, 0.0096590, 0.0102347, 0.0106564", \
                            "0.0084509, 0.0085069, 0.0086417, 0.0089013, 0.0093484, 0.0099319, 0.0104747");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("energy_7x7") {
                    values ("0.0220670, 0.0222027, 0.0224853, 0.0228931, 0.0232282, 0.0234309, 0.0235795", \
                            "0.0219290, 0.0220643, 0.0223475, 0.0227603, 0.0230946, 0.0232906, 0.0234336", \
                            "0.0216931, 0.0218245, 0.0221046, 0.0225158, 0.0228503, 0.0230346, 0.0231660", \
                            "0.0213803, 0.0215055, 0.0217704, 0.0221675, 0.0225063, 0.0226877, 0.0228042", \
                            "0.0210715, 0.0211798, 0.0214082, 0.0217710, 0.0221375, 0.0223605, 0.0224877", \
                            "0.0207579, 0.0208464, 0.0210383, 0.0213818, 0.0218118, 0.0221473, 0.0223434", \
                            "0.0208002, 0.0208636, 0.0210176, 0.0213134, 0.0217452, 0.0221733, 0.0224610");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    values ("0.0091432, 0.0092804, 0.0095720, 0.0100326, 0.0104862, 0.0108118, 0.0110512", \
                            "0.0090093, 0.0091448, 0.0094362, 0.0098997, 0.0103521, 0.0106707, 0.0109032", \
                            "0.0088690, 0.0090024, 0.0092884, 0.0097477, 0.0102030, 0.0105154, 0.0107358", \
                            "0.0086988, 0.0088212, 0.0090835, 0.0095204, 0.0099985, 0.0103418, 0.0105688", \
                            "0.0083974, 0.0085017, 0.0087290, 0.0091352, 0.0096550, 0.0100895, 0.0103723", \
                            "0.0080812, 0.0081653, 0.0083499, 0.0087002, 0.0092210, 0.0097569, 0.0101482", \
                            "0.0079534, 0.0080163, 0.0081591, 0.0084409, 0.0089038, 0.0094821, 0.0099858");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("energy_7x7") {
                    values ("0.0219948, 0.0221245, 0.0224006, 0.0228134, 0.0231923, 0.0234507, 0.0236399", \
                            "0.0218993, 0.0220302, 0.0223041, 0.0227128, 0.0230813, 0.0233249, 0.0234987", \
                            "0.0218010, 0.0219302, 0.0222042, 0.0226110, 0.0229784, 0.0232130, 0.0233727", \
                            "0.0216929, 0.0218190, 0.0220852, 0.0224879, 0.0228580, 0.0230932, 0.0232483", \
                            "0.0215657, 0.0216811, 0.0219269, 0.0223152, 0.0227049, 0.0229664, 0.0231328", \
                            "0.0213223, 0.0214209, 0.0216376, 0.0220130, 0.0224550, 0.0227962, 0.0230140", \
                            "0.0211412, 0.0212159, 0.0213847, 0.0217069, 0.0221609, 0.0225854, 0.0228746");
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
