/* ==============================================================================
   furow_target__ss_100C_1v60.lib : written by char/liberty.tcl from ngspice runs
   ============================================================================== */

library ("furow_target__ss_100C_1v60") {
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
        area : 4.795200;
        cell_leakage_power : 5.4151;
        leakage_power () {
            when : "!A";
            value : 6.8422;
        }
        leakage_power () {
            when : "A";
            value : 3.9880;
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
            capacitance : 0.002425;
            rise_capacitance : 0.002425;
            fall_capacitance : 0.002425;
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
                    values ("0.036334, 0.045479, 0.069000, 0.130326, 0.293089, 0.726685, 1.881806", \
                            "0.041693, 0.050876, 0.074682, 0.136443, 0.299411, 0.733317, 1.888835", \
                            "0.055839, 0.064885, 0.088585, 0.150520, 0.313865, 0.746929, 1.902700", \
                            "0.088007, 0.098881, 0.122460, 0.184349, 0.347772, 0.782663, 1.940996", \
                            "0.141885, 0.160202, 0.196783, 0.263814, 0.427053, 0.861794, 2.017554", \
                            "0.229266, 0.260299, 0.322428, 0.431130, 0.611752, 1.045860, 2.205105", \
                            "0.371333, 0.422644, 0.527020, 0.711142, 1.002329, 1.473029, 2.631659");
                }
                rise_transition ("delay_7x7") {
                    values ("0.030765, 0.042752, 0.074777, 0.160266, 0.388798, 0.998507, 2.626246", \
                            "0.030753, 0.042761, 0.074798, 0.160326, 0.388797, 0.998759, 2.626231", \
                            "0.031144, 0.042756, 0.074787, 0.160278, 0.388759, 0.998376, 2.626427", \
                            "0.042706, 0.050941, 0.077258, 0.160350, 0.388603, 0.998915, 2.627565", \
                            "0.072635, 0.083549, 0.105840, 0.170162, 0.388794, 0.998718, 2.626246", \
                            "0.126345, 0.143455, 0.178153, 0.240750, 0.411864, 0.998445, 2.627279", \
                            "0.217899, 0.248378, 0.306299, 0.405778, 0.572705, 1.041860, 2.628189");
                }
                cell_fall ("delay_7x7") {
                    values ("0.020503, 0.024806, 0.035948, 0.065216, 0.143036, 0.350643, 0.904674", \
                            "0.025618, 0.030013, 0.041301, 0.070663, 0.148528, 0.356202, 0.909948", \
                            "0.037001, 0.042296, 0.053823, 0.083372, 0.161317, 0.368950, 0.923340", \
                            "0.053868, 0.062482, 0.080159, 0.112908, 0.190910, 0.398527, 0.952574", \
                            "0.076431, 0.090528, 0.119378, 0.171496, 0.259735, 0.467258, 1.020981", \
                            "0.101240, 0.124796, 0.172209, 0.257260, 0.396985, 0.626327, 1.179561", \
                            "0.112465, 0.151947, 0.231242, 0.372257, 0.600020, 0.955587, 1.546984");
                }
                fall_transition ("delay_7x7") {
                    values ("0.013836, 0.019264, 0.033852, 0.072684, 0.176513, 0.453537, 1.193717", \
                            "0.013832, 0.019281, 0.033834, 0.072748, 0.176593, 0.453552, 1.194214", \
                            "0.018514, 0.022407, 0.034838, 0.072720, 0.176581, 0.453829, 1.193378", \
                            "0.031019, 0.036339, 0.047660, 0.077509, 0.176650, 0.453854, 1.193765", \
                            "0.054243, 0.062056, 0.078894, 0.110724, 0.188618, 0.453649, 1.194508", \
                            "0.097254, 0.109829, 0.135369, 0.182891, 0.266495, 0.477669, 1.193925", \
                            "0.176409, 0.197792, 0.239230, 0.311624, 0.437233, 0.649990, 1.234595");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    values ("0.0058901, 0.0059657, 0.0060569, 0.0061254, 0.0061609, 0.0061762, 0.0061821", \
                            "0.0057142, 0.0058004, 0.0059308, 0.0060543, 0.0061289, 0.0061633, 0.0061773", \
                            "0.0055599, 0.0056285, 0.0057580, 0.0059278, 0.0060630, 0.0061348, 0.0061661", \
                            "0.0054683, 0.0055097, 0.0055989, 0.0057570, 0.0059436, 0.0060759, 0.0061413", \
                            "0.0054607, 0.0054759, 0.0055169, 0.0056118, 0.0057810, 0.0059676, 0.0060896", \
                            "0.0055998, 0.0055870, 0.0055732, 0.0055833, 0.0056591, 0.0058217, 0.0059960", \
                            "0.0060875, 0.0060326, 0.0059392, 0.0058236, 0.0057374, 0.0057501, 0.0058805");
                }
                fall_power ("energy_7x7") {
                    values ("-0.0001771, -0.0001288, -0.0000774, -0.0000438, -0.0000281, -0.0000217, -0.0000191", \
                            "-0.0003261, -0.0002487, -0.0001520, -0.0000797, -0.0000429, -0.0000274, -0.0000212", \
                            "-0.0005225, -0.0004297, -0.0002869, -0.0001535, -0.0000754, -0.0000403, -0.0000262", \
                            "-0.0006976, -0.0006229, -0.0004759, -0.0002864, -0.0001421, -0.0000684, -0.0000372", \
                            "-0.0007679, -0.0007321, -0.0006390, -0.0004631, -0.0002602, -0.0001243, -0.0000603", \
                            "-0.0006574, -0.0006621, -0.0006498, -0.0005750, -0.0004040, -0.0002173, -0.0001023", \
                            "-0.0001479, -0.0002082, -0.0003043, -0.0003987, -0.0004081, -0.0002930, -0.0001551");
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
        cell_leakage_power : 11.6447;
        leakage_power () {
            when : "!A&!B&!Z";
            value : 9.3002;
        }
        leakage_power () {
            when : "A&B&Z";
            value : 9.7488;
        }
        leakage_power () {
            when : "A&!B&!Z";
            value : 15.1676;
        }
        leakage_power () {
            when : "!A&B&!Z";
            value : 14.7221;
        }
        leakage_power () {
            when : "!A&B&Z";
            value : 10.8103;
        }
        leakage_power () {
            when : "A&!B&Z";
            value : 10.1192;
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
            capacitance : 0.004728;
            rise_capacitance : 0.004719;
            fall_capacitance : 0.004738;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!B&!Z";
                rise_power ("energy_7") {
                    values ("-0.0054397, -0.0054393, -0.0054392, -0.0054386, -0.0054380, -0.0054367, -0.0054343");
                }
                fall_power ("energy_7") {
                    values ("0.0063338, 0.0063277, 0.0063235, 0.0063198, 0.0063185, 0.0063177, 0.0063177");
                }
            }
            internal_power () {
                when : "B&Z";
                rise_power ("energy_7") {
                    values ("-0.0042634, -0.0042912, -0.0043256, -0.0043570, -0.0043794, -0.0043941, -0.0044035");
                }
                fall_power ("energy_7") {
                    values ("0.0053378, 0.0053379, 0.0053381, 0.0053386, 0.0053395, 0.0053413, 0.0053447");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004231;
            rise_capacitance : 0.004226;
            fall_capacitance : 0.004235;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!A&!Z";
                rise_power ("energy_7") {
                    values ("-0.0054317, -0.0054317, -0.0054318, -0.0054317, -0.0054317, -0.0054317, -0.0054316");
                }
                fall_power ("energy_7") {
                    values ("0.0054905, 0.0054635, 0.0054546, 0.0054506, 0.0054486, 0.0054471, 0.0054459");
                }
            }
            internal_power () {
                when : "A&Z";
                rise_power ("energy_7") {
                    values ("-0.0050317, -0.0051237, -0.0052087, -0.0052676, -0.0053061, -0.0053323, -0.0053514");
                }
                fall_power ("energy_7") {
                    values ("0.0054371, 0.0054369, 0.0054371, 0.0054371, 0.0054370, 0.0054371, 0.0054372");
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
                    values ("0.189691, 0.200299, 0.226918, 0.292646, 0.458650, 0.893762, 2.050646", \
                            "0.194559, 0.205168, 0.231789, 0.297570, 0.463759, 0.898743, 2.055104", \
                            "0.205755, 0.216329, 0.242904, 0.308700, 0.475021, 0.909899, 2.066272", \
                            "0.231532, 0.242026, 0.268345, 0.333884, 0.500428, 0.935690, 2.092424", \
                            "0.289822, 0.300179, 0.326161, 0.391332, 0.558195, 0.994624, 2.151602", \
                            "0.387491, 0.398083, 0.424431, 0.489975, 0.657326, 1.094543, 2.252768", \
                            "0.524571, 0.535777, 0.562934, 0.628557, 0.795172, 1.233532, 2.392943");
                }
                rise_transition ("delay_7x7") {
                    values ("0.068489, 0.079877, 0.110590, 0.194287, 0.421356, 1.030322, 2.655982", \
                            "0.068442, 0.079838, 0.110612, 0.194140, 0.421264, 1.030261, 2.657249", \
                            "0.068464, 0.079870, 0.110536, 0.194137, 0.421191, 1.030127, 2.655705", \
                            "0.068462, 0.079904, 0.110638, 0.194205, 0.421141, 1.029609, 2.656422", \
                            "0.069063, 0.080372, 0.110897, 0.194357, 0.421159, 1.029712, 2.655597", \
                            "0.073585, 0.084546, 0.114457, 0.196922, 0.422231, 1.029837, 2.655974", \
                            "0.084515, 0.094438, 0.121969, 0.201098, 0.424570, 1.032089, 2.656140");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                sdf_cond : "!B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.268153, 0.276235, 0.295026, 0.335646, 0.423969, 0.636432, 1.192205", \
                            "0.271794, 0.279873, 0.298683, 0.339361, 0.427718, 0.640127, 1.195808", \
                            "0.281471, 0.289522, 0.308287, 0.348950, 0.437299, 0.649725, 1.205303", \
                            "0.307523, 0.315497, 0.334152, 0.374710, 0.463108, 0.675587, 1.231163", \
                            "0.374836, 0.382753, 0.401225, 0.441641, 0.530146, 0.742705, 1.298328", \
                            "0.533029, 0.541121, 0.560010, 0.600992, 0.690145, 0.903293, 1.459174", \
                            "0.809602, 0.819030, 0.840176, 0.884442, 0.977600, 1.194410, 1.751202");
                }
                fall_transition ("delay_7x7") {
                    values ("0.058145, 0.063870, 0.078559, 0.116169, 0.214201, 0.483684, 1.221122", \
                            "0.058100, 0.063816, 0.078516, 0.116092, 0.214217, 0.483517, 1.220985", \
                            "0.058137, 0.063816, 0.078531, 0.116100, 0.214149, 0.483553, 1.220906", \
                            "0.058128, 0.063833, 0.078479, 0.116074, 0.214266, 0.483621, 1.220143", \
                            "0.058202, 0.063938, 0.078739, 0.116221, 0.214322, 0.483531, 1.220837", \
                            "0.062083, 0.067599, 0.081859, 0.118390, 0.215163, 0.483773, 1.220846", \
                            "0.082464, 0.087045, 0.099219, 0.132615, 0.226037, 0.490433, 1.222378");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    values ("0.184527, 0.195118, 0.221656, 0.287337, 0.453730, 0.889205, 2.046394", \
                            "0.189633, 0.200209, 0.226745, 0.292434, 0.458832, 0.894365, 2.051417", \
                            "0.200304, 0.210871, 0.237403, 0.303103, 0.469550, 0.904993, 2.061885", \
                            "0.223370, 0.233882, 0.260228, 0.325830, 0.492457, 0.928178, 2.085379", \
                            "0.273919, 0.284334, 0.310515, 0.375891, 0.542859, 0.979231, 2.137197", \
                            "0.364506, 0.375289, 0.401965, 0.467690, 0.634808, 1.071873, 2.230455", \
                            "0.500064, 0.511680, 0.539716, 0.606578, 0.773814, 1.211532, 2.370582");
                }
                rise_transition ("delay_7x7") {
                    values ("0.068481, 0.079849, 0.110599, 0.194228, 0.421355, 1.030280, 2.657212", \
                            "0.068465, 0.079866, 0.110589, 0.194240, 0.421267, 1.029880, 2.655661", \
                            "0.068436, 0.079871, 0.110608, 0.194154, 0.421151, 1.030111, 2.655563", \
                            "0.068512, 0.079898, 0.110564, 0.194222, 0.421131, 1.029839, 2.656150", \
                            "0.069073, 0.080384, 0.110926, 0.194311, 0.421080, 1.029506, 2.656202", \
                            "0.073652, 0.084652, 0.114409, 0.196438, 0.421657, 1.029757, 2.655909", \
                            "0.083420, 0.093891, 0.122135, 0.201378, 0.423878, 1.030578, 2.655917");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                sdf_cond : "!A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_7x7") {
                    values ("0.268139, 0.276181, 0.294953, 0.335731, 0.424510, 0.637564, 1.193722", \
                            "0.273570, 0.281621, 0.300404, 0.341179, 0.429955, 0.643009, 1.199077", \
                            "0.287063, 0.295095, 0.313895, 0.354704, 0.443534, 0.656597, 1.212702", \
                            "0.316461, 0.324511, 0.343284, 0.384108, 0.473040, 0.686236, 1.242446", \
                            "0.381010, 0.389012, 0.407704, 0.448564, 0.537639, 0.750988, 1.307289", \
                            "0.521491, 0.529720, 0.548954, 0.590562, 0.680419, 0.894340, 1.451112", \
                            "0.776624, 0.786100, 0.807883, 0.854113, 0.949869, 1.167421, 1.724582");
                }
                fall_transition ("delay_7x7") {
                    values ("0.058126, 0.063830, 0.078502, 0.116116, 0.214196, 0.483430, 1.220974", \
                            "0.058116, 0.063817, 0.078493, 0.116065, 0.214044, 0.483607, 1.220843", \
                            "0.058114, 0.063826, 0.078492, 0.116044, 0.214216, 0.483598, 1.220728", \
                            "0.058129, 0.063818, 0.078542, 0.116090, 0.214178, 0.483598, 1.220865", \
                            "0.058185, 0.063920, 0.078598, 0.116149, 0.214262, 0.483595, 1.220849", \
                            "0.061677, 0.067255, 0.081630, 0.118314, 0.215177, 0.483801, 1.219985", \
                            "0.075635, 0.081260, 0.095855, 0.132235, 0.226514, 0.488838, 1.221697");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    values ("0.0106556, 0.0107931, 0.0110941, 0.0115742, 0.0120068, 0.0122679, 0.0124564", \
                            "0.0105937, 0.0107320, 0.0110340, 0.0115273, 0.0119751, 0.0122307, 0.0124074", \
                            "0.0104545, 0.0105899, 0.0108869, 0.0113813, 0.0118551, 0.0121142, 0.0122745", \
                            "0.0101732, 0.0102948, 0.0105571, 0.0110043, 0.0115083, 0.0118253, 0.0119936", \
                            "0.0095691, 0.0096655, 0.0098763, 0.0102683, 0.0108138, 0.0112839, 0.0115454", \
                            "0.0089934, 0.0090689, 0.0092383, 0.0095701, 0.0100897, 0.0106712, 0.0110929", \
                            "0.0088574, 0.0089172, 0.0090447, 0.0093121, 0.0097613, 0.0103517, 0.0108980");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("energy_7x7") {
                    values ("0.0227113, 0.0228444, 0.0231251, 0.0235299, 0.0238608, 0.0240582, 0.0242019", \
                            "0.0225746, 0.0227079, 0.0229896, 0.0233996, 0.0237310, 0.0239206, 0.0240582", \
                            "0.0223403, 0.0224705, 0.0227479, 0.0231579, 0.0234890, 0.0236685, 0.0237934", \
                            "0.0220265, 0.0221499, 0.0224124, 0.0228100, 0.0231470, 0.0233224, 0.0234326", \
                            "0.0217129, 0.0218204, 0.0220474, 0.0224114, 0.0227755, 0.0229922, 0.0231115", \
                            "0.0213895, 0.0214745, 0.0216669, 0.0220102, 0.0224401, 0.0227764, 0.0229645", \
                            "0.0214131, 0.0214780, 0.0216268, 0.0219235, 0.0223611, 0.0227955, 0.0230776");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    values ("0.0095930, 0.0097278, 0.0100186, 0.0104835, 0.0109492, 0.0112843, 0.0115278", \
                            "0.0094599, 0.0095931, 0.0098832, 0.0103504, 0.0108149, 0.0111433, 0.0113798", \
                            "0.0093182, 0.0094508, 0.0097360, 0.0101994, 0.0106668, 0.0109884, 0.0112131", \
                            "0.0091524, 0.0092743, 0.0095366, 0.0099776, 0.0104646, 0.0108163, 0.0110474", \
                            "0.0088527, 0.0089572, 0.0091843, 0.0095932, 0.0101204, 0.0105633, 0.0108506", \
                            "0.0085319, 0.0086156, 0.0088008, 0.0091531, 0.0096805, 0.0102256, 0.0106236", \
                            "0.0083962, 0.0084595, 0.0086020, 0.0088864, 0.0093538, 0.0099414, 0.0104542");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("energy_7x7") {
                    values ("0.0225583, 0.0226882, 0.0229636, 0.0233795, 0.0237678, 0.0240340, 0.0242257", \
                            "0.0224642, 0.0225933, 0.0228671, 0.0232793, 0.0236581, 0.0239083, 0.0240847", \
                            "0.0223674, 0.0224950, 0.0227669, 0.0231791, 0.0235560, 0.0237976, 0.0239599", \
                            "0.0222591, 0.0223844, 0.0226498, 0.0230553, 0.0234352, 0.0236780, 0.0238353", \
                            "0.0221327, 0.0222469, 0.0224925, 0.0228850, 0.0232822, 0.0235505, 0.0237188", \
                            "0.0218890, 0.0219872, 0.0222035, 0.0225816, 0.0230306, 0.0233785, 0.0235989", \
                            "0.0217025, 0.0217753, 0.0219443, 0.0222696, 0.0227284, 0.0231616, 0.0234561");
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
