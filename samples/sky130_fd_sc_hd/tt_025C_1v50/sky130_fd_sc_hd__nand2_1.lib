library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 130 C (1440 transients in 2 model loads), joined by a not-a-knot cubic spline on log transition and square root of load; inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1461 and the grid's middle load; ngspice-45 : Circuit level simulation program";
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
                    values("0.0315885, 0.0377984, 0.0538042, 0.0954956, 0.204855, 0.492619, 1.25019", "0.0383575, 0.0448986, 0.0610664, 0.102874, 0.212513, 0.50007, 1.25781", "0.0521393, 0.0595324, 0.0772334, 0.120091, 0.229144, 0.517541, 1.27491", "0.0744747, 0.0857466, 0.108855, 0.157502, 0.269806, 0.556407, 1.31482", "0.105978, 0.12342, 0.159041, 0.226785, 0.357685, 0.649275, 1.40425", "0.145477, 0.171646, 0.22857, 0.335267, 0.517641, 0.853119, 1.62145", "0.190363, 0.232655, 0.318588, 0.483183, 0.768619, 1.23597, 2.09956");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0431909, 0.0529426, 0.0775785, 0.140891, 0.305917, 0.73951, 1.88079", "0.0508987, 0.0606189, 0.0854567, 0.149375, 0.315098, 0.748368, 1.88991", "0.0672855, 0.0784415, 0.104585, 0.168695, 0.333713, 0.76903, 1.91013", "0.0997178, 0.112985, 0.143502, 0.213614, 0.382199, 0.813837, 1.95692", "0.160686, 0.178349, 0.217414, 0.301436, 0.485598, 0.922814, 2.06167", "0.273469, 0.301466, 0.358318, 0.470404, 0.693132, 1.17208, 2.31921", "0.470523, 0.518739, 0.613797, 0.783978, 1.08145, 1.65788, 2.89266");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.023195, 0.0311475, 0.0520181, 0.106881, 0.25127, 0.631472, 1.63256", "0.0243209, 0.0319198, 0.0522579, 0.106876, 0.251592, 0.631208, 1.63257", "0.0282579, 0.0356125, 0.0553388, 0.108222, 0.250689, 0.632148, 1.63281", "0.042809, 0.0506606, 0.068944, 0.11778, 0.254689, 0.631092, 1.63391", "0.0684483, 0.0797121, 0.103436, 0.153941, 0.279827, 0.637128, 1.62947", "0.110905, 0.128973, 0.167992, 0.236374, 0.364252, 0.694884, 1.64552", "0.190199, 0.21515, 0.267543, 0.374913, 0.565046, 0.883776, 1.75797");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0355522, 0.0482371, 0.0816482, 0.169628, 0.401263, 1.01114, 2.61712", "0.0359907, 0.0482206, 0.0816617, 0.169935, 0.401365, 1.01099, 2.61726", "0.0416995, 0.05384, 0.084587, 0.169444, 0.401046, 1.01154, 2.61669", "0.0523261, 0.0650988, 0.0976268, 0.180308, 0.401975, 1.01117, 2.61911", "0.0748106, 0.0885888, 0.124043, 0.209667, 0.426135, 1.01228, 2.61265", "0.125334, 0.141621, 0.179146, 0.272883, 0.500869, 1.05793, 2.61923", "0.225031, 0.249119, 0.298148, 0.401219, 0.640302, 1.24102, 2.72121");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0364951, 0.0426223, 0.0585403, 0.100165, 0.209491, 0.497236, 1.25482", "0.0434251, 0.0497638, 0.0657955, 0.107478, 0.216942, 0.504684, 1.26233", "0.0567819, 0.0634799, 0.0803606, 0.12282, 0.232174, 0.520087, 1.27758", "0.0812503, 0.0903525, 0.110274, 0.155779, 0.267062, 0.555018, 1.31312", "0.119246, 0.133107, 0.1623, 0.221027, 0.343902, 0.634397, 1.39137", "0.172297, 0.194142, 0.241804, 0.332267, 0.493327, 0.811389, 1.57879", "0.243029, 0.279286, 0.353578, 0.496831, 0.746594, 1.16323, 1.99026");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0552599, 0.0647102, 0.0890981, 0.152365, 0.317598, 0.751464, 1.89301", "0.0632892, 0.0727169, 0.0973202, 0.161043, 0.326592, 0.760153, 1.90191", "0.0820531, 0.0922263, 0.117227, 0.180584, 0.345623, 0.780705, 1.92194", "0.118051, 0.129887, 0.15878, 0.227133, 0.394191, 0.826113, 1.96908", "0.185834, 0.201083, 0.237199, 0.317901, 0.49903, 0.935551, 2.07409", "0.314102, 0.336759, 0.386422, 0.491727, 0.710584, 1.18548, 2.33176", "0.542256, 0.579741, 0.659927, 0.815044, 1.10347, 1.67558, 2.90691");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.023225, 0.0311535, 0.0520081, 0.106867, 0.251275, 0.631569, 1.63263", "0.023871, 0.0315546, 0.0521114, 0.106849, 0.251438, 0.631548, 1.63251", "0.0254946, 0.0332258, 0.0536796, 0.107667, 0.250994, 0.631709, 1.63259", "0.0351065, 0.0425183, 0.0611161, 0.112166, 0.253132, 0.631584, 1.63328", "0.0548876, 0.0641903, 0.085342, 0.135211, 0.266391, 0.634064, 1.63126", "0.0904506, 0.104935, 0.136671, 0.195973, 0.321395, 0.666858, 1.63991", "0.156786, 0.175605, 0.218098, 0.307313, 0.472678, 0.787195, 1.6985");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0449439, 0.0577327, 0.0913213, 0.179582, 0.41159, 1.02185, 2.62832", "0.0448482, 0.0575725, 0.09144, 0.179962, 0.411623, 1.02185, 2.62844", "0.0497423, 0.0618227, 0.0931783, 0.17917, 0.411538, 1.02221, 2.62794", "0.0596633, 0.0727665, 0.105644, 0.189002, 0.411932, 1.02196, 2.63035", "0.0800871, 0.0948474, 0.131089, 0.217432, 0.435155, 1.02284, 2.62391", "0.126497, 0.143506, 0.183168, 0.279659, 0.509105, 1.06741, 2.63033", "0.222196, 0.246591, 0.297495, 0.40427, 0.647272, 1.24956, 2.73099");
                }
            }
        }
    }
}
