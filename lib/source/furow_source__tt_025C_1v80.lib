/* ==============================================================================
   furow_source__tt_025C_1v80.lib : written by char/liberty.tcl from ngspice runs
   ============================================================================== */

library ("furow_source__tt_025C_1v80") {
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
        area : 3.753600;
        cell_leakage_power : 1.4596;
        leakage_power () {
            when : "!A";
            value : 0.2082;
        }
        leakage_power () {
            when : "A";
            value : 2.7110;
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
            capacitance : 0.002416;
            rise_capacitance : 0.002416;
            fall_capacitance : 0.002416;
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
                    values ("0.025650, 0.032373, 0.049612, 0.094229, 0.211971, 0.524947, 1.359718", \
                            "0.030932, 0.037558, 0.054809, 0.099642, 0.217683, 0.531303, 1.367574", \
                            "0.044707, 0.051077, 0.068006, 0.112867, 0.231208, 0.544320, 1.382242", \
                            "0.069440, 0.079474, 0.100128, 0.144563, 0.262766, 0.576834, 1.413841", \
                            "0.109770, 0.125984, 0.158821, 0.218453, 0.336857, 0.650198, 1.488357", \
                            "0.177292, 0.202660, 0.255365, 0.350442, 0.508880, 0.822754, 1.659936", \
                            "0.298076, 0.335860, 0.416394, 0.567766, 0.820006, 1.222973, 2.057427");
                }
                rise_transition ("delay_7x7") {
                    values ("0.021187, 0.029980, 0.053415, 0.115984, 0.283266, 0.729617, 1.921860", \
                            "0.021192, 0.029975, 0.053419, 0.115962, 0.283103, 0.729436, 1.921185", \
                            "0.024389, 0.031601, 0.053421, 0.116020, 0.283275, 0.729764, 1.921424", \
                            "0.038503, 0.045384, 0.061732, 0.117035, 0.283225, 0.729461, 1.921155", \
                            "0.063328, 0.073663, 0.094636, 0.138716, 0.285569, 0.729598, 1.922132", \
                            "0.104401, 0.121305, 0.155198, 0.215223, 0.333694, 0.732752, 1.922124", \
                            "0.171312, 0.198026, 0.253786, 0.352068, 0.510891, 0.831602, 1.922987");
                }
                cell_fall ("delay_7x7") {
                    values ("0.014015, 0.016887, 0.024280, 0.043560, 0.094751, 0.231251, 0.595603", \
                            "0.018614, 0.021567, 0.029033, 0.048414, 0.099634, 0.236141, 0.600490", \
                            "0.025388, 0.030152, 0.039937, 0.059726, 0.111002, 0.247443, 0.611906", \
                            "0.032996, 0.040522, 0.056107, 0.084513, 0.137434, 0.273842, 0.638270", \
                            "0.037922, 0.050059, 0.074735, 0.119788, 0.195535, 0.335063, 0.698734", \
                            "0.029692, 0.048978, 0.088231, 0.160090, 0.279465, 0.472941, 0.840226", \
                            "-0.018697, 0.011224, 0.073440, 0.186887, 0.377295, 0.681431, 1.166030");
                }
                fall_transition ("delay_7x7") {
                    values ("0.008484, 0.012011, 0.021432, 0.046627, 0.113890, 0.293532, 0.773213", \
                            "0.009770, 0.012708, 0.021452, 0.046636, 0.113960, 0.293625, 0.773329", \
                            "0.015843, 0.018943, 0.025800, 0.047473, 0.113932, 0.293627, 0.773430", \
                            "0.026774, 0.031402, 0.041041, 0.059853, 0.116229, 0.293595, 0.773846", \
                            "0.046268, 0.053510, 0.068271, 0.095481, 0.145091, 0.297547, 0.773415", \
                            "0.081165, 0.092573, 0.115722, 0.157766, 0.229739, 0.359294, 0.778293", \
                            "0.145138, 0.163278, 0.199940, 0.266211, 0.376592, 0.559708, 0.902591");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    values ("0.0069917, 0.0071184, 0.0072944, 0.0074450, 0.0075296, 0.0075672, 0.0075822", \
                            "0.0067695, 0.0068761, 0.0070673, 0.0072927, 0.0074543, 0.0075355, 0.0075698", \
                            "0.0066291, 0.0066952, 0.0068353, 0.0070677, 0.0073120, 0.0074687, 0.0075424", \
                            "0.0066012, 0.0066278, 0.0066968, 0.0068500, 0.0070997, 0.0073410, 0.0074841", \
                            "0.0067507, 0.0067383, 0.0067308, 0.0067676, 0.0069059, 0.0071499, 0.0073736", \
                            "0.0073115, 0.0072434, 0.0071320, 0.0070033, 0.0069332, 0.0070087, 0.0072183", \
                            "0.0089400, 0.0087548, 0.0084505, 0.0080435, 0.0075994, 0.0072692, 0.0071893");
                }
                fall_power ("energy_7x7") {
                    values ("-0.0004127, -0.0003286, -0.0002347, -0.0001710, -0.0001405, -0.0001280, -0.0001231", \
                            "-0.0006397, -0.0005238, -0.0003659, -0.0002373, -0.0001684, -0.0001389, -0.0001273", \
                            "-0.0008861, -0.0007725, -0.0005762, -0.0003655, -0.0002279, -0.0001631, -0.0001366", \
                            "-0.0010354, -0.0009669, -0.0008120, -0.0005654, -0.0003412, -0.0002131, -0.0001567", \
                            "-0.0009758, -0.0009678, -0.0009139, -0.0007592, -0.0005088, -0.0003024, -0.0001948", \
                            "-0.0004646, -0.0005409, -0.0006409, -0.0006932, -0.0006073, -0.0004102, -0.0002499", \
                            "0.0011964, 0.0009787, 0.0006105, 0.0001594, -0.0001962, -0.0003112, -0.0002474");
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
        cell_leakage_power : 3.8555;
        leakage_power () {
            when : "!A&!B&!Z";
            value : 2.7574;
        }
        leakage_power () {
            when : "A&B&Z";
            value : 5.6154;
        }
        leakage_power () {
            when : "A&!B&!Z";
            value : 3.0236;
        }
        leakage_power () {
            when : "!A&B&!Z";
            value : 3.0582;
        }
        leakage_power () {
            when : "!A&B&Z";
            value : 3.0500;
        }
        leakage_power () {
            when : "A&!B&Z";
            value : 5.6282;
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
            capacitance : 0.004615;
            rise_capacitance : 0.004605;
            fall_capacitance : 0.004625;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!B&!Z";
                rise_power ("energy_7") {
                    values ("-0.0069423, -0.0069422, -0.0069417, -0.0069407, -0.0069388, -0.0069355, -0.0069302");
                }
                fall_power ("energy_7") {
                    values ("0.0079473, 0.0079408, 0.0079360, 0.0079328, 0.0079315, 0.0079314, 0.0079337");
                }
            }
            internal_power () {
                when : "B&Z";
                rise_power ("energy_7") {
                    values ("-0.0052350, -0.0052737, -0.0053148, -0.0053471, -0.0053681, -0.0053802, -0.0053840");
                }
                fall_power ("energy_7") {
                    values ("0.0064023, 0.0064027, 0.0064036, 0.0064052, 0.0064079, 0.0064128, 0.0064208");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004175;
            rise_capacitance : 0.004174;
            fall_capacitance : 0.004176;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!A&!Z";
                rise_power ("energy_7") {
                    values ("-0.0068368, -0.0068368, -0.0068369, -0.0068369, -0.0068368, -0.0068368, -0.0068368");
                }
                fall_power ("energy_7") {
                    values ("0.0068751, 0.0068667, 0.0068623, 0.0068592, 0.0068573, 0.0068558, 0.0068544");
                }
            }
            internal_power () {
                when : "A&Z";
                rise_power ("energy_7") {
                    values ("-0.0063970, -0.0065144, -0.0065984, -0.0066548, -0.0066919, -0.0067180, -0.0067375");
                }
                fall_power ("energy_7") {
                    values ("0.0068340, 0.0068337, 0.0068337, 0.0068340, 0.0068339, 0.0068341, 0.0068342");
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
                    values ("0.114031, 0.121491, 0.140357, 0.187604, 0.307528, 0.621727, 1.457505", \
                            "0.118435, 0.125891, 0.144752, 0.192016, 0.312009, 0.626200, 1.461746", \
                            "0.128500, 0.135923, 0.154681, 0.201810, 0.321955, 0.636159, 1.471794", \
                            "0.151473, 0.158759, 0.177233, 0.224032, 0.344452, 0.659375, 1.495062", \
                            "0.190896, 0.198213, 0.216721, 0.263603, 0.383928, 0.699650, 1.536407", \
                            "0.239950, 0.247408, 0.265907, 0.312266, 0.432595, 0.748895, 1.586240", \
                            "0.282714, 0.291090, 0.310707, 0.357177, 0.476280, 0.792137, 1.630610");
                }
                rise_transition ("delay_7x7") {
                    values ("0.044953, 0.053268, 0.075863, 0.137457, 0.303998, 0.749788, 1.940860", \
                            "0.044954, 0.053253, 0.075833, 0.137436, 0.303946, 0.749821, 1.940167", \
                            "0.044939, 0.053247, 0.075850, 0.137397, 0.303874, 0.749625, 1.940369", \
                            "0.045069, 0.053393, 0.075944, 0.137384, 0.303931, 0.749533, 1.940392", \
                            "0.046895, 0.055048, 0.077396, 0.138343, 0.304018, 0.749309, 1.939710", \
                            "0.051304, 0.058836, 0.079918, 0.139624, 0.305184, 0.750285, 1.940112", \
                            "0.063574, 0.069936, 0.088176, 0.143624, 0.306115, 0.751172, 1.940988");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                sdf_cond : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.170413, 0.175930, 0.188683, 0.215991, 0.274689, 0.414666, 0.780118", \
                            "0.173379, 0.178875, 0.191628, 0.218940, 0.277619, 0.417617, 0.782994", \
                            "0.182557, 0.188008, 0.200669, 0.227938, 0.286607, 0.426567, 0.791945", \
                            "0.208616, 0.214022, 0.226578, 0.253723, 0.312420, 0.452383, 0.817781", \
                            "0.274950, 0.280306, 0.292807, 0.319979, 0.378866, 0.519049, 0.884515", \
                            "0.405008, 0.410964, 0.424483, 0.453064, 0.513902, 0.655645, 1.021149", \
                            "0.614795, 0.622380, 0.639289, 0.672710, 0.737004, 0.880293, 1.248119");
                }
                fall_transition ("delay_7x7") {
                    values ("0.037533, 0.041199, 0.050705, 0.075017, 0.138490, 0.312689, 0.790301", \
                            "0.037538, 0.041191, 0.050680, 0.074997, 0.138447, 0.312561, 0.790199", \
                            "0.037535, 0.041183, 0.050687, 0.074965, 0.138448, 0.312603, 0.790127", \
                            "0.037522, 0.041204, 0.050738, 0.075041, 0.138446, 0.312559, 0.789901", \
                            "0.037911, 0.041580, 0.051102, 0.075355, 0.138583, 0.312577, 0.789971", \
                            "0.047581, 0.050619, 0.058913, 0.081477, 0.143262, 0.314676, 0.790244", \
                            "0.066992, 0.070265, 0.078304, 0.097864, 0.153192, 0.319964, 0.793983");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.110905, 0.118377, 0.137231, 0.184395, 0.304423, 0.618989, 1.454950", \
                            "0.115081, 0.122555, 0.141402, 0.188580, 0.308663, 0.623127, 1.459008", \
                            "0.123981, 0.131428, 0.150218, 0.197313, 0.317454, 0.632115, 1.467749", \
                            "0.143424, 0.150791, 0.169383, 0.216287, 0.336659, 0.651716, 1.487897", \
                            "0.178836, 0.186261, 0.204895, 0.251732, 0.372147, 0.687717, 1.524548", \
                            "0.226656, 0.234381, 0.253380, 0.300202, 0.420607, 0.736660, 1.573938", \
                            "0.270947, 0.279616, 0.300024, 0.347722, 0.467605, 0.783419, 1.621264");
                }
                rise_transition ("delay_7x7") {
                    values ("0.044950, 0.053260, 0.075829, 0.137410, 0.303919, 0.749786, 1.940051", \
                            "0.044940, 0.053256, 0.075789, 0.137388, 0.303850, 0.749687, 1.939713", \
                            "0.044956, 0.053282, 0.075852, 0.137328, 0.303765, 0.749394, 1.940135", \
                            "0.045086, 0.053367, 0.075920, 0.137393, 0.303855, 0.749304, 1.939445", \
                            "0.046823, 0.054947, 0.077104, 0.137963, 0.303873, 0.749446, 1.939837", \
                            "0.051150, 0.058850, 0.080036, 0.139572, 0.304599, 0.749734, 1.939984", \
                            "0.062208, 0.069053, 0.088178, 0.144019, 0.305883, 0.750552, 1.940332");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                sdf_cond : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.169981, 0.175538, 0.188373, 0.215856, 0.274844, 0.415157, 0.780811", \
                            "0.175182, 0.180740, 0.193575, 0.221075, 0.280075, 0.420375, 0.786028", \
                            "0.187306, 0.192875, 0.205714, 0.233233, 0.292270, 0.432640, 0.798330", \
                            "0.214135, 0.219678, 0.232489, 0.260027, 0.319150, 0.459579, 0.825326", \
                            "0.274408, 0.279934, 0.292756, 0.320364, 0.379708, 0.520327, 0.886176", \
                            "0.390940, 0.396982, 0.410892, 0.440396, 0.501991, 0.643876, 1.009906", \
                            "0.593285, 0.600440, 0.616694, 0.650363, 0.717077, 0.862290, 1.229130");
                }
                fall_transition ("delay_7x7") {
                    values ("0.037535, 0.041195, 0.050681, 0.075014, 0.138434, 0.312521, 0.790358", \
                            "0.037527, 0.041198, 0.050682, 0.074997, 0.138423, 0.312562, 0.790227", \
                            "0.037504, 0.041200, 0.050687, 0.075015, 0.138376, 0.312644, 0.790255", \
                            "0.037530, 0.041211, 0.050720, 0.075001, 0.138442, 0.312613, 0.790323", \
                            "0.037972, 0.041598, 0.051080, 0.075287, 0.138547, 0.312675, 0.790000", \
                            "0.044355, 0.047929, 0.057227, 0.080846, 0.142462, 0.314000, 0.790062", \
                            "0.058596, 0.062276, 0.071582, 0.094640, 0.153735, 0.319850, 0.792031");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    values ("0.0124612, 0.0126540, 0.0130824, 0.0137742, 0.0144114, 0.0147867, 0.0150287", \
                            "0.0123354, 0.0125237, 0.0129424, 0.0136371, 0.0142938, 0.0146651, 0.0148900", \
                            "0.0120866, 0.0122627, 0.0126463, 0.0132936, 0.0139745, 0.0143773, 0.0145930", \
                            "0.0114927, 0.0116308, 0.0119378, 0.0124973, 0.0132316, 0.0137948, 0.0140814", \
                            "0.0106811, 0.0107864, 0.0110338, 0.0115107, 0.0122449, 0.0130002, 0.0134781", \
                            "0.0102609, 0.0103404, 0.0105279, 0.0109074, 0.0115508, 0.0123582, 0.0130366", \
                            "0.0107714, 0.0108209, 0.0109458, 0.0112259, 0.0117548, 0.0125220, 0.0133169");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("energy_7x7") {
                    values ("0.0277437, 0.0279280, 0.0283170, 0.0288768, 0.0293396, 0.0296107, 0.0297908", \
                            "0.0274501, 0.0276279, 0.0280075, 0.0285603, 0.0290164, 0.0292770, 0.0294493", \
                            "0.0270454, 0.0272143, 0.0275766, 0.0281138, 0.0285611, 0.0288028, 0.0289544", \
                            "0.0266301, 0.0267852, 0.0271136, 0.0276204, 0.0280825, 0.0283432, 0.0284865", \
                            "0.0262674, 0.0263953, 0.0266746, 0.0271520, 0.0276868, 0.0280485, 0.0282453", \
                            "0.0261745, 0.0262678, 0.0264905, 0.0269201, 0.0275076, 0.0280122, 0.0283177", \
                            "0.0270174, 0.0270739, 0.0272242, 0.0275695, 0.0281202, 0.0287145, 0.0291288");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    values ("0.0110021, 0.0111872, 0.0115937, 0.0122461, 0.0128942, 0.0133450, 0.0136483", \
                            "0.0108176, 0.0109988, 0.0113946, 0.0120332, 0.0126671, 0.0130967, 0.0133835", \
                            "0.0106316, 0.0108034, 0.0111761, 0.0117890, 0.0124347, 0.0128750, 0.0131472", \
                            "0.0103031, 0.0104516, 0.0107738, 0.0113426, 0.0120395, 0.0125827, 0.0129111", \
                            "0.0098618, 0.0099795, 0.0102424, 0.0107397, 0.0114602, 0.0121554, 0.0126194", \
                            "0.0096019, 0.0096884, 0.0098876, 0.0102897, 0.0109506, 0.0117332, 0.0123586", \
                            "0.0099453, 0.0099971, 0.0101296, 0.0104253, 0.0109680, 0.0117351, 0.0124951");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("energy_7x7") {
                    values ("0.0276385, 0.0278172, 0.0281931, 0.0287505, 0.0292576, 0.0295881, 0.0298084", \
                            "0.0275149, 0.0276910, 0.0280642, 0.0286183, 0.0291171, 0.0294300, 0.0296274", \
                            "0.0273727, 0.0275456, 0.0279125, 0.0284624, 0.0289628, 0.0292727, 0.0294623", \
                            "0.0272288, 0.0273925, 0.0277413, 0.0282778, 0.0287875, 0.0291135, 0.0293097", \
                            "0.0270135, 0.0271569, 0.0274713, 0.0279937, 0.0285532, 0.0289441, 0.0291759", \
                            "0.0267409, 0.0268478, 0.0270998, 0.0275685, 0.0281769, 0.0286810, 0.0290029", \
                            "0.0270383, 0.0271026, 0.0272642, 0.0276217, 0.0281888, 0.0287697, 0.0291730");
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
