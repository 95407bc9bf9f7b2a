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
                    values ("0.025652, 0.032372, 0.049614, 0.094227, 0.211995, 0.524988, 1.361252", \
                            "0.030932, 0.037556, 0.054815, 0.099695, 0.217609, 0.531163, 1.368288", \
                            "0.044708, 0.051081, 0.068034, 0.112885, 0.230891, 0.544660, 1.382146", \
                            "0.069443, 0.079483, 0.100135, 0.144567, 0.262892, 0.576527, 1.414057", \
                            "0.109777, 0.125936, 0.158826, 0.218446, 0.336846, 0.651124, 1.487875", \
                            "0.177289, 0.202637, 0.255207, 0.350439, 0.508886, 0.822654, 1.659939", \
                            "0.298232, 0.336050, 0.416579, 0.567313, 0.820043, 1.222997, 2.057436");
                }
                rise_transition ("delay_7x7") {
                    values ("0.021189, 0.029960, 0.053405, 0.115995, 0.283255, 0.729563, 1.922092", \
                            "0.021192, 0.029960, 0.053413, 0.115998, 0.283169, 0.729796, 1.921498", \
                            "0.024364, 0.031603, 0.053431, 0.116002, 0.283265, 0.729377, 1.922050", \
                            "0.038502, 0.045399, 0.061712, 0.116992, 0.283213, 0.729393, 1.921147", \
                            "0.063389, 0.073553, 0.094681, 0.138688, 0.285449, 0.729433, 1.922153", \
                            "0.104405, 0.121356, 0.154939, 0.215210, 0.333717, 0.732522, 1.922126", \
                            "0.171510, 0.198340, 0.253617, 0.351967, 0.511175, 0.831598, 1.922687");
                }
                cell_fall ("delay_7x7") {
                    values ("0.014013, 0.016888, 0.024271, 0.043566, 0.094744, 0.231245, 0.595535", \
                            "0.018614, 0.021570, 0.029027, 0.048409, 0.099658, 0.236133, 0.600593", \
                            "0.025392, 0.030138, 0.039945, 0.059731, 0.110998, 0.247514, 0.611793", \
                            "0.032968, 0.040532, 0.056065, 0.084531, 0.137436, 0.273800, 0.638213", \
                            "0.037926, 0.050052, 0.074704, 0.119751, 0.195505, 0.335042, 0.698766", \
                            "0.029688, 0.048869, 0.088332, 0.159883, 0.279464, 0.472919, 0.840198", \
                            "-0.018743, 0.011164, 0.073414, 0.187113, 0.377430, 0.681500, 1.166023");
                }
                fall_transition ("delay_7x7") {
                    values ("0.008481, 0.012011, 0.021442, 0.046639, 0.113898, 0.293749, 0.773400", \
                            "0.009764, 0.012702, 0.021459, 0.046619, 0.113943, 0.293614, 0.773266", \
                            "0.015846, 0.018959, 0.025813, 0.047467, 0.113935, 0.293578, 0.773774", \
                            "0.026740, 0.031429, 0.041084, 0.059860, 0.116237, 0.293615, 0.773256", \
                            "0.046279, 0.053514, 0.068215, 0.095517, 0.144972, 0.297477, 0.773634", \
                            "0.081177, 0.092555, 0.115797, 0.157536, 0.229693, 0.359343, 0.777831", \
                            "0.145182, 0.163282, 0.199971, 0.265724, 0.376038, 0.559706, 0.902784");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    values ("0.0069910, 0.0071183, 0.0072944, 0.0074450, 0.0075296, 0.0075672, 0.0075822", \
                            "0.0067695, 0.0068761, 0.0070671, 0.0072926, 0.0074542, 0.0075355, 0.0075698", \
                            "0.0066291, 0.0066952, 0.0068349, 0.0070680, 0.0073122, 0.0074687, 0.0075424", \
                            "0.0066012, 0.0066278, 0.0066967, 0.0068499, 0.0070997, 0.0073409, 0.0074842", \
                            "0.0067503, 0.0067382, 0.0067307, 0.0067675, 0.0069059, 0.0071500, 0.0073736", \
                            "0.0073117, 0.0072432, 0.0071322, 0.0070033, 0.0069333, 0.0070088, 0.0072183", \
                            "0.0089400, 0.0087546, 0.0084506, 0.0080434, 0.0075995, 0.0072693, 0.0071895");
                }
                fall_power ("energy_7x7") {
                    values ("-0.0004126, -0.0003286, -0.0002347, -0.0001710, -0.0001405, -0.0001280, -0.0001231", \
                            "-0.0006397, -0.0005240, -0.0003661, -0.0002373, -0.0001684, -0.0001389, -0.0001273", \
                            "-0.0008855, -0.0007727, -0.0005759, -0.0003656, -0.0002278, -0.0001630, -0.0001366", \
                            "-0.0010354, -0.0009660, -0.0008120, -0.0005657, -0.0003411, -0.0002131, -0.0001566", \
                            "-0.0009766, -0.0009671, -0.0009162, -0.0007590, -0.0005078, -0.0003029, -0.0001946", \
                            "-0.0004647, -0.0005400, -0.0006405, -0.0006958, -0.0006094, -0.0004086, -0.0002485", \
                            "0.0011970, 0.0009804, 0.0006116, 0.0001589, -0.0001961, -0.0003131, -0.0002462");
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
            capacitance : 0.004616;
            rise_capacitance : 0.004606;
            fall_capacitance : 0.004626;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!B&!Z";
                rise_power ("energy_7") {
                    values ("-0.0068731, -0.0068731, -0.0068728, -0.0068728, -0.0068721, -0.0068712, -0.0068696");
                }
                fall_power ("energy_7") {
                    values ("0.0079410, 0.0079340, 0.0079288, 0.0079255, 0.0079237, 0.0079223, 0.0079217");
                }
            }
            internal_power () {
                when : "B&Z";
                rise_power ("energy_7") {
                    values ("-0.0052161, -0.0052594, -0.0053019, -0.0053349, -0.0053573, -0.0053723, -0.0053824");
                }
                fall_power ("energy_7") {
                    values ("0.0064840, 0.0064841, 0.0064843, 0.0064847, 0.0064854, 0.0064867, 0.0064894");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004178;
            rise_capacitance : 0.004178;
            fall_capacitance : 0.004179;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!A&!Z";
                rise_power ("energy_7") {
                    values ("-0.0068371, -0.0068370, -0.0068369, -0.0068368, -0.0068368, -0.0068368, -0.0068368");
                }
                fall_power ("energy_7") {
                    values ("0.0068880, 0.0068689, 0.0068628, 0.0068596, 0.0068574, 0.0068556, 0.0068542");
                }
            }
            internal_power () {
                when : "A&Z";
                rise_power ("energy_7") {
                    values ("-0.0063534, -0.0065039, -0.0065976, -0.0066547, -0.0066918, -0.0067179, -0.0067374");
                }
                fall_power ("energy_7") {
                    values ("0.0068339, 0.0068337, 0.0068339, 0.0068340, 0.0068340, 0.0068342, 0.0068342");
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
                    values ("0.114030, 0.121488, 0.140362, 0.187607, 0.307541, 0.621727, 1.457505", \
                            "0.118438, 0.125881, 0.144747, 0.191996, 0.312013, 0.626204, 1.461790", \
                            "0.128504, 0.135920, 0.154680, 0.201810, 0.321943, 0.636232, 1.471776", \
                            "0.151478, 0.158761, 0.177224, 0.224021, 0.344460, 0.659370, 1.495062", \
                            "0.190894, 0.198227, 0.216718, 0.263591, 0.383885, 0.699637, 1.536150", \
                            "0.239954, 0.247411, 0.265922, 0.312258, 0.432541, 0.748940, 1.586284", \
                            "0.282735, 0.291076, 0.310716, 0.357168, 0.476264, 0.792103, 1.630597");
                }
                rise_transition ("delay_7x7") {
                    values ("0.044956, 0.053260, 0.075862, 0.137451, 0.304061, 0.749783, 1.940583", \
                            "0.044950, 0.053270, 0.075834, 0.137407, 0.303941, 0.749728, 1.939893", \
                            "0.044938, 0.053256, 0.075848, 0.137397, 0.303873, 0.749708, 1.940192", \
                            "0.045076, 0.053389, 0.075943, 0.137448, 0.303933, 0.749498, 1.940391", \
                            "0.046902, 0.055051, 0.077370, 0.138333, 0.304026, 0.749313, 1.939607", \
                            "0.051309, 0.058837, 0.079921, 0.139624, 0.305202, 0.750335, 1.940026", \
                            "0.063607, 0.069980, 0.088183, 0.143625, 0.306023, 0.751169, 1.941016");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                sdf_cond : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.170412, 0.175929, 0.188682, 0.215997, 0.274681, 0.414673, 0.780127", \
                            "0.173377, 0.178873, 0.191615, 0.218941, 0.277631, 0.417614, 0.782992", \
                            "0.182559, 0.188009, 0.200669, 0.227937, 0.286611, 0.426595, 0.791940", \
                            "0.208619, 0.214014, 0.226581, 0.253730, 0.312397, 0.452408, 0.817773", \
                            "0.274944, 0.280307, 0.292809, 0.319974, 0.378871, 0.519049, 0.884512", \
                            "0.405016, 0.410965, 0.424483, 0.453079, 0.513893, 0.655644, 1.021120", \
                            "0.614793, 0.622382, 0.639290, 0.672709, 0.736998, 0.880287, 1.248117");
                }
                fall_transition ("delay_7x7") {
                    values ("0.037533, 0.041209, 0.050700, 0.075024, 0.138502, 0.312686, 0.790252", \
                            "0.037538, 0.041174, 0.050686, 0.074998, 0.138447, 0.312474, 0.790186", \
                            "0.037539, 0.041187, 0.050687, 0.074963, 0.138447, 0.312563, 0.790296", \
                            "0.037528, 0.041226, 0.050756, 0.075044, 0.138449, 0.312527, 0.789899", \
                            "0.037910, 0.041587, 0.051101, 0.075317, 0.138583, 0.312579, 0.790119", \
                            "0.047563, 0.050619, 0.058913, 0.081457, 0.143291, 0.314690, 0.790474", \
                            "0.066948, 0.070267, 0.078309, 0.097865, 0.153241, 0.320061, 0.794183");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.111052, 0.118501, 0.137332, 0.184456, 0.304453, 0.618985, 1.454938", \
                            "0.115258, 0.122711, 0.141519, 0.188643, 0.308694, 0.623149, 1.458776", \
                            "0.124160, 0.131589, 0.150339, 0.197384, 0.317490, 0.632052, 1.467833", \
                            "0.143622, 0.150958, 0.169515, 0.216357, 0.336712, 0.651749, 1.487873", \
                            "0.179077, 0.186454, 0.205049, 0.251823, 0.372194, 0.687836, 1.524550", \
                            "0.226937, 0.234625, 0.253557, 0.300320, 0.420614, 0.736676, 1.573945", \
                            "0.271206, 0.279849, 0.300218, 0.347857, 0.467650, 0.783441, 1.621114");
                }
                rise_transition ("delay_7x7") {
                    values ("0.044923, 0.053267, 0.075830, 0.137412, 0.303904, 0.749659, 1.940015", \
                            "0.044947, 0.053277, 0.075788, 0.137390, 0.303850, 0.749773, 1.940335", \
                            "0.044962, 0.053274, 0.075809, 0.137331, 0.303844, 0.749538, 1.940233", \
                            "0.045074, 0.053344, 0.075912, 0.137390, 0.303802, 0.749302, 1.939952", \
                            "0.046813, 0.054948, 0.077094, 0.137974, 0.303872, 0.749337, 1.939819", \
                            "0.051126, 0.058866, 0.080063, 0.139563, 0.304596, 0.749615, 1.940008", \
                            "0.062209, 0.069068, 0.088133, 0.143999, 0.305871, 0.750555, 1.940684");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                sdf_cond : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.170622, 0.176089, 0.188772, 0.216094, 0.274960, 0.415190, 0.780833", \
                            "0.175817, 0.181286, 0.193977, 0.221306, 0.280177, 0.420425, 0.786043", \
                            "0.188029, 0.193483, 0.206165, 0.233499, 0.292401, 0.432690, 0.798296", \
                            "0.214917, 0.220354, 0.232997, 0.260329, 0.319292, 0.459624, 0.825342", \
                            "0.275203, 0.280622, 0.293276, 0.320675, 0.379845, 0.520372, 0.886192", \
                            "0.391736, 0.397693, 0.411456, 0.440753, 0.502156, 0.643936, 1.009927", \
                            "0.593701, 0.600811, 0.617040, 0.650584, 0.717206, 0.862339, 1.229120");
                }
                fall_transition ("delay_7x7") {
                    values ("0.037526, 0.041167, 0.050689, 0.074996, 0.138425, 0.312570, 0.790006", \
                            "0.037526, 0.041190, 0.050703, 0.074959, 0.138403, 0.312545, 0.789942", \
                            "0.037541, 0.041180, 0.050688, 0.074969, 0.138430, 0.312522, 0.790176", \
                            "0.037519, 0.041204, 0.050726, 0.075033, 0.138413, 0.312645, 0.789919", \
                            "0.037942, 0.041610, 0.051067, 0.075240, 0.138529, 0.312556, 0.790249", \
                            "0.044271, 0.047879, 0.057188, 0.080843, 0.142452, 0.313982, 0.789919", \
                            "0.058551, 0.062245, 0.071556, 0.094612, 0.153761, 0.320009, 0.792087");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    values ("0.0125251, 0.0127133, 0.0131291, 0.0138059, 0.0144273, 0.0147935, 0.0150312", \
                            "0.0123768, 0.0125636, 0.0129768, 0.0136621, 0.0143081, 0.0146717, 0.0148919", \
                            "0.0121002, 0.0122766, 0.0126591, 0.0133046, 0.0139828, 0.0143815, 0.0145954", \
                            "0.0114938, 0.0116325, 0.0119390, 0.0124991, 0.0132324, 0.0137954, 0.0140818", \
                            "0.0106813, 0.0107867, 0.0110337, 0.0115114, 0.0122454, 0.0130004, 0.0134785", \
                            "0.0102609, 0.0103401, 0.0105254, 0.0109066, 0.0115499, 0.0123585, 0.0130368", \
                            "0.0107688, 0.0108223, 0.0109492, 0.0112325, 0.0117557, 0.0125211, 0.0133167");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("energy_7x7") {
                    values ("0.0278030, 0.0279814, 0.0283597, 0.0289046, 0.0293553, 0.0296178, 0.0297922", \
                            "0.0274751, 0.0276516, 0.0280277, 0.0285768, 0.0290274, 0.0292822, 0.0294509", \
                            "0.0270508, 0.0272194, 0.0275809, 0.0281172, 0.0285631, 0.0288051, 0.0289547", \
                            "0.0266310, 0.0267883, 0.0271143, 0.0276218, 0.0280844, 0.0283437, 0.0284865", \
                            "0.0262689, 0.0263972, 0.0266743, 0.0271528, 0.0276850, 0.0280484, 0.0282457", \
                            "0.0261754, 0.0262679, 0.0264906, 0.0269218, 0.0275074, 0.0280120, 0.0283213", \
                            "0.0270192, 0.0270733, 0.0272258, 0.0275685, 0.0281264, 0.0287168, 0.0291281");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    values ("0.0110433, 0.0112256, 0.0116263, 0.0122704, 0.0129086, 0.0133511, 0.0136507", \
                            "0.0108272, 0.0110074, 0.0114029, 0.0120402, 0.0126734, 0.0131010, 0.0133855", \
                            "0.0106310, 0.0108039, 0.0111766, 0.0117905, 0.0124357, 0.0128757, 0.0131479", \
                            "0.0103006, 0.0104496, 0.0107735, 0.0113436, 0.0120398, 0.0125830, 0.0129110", \
                            "0.0098537, 0.0099746, 0.0102388, 0.0107386, 0.0114603, 0.0121553, 0.0126195", \
                            "0.0095846, 0.0096744, 0.0098780, 0.0102854, 0.0109490, 0.0117327, 0.0123584", \
                            "0.0099074, 0.0099659, 0.0101087, 0.0104138, 0.0109627, 0.0117333, 0.0124947");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("energy_7x7") {
                    values ("0.0277012, 0.0278715, 0.0282339, 0.0287777, 0.0292721, 0.0295949, 0.0298108", \
                            "0.0275658, 0.0277361, 0.0280973, 0.0286381, 0.0291263, 0.0294335, 0.0296290", \
                            "0.0274194, 0.0275865, 0.0279424, 0.0284806, 0.0289706, 0.0292758, 0.0294632", \
                            "0.0272708, 0.0274295, 0.0277700, 0.0282951, 0.0287949, 0.0291166, 0.0293104", \
                            "0.0270476, 0.0271884, 0.0274970, 0.0280105, 0.0285609, 0.0289466, 0.0291767", \
                            "0.0267462, 0.0268562, 0.0271096, 0.0275784, 0.0281825, 0.0286833, 0.0290035", \
                            "0.0269936, 0.0270643, 0.0272415, 0.0276113, 0.0281868, 0.0287686, 0.0291731");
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
