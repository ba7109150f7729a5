library ("sky130_fd_sc_hd__tt_025C_1v50") {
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
                    values("0.539105, 0.758461, 1.22671", "0.357096, 0.578374, 1.04992", "0.176205, 0.398375, 0.872365");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.22277, 0.416117, 0.688731", "0.0862624, 0.277819, 0.540913", "0.00585834, 0.195132, 0.445151");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.184469, -0.405122, -0.779084", "-0.101162, -0.322531, -0.745903", "0.0239807, -0.199871, -0.648036");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.122807, -0.309796, -0.538997", "-0.0341016, -0.221944, -0.456802", "0.0379315, -0.147635, -0.382125");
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
                    values("0.466258, 0.477185, 0.498948, 0.54002, 0.621753, 0.806042, 1.28022", "0.471929, 0.482931, 0.504659, 0.545629, 0.627373, 0.811745, 1.28589", "0.48523, 0.496237, 0.517944, 0.558889, 0.640602, 0.824972, 1.29908", "0.515628, 0.526602, 0.548307, 0.589284, 0.671006, 0.855286, 1.32942", "0.577078, 0.588033, 0.609791, 0.650868, 0.732652, 0.916851, 1.39109", "0.684596, 0.695586, 0.717247, 0.758243, 0.840117, 1.02441, 1.49809", "0.853044, 0.864023, 0.885765, 0.92676, 1.00849, 1.19277, 1.66624");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.428945, 0.442279, 0.472347, 0.543483, 0.723381, 1.19946, 2.47121", "0.43453, 0.447875, 0.477895, 0.549051, 0.72908, 1.20515, 2.47694", "0.447565, 0.460938, 0.490957, 0.562106, 0.742139, 1.2182, 2.48998", "0.477759, 0.491156, 0.521211, 0.592326, 0.77226, 1.24832, 2.52007", "0.539299, 0.552685, 0.582678, 0.653764, 0.833787, 1.30983, 2.58151", "0.645382, 0.658827, 0.68882, 0.759863, 0.940017, 1.41605, 2.68723", "0.815111, 0.828484, 0.858573, 0.929757, 1.10975, 1.5858, 2.85656");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0417115, 0.0482013, 0.0627669, 0.0954506, 0.176061, 0.393994, 1.0136", "0.0416493, 0.0482328, 0.0628335, 0.0954735, 0.176011, 0.393833, 1.01354", "0.0416355, 0.0480986, 0.0626517, 0.0954265, 0.176037, 0.393939, 1.01364", "0.0417396, 0.0480555, 0.0626929, 0.0955129, 0.175938, 0.393954, 1.01366", "0.0418346, 0.0480919, 0.0629541, 0.0956917, 0.175675, 0.393911, 1.01363", "0.0415531, 0.0479392, 0.0628398, 0.0957299, 0.175595, 0.394011, 1.01373", "0.041768, 0.0481083, 0.06279, 0.0955575, 0.175826, 0.393958, 1.01354");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0462824, 0.0586939, 0.0911441, 0.179839, 0.424736, 1.09256, 2.88077", "0.0462846, 0.0586868, 0.0913123, 0.180108, 0.424657, 1.09257, 2.88077", "0.0463727, 0.0587066, 0.091222, 0.17998, 0.424679, 1.09256, 2.88078", "0.0463862, 0.0587033, 0.0911549, 0.179888, 0.424694, 1.09255, 2.88083", "0.0462882, 0.0586594, 0.0911351, 0.179819, 0.424715, 1.09256, 2.8809", "0.0462671, 0.058602, 0.0911086, 0.179826, 0.424816, 1.09255, 2.88085", "0.0464933, 0.0587682, 0.0912371, 0.179963, 0.424693, 1.09257, 2.88082");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.245971, 0.257378, 0.280655, 0.325909, 0.411741, 0.592535, 1.06529", "0.251376, 0.262735, 0.286038, 0.331384, 0.417211, 0.597961, 1.07066", "0.265275, 0.276594, 0.299868, 0.345199, 0.431082, 0.611857, 1.08455", "0.300303, 0.311631, 0.334902, 0.380192, 0.466082, 0.646919, 1.11962", "0.386454, 0.397878, 0.421164, 0.466376, 0.552148, 0.733013, 1.20552", "0.581771, 0.59351, 0.617046, 0.66261, 0.749296, 0.930113, 1.40191", "0.987834, 1.00271, 1.03165, 1.08394, 1.17497, 1.35603, 1.82787");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0433461, 0.0517068, 0.0683684, 0.102008, 0.179659, 0.386853, 1.00916", "0.0434458, 0.0514479, 0.068256, 0.102107, 0.179574, 0.38682, 1.00915", "0.0435632, 0.0509729, 0.0678931, 0.102359, 0.179636, 0.386929, 1.00916", "0.0435323, 0.0509974, 0.0677276, 0.102385, 0.179831, 0.386991, 1.00915", "0.0433606, 0.0518129, 0.0681322, 0.102037, 0.180068, 0.386919, 1.00915", "0.0450947, 0.052137, 0.0688267, 0.103043, 0.17933, 0.386843, 1.00922", "0.0629745, 0.0697959, 0.0870358, 0.118645, 0.18766, 0.386154, 1.00861");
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
                    values("-0.284898, -0.122872, 0.284353", "-0.481763, -0.327129, 0.0440274", "-0.704493, -0.560458, -0.215682");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.400444, 0.568816, 0.97162", "0.575885, 0.744582, 1.14351", "0.777455, 0.945124, 1.33762");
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
                    values("0.708951, 0.929632, 1.37342", "0.528855, 0.750641, 1.19759", "0.346632, 0.569137, 1.02075");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.404149, 0.562833, 0.821736", "0.255661, 0.413762, 0.670186", "0.169423, 0.329707, 0.584967");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.259618, -0.481944, -0.878673", "-0.198099, -0.420381, -0.842987", "-0.114855, -0.335278, -0.772411");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.244023, -0.398067, -0.62784", "-0.170939, -0.327959, -0.563497", "-0.109552, -0.267674, -0.513479");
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
                    values("0.564035, 0.768148, 1.19316", "0.38223, 0.588308, 1.0167", "0.19952, 0.406321, 0.837381");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.668482, 0.822426, 0.975781", "0.48736, 0.643121, 0.798325", "0.304502, 0.462329, 0.618479");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.213005, -0.420468, -0.786084", "-0.125604, -0.332297, -0.726525", "-0.00155238, -0.209, -0.619652");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.227571, -0.398824, -0.586182", "-0.172183, -0.339527, -0.518909", "-0.0797052, -0.248039, -0.413353");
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
