/* ==============================================================================
   furow_target__tt_025C_1v80.lib : written by char/liberty.tcl from ngspice runs
   ============================================================================== */

library ("furow_target__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, "pf");

    nom_process : 1;
    nom_voltage : 1.80;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.80;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";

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

    voltage_map ("VPWR", 1.80);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.80);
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
        area : 4.795200;
        cell_leakage_power : 1.4597;
        leakage_power () {
            when : "!A";
            value : 0.2082;
        }
        leakage_power () {
            when : "A";
            value : 2.7111;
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
            capacitance : 0.002476;
            rise_capacitance : 0.002476;
            fall_capacitance : 0.002476;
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
                    values ("0.025784, 0.032508, 0.049741, 0.094328, 0.212063, 0.525295, 1.360295", \
                            "0.031065, 0.037688, 0.054943, 0.099796, 0.217900, 0.531484, 1.368419", \
                            "0.044835, 0.051201, 0.068165, 0.112996, 0.231379, 0.544627, 1.381195", \
                            "0.069653, 0.079653, 0.100271, 0.144654, 0.262875, 0.576632, 1.413149", \
                            "0.110179, 0.126237, 0.159039, 0.218589, 0.336939, 0.651215, 1.488210", \
                            "0.177841, 0.203106, 0.255583, 0.350670, 0.509034, 0.822834, 1.660692", \
                            "0.299031, 0.336768, 0.417045, 0.567677, 0.820230, 1.223138, 2.057057");
                }
                rise_transition ("delay_7x7") {
                    values ("0.021357, 0.030139, 0.053594, 0.116177, 0.283490, 0.730092, 1.921338", \
                            "0.021368, 0.030136, 0.053600, 0.116174, 0.283418, 0.730028, 1.921624", \
                            "0.024530, 0.031755, 0.053597, 0.116176, 0.283433, 0.729497, 1.921564", \
                            "0.038636, 0.045491, 0.061816, 0.117199, 0.283302, 0.729473, 1.921550", \
                            "0.063610, 0.073749, 0.094800, 0.138848, 0.285627, 0.729673, 1.922690", \
                            "0.104722, 0.121674, 0.154991, 0.215350, 0.333877, 0.732714, 1.921825", \
                            "0.172124, 0.198795, 0.253857, 0.352011, 0.511104, 0.831883, 1.923104");
                }
                cell_fall ("delay_7x7") {
                    values ("0.014070, 0.016940, 0.024326, 0.043622, 0.094801, 0.231189, 0.595522", \
                            "0.018678, 0.021621, 0.029085, 0.048467, 0.099674, 0.236228, 0.600512", \
                            "0.025477, 0.030222, 0.040003, 0.059784, 0.111044, 0.247499, 0.611981", \
                            "0.033133, 0.040672, 0.056205, 0.084547, 0.137486, 0.273914, 0.638251", \
                            "0.038215, 0.050200, 0.074916, 0.119906, 0.195555, 0.335056, 0.698970", \
                            "0.030191, 0.049221, 0.088559, 0.160182, 0.279584, 0.472992, 0.840069", \
                            "-0.018187, 0.011799, 0.073618, 0.187298, 0.377440, 0.681819, 1.166125");
                }
                fall_transition ("delay_7x7") {
                    values ("0.008550, 0.012073, 0.021511, 0.046690, 0.113982, 0.293693, 0.773473", \
                            "0.009828, 0.012759, 0.021520, 0.046691, 0.114018, 0.293709, 0.773806", \
                            "0.015908, 0.019011, 0.025875, 0.047538, 0.113967, 0.293710, 0.773571", \
                            "0.026861, 0.031512, 0.041080, 0.059859, 0.116310, 0.293718, 0.773487", \
                            "0.046362, 0.053604, 0.068340, 0.095426, 0.145153, 0.297593, 0.773457", \
                            "0.081282, 0.092748, 0.115951, 0.157861, 0.229684, 0.359543, 0.778006", \
                            "0.145628, 0.163394, 0.200385, 0.266056, 0.376656, 0.559386, 0.901602");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    values ("0.0071324, 0.0072583, 0.0074326, 0.0075822, 0.0076663, 0.0077037, 0.0077187", \
                            "0.0069103, 0.0070160, 0.0072061, 0.0074300, 0.0075911, 0.0076722, 0.0077063", \
                            "0.0067687, 0.0068346, 0.0069737, 0.0072056, 0.0074492, 0.0076053, 0.0076789", \
                            "0.0067398, 0.0067664, 0.0068351, 0.0069880, 0.0072369, 0.0074778, 0.0076208", \
                            "0.0068882, 0.0068761, 0.0068687, 0.0069056, 0.0070437, 0.0072872, 0.0075105", \
                            "0.0074478, 0.0073798, 0.0072695, 0.0071411, 0.0070711, 0.0071464, 0.0073555", \
                            "0.0090732, 0.0088892, 0.0085867, 0.0081806, 0.0077371, 0.0074071, 0.0073269");
                }
                fall_power ("energy_7x7") {
                    values ("-0.0004923, -0.0004099, -0.0003171, -0.0002540, -0.0002237, -0.0002112, -0.0002064", \
                            "-0.0007188, -0.0006044, -0.0004481, -0.0003202, -0.0002516, -0.0002222, -0.0002105", \
                            "-0.0009651, -0.0008530, -0.0006577, -0.0004482, -0.0003109, -0.0002463, -0.0002199", \
                            "-0.0011161, -0.0010472, -0.0008934, -0.0006479, -0.0004240, -0.0002958, -0.0002398", \
                            "-0.0010587, -0.0010493, -0.0009980, -0.0008414, -0.0005907, -0.0003858, -0.0002778", \
                            "-0.0005454, -0.0006240, -0.0007236, -0.0007763, -0.0006921, -0.0004915, -0.0003317", \
                            "0.0011101, 0.0008929, 0.0005253, 0.0000761, -0.0002791, -0.0003957, -0.0003290");
                }
            }
        }
    }

    cell ("fu_tap") {
        area : 1.598400;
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
        area : 1.598400;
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
        area : 14.385600;
        cell_leakage_power : 3.8557;
        leakage_power () {
            when : "!A&!B&!Z";
            value : 2.7577;
        }
        leakage_power () {
            when : "A&B&Z";
            value : 5.6157;
        }
        leakage_power () {
            when : "A&!B&!Z";
            value : 3.0237;
        }
        leakage_power () {
            when : "!A&B&!Z";
            value : 3.0583;
        }
        leakage_power () {
            when : "!A&B&Z";
            value : 3.0503;
        }
        leakage_power () {
            when : "A&!B&Z";
            value : 5.6283;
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
            capacitance : 0.004824;
            rise_capacitance : 0.004815;
            fall_capacitance : 0.004833;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!B&!Z";
                rise_power ("energy_7") {
                    values ("-0.0070418, -0.0070417, -0.0070417, -0.0070415, -0.0070408, -0.0070400, -0.0070383");
                }
                fall_power ("energy_7") {
                    values ("0.0081108, 0.0081033, 0.0080982, 0.0080948, 0.0080925, 0.0080912, 0.0080907");
                }
            }
            internal_power () {
                when : "B&Z";
                rise_power ("energy_7") {
                    values ("-0.0054121, -0.0054560, -0.0054994, -0.0055330, -0.0055559, -0.0055713, -0.0055818");
                }
                fall_power ("energy_7") {
                    values ("0.0066836, 0.0066837, 0.0066839, 0.0066843, 0.0066850, 0.0066863, 0.0066889");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004323;
            rise_capacitance : 0.004322;
            fall_capacitance : 0.004324;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!A&!Z";
                rise_power ("energy_7") {
                    values ("-0.0069630, -0.0069627, -0.0069626, -0.0069625, -0.0069625, -0.0069625, -0.0069624");
                }
                fall_power ("energy_7") {
                    values ("0.0070157, 0.0069958, 0.0069897, 0.0069862, 0.0069840, 0.0069821, 0.0069807");
                }
            }
            internal_power () {
                when : "A&Z";
                rise_power ("energy_7") {
                    values ("-0.0064752, -0.0066265, -0.0067210, -0.0067786, -0.0068162, -0.0068425, -0.0068622");
                }
                fall_power ("energy_7") {
                    values ("0.0069601, 0.0069597, 0.0069599, 0.0069600, 0.0069601, 0.0069603, 0.0069603");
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
                    values ("0.117578, 0.125036, 0.143909, 0.191177, 0.311142, 0.625298, 1.460759", \
                            "0.121990, 0.129430, 0.148304, 0.195593, 0.315623, 0.629778, 1.465071", \
                            "0.132074, 0.139478, 0.158252, 0.205409, 0.325592, 0.639820, 1.475310", \
                            "0.155076, 0.162355, 0.180840, 0.227671, 0.348145, 0.663094, 1.498703", \
                            "0.195285, 0.202575, 0.221071, 0.267947, 0.388302, 0.704131, 1.540732", \
                            "0.245722, 0.253157, 0.271684, 0.318059, 0.438395, 0.754765, 1.592122", \
                            "0.290824, 0.299153, 0.318749, 0.365263, 0.484361, 0.800151, 1.638560");
                }
                rise_transition ("delay_7x7") {
                    values ("0.046719, 0.055037, 0.077600, 0.139132, 0.305642, 0.751368, 1.941882", \
                            "0.046686, 0.055024, 0.077577, 0.139090, 0.305554, 0.751215, 1.941753", \
                            "0.046711, 0.055026, 0.077575, 0.139075, 0.305536, 0.751180, 1.941533", \
                            "0.046823, 0.055147, 0.077674, 0.139138, 0.305593, 0.751064, 1.942112", \
                            "0.048625, 0.056817, 0.079121, 0.139962, 0.305660, 0.751111, 1.941142", \
                            "0.053115, 0.060666, 0.081740, 0.141351, 0.306798, 0.751705, 1.941450", \
                            "0.065670, 0.072068, 0.090283, 0.145521, 0.307766, 0.752853, 1.942635");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                sdf_cond : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.175289, 0.180813, 0.193616, 0.221112, 0.280109, 0.420318, 0.785799", \
                            "0.178270, 0.183768, 0.196560, 0.224071, 0.283075, 0.423268, 0.788701", \
                            "0.187432, 0.192889, 0.205598, 0.233053, 0.292046, 0.432248, 0.797636", \
                            "0.213427, 0.218833, 0.231450, 0.258779, 0.317794, 0.458000, 0.823397", \
                            "0.279743, 0.285120, 0.297652, 0.324993, 0.384206, 0.524626, 0.890096", \
                            "0.411342, 0.417293, 0.430798, 0.459541, 0.520702, 0.662576, 1.028124", \
                            "0.623800, 0.631339, 0.648247, 0.681835, 0.746566, 0.890175, 1.258019");
                }
                fall_transition ("delay_7x7") {
                    values ("0.039149, 0.042801, 0.052277, 0.076563, 0.139995, 0.313854, 0.791451", \
                            "0.039126, 0.042786, 0.052265, 0.076593, 0.139891, 0.313824, 0.791349", \
                            "0.039119, 0.042786, 0.052269, 0.076588, 0.139882, 0.313776, 0.791298", \
                            "0.039129, 0.042786, 0.052320, 0.076617, 0.139963, 0.313709, 0.791282", \
                            "0.039486, 0.043127, 0.052654, 0.076897, 0.140027, 0.313772, 0.791205", \
                            "0.049153, 0.052226, 0.060533, 0.083119, 0.144766, 0.315855, 0.791393", \
                            "0.069151, 0.072408, 0.080492, 0.100058, 0.155247, 0.321547, 0.795085");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.114475, 0.121923, 0.140756, 0.187942, 0.308088, 0.622617, 1.458400", \
                            "0.118673, 0.126130, 0.144949, 0.192114, 0.312279, 0.626892, 1.462820", \
                            "0.127597, 0.135020, 0.153782, 0.200887, 0.321086, 0.635711, 1.471503", \
                            "0.147116, 0.154442, 0.173018, 0.219943, 0.340351, 0.655381, 1.491410", \
                            "0.183068, 0.190446, 0.209039, 0.255845, 0.376309, 0.691992, 1.528758", \
                            "0.232050, 0.239710, 0.258644, 0.305444, 0.425776, 0.741916, 1.579093", \
                            "0.278368, 0.286948, 0.307251, 0.354898, 0.474788, 0.790531, 1.628391");
                }
                rise_transition ("delay_7x7") {
                    values ("0.046689, 0.055032, 0.077565, 0.139109, 0.305556, 0.751513, 1.941591", \
                            "0.046713, 0.055013, 0.077562, 0.139069, 0.305528, 0.751287, 1.941626", \
                            "0.046718, 0.055035, 0.077556, 0.139059, 0.305415, 0.751119, 1.941979", \
                            "0.046828, 0.055112, 0.077639, 0.139101, 0.305559, 0.751274, 1.941582", \
                            "0.048557, 0.056714, 0.078859, 0.139695, 0.305556, 0.750969, 1.941163", \
                            "0.052925, 0.060638, 0.081847, 0.141271, 0.306299, 0.751478, 1.941166", \
                            "0.064099, 0.070865, 0.089997, 0.145844, 0.307753, 0.752280, 1.941927");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                sdf_cond : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.175251, 0.180717, 0.193462, 0.220964, 0.280172, 0.420662, 0.786337", \
                            "0.180457, 0.185929, 0.198665, 0.226195, 0.285388, 0.425891, 0.791564", \
                            "0.192670, 0.198128, 0.210865, 0.238394, 0.297625, 0.438168, 0.803880", \
                            "0.219537, 0.224985, 0.237695, 0.265204, 0.324511, 0.465101, 0.830862", \
                            "0.279925, 0.285356, 0.298045, 0.325630, 0.385129, 0.525895, 0.891757", \
                            "0.397475, 0.403404, 0.417173, 0.446582, 0.508250, 0.650247, 1.016286", \
                            "0.601630, 0.608687, 0.624854, 0.658470, 0.725343, 0.870804, 1.237630");
                }
                fall_transition ("delay_7x7") {
                    values ("0.039122, 0.042763, 0.052264, 0.076528, 0.139891, 0.313603, 0.791302", \
                            "0.039139, 0.042787, 0.052268, 0.076523, 0.139922, 0.313616, 0.791299", \
                            "0.039129, 0.042787, 0.052274, 0.076570, 0.139871, 0.313763, 0.791238", \
                            "0.039136, 0.042780, 0.052296, 0.076590, 0.139910, 0.313767, 0.791281", \
                            "0.039505, 0.043111, 0.052597, 0.076783, 0.140046, 0.313872, 0.791262", \
                            "0.045867, 0.049450, 0.058728, 0.082364, 0.143954, 0.315005, 0.791279", \
                            "0.060407, 0.064075, 0.073325, 0.096331, 0.155417, 0.321356, 0.793330");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    values ("0.0130559, 0.0132412, 0.0136542, 0.0143303, 0.0149539, 0.0153170, 0.0155488", \
                            "0.0129108, 0.0130944, 0.0135043, 0.0141891, 0.0148383, 0.0151987, 0.0154127", \
                            "0.0126371, 0.0128120, 0.0131929, 0.0138394, 0.0145209, 0.0149159, 0.0151220", \
                            "0.0120332, 0.0121712, 0.0124764, 0.0130365, 0.0137724, 0.0143341, 0.0146133", \
                            "0.0111978, 0.0113052, 0.0115508, 0.0120303, 0.0127688, 0.0135309, 0.0140068", \
                            "0.0107553, 0.0108339, 0.0110182, 0.0114031, 0.0120506, 0.0128680, 0.0135514", \
                            "0.0112411, 0.0112906, 0.0114164, 0.0117031, 0.0122321, 0.0130077, 0.0138114");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("energy_7x7") {
                    values ("0.0285918, 0.0287681, 0.0291419, 0.0296821, 0.0301278, 0.0303831, 0.0305520", \
                            "0.0282671, 0.0284424, 0.0288135, 0.0293579, 0.0298044, 0.0300525, 0.0302141", \
                            "0.0278398, 0.0280075, 0.0283649, 0.0289010, 0.0293427, 0.0295759, 0.0297200", \
                            "0.0274169, 0.0275692, 0.0278955, 0.0283996, 0.0288587, 0.0291120, 0.0292461", \
                            "0.0270464, 0.0271720, 0.0274482, 0.0279246, 0.0284536, 0.0288107, 0.0289983", \
                            "0.0269301, 0.0270247, 0.0272476, 0.0276774, 0.0282643, 0.0287705, 0.0290700", \
                            "0.0277520, 0.0278068, 0.0279605, 0.0283030, 0.0288639, 0.0294577, 0.0298692");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    values ("0.0115823, 0.0117638, 0.0121613, 0.0128107, 0.0134656, 0.0139228, 0.0142283", \
                            "0.0113663, 0.0115451, 0.0119387, 0.0125811, 0.0132306, 0.0136725, 0.0139635", \
                            "0.0111730, 0.0113446, 0.0117161, 0.0123359, 0.0129957, 0.0134485, 0.0137270", \
                            "0.0108488, 0.0109965, 0.0113199, 0.0118933, 0.0126009, 0.0131561, 0.0134914", \
                            "0.0103985, 0.0105178, 0.0107824, 0.0112856, 0.0120163, 0.0127243, 0.0131973", \
                            "0.0101190, 0.0102088, 0.0104127, 0.0108226, 0.0114936, 0.0122903, 0.0129283", \
                            "0.0104296, 0.0104887, 0.0106323, 0.0109384, 0.0114939, 0.0122754, 0.0130501");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("energy_7x7") {
                    values ("0.0283894, 0.0285571, 0.0289185, 0.0294652, 0.0299712, 0.0303034, 0.0305229", \
                            "0.0282566, 0.0284229, 0.0287829, 0.0293265, 0.0298273, 0.0301436, 0.0303416", \
                            "0.0281085, 0.0282746, 0.0286280, 0.0291700, 0.0296716, 0.0299865, 0.0301769", \
                            "0.0279602, 0.0281170, 0.0284550, 0.0289840, 0.0294958, 0.0298262, 0.0300227", \
                            "0.0277395, 0.0278790, 0.0281859, 0.0287016, 0.0292604, 0.0296542, 0.0298874", \
                            "0.0274338, 0.0275404, 0.0277931, 0.0282645, 0.0288767, 0.0293868, 0.0297123", \
                            "0.0276654, 0.0277357, 0.0279124, 0.0282858, 0.0288675, 0.0294598, 0.0298717");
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
