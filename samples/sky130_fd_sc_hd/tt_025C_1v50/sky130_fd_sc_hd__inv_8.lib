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
            capacitance : 0.0167200861;
            rise_capacitance : 0.0183124454;
            fall_capacitance : 0.0151277268;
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
                    values("0.015372, 0.0162007, 0.0189134, 0.0277087, 0.0580147, 0.165594, 0.549439", "0.0212767, 0.0222876, 0.0255749, 0.0355481, 0.0661881, 0.174041, 0.55793", "0.0308838, 0.0325795, 0.0377801, 0.0506222, 0.0847325, 0.192484, 0.576057", "0.0438412, 0.0464837, 0.0547544, 0.075991, 0.121349, 0.236748, 0.619038", "0.0621359, 0.0662477, 0.0791153, 0.112976, 0.184309, 0.328342, 0.720677", "0.0825766, 0.089451, 0.110464, 0.163219, 0.279858, 0.494173, 0.947059", "0.0927741, 0.104651, 0.141016, 0.230527, 0.410986, 0.762618, 1.38844");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0278465, 0.0299865, 0.0372406, 0.0613393, 0.143301, 0.432061, 1.46112", "0.0355507, 0.0377661, 0.0451958, 0.0690152, 0.151753, 0.440857, 1.46995", "0.0498997, 0.0524805, 0.0610466, 0.0879797, 0.170582, 0.460514, 1.49034", "0.0780257, 0.0814252, 0.0923648, 0.124692, 0.216755, 0.506764, 1.53597", "0.129065, 0.134315, 0.150558, 0.193903, 0.305832, 0.614935, 1.64166", "0.220271, 0.229347, 0.25682, 0.325028, 0.475014, 0.844084, 1.8998", "0.377643, 0.393542, 0.441471, 0.558625, 0.791569, 1.26511, 2.45776");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.00650082, 0.0073508, 0.0103167, 0.0212967, 0.0611646, 0.203781, 0.71234", "0.00817661, 0.00899626, 0.0121735, 0.0228707, 0.0613307, 0.203828, 0.712874", "0.0140328, 0.0150027, 0.0180905, 0.0278848, 0.0648525, 0.203462, 0.712154", "0.0234293, 0.0251428, 0.0304435, 0.0441614, 0.0787077, 0.209608, 0.712265", "0.0397044, 0.0423987, 0.0507703, 0.072735, 0.117581, 0.239652, 0.715077", "0.0721875, 0.0760835, 0.0876207, 0.120209, 0.194777, 0.329757, 0.766575", "0.134167, 0.140688, 0.159673, 0.207354, 0.314062, 0.53051, 0.971398");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0173519, 0.0197915, 0.028684, 0.0605334, 0.17416, 0.579744, 2.02783", "0.0194692, 0.0216858, 0.0298486, 0.0604589, 0.174616, 0.579588, 2.02753", "0.0233018, 0.0258985, 0.0351379, 0.0652997, 0.173907, 0.580084, 2.02875", "0.0323177, 0.0351467, 0.0451307, 0.07733, 0.184618, 0.578788, 2.02823", "0.0527886, 0.0560432, 0.0668943, 0.101836, 0.213984, 0.594905, 2.02171", "0.0959389, 0.10076, 0.115345, 0.155776, 0.277251, 0.664189, 2.04201", "0.176752, 0.18494, 0.209313, 0.268557, 0.40562, 0.822663, 2.17213");
                }
            }
        }
    }
}
