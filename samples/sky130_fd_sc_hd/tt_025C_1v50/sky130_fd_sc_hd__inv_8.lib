library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x7 transition x load positions at supplies 1.18, 1.32, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 130 C (840 transients in 1 model loads), joined by a not-a-knot cubic spline on log transition and square root of load; inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1461 and the grid's middle load; ngspice-45 : Circuit level simulation program";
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
                    values("0.0153717, 0.016201, 0.0189133, 0.0277087, 0.0580148, 0.165594, 0.549439", "0.0212766, 0.0222882, 0.0255754, 0.0355481, 0.0661882, 0.174041, 0.55793", "0.0308846, 0.0325792, 0.0377789, 0.0506221, 0.0847323, 0.192484, 0.576058", "0.0438462, 0.0464888, 0.0547573, 0.0759915, 0.12135, 0.236748, 0.619037", "0.0621462, 0.0662592, 0.0791262, 0.112981, 0.184307, 0.328342, 0.720679", "0.0825935, 0.0894721, 0.110491, 0.163242, 0.279861, 0.494173, 0.947062", "0.0928072, 0.104709, 0.141088, 0.230595, 0.411047, 0.762622, 1.38843");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.027845, 0.0299856, 0.0372403, 0.0613393, 0.143301, 0.432061, 1.46112", "0.0355505, 0.0377648, 0.0451958, 0.0690153, 0.151753, 0.440857, 1.46995", "0.0499007, 0.0524805, 0.0610466, 0.0879796, 0.170582, 0.460514, 1.49034", "0.0780292, 0.0814301, 0.0923668, 0.124692, 0.216755, 0.506764, 1.53597", "0.129077, 0.134329, 0.150569, 0.193907, 0.305831, 0.614935, 1.64166", "0.220304, 0.229379, 0.256851, 0.325051, 0.475019, 0.844084, 1.8998", "0.377717, 0.393608, 0.441534, 0.558703, 0.79162, 1.26511, 2.45776");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.00650078, 0.00734777, 0.010317, 0.0212967, 0.0611645, 0.203781, 0.712339", "0.00816663, 0.00899267, 0.0121768, 0.0228713, 0.0613305, 0.203828, 0.712873", "0.0140258, 0.0149982, 0.018091, 0.0278832, 0.0648526, 0.203462, 0.712152", "0.0234122, 0.0251266, 0.0304329, 0.0441626, 0.0787069, 0.209608, 0.712267", "0.039669, 0.0423639, 0.0507436, 0.0727275, 0.117584, 0.239652, 0.715076", "0.0721103, 0.0759937, 0.0875532, 0.120154, 0.194769, 0.329759, 0.766563", "0.13395, 0.140421, 0.159484, 0.207195, 0.313972, 0.530515, 0.971392");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0173468, 0.019796, 0.0286846, 0.0605334, 0.17416, 0.579744, 2.02783", "0.0194661, 0.0216874, 0.0298481, 0.0604598, 0.174615, 0.579587, 2.02754", "0.0232951, 0.0258991, 0.035142, 0.0652974, 0.173908, 0.580084, 2.02875", "0.0322853, 0.0351233, 0.0451258, 0.0773342, 0.184615, 0.578788, 2.02823", "0.0527334, 0.0559939, 0.0668623, 0.101821, 0.213993, 0.594906, 2.0217", "0.0958505, 0.100682, 0.115266, 0.15569, 0.277244, 0.664193, 2.04199", "0.176514, 0.184752, 0.20915, 0.268393, 0.405415, 0.822665, 2.17218");
                }
            }
        }
    }
}
