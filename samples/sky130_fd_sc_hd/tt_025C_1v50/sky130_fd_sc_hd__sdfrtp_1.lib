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
    driver_model : "sky130_fd_sc_hd__inv_1_fo4";
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "sky130_fd_sc_hd__inv_1_fo4_rise";
        index_1("0.015, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
        values("0, 0.000522942, 0.00137867, 0.00258627, 0.00368168, 0.00473009, 0.00574082, 0.0067154, 0.00766678, 0.00860631, 0.00955212, 0.01055, 0.0116854, 0.0129514, 0.0144458, 0.0164143, 0.0183031, 0.0197301, 0.0214451, 0.0238082, 0.0277905, 0.0325001, 0.0390456", "0, 0.0522942, 0.137867, 0.258627, 0.368168, 0.473009, 0.574082, 0.67154, 0.766678, 0.860631, 0.955212, 1.055, 1.16854, 1.29514, 1.44458, 1.64143, 1.83031, 1.97301, 2.14451, 2.38082, 2.77905, 3.25001, 3.90456");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "sky130_fd_sc_hd__inv_1_fo4_fall";
        index_1("0.015, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
        values("0, 0.00114495, 0.00297525, 0.00541034, 0.00747324, 0.00930918, 0.0109485, 0.0124064, 0.0137375, 0.014984, 0.0161749, 0.0173255, 0.0184472, 0.0195523, 0.0206654, 0.0218085, 0.0230044, 0.0243092, 0.0259093, 0.0282705, 0.0335894, 0.0395309, 0.0469272", "0, 0.114495, 0.297525, 0.541034, 0.747324, 0.930918, 1.09485, 1.24064, 1.37375, 1.4984, 1.61749, 1.73255, 1.84472, 1.95523, 2.06654, 2.18085, 2.30044, 2.43092, 2.59093, 2.82705, 3.35894, 3.95309, 4.69272");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1("0.015, 1.5");
        index_2("0, 1");
        values("0, 0.025", "0, 2.5");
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
            driver_waveform_rise : "ramp";
            driver_waveform_fall : "ramp";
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
            driver_waveform_rise : "ramp";
            driver_waveform_fall : "ramp";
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
                    values("0.539106, 0.758455, 1.22672", "0.357093, 0.578374, 1.04993", "0.176205, 0.398375, 0.872366");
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
                    values("-0.122807, -0.309796, -0.538969", "-0.0341017, -0.221897, -0.456802", "0.0379622, -0.147636, -0.382126");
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
                    values("0.466264, 0.477187, 0.49894, 0.540012, 0.621758, 0.806048, 1.28024", "0.47193, 0.482933, 0.504662, 0.545629, 0.627371, 0.811748, 1.28589", "0.485229, 0.496239, 0.517945, 0.558889, 0.640599, 0.824973, 1.29908", "0.515628, 0.526603, 0.548307, 0.589284, 0.671007, 0.855287, 1.32942", "0.577078, 0.588034, 0.609793, 0.650871, 0.732652, 0.916851, 1.39109", "0.684597, 0.695586, 0.717248, 0.758244, 0.840117, 1.02442, 1.49808", "0.853045, 0.864024, 0.885767, 0.926761, 1.00849, 1.19277, 1.66624");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.428945, 0.442279, 0.472347, 0.543483, 0.723381, 1.19946, 2.47121", "0.43453, 0.447875, 0.477895, 0.549051, 0.72908, 1.20515, 2.47694", "0.447565, 0.460938, 0.490957, 0.562106, 0.742139, 1.2182, 2.48998", "0.477759, 0.491156, 0.521211, 0.592326, 0.77226, 1.24832, 2.52007", "0.539299, 0.552685, 0.582678, 0.653764, 0.833787, 1.30983, 2.58151", "0.645382, 0.658827, 0.68882, 0.759863, 0.940017, 1.41605, 2.68723", "0.815111, 0.828484, 0.858573, 0.929757, 1.10975, 1.5858, 2.85656");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0417199, 0.0481835, 0.0627516, 0.0954606, 0.176054, 0.393903, 1.01359", "0.0416433, 0.0482307, 0.0628303, 0.0954747, 0.176013, 0.393825, 1.01354", "0.0416334, 0.0480952, 0.0626512, 0.095428, 0.176039, 0.393938, 1.01363", "0.0417359, 0.0480559, 0.0626948, 0.0955128, 0.175942, 0.39396, 1.01368", "0.0418349, 0.0480921, 0.0629543, 0.0956919, 0.175675, 0.393909, 1.01364", "0.0415532, 0.0479393, 0.0628399, 0.0957307, 0.175595, 0.394001, 1.01373", "0.0417681, 0.0481084, 0.0627901, 0.0955576, 0.175827, 0.393958, 1.01354");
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
                    values("0.245973, 0.257379, 0.280656, 0.32591, 0.411742, 0.592536, 1.06529", "0.251375, 0.262736, 0.286037, 0.331379, 0.417201, 0.597963, 1.07066", "0.265274, 0.276595, 0.299868, 0.345194, 0.431073, 0.611859, 1.08455", "0.300304, 0.311632, 0.334903, 0.380193, 0.466083, 0.64692, 1.11962", "0.386456, 0.397879, 0.421165, 0.466378, 0.552152, 0.733013, 1.20552", "0.581793, 0.593511, 0.617045, 0.662612, 0.749296, 0.930115, 1.40191", "0.987833, 1.00271, 1.03165, 1.08394, 1.17497, 1.35603, 1.82787");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0433398, 0.0517292, 0.0683776, 0.102006, 0.179673, 0.386855, 1.00915", "0.0434633, 0.0514632, 0.0682599, 0.102112, 0.179599, 0.386817, 1.00915", "0.0435652, 0.0509776, 0.0678938, 0.102361, 0.179652, 0.386927, 1.00916", "0.0435264, 0.0509925, 0.0677248, 0.102387, 0.17984, 0.386995, 1.00916", "0.0433987, 0.0518109, 0.068114, 0.102038, 0.180071, 0.386929, 1.00915", "0.045414, 0.0522057, 0.0687597, 0.103006, 0.179331, 0.38684, 1.00922", "0.0629573, 0.0697878, 0.0870339, 0.118645, 0.18766, 0.386155, 1.00863");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            driver_waveform_rise : "ramp";
            driver_waveform_fall : "ramp";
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
                    values("0.2689, 0.856001, 2.5");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            clock : "false";
            nextstate_type : "scan_in";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            driver_waveform_rise : "ramp";
            driver_waveform_fall : "ramp";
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
                    values("0.708953, 0.929635, 1.37384", "0.528855, 0.750642, 1.19759", "0.346633, 0.569173, 1.02076");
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
                    values("-0.244023, -0.398067, -0.627835", "-0.170936, -0.328016, -0.563498", "-0.10949, -0.267674, -0.51348");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            nextstate_type : "scan_enable";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            driver_waveform_rise : "ramp";
            driver_waveform_fall : "ramp";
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
                    values("0.563955, 0.76815, 1.19317", "0.38223, 0.588309, 1.0167", "0.19952, 0.406322, 0.837382");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.668477, 0.822427, 0.975783", "0.487361, 0.643122, 0.798293", "0.304502, 0.461861, 0.61848");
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
