library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x7 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1260 transients in 1 model loads); ngspice-45 : Circuit level simulation program";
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
                    values("0.013651, 0.0144334, 0.0170968, 0.0259086, 0.0562211, 0.1638, 0.547512", "0.0193439, 0.0202363, 0.022892, 0.0316606, 0.0620611, 0.169661, 0.553466", "0.0285216, 0.0298848, 0.034052, 0.0452206, 0.0757502, 0.183277, 0.567063", "0.0422623, 0.0446081, 0.051783, 0.0695639, 0.107071, 0.214948, 0.598528", "0.0609773, 0.0648324, 0.076677, 0.106682, 0.167559, 0.288164, 0.673361", "0.0832251, 0.0902179, 0.111159, 0.161914, 0.263075, 0.443995, 0.849552", "0.0883504, 0.10151, 0.140705, 0.233807, 0.409465, 0.710628, 1.24023");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0264296, 0.0285934, 0.0359412, 0.0600995, 0.141891, 0.430262, 1.45829", "0.0326647, 0.034724, 0.0418629, 0.0659903, 0.148292, 0.43708, 1.46527", "0.0489175, 0.0509104, 0.0575222, 0.0811027, 0.163558, 0.4529, 1.48142", "0.0812518, 0.0842376, 0.0928896, 0.118536, 0.200021, 0.489726, 1.51873", "0.137187, 0.142541, 0.158887, 0.198488, 0.287021, 0.575541, 1.60494", "0.236753, 0.246203, 0.27458, 0.343734, 0.477754, 0.775323, 1.80616", "0.410993, 0.428127, 0.479413, 0.602743, 0.838771, 1.23861, 2.2869");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.00608206, 0.00694306, 0.0100789, 0.0212606, 0.06115, 0.203639, 0.712509", "0.00708034, 0.00774729, 0.0103709, 0.0210444, 0.0611564, 0.203574, 0.712316", "0.0115303, 0.0122993, 0.0149106, 0.0240943, 0.0612392, 0.203637, 0.712215", "0.0209545, 0.0222541, 0.0262226, 0.0362091, 0.0666377, 0.203843, 0.711364", "0.0391772, 0.0412337, 0.0474787, 0.063639, 0.0969055, 0.209917, 0.709369", "0.0763946, 0.079698, 0.0895434, 0.113918, 0.166851, 0.270237, 0.716661", "0.152532, 0.158376, 0.175217, 0.21417, 0.292807, 0.449797, 0.822579");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0172792, 0.0197718, 0.0286776, 0.0604784, 0.174017, 0.579281, 2.02623", "0.0170865, 0.0196158, 0.0286736, 0.0604858, 0.17402, 0.579279, 2.0263", "0.018911, 0.0210147, 0.0289126, 0.0604361, 0.174025, 0.579302, 2.02631", "0.0294277, 0.0311646, 0.0374079, 0.0630979, 0.173968, 0.579333, 2.02632", "0.0544198, 0.0574171, 0.0658931, 0.0875288, 0.178597, 0.579409, 2.02577", "0.101178, 0.105832, 0.119936, 0.155516, 0.229585, 0.582969, 2.02245", "0.194075, 0.202052, 0.225521, 0.281508, 0.395157, 0.664529, 2.0229");
                }
            }
        }
    }
}
