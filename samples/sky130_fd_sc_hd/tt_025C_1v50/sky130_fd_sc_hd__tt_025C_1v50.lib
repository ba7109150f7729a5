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
                    values("0.103153, 0.110035, 0.124153, 0.153763, 0.220939, 0.386222, 0.804438", \
                        "0.110521, 0.117398, 0.131535, 0.161182, 0.228391, 0.393713, 0.811862", \
                        "0.129758, 0.136629, 0.150811, 0.180504, 0.247675, 0.412957, 0.831143", \
                        "0.168778, 0.175898, 0.19054, 0.220866, 0.288579, 0.453955, 0.872062", \
                        "0.242904, 0.250588, 0.266051, 0.297389, 0.365961, 0.531492, 0.949774", \
                        "0.382474, 0.391433, 0.408764, 0.442246, 0.512369, 0.678096, 1.09692", \
                        "0.63031, 0.642294, 0.664647, 0.704219, 0.778711, 0.945031, 1.36392");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0774083, 0.0892066, 0.117441, 0.186147, 0.356877, 0.787157, 1.87397", \
                        "0.0853206, 0.0970415, 0.125283, 0.194127, 0.365029, 0.795271, 1.88212", \
                        "0.101739, 0.113346, 0.141499, 0.210458, 0.381734, 0.812129, 1.89899", \
                        "0.133034, 0.144614, 0.172757, 0.241867, 0.413531, 0.844204, 1.93119", \
                        "0.183023, 0.194784, 0.222944, 0.292078, 0.464106, 0.895201, 1.98234", \
                        "0.255757, 0.268374, 0.296961, 0.366027, 0.53807, 0.969728, 2.05705", \
                        "0.358143, 0.373225, 0.403846, 0.473251, 0.64411, 1.07636, 2.16413");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.022303, 0.0278567, 0.0410469, 0.0735325, 0.157304, 0.375973, 0.931519", \
                        "0.0223485, 0.0279163, 0.0411012, 0.0735752, 0.157342, 0.375926, 0.931211", \
                        "0.0225405, 0.028048, 0.0411529, 0.0734893, 0.157133, 0.375964, 0.931473", \
                        "0.0241193, 0.0296133, 0.0426774, 0.0747952, 0.157914, 0.376175, 0.931308", \
                        "0.0274187, 0.0328567, 0.0456362, 0.0771625, 0.15941, 0.376608, 0.931448", \
                        "0.0347091, 0.0401081, 0.0523915, 0.0825657, 0.162611, 0.377807, 0.932531", \
                        "0.0517322, 0.0575767, 0.070001, 0.0978826, 0.171693, 0.380999, 0.933351");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0349416, 0.0495582, 0.0868592, 0.181445, 0.420575, 1.02473, 2.55102", \
                        "0.0349238, 0.0495518, 0.0868647, 0.181465, 0.420603, 1.02472, 2.55109", \
                        "0.0351885, 0.049743, 0.0869381, 0.181436, 0.420573, 1.02474, 2.55103", \
                        "0.0359284, 0.050342, 0.0873742, 0.181686, 0.420633, 1.02472, 2.55101", \
                        "0.0383207, 0.0521094, 0.0884524, 0.182342, 0.421218, 1.02477, 2.55095", \
                        "0.0448709, 0.0573409, 0.0916151, 0.183739, 0.422331, 1.02537, 2.55107", \
                        "0.0588585, 0.069816, 0.0998614, 0.1867, 0.423105, 1.02722, 2.55224");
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
                    values("0.015372, 0.0162007, 0.0189134, 0.0277087, 0.0580147, 0.165594, 0.549439", \
                        "0.0212767, 0.0222876, 0.0255749, 0.0355481, 0.0661881, 0.174041, 0.55793", \
                        "0.0308838, 0.0325795, 0.0377801, 0.0506222, 0.0847325, 0.192484, 0.576057", \
                        "0.0438412, 0.0464837, 0.0547544, 0.075991, 0.121349, 0.236748, 0.619038", \
                        "0.0621359, 0.0662477, 0.0791153, 0.112976, 0.184309, 0.328342, 0.720677", \
                        "0.0825766, 0.089451, 0.110464, 0.163219, 0.279858, 0.494173, 0.947059", \
                        "0.0927741, 0.104651, 0.141016, 0.230527, 0.410986, 0.762618, 1.38844");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0278465, 0.0299865, 0.0372406, 0.0613393, 0.143301, 0.432061, 1.46112", \
                        "0.0355507, 0.0377661, 0.0451958, 0.0690152, 0.151753, 0.440857, 1.46995", \
                        "0.0498997, 0.0524805, 0.0610466, 0.0879797, 0.170582, 0.460514, 1.49034", \
                        "0.0780257, 0.0814252, 0.0923648, 0.124692, 0.216755, 0.506764, 1.53597", \
                        "0.129065, 0.134315, 0.150558, 0.193903, 0.305832, 0.614935, 1.64166", \
                        "0.220271, 0.229347, 0.25682, 0.325028, 0.475014, 0.844084, 1.8998", \
                        "0.377643, 0.393542, 0.441471, 0.558625, 0.791569, 1.26511, 2.45776");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.00650082, 0.0073508, 0.0103167, 0.0212967, 0.0611646, 0.203781, 0.71234", \
                        "0.00817661, 0.00899626, 0.0121735, 0.0228707, 0.0613307, 0.203828, 0.712874", \
                        "0.0140328, 0.0150027, 0.0180905, 0.0278848, 0.0648525, 0.203462, 0.712154", \
                        "0.0234293, 0.0251428, 0.0304435, 0.0441614, 0.0787077, 0.209608, 0.712265", \
                        "0.0397044, 0.0423987, 0.0507703, 0.072735, 0.117581, 0.239652, 0.715077", \
                        "0.0721875, 0.0760835, 0.0876207, 0.120209, 0.194777, 0.329757, 0.766575", \
                        "0.134167, 0.140688, 0.159673, 0.207354, 0.314062, 0.53051, 0.971398");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0173519, 0.0197915, 0.028684, 0.0605334, 0.17416, 0.579744, 2.02783", \
                        "0.0194692, 0.0216858, 0.0298486, 0.0604589, 0.174616, 0.579588, 2.02753", \
                        "0.0233018, 0.0258985, 0.0351379, 0.0652997, 0.173907, 0.580084, 2.02875", \
                        "0.0323177, 0.0351467, 0.0451307, 0.07733, 0.184618, 0.578788, 2.02823", \
                        "0.0527886, 0.0560432, 0.0668943, 0.101836, 0.213984, 0.594905, 2.02171", \
                        "0.0959389, 0.10076, 0.115345, 0.155776, 0.277251, 0.664189, 2.04201", \
                        "0.176752, 0.18494, 0.209313, 0.268557, 0.40562, 0.822663, 2.17213");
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
            capacitance : 0.0019905301;
            rise_capacitance : 0.0019990203;
            fall_capacitance : 0.0019820399;
            max_transition : 1.5000000000;
        }
        pin ("B") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            driver_waveform_rise : "sky130_fd_sc_hd__inv_1_fo4_rise";
            driver_waveform_fall : "sky130_fd_sc_hd__inv_1_fo4_fall";
            capacitance : 0.0020931174;
            rise_capacitance : 0.0021946380;
            fall_capacitance : 0.0019915968;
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
                    values("0.0315883, 0.0377984, 0.0538042, 0.0954956, 0.204855, 0.492619, 1.25019", \
                        "0.0383572, 0.0448984, 0.0610665, 0.102874, 0.212513, 0.500071, 1.25781", \
                        "0.0521395, 0.0595328, 0.0772332, 0.120091, 0.229145, 0.517541, 1.27491", \
                        "0.0744695, 0.0857441, 0.108857, 0.157504, 0.269804, 0.556408, 1.31482", \
                        "0.105968, 0.123409, 0.159036, 0.226787, 0.357686, 0.649275, 1.40425", \
                        "0.145457, 0.171618, 0.228544, 0.335255, 0.517644, 0.853116, 1.62144", \
                        "0.190293, 0.232584, 0.318522, 0.483132, 0.768588, 1.23597, 2.09956");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0431908, 0.0529427, 0.0775786, 0.140891, 0.305917, 0.73951, 1.88079", \
                        "0.0508977, 0.0606193, 0.0854573, 0.149375, 0.315098, 0.748368, 1.88991", \
                        "0.0672844, 0.0784412, 0.104585, 0.168694, 0.333714, 0.76903, 1.91013", \
                        "0.0997151, 0.112983, 0.143503, 0.213615, 0.382198, 0.813838, 1.95693", \
                        "0.160674, 0.178343, 0.217411, 0.301436, 0.485601, 0.922813, 2.06167", \
                        "0.273438, 0.301445, 0.358301, 0.470393, 0.693137, 1.17207, 2.31921", \
                        "0.470471, 0.518695, 0.613754, 0.783936, 1.08142, 1.65788, 2.89266");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0231947, 0.0311476, 0.0520182, 0.106881, 0.25127, 0.631472, 1.63256", \
                        "0.0243184, 0.0319202, 0.0522583, 0.106875, 0.251593, 0.631207, 1.63256", \
                        "0.0282652, 0.0356097, 0.0553365, 0.108225, 0.250686, 0.63215, 1.63281", \
                        "0.0428297, 0.0506692, 0.0689424, 0.117777, 0.254693, 0.63109, 1.6339", \
                        "0.068488, 0.0797365, 0.103447, 0.153943, 0.279821, 0.637131, 1.62947", \
                        "0.110974, 0.129033, 0.168046, 0.236405, 0.364236, 0.694895, 1.64553", \
                        "0.190306, 0.215345, 0.267696, 0.374972, 0.565126, 0.883749, 1.75794");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0355526, 0.0482375, 0.0816484, 0.169628, 0.401263, 1.01114, 2.61712", \
                        "0.0359942, 0.0482193, 0.0816599, 0.169936, 0.401365, 1.01099, 2.61726", \
                        "0.0417028, 0.0538387, 0.0845862, 0.169446, 0.401045, 1.01154, 2.61669", \
                        "0.0523404, 0.0651055, 0.097626, 0.180306, 0.401978, 1.01117, 2.61911", \
                        "0.0748534, 0.088626, 0.12406, 0.209663, 0.426131, 1.01228, 2.61265", \
                        "0.125441, 0.141724, 0.179219, 0.272904, 0.500855, 1.05794, 2.61924", \
                        "0.225277, 0.249324, 0.298317, 0.401343, 0.640352, 1.24104, 2.72122");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0364951, 0.0426223, 0.0585403, 0.100164, 0.209491, 0.497236, 1.25482", \
                        "0.0434251, 0.0497637, 0.0657957, 0.107478, 0.216942, 0.504684, 1.26233", \
                        "0.0567823, 0.0634804, 0.0803604, 0.122819, 0.232175, 0.520086, 1.27758", \
                        "0.0812465, 0.0903497, 0.110275, 0.155781, 0.267059, 0.555019, 1.31312", \
                        "0.119228, 0.133092, 0.162293, 0.221028, 0.343905, 0.634396, 1.39137", \
                        "0.172248, 0.194095, 0.241765, 0.332247, 0.493334, 0.811383, 1.57878", \
                        "0.242919, 0.279162, 0.353474, 0.496763, 0.74654, 1.16325, 1.99027");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0552604, 0.0647102, 0.089098, 0.152365, 0.317598, 0.751464, 1.89301", \
                        "0.0632897, 0.072716, 0.0973196, 0.161043, 0.326592, 0.760153, 1.90191", \
                        "0.0820521, 0.0922285, 0.117228, 0.180583, 0.345624, 0.780704, 1.92194", \
                        "0.118043, 0.129881, 0.158778, 0.227134, 0.394189, 0.826114, 1.96908", \
                        "0.185823, 0.201077, 0.237197, 0.317902, 0.499031, 0.935551, 2.07409", \
                        "0.314077, 0.336738, 0.386404, 0.491717, 0.710587, 1.18548, 2.33175", \
                        "0.542124, 0.579581, 0.659808, 0.815, 1.10344, 1.67559, 2.90691");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232236, 0.0311534, 0.0520083, 0.106866, 0.251275, 0.631569, 1.63263", \
                        "0.02387, 0.0315521, 0.0521102, 0.10685, 0.251438, 0.631548, 1.63251", \
                        "0.0255025, 0.03323, 0.0536802, 0.107666, 0.250994, 0.63171, 1.63259", \
                        "0.0351224, 0.0425294, 0.0611198, 0.112166, 0.253136, 0.631582, 1.63328", \
                        "0.0549249, 0.0642302, 0.0853674, 0.135211, 0.266382, 0.634068, 1.63126", \
                        "0.0905433, 0.105036, 0.13676, 0.196015, 0.321381, 0.66687, 1.63992", \
                        "0.156972, 0.175763, 0.218303, 0.307552, 0.472781, 0.787184, 1.6985");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0449418, 0.0577329, 0.0913218, 0.179581, 0.41159, 1.02185, 2.62832", \
                        "0.0448476, 0.0575732, 0.0914406, 0.179962, 0.411624, 1.02185, 2.62844", \
                        "0.0497418, 0.061824, 0.0931788, 0.179169, 0.411538, 1.02221, 2.62794", \
                        "0.059687, 0.0727725, 0.105644, 0.189005, 0.411933, 1.02196, 2.63035", \
                        "0.0801463, 0.0948722, 0.131101, 0.217442, 0.435145, 1.02285, 2.62392", \
                        "0.126605, 0.143596, 0.183243, 0.279704, 0.509096, 1.06742, 2.63034", \
                        "0.222425, 0.24685, 0.297743, 0.404455, 0.647361, 1.24954, 2.73098");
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
