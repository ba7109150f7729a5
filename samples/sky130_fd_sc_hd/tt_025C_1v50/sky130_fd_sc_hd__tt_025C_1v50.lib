library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x7 transition x load positions at supplies 1.18, 1.32, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 130 C (840 transients in 1 model loads), joined by a not-a-knot cubic spline on log transition and square root of load; inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1461 and the grid's middle load; ngspice-45 : Circuit level simulation program";
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 130 C (1440 transients in 2 model loads), joined by a not-a-knot cubic spline on log transition and square root of load; inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1461 and the grid's middle load; ngspice-45 : Circuit level simulation program";
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 130 C (720 transients in 1 model loads), joined by a not-a-knot cubic spline on log transition and square root of load; inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1461 and the grid's middle load; ngspice-45 : Circuit level simulation program";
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
        values("0, 0.000523794, 0.00137695, 0.00258032, 0.00367189, 0.0047177, 0.00572416, 0.00669405, 0.00764058, 0.00857823, 0.00953125, 0.0105488, 0.0116845, 0.0129343, 0.0144339, 0.0163317, 0.0182005, 0.0197177, 0.0214242, 0.0237766, 0.0277252, 0.0323752, 0.0388576", \
            "0, 0.0523794, 0.137695, 0.258032, 0.367189, 0.47177, 0.572416, 0.669405, 0.764058, 0.857823, 0.953125, 1.05488, 1.16845, 1.29343, 1.44339, 1.63317, 1.82005, 1.97177, 2.14242, 2.37766, 2.77252, 3.23752, 3.88576");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "sky130_fd_sc_hd__inv_1_fo4_fall";
        index_1("0.015, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
        values("0, 0.00117241, 0.00304142, 0.00550912, 0.00759609, 0.00945052, 0.0111055, 0.0125736, 0.0139094, 0.0151578, 0.0163476, 0.0174971, 0.0186182, 0.0197246, 0.0208364, 0.0219718, 0.0231549, 0.0244505, 0.0260372, 0.0283568, 0.033299, 0.0396056, 0.0469007", \
            "0, 0.117241, 0.304142, 0.550912, 0.759609, 0.945052, 1.11055, 1.25736, 1.39094, 1.51578, 1.63476, 1.74971, 1.86182, 1.97246, 2.08364, 2.19718, 2.31549, 2.44505, 2.60372, 2.83568, 3.3299, 3.96056, 4.69007");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1("0.015, 1.5");
        index_2("0, 1");
        values("0, 0.025", \
            "0, 2.5");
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
            driver_waveform_rise : "sky130_fd_sc_hd__inv_1_fo4_rise";
            driver_waveform_fall : "sky130_fd_sc_hd__inv_1_fo4_fall";
            capacitance : 0.0019576737;
            rise_capacitance : 0.0021776057;
            fall_capacitance : 0.0017377417;
            max_transition : 1.5000000000;
        }
        pin ("X") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(A)";
            max_capacitance : 0.0759227510;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.103153, 0.110035, 0.124153, 0.153763, 0.220939, 0.386222, 0.804438", \
                        "0.110521, 0.117398, 0.131535, 0.161182, 0.22839, 0.393713, 0.811862", \
                        "0.129759, 0.136629, 0.150811, 0.180504, 0.247675, 0.412957, 0.831143", \
                        "0.168779, 0.175898, 0.19054, 0.220866, 0.288577, 0.453956, 0.872062", \
                        "0.242911, 0.250591, 0.266051, 0.29739, 0.365966, 0.53149, 0.949774", \
                        "0.382503, 0.391454, 0.40877, 0.44224, 0.512363, 0.678098, 1.09692", \
                        "0.630372, 0.642373, 0.664696, 0.70417, 0.778591, 0.94508, 1.36393");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0774087, 0.0892066, 0.117441, 0.186147, 0.356877, 0.787157, 1.87397", \
                        "0.08532, 0.0970405, 0.125282, 0.194127, 0.365029, 0.795271, 1.88212", \
                        "0.10174, 0.113347, 0.1415, 0.210458, 0.381734, 0.812129, 1.89899", \
                        "0.133024, 0.144614, 0.172758, 0.241864, 0.413532, 0.844202, 1.93119", \
                        "0.182996, 0.194763, 0.222938, 0.292083, 0.464103, 0.895203, 1.98234", \
                        "0.255726, 0.268325, 0.296929, 0.366027, 0.538069, 0.969729, 2.05705", \
                        "0.358144, 0.373194, 0.403737, 0.473153, 0.644178, 1.07631, 2.16413");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0223037, 0.0278567, 0.0410467, 0.0735326, 0.157304, 0.375973, 0.931519", \
                        "0.0223529, 0.0279153, 0.0411009, 0.0735772, 0.15734, 0.375927, 0.931211", \
                        "0.022531, 0.0280481, 0.0411522, 0.0734858, 0.157137, 0.375961, 0.931472", \
                        "0.0240896, 0.0296091, 0.0426887, 0.0748011, 0.157905, 0.37618, 0.931309", \
                        "0.0273451, 0.0327749, 0.0455968, 0.0771773, 0.159417, 0.376608, 0.931449", \
                        "0.0345382, 0.039875, 0.0521766, 0.0824784, 0.162653, 0.377772, 0.932526", \
                        "0.0513943, 0.0572697, 0.0695271, 0.0973843, 0.171638, 0.380933, 0.93334");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0349413, 0.0495583, 0.0868593, 0.181445, 0.420575, 1.02473, 2.55102", \
                        "0.034927, 0.0495524, 0.0868643, 0.181465, 0.420603, 1.02472, 2.55109", \
                        "0.0351866, 0.0497411, 0.0869377, 0.181437, 0.420573, 1.02474, 2.55103", \
                        "0.0359425, 0.0503435, 0.0873719, 0.181686, 0.420631, 1.02472, 2.55101", \
                        "0.0382184, 0.0520425, 0.0884419, 0.182363, 0.421209, 1.02478, 2.55095", \
                        "0.0444574, 0.0570365, 0.0914799, 0.183737, 0.422325, 1.02537, 2.55107", \
                        "0.0581822, 0.0690683, 0.0992353, 0.186426, 0.423161, 1.02716, 2.55223");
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
            driver_waveform_rise : "sky130_fd_sc_hd__inv_1_fo4_rise";
            driver_waveform_fall : "sky130_fd_sc_hd__inv_1_fo4_fall";
            capacitance : 0.0167202400;
            rise_capacitance : 0.0183125909;
            fall_capacitance : 0.0151278890;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(!A)";
            max_capacitance : 0.7637557543;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0153717, 0.016201, 0.0189133, 0.0277087, 0.0580148, 0.165594, 0.549439", \
                        "0.0212766, 0.0222882, 0.0255754, 0.0355481, 0.0661882, 0.174041, 0.55793", \
                        "0.0308846, 0.0325792, 0.0377789, 0.0506221, 0.0847323, 0.192484, 0.576058", \
                        "0.0438462, 0.0464888, 0.0547573, 0.0759915, 0.12135, 0.236748, 0.619037", \
                        "0.0621462, 0.0662592, 0.0791262, 0.112981, 0.184307, 0.328342, 0.720679", \
                        "0.0825935, 0.0894721, 0.110491, 0.163242, 0.279861, 0.494173, 0.947062", \
                        "0.0928072, 0.104709, 0.141088, 0.230595, 0.411047, 0.762622, 1.38843");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.027845, 0.0299856, 0.0372403, 0.0613393, 0.143301, 0.432061, 1.46112", \
                        "0.0355505, 0.0377648, 0.0451958, 0.0690153, 0.151753, 0.440857, 1.46995", \
                        "0.0499007, 0.0524805, 0.0610466, 0.0879796, 0.170582, 0.460514, 1.49034", \
                        "0.0780292, 0.0814301, 0.0923668, 0.124692, 0.216755, 0.506764, 1.53597", \
                        "0.129077, 0.134329, 0.150569, 0.193907, 0.305831, 0.614935, 1.64166", \
                        "0.220304, 0.229379, 0.256851, 0.325051, 0.475019, 0.844084, 1.8998", \
                        "0.377717, 0.393608, 0.441534, 0.558703, 0.79162, 1.26511, 2.45776");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.00650078, 0.00734777, 0.010317, 0.0212967, 0.0611645, 0.203781, 0.712339", \
                        "0.00816663, 0.00899267, 0.0121768, 0.0228713, 0.0613305, 0.203828, 0.712873", \
                        "0.0140258, 0.0149982, 0.018091, 0.0278832, 0.0648526, 0.203462, 0.712152", \
                        "0.0234122, 0.0251266, 0.0304329, 0.0441626, 0.0787069, 0.209608, 0.712267", \
                        "0.039669, 0.0423639, 0.0507436, 0.0727275, 0.117584, 0.239652, 0.715076", \
                        "0.0721103, 0.0759937, 0.0875532, 0.120154, 0.194769, 0.329759, 0.766563", \
                        "0.13395, 0.140421, 0.159484, 0.207195, 0.313972, 0.530515, 0.971392");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0173468, 0.019796, 0.0286846, 0.0605334, 0.17416, 0.579744, 2.02783", \
                        "0.0194661, 0.0216874, 0.0298481, 0.0604598, 0.174615, 0.579587, 2.02754", \
                        "0.0232951, 0.0258991, 0.035142, 0.0652974, 0.173908, 0.580084, 2.02875", \
                        "0.0322853, 0.0351233, 0.0451258, 0.0773342, 0.184615, 0.578788, 2.02823", \
                        "0.0527334, 0.0559939, 0.0668623, 0.101821, 0.213993, 0.594906, 2.0217", \
                        "0.0958505, 0.100682, 0.115266, 0.15569, 0.277244, 0.664193, 2.04199", \
                        "0.176514, 0.184752, 0.20915, 0.268393, 0.405415, 0.822665, 2.17218");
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
            driver_waveform_rise : "sky130_fd_sc_hd__inv_1_fo4_rise";
            driver_waveform_fall : "sky130_fd_sc_hd__inv_1_fo4_fall";
            capacitance : 0.0019904933;
            rise_capacitance : 0.0019988993;
            fall_capacitance : 0.0019820873;
            max_transition : 1.5000000000;
        }
        pin ("B") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            driver_waveform_rise : "sky130_fd_sc_hd__inv_1_fo4_rise";
            driver_waveform_fall : "sky130_fd_sc_hd__inv_1_fo4_fall";
            capacitance : 0.0020929506;
            rise_capacitance : 0.0021943891;
            fall_capacitance : 0.0019915121;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(!A) | (!B)";
            max_capacitance : 0.0940465494;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0315885, 0.0377984, 0.0538042, 0.0954956, 0.204855, 0.492619, 1.25019", \
                        "0.0383575, 0.0448986, 0.0610664, 0.102874, 0.212513, 0.50007, 1.25781", \
                        "0.0521393, 0.0595324, 0.0772334, 0.120091, 0.229144, 0.517541, 1.27491", \
                        "0.0744747, 0.0857466, 0.108855, 0.157502, 0.269806, 0.556407, 1.31482", \
                        "0.105978, 0.12342, 0.159041, 0.226785, 0.357685, 0.649275, 1.40425", \
                        "0.145477, 0.171646, 0.22857, 0.335267, 0.517641, 0.853119, 1.62145", \
                        "0.190363, 0.232655, 0.318588, 0.483183, 0.768619, 1.23597, 2.09956");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0431909, 0.0529426, 0.0775785, 0.140891, 0.305917, 0.73951, 1.88079", \
                        "0.0508987, 0.0606189, 0.0854567, 0.149375, 0.315098, 0.748368, 1.88991", \
                        "0.0672855, 0.0784415, 0.104585, 0.168695, 0.333713, 0.76903, 1.91013", \
                        "0.0997178, 0.112985, 0.143502, 0.213614, 0.382199, 0.813837, 1.95692", \
                        "0.160686, 0.178349, 0.217414, 0.301436, 0.485598, 0.922814, 2.06167", \
                        "0.273469, 0.301466, 0.358318, 0.470404, 0.693132, 1.17208, 2.31921", \
                        "0.470523, 0.518739, 0.613797, 0.783978, 1.08145, 1.65788, 2.89266");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.023195, 0.0311475, 0.0520181, 0.106881, 0.25127, 0.631472, 1.63256", \
                        "0.0243209, 0.0319198, 0.0522579, 0.106876, 0.251592, 0.631208, 1.63257", \
                        "0.0282579, 0.0356125, 0.0553388, 0.108222, 0.250689, 0.632148, 1.63281", \
                        "0.042809, 0.0506606, 0.068944, 0.11778, 0.254689, 0.631092, 1.63391", \
                        "0.0684483, 0.0797121, 0.103436, 0.153941, 0.279827, 0.637128, 1.62947", \
                        "0.110905, 0.128973, 0.167992, 0.236374, 0.364252, 0.694884, 1.64552", \
                        "0.190199, 0.21515, 0.267543, 0.374913, 0.565046, 0.883776, 1.75797");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0355522, 0.0482371, 0.0816482, 0.169628, 0.401263, 1.01114, 2.61712", \
                        "0.0359907, 0.0482206, 0.0816617, 0.169935, 0.401365, 1.01099, 2.61726", \
                        "0.0416995, 0.05384, 0.084587, 0.169444, 0.401046, 1.01154, 2.61669", \
                        "0.0523261, 0.0650988, 0.0976268, 0.180308, 0.401975, 1.01117, 2.61911", \
                        "0.0748106, 0.0885888, 0.124043, 0.209667, 0.426135, 1.01228, 2.61265", \
                        "0.125334, 0.141621, 0.179146, 0.272883, 0.500869, 1.05793, 2.61923", \
                        "0.225031, 0.249119, 0.298148, 0.401219, 0.640302, 1.24102, 2.72121");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0364951, 0.0426223, 0.0585403, 0.100165, 0.209491, 0.497236, 1.25482", \
                        "0.0434251, 0.0497638, 0.0657955, 0.107478, 0.216942, 0.504684, 1.26233", \
                        "0.0567819, 0.0634799, 0.0803606, 0.12282, 0.232174, 0.520087, 1.27758", \
                        "0.0812503, 0.0903525, 0.110274, 0.155779, 0.267062, 0.555018, 1.31312", \
                        "0.119246, 0.133107, 0.1623, 0.221027, 0.343902, 0.634397, 1.39137", \
                        "0.172297, 0.194142, 0.241804, 0.332267, 0.493327, 0.811389, 1.57879", \
                        "0.243029, 0.279286, 0.353578, 0.496831, 0.746594, 1.16323, 1.99026");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0552599, 0.0647102, 0.0890981, 0.152365, 0.317598, 0.751464, 1.89301", \
                        "0.0632892, 0.0727169, 0.0973202, 0.161043, 0.326592, 0.760153, 1.90191", \
                        "0.0820531, 0.0922263, 0.117227, 0.180584, 0.345623, 0.780705, 1.92194", \
                        "0.118051, 0.129887, 0.15878, 0.227133, 0.394191, 0.826113, 1.96908", \
                        "0.185834, 0.201083, 0.237199, 0.317901, 0.49903, 0.935551, 2.07409", \
                        "0.314102, 0.336759, 0.386422, 0.491727, 0.710584, 1.18548, 2.33176", \
                        "0.542256, 0.579741, 0.659927, 0.815044, 1.10347, 1.67558, 2.90691");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.023225, 0.0311535, 0.0520081, 0.106867, 0.251275, 0.631569, 1.63263", \
                        "0.023871, 0.0315546, 0.0521114, 0.106849, 0.251438, 0.631548, 1.63251", \
                        "0.0254946, 0.0332258, 0.0536796, 0.107667, 0.250994, 0.631709, 1.63259", \
                        "0.0351065, 0.0425183, 0.0611161, 0.112166, 0.253132, 0.631584, 1.63328", \
                        "0.0548876, 0.0641903, 0.085342, 0.135211, 0.266391, 0.634064, 1.63126", \
                        "0.0904506, 0.104935, 0.136671, 0.195973, 0.321395, 0.666858, 1.63991", \
                        "0.156786, 0.175605, 0.218098, 0.307313, 0.472678, 0.787195, 1.6985");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0449439, 0.0577327, 0.0913213, 0.179582, 0.41159, 1.02185, 2.62832", \
                        "0.0448482, 0.0575725, 0.09144, 0.179962, 0.411623, 1.02185, 2.62844", \
                        "0.0497423, 0.0618227, 0.0931783, 0.17917, 0.411538, 1.02221, 2.62794", \
                        "0.0596633, 0.0727665, 0.105644, 0.189002, 0.411932, 1.02196, 2.63035", \
                        "0.0800871, 0.0948474, 0.131089, 0.217432, 0.435155, 1.02284, 2.62391", \
                        "0.126497, 0.143506, 0.183168, 0.279659, 0.509105, 1.06741, 2.63033", \
                        "0.222196, 0.246591, 0.297495, 0.40427, 0.647272, 1.24956, 2.73099");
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
                    values("0.542646, 0.761769, 1.23049", \
                        "0.360586, 0.581121, 1.05309", \
                        "0.178043, 0.400702, 0.874363");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.23475, 0.429162, 0.701889", \
                        "0.0903948, 0.28302, 0.547668", \
                        "0.00909713, 0.197242, 0.449086");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.160834, -0.379437, -0.73648", \
                        "-0.0815887, -0.303852, -0.711639", \
                        "0.0375037, -0.186472, -0.631821");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.121417, -0.307653, -0.53573", \
                        "-0.0335338, -0.220898, -0.455064", \
                        "0.0390301, -0.146338, -0.381276");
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
                    values("0.466261, 0.477184, 0.498939, 0.540011, 0.621756, 0.806045, 1.28023", \
                        "0.471929, 0.48293, 0.504659, 0.545628, 0.627371, 0.811745, 1.28589", \
                        "0.48523, 0.496236, 0.517942, 0.558887, 0.640598, 0.82497, 1.29908", \
                        "0.515628, 0.526602, 0.548304, 0.58928, 0.671005, 0.855283, 1.32942", \
                        "0.577075, 0.588031, 0.609792, 0.650869, 0.73265, 0.916849, 1.39108", \
                        "0.684595, 0.695584, 0.717246, 0.758242, 0.840115, 1.02441, 1.49808", \
                        "0.853043, 0.864021, 0.885764, 0.926758, 1.00849, 1.19276, 1.66623");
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
                    values("0.0417132, 0.0481762, 0.0627513, 0.0954546, 0.176052, 0.393925, 1.01356", \
                        "0.0416482, 0.0482297, 0.0628238, 0.0954687, 0.176015, 0.393826, 1.01354", \
                        "0.0416347, 0.0480999, 0.062641, 0.0954146, 0.17604, 0.393938, 1.01363", \
                        "0.0417385, 0.0480574, 0.062686, 0.0955038, 0.175942, 0.393958, 1.01367", \
                        "0.0418345, 0.0480918, 0.0629546, 0.0956914, 0.175674, 0.393908, 1.01363", \
                        "0.0415531, 0.0479392, 0.0628403, 0.0957299, 0.175593, 0.394001, 1.01373", \
                        "0.0417679, 0.0481082, 0.0627899, 0.0955573, 0.175826, 0.393959, 1.01354");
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
                    values("0.245954, 0.257373, 0.280656, 0.325909, 0.41174, 0.592535, 1.06529", \
                        "0.251371, 0.262734, 0.286039, 0.331384, 0.417211, 0.597961, 1.07065", \
                        "0.265276, 0.276595, 0.299867, 0.345196, 0.43108, 0.611857, 1.08455", \
                        "0.300305, 0.311632, 0.334901, 0.38019, 0.46608, 0.646919, 1.11962", \
                        "0.38645, 0.397878, 0.421166, 0.466377, 0.552151, 0.733012, 1.20551", \
                        "0.581734, 0.593505, 0.617048, 0.662605, 0.749295, 0.930114, 1.40191", \
                        "0.987834, 1.00271, 1.03165, 1.08394, 1.17497, 1.35603, 1.82787");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0433037, 0.0517157, 0.0683747, 0.102002, 0.179663, 0.386856, 1.00916", \
                        "0.0434282, 0.0514621, 0.0682591, 0.10209, 0.179574, 0.386816, 1.00915", \
                        "0.0435584, 0.0509765, 0.067899, 0.10236, 0.179639, 0.386927, 1.00916", \
                        "0.0435285, 0.0509996, 0.0677373, 0.102389, 0.179837, 0.386994, 1.00915", \
                        "0.043415, 0.0518399, 0.0681354, 0.102025, 0.180074, 0.386926, 1.00915", \
                        "0.0454854, 0.0522028, 0.0687249, 0.103006, 0.179328, 0.38684, 1.00922", \
                        "0.0629744, 0.0697901, 0.087033, 0.118647, 0.18766, 0.386154, 1.00862");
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
                    values("-0.275823, -0.104088, 0.311827", \
                        "-0.472244, -0.309745, 0.065192", \
                        "-0.701567, -0.546816, -0.207758");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.426089, 0.590969, 0.998519", \
                        "0.600617, 0.764783, 1.16973", \
                        "0.801022, 0.966337, 1.36414");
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
                    values("0.710401, 0.929327, 1.37256", \
                        "0.529196, 0.749842, 1.19618", \
                        "0.346352, 0.567323, 1.01982");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.416689, 0.574658, 0.833331", \
                        "0.260114, 0.417898, 0.674949", \
                        "0.170793, 0.330046, 0.585519");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.228358, -0.448743, -0.833856", \
                        "-0.17097, -0.391089, -0.807167", \
                        "-0.0959415, -0.316023, -0.750836");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.242157, -0.39586, -0.624763", \
                        "-0.170283, -0.3267, -0.563092", \
                        "-0.108647, -0.266992, -0.513105");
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
                    values("0.568348, 0.772897, 1.19713", \
                        "0.385912, 0.591731, 1.01996", \
                        "0.202224, 0.408095, 0.840238");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.637667, 0.808807, 0.972625", \
                        "0.456249, 0.628471, 0.794299", \
                        "0.273491, 0.447425, 0.65535");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.187709, -0.393463, -0.745889", \
                        "-0.104026, -0.310189, -0.695122", \
                        "0.0129582, -0.193139, -0.601698");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.17476, -0.355264, -0.550385", \
                        "-0.123532, -0.30006, -0.488255", \
                        "-0.0452439, -0.221138, -0.394464");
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
