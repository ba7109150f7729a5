library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sampled at supplies 1.18, 1.32, 1.64, 1.98 V and temperatures -45, 40, 130 C (28905 transients); checks by bisection to 1 ps against a 10% clock-to-Q pushout with Q loaded by 0.5 fF (the grid's smallest load, the strictest under a percentage pushout), each check table the entrywise largest over every vector that sensitises it (a pulse width: both captured values), measured after a running history (a real clock pulse, then the constrained pin from its opposite level), run once per (V, T) node, each search run starting from its end state; the vector that sets each entry: CLK->CLK min_pulse_width rise_constraint: [0] D&!SCD&!SCE, [1] D&!SCD&SCE, [2] D&SCD&SCE = 0 1 2; CLK->CLK min_pulse_width fall_constraint: [0] !D&SCD&!SCE, [1] D&SCD&SCE = 0 1 1; CLK->D setup_rising rise_constraint: [0] !SCD&!SCE, [1] SCD&!SCE = 0 0 0 0 0 0 1 1 0; CLK->D setup_rising fall_constraint: [0] SCD&!SCE, [1] !SCD&!SCE = 0 1 1 1 0 0 1 0 1; CLK->D hold_rising rise_constraint: [0] !SCD&!SCE, [1] SCD&!SCE = 0 0 1 0 1 1 0 0 1; CLK->D hold_rising fall_constraint: [0] !SCD&!SCE, [1] SCD&!SCE = 0 0 0 0 1 0 1 1 1; CLK->RESET_B recovery_rising rise_constraint: [0] D&SCD&SCE, [1] !D&SCD&SCE, [2] D&SCD&!SCE = 0 1 2 0 0 0 1 1 0; CLK->RESET_B removal_rising rise_constraint: [0] !D&SCD&SCE, [1] D&SCD&!SCE, [2] D&!SCD&!SCE, [3] D&SCD&SCE = 0 1 2 0 0 0 0 0 3; RESET_B->RESET_B min_pulse_width fall_constraint: [0] D&!SCD&SCE, [1] D&SCD&SCE = 0 1 1; CLK->SCD setup_rising rise_constraint: [0] !D&SCE = 0 0 0 0 0 0 0 0 0; CLK->SCD setup_rising fall_constraint: [0] D&SCE = 0 0 0 0 0 0 0 0 0; CLK->SCD hold_rising rise_constraint: [0] D&SCE = 0 0 0 0 0 0 0 0 0; CLK->SCD hold_rising fall_constraint: [0] !D&SCE = 0 0 0 0 0 0 0 0 0; CLK->SCE setup_rising rise_constraint: [0] D&!SCD, [1] !D&SCD = 0 0 0 0 0 0 0 0 1; CLK->SCE setup_rising fall_constraint: [0] !D&SCD = 0 0 0 0 0 0 0 0 0; CLK->SCE hold_rising rise_constraint: [0] D&!SCD = 0 0 0 0 0 0 0 0 0; CLK->SCE hold_rising fall_constraint: [0] !D&SCD = 0 0 0 0 0 0 0 0 0; the slowest vector of each delay table without when (surveyed at the centre node): Q/CLK/rising_edge/0 !SCD&!SCE; Q/RESET_B/clear/0 D&SCD&!SCE; ngspice-45 : Circuit level simulation program";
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
        values("0, 0.000523794, 0.00137695, 0.00258032, 0.00367189, 0.0047177, 0.00572416, 0.00669405, 0.00764058, 0.00857823, 0.00953125, 0.0105488, 0.0116845, 0.0129343, 0.0144339, 0.0163317, 0.0182005, 0.0197177, 0.0214242, 0.0237766, 0.0277252, 0.0323752, 0.0388576", "0, 0.0523794, 0.137695, 0.258032, 0.367189, 0.47177, 0.572416, 0.669405, 0.764058, 0.857823, 0.953125, 1.05488, 1.16845, 1.29343, 1.44339, 1.63317, 1.82005, 1.97177, 2.14242, 2.37766, 2.77252, 3.23752, 3.88576");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "sky130_fd_sc_hd__inv_1_fo4_fall";
        index_1("0.015, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
        values("0, 0.00117241, 0.00304142, 0.00550912, 0.00759609, 0.00945052, 0.0111055, 0.0125736, 0.0139094, 0.0151578, 0.0163476, 0.0174971, 0.0186182, 0.0197246, 0.0208364, 0.0219718, 0.0231549, 0.0244505, 0.0260372, 0.0283568, 0.033299, 0.0396056, 0.0469007", "0, 0.117241, 0.304142, 0.550912, 0.759609, 0.945052, 1.11055, 1.25736, 1.39094, 1.51578, 1.63476, 1.74971, 1.86182, 1.97246, 2.08364, 2.19718, 2.31549, 2.44505, 2.60372, 2.83568, 3.3299, 3.96056, 4.69007");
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
                    values("0.482154, 0.833333, 2.5");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.232447, 0.833388, 2.5");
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
                    values("0.542646, 0.761769, 1.23049", "0.360586, 0.581121, 1.05309", "0.178043, 0.400702, 0.874363");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.23475, 0.429162, 0.701889", "0.0903948, 0.28302, 0.547668", "0.00909713, 0.197242, 0.449086");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.160834, -0.379437, -0.73648", "-0.0815887, -0.303852, -0.711639", "0.0375037, -0.186472, -0.631821");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.121417, -0.307653, -0.53573", "-0.0335338, -0.220898, -0.455064", "0.0390301, -0.146338, -0.381276");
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
                    values("0.466261, 0.477184, 0.498939, 0.540011, 0.621756, 0.806045, 1.28023", "0.471929, 0.48293, 0.504659, 0.545628, 0.627371, 0.811745, 1.28589", "0.48523, 0.496236, 0.517942, 0.558887, 0.640598, 0.82497, 1.29908", "0.515628, 0.526602, 0.548304, 0.58928, 0.671005, 0.855283, 1.32942", "0.577075, 0.588031, 0.609792, 0.650869, 0.73265, 0.916849, 1.39108", "0.684595, 0.695584, 0.717246, 0.758242, 0.840115, 1.02441, 1.49808", "0.853043, 0.864021, 0.885764, 0.926758, 1.00849, 1.19276, 1.66623");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.428945, 0.442279, 0.472347, 0.543483, 0.723381, 1.19946, 2.47121", "0.43453, 0.447875, 0.477895, 0.549051, 0.72908, 1.20515, 2.47694", "0.447565, 0.460938, 0.490957, 0.562106, 0.742139, 1.2182, 2.48998", "0.477759, 0.491156, 0.521211, 0.592326, 0.77226, 1.24832, 2.52007", "0.539299, 0.552685, 0.582678, 0.653764, 0.833787, 1.30983, 2.58151", "0.645382, 0.658827, 0.68882, 0.759863, 0.940017, 1.41605, 2.68723", "0.815111, 0.828484, 0.858573, 0.929757, 1.10975, 1.5858, 2.85656");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0417132, 0.0481762, 0.0627513, 0.0954546, 0.176052, 0.393925, 1.01356", "0.0416482, 0.0482297, 0.0628238, 0.0954687, 0.176015, 0.393826, 1.01354", "0.0416347, 0.0480999, 0.062641, 0.0954146, 0.17604, 0.393938, 1.01363", "0.0417385, 0.0480574, 0.062686, 0.0955038, 0.175942, 0.393958, 1.01367", "0.0418345, 0.0480918, 0.0629546, 0.0956914, 0.175674, 0.393908, 1.01363", "0.0415531, 0.0479392, 0.0628403, 0.0957299, 0.175593, 0.394001, 1.01373", "0.0417679, 0.0481082, 0.0627899, 0.0955573, 0.175826, 0.393959, 1.01354");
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
                    values("0.245954, 0.257373, 0.280656, 0.325909, 0.41174, 0.592535, 1.06529", "0.251371, 0.262734, 0.286039, 0.331384, 0.417211, 0.597961, 1.07065", "0.265276, 0.276595, 0.299867, 0.345196, 0.43108, 0.611857, 1.08455", "0.300305, 0.311632, 0.334901, 0.38019, 0.46608, 0.646919, 1.11962", "0.38645, 0.397878, 0.421166, 0.466377, 0.552151, 0.733012, 1.20551", "0.581734, 0.593505, 0.617048, 0.662605, 0.749295, 0.930114, 1.40191", "0.987834, 1.00271, 1.03165, 1.08394, 1.17497, 1.35603, 1.82787");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0433037, 0.0517157, 0.0683747, 0.102002, 0.179663, 0.386856, 1.00916", "0.0434282, 0.0514621, 0.0682591, 0.10209, 0.179574, 0.386816, 1.00915", "0.0435584, 0.0509765, 0.067899, 0.10236, 0.179639, 0.386927, 1.00916", "0.0435285, 0.0509996, 0.0677373, 0.102389, 0.179837, 0.386994, 1.00915", "0.043415, 0.0518399, 0.0681354, 0.102025, 0.180074, 0.386926, 1.00915", "0.0454854, 0.0522028, 0.0687249, 0.103006, 0.179328, 0.38684, 1.00922", "0.0629744, 0.0697901, 0.087033, 0.118647, 0.18766, 0.386154, 1.00862");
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
                    values("-0.275823, -0.104088, 0.311827", "-0.472244, -0.309745, 0.065192", "-0.701567, -0.546816, -0.207758");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.426089, 0.590969, 0.998519", "0.600617, 0.764783, 1.16973", "0.801022, 0.966337, 1.36414");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.271989, 0.833333, 2.5");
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
                    values("0.710401, 0.929327, 1.37256", "0.529196, 0.749842, 1.19618", "0.346352, 0.567323, 1.01982");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.416689, 0.574658, 0.833331", "0.260114, 0.417898, 0.674949", "0.170793, 0.330046, 0.585519");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.228358, -0.448743, -0.833856", "-0.17097, -0.391089, -0.807167", "-0.0959415, -0.316023, -0.750836");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.242157, -0.39586, -0.624763", "-0.170283, -0.3267, -0.563092", "-0.108647, -0.266992, -0.513105");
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
                    values("0.568348, 0.772897, 1.19713", "0.385912, 0.591731, 1.01996", "0.202224, 0.408095, 0.840238");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.637667, 0.808807, 0.972625", "0.456249, 0.628471, 0.794299", "0.273491, 0.447425, 0.65535");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.187709, -0.393463, -0.745889", "-0.104026, -0.310189, -0.695122", "0.0129582, -0.193139, -0.601698");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.17476, -0.355264, -0.550385", "-0.123532, -0.30006, -0.488255", "-0.0452439, -0.221138, -0.394464");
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
