library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1080 transients in 1 model loads); ngspice-45 : Circuit level simulation program";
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
                    values("0.10212, 0.109016, 0.123122, 0.152645, 0.220012, 0.385329, 0.803153", "0.107798, 0.114672, 0.128767, 0.158289, 0.225662, 0.390971, 0.808748", "0.122624, 0.129471, 0.143542, 0.173069, 0.240466, 0.405775, 0.823562", "0.159478, 0.166313, 0.180378, 0.209909, 0.277333, 0.442677, 0.860489", "0.240184, 0.247216, 0.261749, 0.29188, 0.35979, 0.525254, 0.943065", "0.399449, 0.4082, 0.42515, 0.458032, 0.528065, 0.693625, 1.11123", "0.673394, 0.685717, 0.708402, 0.747567, 0.822896, 0.990637, 1.40859");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0755974, 0.0874061, 0.115627, 0.184277, 0.354862, 0.784585, 1.8702", "0.0812082, 0.0929558, 0.121167, 0.189902, 0.360607, 0.790305, 1.8759", "0.0945599, 0.106164, 0.134286, 0.203135, 0.374159, 0.803991, 1.8896", "0.122725, 0.134274, 0.162307, 0.231186, 0.402582, 0.832812, 1.91852", "0.171838, 0.183603, 0.21172, 0.280542, 0.452191, 0.882857, 1.96873", "0.247351, 0.259628, 0.288253, 0.357487, 0.529306, 0.96008, 2.0463", "0.361396, 0.375998, 0.40623, 0.476035, 0.646665, 1.07793, 2.1645");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0223207, 0.0278576, 0.041028, 0.0735452, 0.157272, 0.375406, 0.93088", "0.0223187, 0.0278621, 0.0410442, 0.0735563, 0.157273, 0.375412, 0.930739", "0.0223379, 0.0278868, 0.0410648, 0.0735698, 0.157301, 0.37541, 0.930921", "0.0223562, 0.0279032, 0.0410593, 0.0735492, 0.157296, 0.375414, 0.93112", "0.0240899, 0.0294697, 0.0423264, 0.0742268, 0.157326, 0.375411, 0.931111", "0.0334812, 0.0386521, 0.0508702, 0.0812586, 0.161246, 0.375833, 0.93113", "0.0527631, 0.0586787, 0.0707867, 0.098842, 0.172522, 0.380594, 0.933328");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0349063, 0.0495237, 0.0867782, 0.181271, 0.420233, 1.02388, 2.54887", "0.0349131, 0.0495254, 0.0867706, 0.181263, 0.420242, 1.0239, 2.54879", "0.0349244, 0.049533, 0.0867693, 0.181255, 0.420243, 1.0239, 2.54884", "0.0353384, 0.0498427, 0.0869268, 0.181264, 0.4202, 1.02386, 2.54885", "0.037405, 0.0514269, 0.0878404, 0.181546, 0.420185, 1.02382, 2.54883", "0.0421593, 0.0551308, 0.0903192, 0.182679, 0.421181, 1.02395, 2.54886", "0.0569336, 0.0676997, 0.0983044, 0.185327, 0.421044, 1.02577, 2.54947");
                }
            }
        }
    }
}
