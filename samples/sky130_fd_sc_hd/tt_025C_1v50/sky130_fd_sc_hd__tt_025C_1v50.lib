library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x7 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1260 transients in 1 model loads); ngspice-45 : Circuit level simulation program";
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (2160 transients in 2 model loads); ngspice-45 : Circuit level simulation program";
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1080 transients in 1 model loads); ngspice-45 : Circuit level simulation program";
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sampled at supplies 1.18, 1.32, 1.64, 1.98 V and temperatures -45, 40, 130 C; checks by bisection to 1 ps against a 10% clock-to-Q pushout (26571 transients); worst vector of each table (surveyed at the centre node): CLK/CLK/min_pulse_width/fall D&SCD&SCE; CLK/CLK/min_pulse_width/rise D&SCD&SCE; D/CLK/hold_rising/fall SCD&!SCE; D/CLK/hold_rising/rise SCD&!SCE; D/CLK/setup_rising/fall SCD&!SCE; D/CLK/setup_rising/rise SCD&!SCE; Q/CLK/rising_edge/0 !SCD&!SCE; Q/RESET_B/clear/0 D&SCD&!SCE; RESET_B/CLK/recovery_rising/rise D&SCD&SCE; RESET_B/CLK/removal_rising/rise D&SCD&SCE; RESET_B/RESET_B/min_pulse_width/fall D&SCD&SCE; SCD/CLK/hold_rising/fall !D&SCE; SCD/CLK/hold_rising/rise D&SCE; SCD/CLK/setup_rising/fall D&SCE; SCD/CLK/setup_rising/rise !D&SCE; SCE/CLK/hold_rising/fall !D&SCD; SCE/CLK/hold_rising/rise D&!SCD; SCE/CLK/setup_rising/fall !D&SCD; SCE/CLK/setup_rising/rise D&!SCD; ngspice-45 : Circuit level simulation program";
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_operating_conditions : "tt_025C_1v50";
    nom_voltage : 1.5000000000;
    nom_temperature : 25.0000000000;
    operating_conditions ("tt_025C_1v50") {
        voltage : 1.5000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.5000000000);
    voltage_map("LOWLVPWR", 1.5000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.5000000000);
    voltage_map("VPWR", 1.5000000000);
    voltage_map("VPWRIN", 1.5000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536000000;
        cell_footprint : "sky130_fd_sc_hd__buf";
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
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0018671545;
            rise_capacitance : 0.0020033801;
            fall_capacitance : 0.0017309289;
            max_transition : 1.5000000000;
        }
        pin ("X") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(A)";
            max_capacitance : 0.0759873864;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.10212, 0.109016, 0.123122, 0.152645, 0.220012, 0.385329, 0.803153", \
                        "0.107798, 0.114672, 0.128767, 0.158289, 0.225662, 0.390971, 0.808748", \
                        "0.122624, 0.129471, 0.143542, 0.173069, 0.240466, 0.405775, 0.823562", \
                        "0.159478, 0.166313, 0.180378, 0.209909, 0.277333, 0.442677, 0.860489", \
                        "0.240184, 0.247216, 0.261749, 0.29188, 0.35979, 0.525254, 0.943065", \
                        "0.399449, 0.4082, 0.42515, 0.458032, 0.528065, 0.693625, 1.11123", \
                        "0.673394, 0.685717, 0.708402, 0.747567, 0.822896, 0.990637, 1.40859");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0755974, 0.0874061, 0.115627, 0.184277, 0.354862, 0.784585, 1.8702", \
                        "0.0812082, 0.0929558, 0.121167, 0.189902, 0.360607, 0.790305, 1.8759", \
                        "0.0945599, 0.106164, 0.134286, 0.203135, 0.374159, 0.803991, 1.8896", \
                        "0.122725, 0.134274, 0.162307, 0.231186, 0.402582, 0.832812, 1.91852", \
                        "0.171838, 0.183603, 0.21172, 0.280542, 0.452191, 0.882857, 1.96873", \
                        "0.247351, 0.259628, 0.288253, 0.357487, 0.529306, 0.96008, 2.0463", \
                        "0.361396, 0.375998, 0.40623, 0.476035, 0.646665, 1.07793, 2.1645");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0223207, 0.0278576, 0.041028, 0.0735452, 0.157272, 0.375406, 0.93088", \
                        "0.0223187, 0.0278621, 0.0410442, 0.0735563, 0.157273, 0.375412, 0.930739", \
                        "0.0223379, 0.0278868, 0.0410648, 0.0735698, 0.157301, 0.37541, 0.930921", \
                        "0.0223562, 0.0279032, 0.0410593, 0.0735492, 0.157296, 0.375414, 0.93112", \
                        "0.0240899, 0.0294697, 0.0423264, 0.0742268, 0.157326, 0.375411, 0.931111", \
                        "0.0334812, 0.0386521, 0.0508702, 0.0812586, 0.161246, 0.375833, 0.93113", \
                        "0.0527631, 0.0586787, 0.0707867, 0.098842, 0.172522, 0.380594, 0.933328");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0349063, 0.0495237, 0.0867782, 0.181271, 0.420233, 1.02388, 2.54887", \
                        "0.0349131, 0.0495254, 0.0867706, 0.181263, 0.420242, 1.0239, 2.54879", \
                        "0.0349244, 0.049533, 0.0867693, 0.181255, 0.420243, 1.0239, 2.54884", \
                        "0.0353384, 0.0498427, 0.0869268, 0.181264, 0.4202, 1.02386, 2.54885", \
                        "0.037405, 0.0514269, 0.0878404, 0.181546, 0.420185, 1.02382, 2.54883", \
                        "0.0421593, 0.0551308, 0.0903192, 0.182679, 0.421181, 1.02395, 2.54886", \
                        "0.0569336, 0.0676997, 0.0983044, 0.185327, 0.421044, 1.02577, 2.54947");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 11.2608000000;
        cell_footprint : "sky130_fd_sc_hd__inv";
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
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0160495947;
            rise_capacitance : 0.0170275810;
            fall_capacitance : 0.0150716085;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(!A)";
            max_capacitance : 0.7643665325;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.013651, 0.0144334, 0.0170968, 0.0259086, 0.0562211, 0.1638, 0.547512", \
                        "0.0193439, 0.0202363, 0.022892, 0.0316606, 0.0620611, 0.169661, 0.553466", \
                        "0.0285216, 0.0298848, 0.034052, 0.0452206, 0.0757502, 0.183277, 0.567063", \
                        "0.0422623, 0.0446081, 0.051783, 0.0695639, 0.107071, 0.214948, 0.598528", \
                        "0.0609773, 0.0648324, 0.076677, 0.106682, 0.167559, 0.288164, 0.673361", \
                        "0.0832251, 0.0902179, 0.111159, 0.161914, 0.263075, 0.443995, 0.849552", \
                        "0.0883504, 0.10151, 0.140705, 0.233807, 0.409465, 0.710628, 1.24023");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0264296, 0.0285934, 0.0359412, 0.0600995, 0.141891, 0.430262, 1.45829", \
                        "0.0326647, 0.034724, 0.0418629, 0.0659903, 0.148292, 0.43708, 1.46527", \
                        "0.0489175, 0.0509104, 0.0575222, 0.0811027, 0.163558, 0.4529, 1.48142", \
                        "0.0812518, 0.0842376, 0.0928896, 0.118536, 0.200021, 0.489726, 1.51873", \
                        "0.137187, 0.142541, 0.158887, 0.198488, 0.287021, 0.575541, 1.60494", \
                        "0.236753, 0.246203, 0.27458, 0.343734, 0.477754, 0.775323, 1.80616", \
                        "0.410993, 0.428127, 0.479413, 0.602743, 0.838771, 1.23861, 2.2869");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.00608206, 0.00694306, 0.0100789, 0.0212606, 0.06115, 0.203639, 0.712509", \
                        "0.00708034, 0.00774729, 0.0103709, 0.0210444, 0.0611564, 0.203574, 0.712316", \
                        "0.0115303, 0.0122993, 0.0149106, 0.0240943, 0.0612392, 0.203637, 0.712215", \
                        "0.0209545, 0.0222541, 0.0262226, 0.0362091, 0.0666377, 0.203843, 0.711364", \
                        "0.0391772, 0.0412337, 0.0474787, 0.063639, 0.0969055, 0.209917, 0.709369", \
                        "0.0763946, 0.079698, 0.0895434, 0.113918, 0.166851, 0.270237, 0.716661", \
                        "0.152532, 0.158376, 0.175217, 0.21417, 0.292807, 0.449797, 0.822579");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0172792, 0.0197718, 0.0286776, 0.0604784, 0.174017, 0.579281, 2.02623", \
                        "0.0170865, 0.0196158, 0.0286736, 0.0604858, 0.17402, 0.579279, 2.0263", \
                        "0.018911, 0.0210147, 0.0289126, 0.0604361, 0.174025, 0.579302, 2.02631", \
                        "0.0294277, 0.0311646, 0.0374079, 0.0630979, 0.173968, 0.579333, 2.02632", \
                        "0.0544198, 0.0574171, 0.0658931, 0.0875288, 0.178597, 0.579409, 2.02577", \
                        "0.101178, 0.105832, 0.119936, 0.155516, 0.229585, 0.582969, 2.02245", \
                        "0.194075, 0.202052, 0.225521, 0.281508, 0.395157, 0.664529, 2.0229");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536000000;
        cell_footprint : "sky130_fd_sc_hd__nand2";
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
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0019819375;
            rise_capacitance : 0.0019799279;
            fall_capacitance : 0.0019839471;
            max_transition : 1.5000000000;
        }
        pin ("B") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0020866527;
            rise_capacitance : 0.0021824195;
            fall_capacitance : 0.0019908860;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(!A) | (!B)";
            max_capacitance : 0.0941224417;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0299115, 0.0361387, 0.052167, 0.0938667, 0.203187, 0.490808, 1.24805", \
                        "0.0347618, 0.0410853, 0.0572724, 0.0991535, 0.208572, 0.496219, 1.25349", \
                        "0.0469167, 0.0535825, 0.0698393, 0.111586, 0.221079, 0.508821, 1.26613", \
                        "0.0688836, 0.0774467, 0.0973076, 0.141234, 0.250645, 0.538001, 1.29535", \
                        "0.100567, 0.11597, 0.146944, 0.20294, 0.319118, 0.605969, 1.36301", \
                        "0.144847, 0.169739, 0.219765, 0.310059, 0.463587, 0.762055, 1.52135", \
                        "0.191067, 0.234776, 0.320958, 0.470967, 0.712185, 1.11917, 1.89841");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0418933, 0.0516427, 0.0762405, 0.139452, 0.30428, 0.737368, 1.87744", \
                        "0.047631, 0.0574857, 0.0824115, 0.146086, 0.311263, 0.744476, 1.88462", \
                        "0.0627585, 0.0723948, 0.0973681, 0.161353, 0.327095, 0.760647, 1.90088", \
                        "0.0987559, 0.109221, 0.133867, 0.198153, 0.363611, 0.797824, 1.93832", \
                        "0.168746, 0.185268, 0.21652, 0.284892, 0.450326, 0.883757, 2.02469", \
                        "0.291538, 0.320177, 0.376687, 0.469227, 0.65224, 1.0831, 2.22458", \
                        "0.509964, 0.561096, 0.660145, 0.826693, 1.0849, 1.5475, 2.6944");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232176, 0.031147, 0.0519917, 0.106832, 0.251194, 0.631315, 1.6321", \
                        "0.0229939, 0.0310584, 0.0520048, 0.106853, 0.251211, 0.631308, 1.63211", \
                        "0.0254757, 0.0323273, 0.0521861, 0.10651, 0.251117, 0.631318, 1.63188", \
                        "0.0363032, 0.0424201, 0.0588092, 0.108043, 0.250399, 0.63114, 1.63178", \
                        "0.0614367, 0.0704704, 0.0883672, 0.131615, 0.252258, 0.630192, 1.63148", \
                        "0.108792, 0.122238, 0.150305, 0.200738, 0.315613, 0.629659, 1.62832", \
                        "0.202015, 0.222921, 0.264664, 0.341728, 0.478222, 0.767333, 1.64381");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0355204, 0.0481956, 0.0815808, 0.169489, 0.400942, 1.01036, 2.61509", \
                        "0.0355579, 0.0482115, 0.0815872, 0.16949, 0.400938, 1.01036, 2.61491", \
                        "0.0354016, 0.0481138, 0.0815145, 0.169269, 0.400922, 1.01033, 2.615", \
                        "0.0423731, 0.0521924, 0.082624, 0.16865, 0.400105, 1.01031, 2.61509", \
                        "0.0709937, 0.0792104, 0.102451, 0.174787, 0.397538, 1.01019, 2.61473", \
                        "0.129428, 0.144012, 0.170115, 0.232702, 0.412039, 1.00858, 2.61323", \
                        "0.241051, 0.263823, 0.309102, 0.385987, 0.560123, 1.02738, 2.60779");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0347606, 0.0409048, 0.0568374, 0.098468, 0.207758, 0.495367, 1.25261", \
                        "0.0403078, 0.0465259, 0.0625883, 0.104355, 0.213711, 0.501334, 1.25858", \
                        "0.0522942, 0.0586585, 0.0748347, 0.116596, 0.226016, 0.513711, 1.27101", \
                        "0.0749948, 0.0825123, 0.100608, 0.143924, 0.253655, 0.54119, 1.29854", \
                        "0.112594, 0.124586, 0.149921, 0.201252, 0.315986, 0.604255, 1.36166", \
                        "0.170432, 0.190201, 0.231334, 0.307418, 0.448455, 0.746475, 1.50781", \
                        "0.246151, 0.282649, 0.35554, 0.483217, 0.69295, 1.06593, 1.84719");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0539598, 0.0633818, 0.0877152, 0.150892, 0.315959, 0.74936, 1.88969", \
                        "0.0601942, 0.0697046, 0.0941711, 0.157505, 0.322716, 0.756198, 1.89655", \
                        "0.0755472, 0.0851173, 0.109706, 0.17323, 0.338656, 0.77229, 1.91269", \
                        "0.112978, 0.122504, 0.146898, 0.210499, 0.375762, 0.809684, 1.95021", \
                        "0.19141, 0.203931, 0.231921, 0.297734, 0.463133, 0.896127, 2.03677", \
                        "0.332491, 0.355099, 0.402655, 0.487386, 0.665724, 1.09628, 2.23706", \
                        "0.585125, 0.624445, 0.707009, 0.857832, 1.10483, 1.56127, 2.7065");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232201, 0.0311437, 0.0519964, 0.106856, 0.251204, 0.631195, 1.63209", \
                        "0.0231681, 0.0311348, 0.0519995, 0.106858, 0.251222, 0.631286, 1.63217", \
                        "0.0240329, 0.0315647, 0.0520764, 0.106724, 0.251169, 0.631275, 1.63207", \
                        "0.0299728, 0.0369069, 0.0554781, 0.107364, 0.250816, 0.63118, 1.63201", \
                        "0.0474473, 0.0554028, 0.0737968, 0.120907, 0.252124, 0.630654, 1.63174", \
                        "0.0842502, 0.0951632, 0.118758, 0.168067, 0.290241, 0.631706, 1.62951", \
                        "0.160184, 0.17632, 0.209931, 0.274503, 0.405319, 0.716982, 1.64029");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0449174, 0.0576967, 0.0912579, 0.179437, 0.41126, 1.0211, 2.62613", \
                        "0.0449242, 0.0576975, 0.0912576, 0.179437, 0.411276, 1.02113, 2.6262", \
                        "0.0448179, 0.0576919, 0.0912092, 0.179405, 0.411275, 1.02114, 2.62628", \
                        "0.0477692, 0.0594455, 0.0915558, 0.17908, 0.410704, 1.02115, 2.62629", \
                        "0.0707291, 0.0802909, 0.105778, 0.182515, 0.408739, 1.02092, 2.62609", \
                        "0.127888, 0.142525, 0.1687, 0.234084, 0.419742, 1.01939, 2.62454", \
                        "0.234332, 0.258044, 0.305225, 0.384389, 0.560994, 1.0364, 2.6194");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__sdfrtp_1") {
        area : 31.2800000000;
        cell_footprint : "sky130_fd_sc_hd__sdfrtp";
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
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
        pin ("CLK") {
            direction : "input";
            clock : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0021437296;
            rise_capacitance : 0.0022354173;
            fall_capacitance : 0.0020520419;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.367504, 0.833333, 2.5");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.23666, 0.833333, 2.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            nextstate_type : "data";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0013211664;
            rise_capacitance : 0.0013610767;
            fall_capacitance : 0.0012812560;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.539105, 0.758461, 1.22671", \
                        "0.357096, 0.578374, 1.04992", \
                        "0.176205, 0.398375, 0.872365");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.22277, 0.416117, 0.688731", \
                        "0.0862624, 0.277819, 0.540913", \
                        "0.00585834, 0.195132, 0.445151");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.184469, -0.405122, -0.779084", \
                        "-0.101162, -0.322531, -0.745903", \
                        "0.0239807, -0.199871, -0.648036");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.122807, -0.309796, -0.538997", \
                        "-0.0341016, -0.221944, -0.456802", \
                        "0.0379315, -0.147635, -0.382125");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "IQ";
            max_capacitance : 0.0945833673;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.466258, 0.477185, 0.498948, 0.54002, 0.621753, 0.806042, 1.28022", \
                        "0.471929, 0.482931, 0.504659, 0.545629, 0.627373, 0.811745, 1.28589", \
                        "0.48523, 0.496237, 0.517944, 0.558889, 0.640602, 0.824972, 1.29908", \
                        "0.515628, 0.526602, 0.548307, 0.589284, 0.671006, 0.855286, 1.32942", \
                        "0.577078, 0.588033, 0.609791, 0.650868, 0.732652, 0.916851, 1.39109", \
                        "0.684596, 0.695586, 0.717247, 0.758243, 0.840117, 1.02441, 1.49809", \
                        "0.853044, 0.864023, 0.885765, 0.92676, 1.00849, 1.19277, 1.66624");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.428945, 0.442279, 0.472347, 0.543483, 0.723381, 1.19946, 2.47121", \
                        "0.43453, 0.447875, 0.477895, 0.549051, 0.72908, 1.20515, 2.47694", \
                        "0.447565, 0.460938, 0.490957, 0.562106, 0.742139, 1.2182, 2.48998", \
                        "0.477759, 0.491156, 0.521211, 0.592326, 0.77226, 1.24832, 2.52007", \
                        "0.539299, 0.552685, 0.582678, 0.653764, 0.833787, 1.30983, 2.58151", \
                        "0.645382, 0.658827, 0.68882, 0.759863, 0.940017, 1.41605, 2.68723", \
                        "0.815111, 0.828484, 0.858573, 0.929757, 1.10975, 1.5858, 2.85656");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0417115, 0.0482013, 0.0627669, 0.0954506, 0.176061, 0.393994, 1.0136", \
                        "0.0416493, 0.0482328, 0.0628335, 0.0954735, 0.176011, 0.393833, 1.01354", \
                        "0.0416355, 0.0480986, 0.0626517, 0.0954265, 0.176037, 0.393939, 1.01364", \
                        "0.0417396, 0.0480555, 0.0626929, 0.0955129, 0.175938, 0.393954, 1.01366", \
                        "0.0418346, 0.0480919, 0.0629541, 0.0956917, 0.175675, 0.393911, 1.01363", \
                        "0.0415531, 0.0479392, 0.0628398, 0.0957299, 0.175595, 0.394011, 1.01373", \
                        "0.041768, 0.0481083, 0.06279, 0.0955575, 0.175826, 0.393958, 1.01354");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0462824, 0.0586939, 0.0911441, 0.179839, 0.424736, 1.09256, 2.88077", \
                        "0.0462846, 0.0586868, 0.0913123, 0.180108, 0.424657, 1.09257, 2.88077", \
                        "0.0463727, 0.0587066, 0.091222, 0.17998, 0.424679, 1.09256, 2.88078", \
                        "0.0463862, 0.0587033, 0.0911549, 0.179888, 0.424694, 1.09255, 2.88083", \
                        "0.0462882, 0.0586594, 0.0911351, 0.179819, 0.424715, 1.09256, 2.8809", \
                        "0.0462671, 0.058602, 0.0911086, 0.179826, 0.424816, 1.09255, 2.88085", \
                        "0.0464933, 0.0587682, 0.0912371, 0.179963, 0.424693, 1.09257, 2.88082");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.245971, 0.257378, 0.280655, 0.325909, 0.411741, 0.592535, 1.06529", \
                        "0.251376, 0.262735, 0.286038, 0.331384, 0.417211, 0.597961, 1.07066", \
                        "0.265275, 0.276594, 0.299868, 0.345199, 0.431082, 0.611857, 1.08455", \
                        "0.300303, 0.311631, 0.334902, 0.380192, 0.466082, 0.646919, 1.11962", \
                        "0.386454, 0.397878, 0.421164, 0.466376, 0.552148, 0.733013, 1.20552", \
                        "0.581771, 0.59351, 0.617046, 0.66261, 0.749296, 0.930113, 1.40191", \
                        "0.987834, 1.00271, 1.03165, 1.08394, 1.17497, 1.35603, 1.82787");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0433461, 0.0517068, 0.0683684, 0.102008, 0.179659, 0.386853, 1.00916", \
                        "0.0434458, 0.0514479, 0.068256, 0.102107, 0.179574, 0.38682, 1.00915", \
                        "0.0435632, 0.0509729, 0.0678931, 0.102359, 0.179636, 0.386929, 1.00916", \
                        "0.0435323, 0.0509974, 0.0677276, 0.102385, 0.179831, 0.386991, 1.00915", \
                        "0.0433606, 0.0518129, 0.0681322, 0.102037, 0.180068, 0.386919, 1.00915", \
                        "0.0450947, 0.052137, 0.0688267, 0.103043, 0.17933, 0.386843, 1.00922", \
                        "0.0629745, 0.0697959, 0.0870358, 0.118645, 0.18766, 0.386154, 1.00861");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0036021709;
            rise_capacitance : 0.0036115641;
            fall_capacitance : 0.0035927777;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.284898, -0.122872, 0.284353", \
                        "-0.481763, -0.327129, 0.0440274", \
                        "-0.704493, -0.560458, -0.215682");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.400444, 0.568816, 0.97162", \
                        "0.575885, 0.744582, 1.14351", \
                        "0.777455, 0.945124, 1.33762");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.268899, 0.856001, 2.5");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            clock : "false";
            nextstate_type : "scan_in";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0018101456;
            rise_capacitance : 0.0018600969;
            fall_capacitance : 0.0017601944;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.708951, 0.929632, 1.37342", \
                        "0.528855, 0.750641, 1.19759", \
                        "0.346632, 0.569137, 1.02075");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.404149, 0.562833, 0.821736", \
                        "0.255661, 0.413762, 0.670186", \
                        "0.169423, 0.329707, 0.584967");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.259618, -0.481944, -0.878673", \
                        "-0.198099, -0.420381, -0.842987", \
                        "-0.114855, -0.335278, -0.772411");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.244023, -0.398067, -0.62784", \
                        "-0.170939, -0.327959, -0.563497", \
                        "-0.109552, -0.267674, -0.513479");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            nextstate_type : "scan_enable";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0037903926;
            rise_capacitance : 0.0042712923;
            fall_capacitance : 0.0033094929;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.564035, 0.768148, 1.19316", \
                        "0.38223, 0.588308, 1.0167", \
                        "0.19952, 0.406321, 0.837381");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.668482, 0.822426, 0.975781", \
                        "0.48736, 0.643121, 0.798325", \
                        "0.304502, 0.462329, 0.618479");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.213005, -0.420468, -0.786084", \
                        "-0.125604, -0.332297, -0.726525", \
                        "-0.00155238, -0.209, -0.619652");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.227571, -0.398824, -0.586182", \
                        "-0.172183, -0.339527, -0.518909", \
                        "-0.0797052, -0.248039, -0.413353");
                }
            }
        }
        test_cell () {
            ff ("IQ", "IQ_N") {
                clear : "!RESET_B";
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("RESET_B") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
}
