library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (2160 transients in 2 model loads); ngspice-45 : Circuit level simulation program";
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
                    values("0.0299115, 0.0361387, 0.052167, 0.0938667, 0.203187, 0.490808, 1.24805", "0.0347618, 0.0410853, 0.0572724, 0.0991535, 0.208572, 0.496219, 1.25349", "0.0469167, 0.0535825, 0.0698393, 0.111586, 0.221079, 0.508821, 1.26613", "0.0688836, 0.0774467, 0.0973076, 0.141234, 0.250645, 0.538001, 1.29535", "0.100567, 0.11597, 0.146944, 0.20294, 0.319118, 0.605969, 1.36301", "0.144847, 0.169739, 0.219765, 0.310059, 0.463587, 0.762055, 1.52135", "0.191067, 0.234776, 0.320958, 0.470967, 0.712185, 1.11917, 1.89841");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0418933, 0.0516427, 0.0762405, 0.139452, 0.30428, 0.737368, 1.87744", "0.047631, 0.0574857, 0.0824115, 0.146086, 0.311263, 0.744476, 1.88462", "0.0627585, 0.0723948, 0.0973681, 0.161353, 0.327095, 0.760647, 1.90088", "0.0987559, 0.109221, 0.133867, 0.198153, 0.363611, 0.797824, 1.93832", "0.168746, 0.185268, 0.21652, 0.284892, 0.450326, 0.883757, 2.02469", "0.291538, 0.320177, 0.376687, 0.469227, 0.65224, 1.0831, 2.22458", "0.509964, 0.561096, 0.660145, 0.826693, 1.0849, 1.5475, 2.6944");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232176, 0.031147, 0.0519917, 0.106832, 0.251194, 0.631315, 1.6321", "0.0229939, 0.0310584, 0.0520048, 0.106853, 0.251211, 0.631308, 1.63211", "0.0254757, 0.0323273, 0.0521861, 0.10651, 0.251117, 0.631318, 1.63188", "0.0363032, 0.0424201, 0.0588092, 0.108043, 0.250399, 0.63114, 1.63178", "0.0614367, 0.0704704, 0.0883672, 0.131615, 0.252258, 0.630192, 1.63148", "0.108792, 0.122238, 0.150305, 0.200738, 0.315613, 0.629659, 1.62832", "0.202015, 0.222921, 0.264664, 0.341728, 0.478222, 0.767333, 1.64381");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0355204, 0.0481956, 0.0815808, 0.169489, 0.400942, 1.01036, 2.61509", "0.0355579, 0.0482115, 0.0815872, 0.16949, 0.400938, 1.01036, 2.61491", "0.0354016, 0.0481138, 0.0815145, 0.169269, 0.400922, 1.01033, 2.615", "0.0423731, 0.0521924, 0.082624, 0.16865, 0.400105, 1.01031, 2.61509", "0.0709937, 0.0792104, 0.102451, 0.174787, 0.397538, 1.01019, 2.61473", "0.129428, 0.144012, 0.170115, 0.232702, 0.412039, 1.00858, 2.61323", "0.241051, 0.263823, 0.309102, 0.385987, 0.560123, 1.02738, 2.60779");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0347606, 0.0409048, 0.0568374, 0.098468, 0.207758, 0.495367, 1.25261", "0.0403078, 0.0465259, 0.0625883, 0.104355, 0.213711, 0.501334, 1.25858", "0.0522942, 0.0586585, 0.0748347, 0.116596, 0.226016, 0.513711, 1.27101", "0.0749948, 0.0825123, 0.100608, 0.143924, 0.253655, 0.54119, 1.29854", "0.112594, 0.124586, 0.149921, 0.201252, 0.315986, 0.604255, 1.36166", "0.170432, 0.190201, 0.231334, 0.307418, 0.448455, 0.746475, 1.50781", "0.246151, 0.282649, 0.35554, 0.483217, 0.69295, 1.06593, 1.84719");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0539598, 0.0633818, 0.0877152, 0.150892, 0.315959, 0.74936, 1.88969", "0.0601942, 0.0697046, 0.0941711, 0.157505, 0.322716, 0.756198, 1.89655", "0.0755472, 0.0851173, 0.109706, 0.17323, 0.338656, 0.77229, 1.91269", "0.112978, 0.122504, 0.146898, 0.210499, 0.375762, 0.809684, 1.95021", "0.19141, 0.203931, 0.231921, 0.297734, 0.463133, 0.896127, 2.03677", "0.332491, 0.355099, 0.402655, 0.487386, 0.665724, 1.09628, 2.23706", "0.585125, 0.624445, 0.707009, 0.857832, 1.10483, 1.56127, 2.7065");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232201, 0.0311437, 0.0519964, 0.106856, 0.251204, 0.631195, 1.63209", "0.0231681, 0.0311348, 0.0519995, 0.106858, 0.251222, 0.631286, 1.63217", "0.0240329, 0.0315647, 0.0520764, 0.106724, 0.251169, 0.631275, 1.63207", "0.0299728, 0.0369069, 0.0554781, 0.107364, 0.250816, 0.63118, 1.63201", "0.0474473, 0.0554028, 0.0737968, 0.120907, 0.252124, 0.630654, 1.63174", "0.0842502, 0.0951632, 0.118758, 0.168067, 0.290241, 0.631706, 1.62951", "0.160184, 0.17632, 0.209931, 0.274503, 0.405319, 0.716982, 1.64029");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0449174, 0.0576967, 0.0912579, 0.179437, 0.41126, 1.0211, 2.62613", "0.0449242, 0.0576975, 0.0912576, 0.179437, 0.411276, 1.02113, 2.6262", "0.0448179, 0.0576919, 0.0912092, 0.179405, 0.411275, 1.02114, 2.62628", "0.0477692, 0.0594455, 0.0915558, 0.17908, 0.410704, 1.02115, 2.62629", "0.0707291, 0.0802909, 0.105778, 0.182515, 0.408739, 1.02092, 2.62609", "0.127888, 0.142525, 0.1687, 0.234084, 0.419742, 1.01939, 2.62454", "0.234332, 0.258044, 0.305225, 0.384389, 0.560994, 1.0364, 2.6194");
                }
            }
        }
    }
}
