library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 130 C (720 transients in 1 model loads), joined by a not-a-knot cubic spline on log transition and square root of load; inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1461 and the grid's middle load; ngspice-45 : Circuit level simulation program";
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
            capacitance : 0.0019576803;
            rise_capacitance : 0.0021776405;
            fall_capacitance : 0.0017377201;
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
                    values("0.103153, 0.110035, 0.124153, 0.153763, 0.220939, 0.386222, 0.804438", "0.110521, 0.117398, 0.131535, 0.161182, 0.228391, 0.393713, 0.811862", "0.129758, 0.136629, 0.150811, 0.180504, 0.247675, 0.412957, 0.831143", "0.168778, 0.175898, 0.19054, 0.220866, 0.288579, 0.453955, 0.872062", "0.242904, 0.250588, 0.266051, 0.297389, 0.365961, 0.531492, 0.949774", "0.382474, 0.391433, 0.408764, 0.442246, 0.512369, 0.678096, 1.09692", "0.63031, 0.642294, 0.664647, 0.704219, 0.778711, 0.945031, 1.36392");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0774083, 0.0892066, 0.117441, 0.186147, 0.356877, 0.787157, 1.87397", "0.0853206, 0.0970415, 0.125283, 0.194127, 0.365029, 0.795271, 1.88212", "0.101739, 0.113346, 0.141499, 0.210458, 0.381734, 0.812129, 1.89899", "0.133034, 0.144614, 0.172757, 0.241867, 0.413531, 0.844204, 1.93119", "0.183023, 0.194784, 0.222944, 0.292078, 0.464106, 0.895201, 1.98234", "0.255757, 0.268374, 0.296961, 0.366027, 0.53807, 0.969728, 2.05705", "0.358143, 0.373225, 0.403846, 0.473251, 0.64411, 1.07636, 2.16413");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.022303, 0.0278567, 0.0410469, 0.0735325, 0.157304, 0.375973, 0.931519", "0.0223485, 0.0279163, 0.0411012, 0.0735752, 0.157342, 0.375926, 0.931211", "0.0225405, 0.028048, 0.0411529, 0.0734893, 0.157133, 0.375964, 0.931473", "0.0241193, 0.0296133, 0.0426774, 0.0747952, 0.157914, 0.376175, 0.931308", "0.0274187, 0.0328567, 0.0456362, 0.0771625, 0.15941, 0.376608, 0.931448", "0.0347091, 0.0401081, 0.0523915, 0.0825657, 0.162611, 0.377807, 0.932531", "0.0517322, 0.0575767, 0.070001, 0.0978826, 0.171693, 0.380999, 0.933351");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0349416, 0.0495582, 0.0868592, 0.181445, 0.420575, 1.02473, 2.55102", "0.0349238, 0.0495518, 0.0868647, 0.181465, 0.420603, 1.02472, 2.55109", "0.0351885, 0.049743, 0.0869381, 0.181436, 0.420573, 1.02474, 2.55103", "0.0359284, 0.050342, 0.0873742, 0.181686, 0.420633, 1.02472, 2.55101", "0.0383207, 0.0521094, 0.0884524, 0.182342, 0.421218, 1.02477, 2.55095", "0.0448709, 0.0573409, 0.0916151, 0.183739, 0.422331, 1.02537, 2.55107", "0.0588585, 0.069816, 0.0998614, 0.1867, 0.423105, 1.02722, 2.55224");
                }
            }
        }
    }
}
