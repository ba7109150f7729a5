library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sampled at supplies 1.18, 1.32, 1.64, 1.98 V and temperatures -45, 40, 130 C (29382 transients); checks by bisection to 1 ps against a 10% clock-to-Q pushout with Q loaded by 0.5 fF (the grid's smallest load, the strictest under a percentage pushout), each check table the entrywise largest over every vector that sensitises it (a pulse width: both captured values), measured after a running history (a real clock pulse, then the constrained pin from its opposite level); the vector that sets each entry: CLK->CLK min_pulse_width rise_constraint: [0] D&!SCD&!SCE, [1] D&!SCD&SCE, [2] D&SCD&SCE = 0 1 2; CLK->CLK min_pulse_width fall_constraint: [0] !D&SCD&!SCE, [1] D&SCD&SCE = 0 1 1; CLK->D setup_rising rise_constraint: [0] SCD&!SCE, [1] !SCD&!SCE = 0 1 1 0 1 1 0 1 1; CLK->D setup_rising fall_constraint: [0] SCD&!SCE, [1] !SCD&!SCE = 0 0 1 1 0 1 0 0 0; CLK->D hold_rising rise_constraint: [0] SCD&!SCE, [1] !SCD&!SCE = 0 0 0 1 0 0 1 0 1; CLK->D hold_rising fall_constraint: [0] !SCD&!SCE, [1] SCD&!SCE = 0 1 0 1 0 0 0 1 1; CLK->RESET_B recovery_rising rise_constraint: [0] D&!SCD&!SCE, [1] !D&SCD&SCE, [2] D&SCD&!SCE, [3] D&SCD&SCE = 0 1 0 0 1 0 2 1 3; CLK->RESET_B removal_rising rise_constraint: [0] !D&SCD&SCE = 0 0 0 0 0 0 0 0 0; RESET_B->RESET_B min_pulse_width fall_constraint: [0] !D&SCD&!SCE, [1] D&SCD&SCE = 0 1 1; CLK->SCD setup_rising rise_constraint: [0] !D&SCE = 0 0 0 0 0 0 0 0 0; CLK->SCD setup_rising fall_constraint: [0] D&SCE = 0 0 0 0 0 0 0 0 0; CLK->SCD hold_rising rise_constraint: [0] D&SCE = 0 0 0 0 0 0 0 0 0; CLK->SCD hold_rising fall_constraint: [0] !D&SCE = 0 0 0 0 0 0 0 0 0; CLK->SCE setup_rising rise_constraint: [0] D&!SCD, [1] !D&SCD = 0 0 0 0 0 0 0 0 1; CLK->SCE setup_rising fall_constraint: [0] !D&SCD = 0 0 0 0 0 0 0 0 0; CLK->SCE hold_rising rise_constraint: [0] D&!SCD = 0 0 0 0 0 0 0 0 0; CLK->SCE hold_rising fall_constraint: [0] !D&SCD = 0 0 0 0 0 0 0 0 0; the slowest vector of each delay table without when (surveyed at the centre node): Q/CLK/rising_edge/0 !SCD&!SCE; Q/RESET_B/clear/0 D&SCD&!SCE; ngspice-45 : Circuit level simulation program";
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
        values("0, 0.000522942, 0.00137867, 0.00258627, 0.00368168, 0.00473009, 0.00574082, 0.0067154, 0.00766678, 0.00860631, 0.00955212, 0.01055, 0.0116854, 0.0129514, 0.0144458, 0.0164143, 0.0183031, 0.0197301, 0.0214451, 0.0238082, 0.0277905, 0.0325001, 0.0390456", "0, 0.0522942, 0.137867, 0.258627, 0.368168, 0.473009, 0.574082, 0.67154, 0.766678, 0.860631, 0.955212, 1.055, 1.16854, 1.29514, 1.44458, 1.64143, 1.83031, 1.97301, 2.14451, 2.38082, 2.77905, 3.25001, 3.90456");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "sky130_fd_sc_hd__inv_1_fo4_fall";
        index_1("0.015, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
        values("0, 0.00114495, 0.00297525, 0.00541034, 0.00747324, 0.00930918, 0.0109485, 0.0124064, 0.0137375, 0.014984, 0.0161749, 0.0173255, 0.0184472, 0.0195523, 0.0206654, 0.0218085, 0.0230044, 0.0243092, 0.0259093, 0.0282705, 0.0335894, 0.0395309, 0.0469272", "0, 0.114495, 0.297525, 0.541034, 0.747324, 0.930918, 1.09485, 1.24064, 1.37375, 1.4984, 1.61749, 1.73255, 1.84472, 1.95523, 2.06654, 2.18085, 2.30044, 2.43092, 2.59093, 2.82705, 3.35894, 3.95309, 4.69272");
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
                    values("0.481367, 0.833333, 2.5");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.232687, 0.833391, 2.5");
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
                    values("0.542609, 0.761915, 1.2302", "0.360073, 0.581135, 1.05319", "0.178106, 0.400487, 0.874747");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.234215, 0.429108, 0.701367", "0.0909872, 0.282609, 0.54708", "0.00886412, 0.198382, 0.448674");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.16107, -0.379902, -0.736011", "-0.0810904, -0.303414, -0.709976", "0.0377622, -0.186361, -0.63186");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.121506, -0.308359, -0.53599", "-0.0331667, -0.221191, -0.455077", "0.039364, -0.14705, -0.381129");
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
                    values("0.466266, 0.477192, 0.498957, 0.540028, 0.621758, 0.806052, 1.28024", "0.471934, 0.482937, 0.504667, 0.545637, 0.627379, 0.811753, 1.2859", "0.485233, 0.496242, 0.51795, 0.558895, 0.640608, 0.824979, 1.29909", "0.515632, 0.526608, 0.548312, 0.589289, 0.671012, 0.855292, 1.32943", "0.577084, 0.588038, 0.609797, 0.650875, 0.732658, 0.916859, 1.3911", "0.684602, 0.695591, 0.717253, 0.758249, 0.840123, 1.02442, 1.4981", "0.853051, 0.86403, 0.885773, 0.926767, 1.0085, 1.19278, 1.66625");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.428945, 0.442279, 0.472347, 0.543483, 0.723381, 1.19946, 2.47121", "0.43453, 0.447875, 0.477895, 0.549051, 0.72908, 1.20515, 2.47694", "0.447565, 0.460938, 0.490957, 0.562106, 0.742139, 1.2182, 2.48998", "0.477759, 0.491156, 0.521211, 0.592326, 0.77226, 1.24832, 2.52007", "0.539299, 0.552685, 0.582678, 0.653764, 0.833787, 1.30983, 2.58151", "0.645382, 0.658827, 0.68882, 0.759863, 0.940017, 1.41605, 2.68723", "0.815111, 0.828484, 0.858573, 0.929757, 1.10975, 1.5858, 2.85656");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.041717, 0.0481781, 0.0627587, 0.0954743, 0.176051, 0.393886, 1.01358", "0.0416522, 0.0482306, 0.0628271, 0.0954733, 0.176014, 0.393825, 1.01355", "0.041636, 0.0480982, 0.062638, 0.0954073, 0.176038, 0.39394, 1.01363", "0.041738, 0.0480586, 0.0626812, 0.0954962, 0.175942, 0.393966, 1.01367", "0.0418349, 0.0480925, 0.0629548, 0.0956906, 0.175675, 0.393912, 1.01363", "0.0415535, 0.0479395, 0.0628415, 0.0957325, 0.175597, 0.394008, 1.01374", "0.0417684, 0.0481088, 0.0627906, 0.0955582, 0.175827, 0.39396, 1.01354");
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
                    values("0.245969, 0.257377, 0.280656, 0.325912, 0.411743, 0.592535, 1.06529", "0.251376, 0.262735, 0.286036, 0.331383, 0.417214, 0.597962, 1.07064", "0.265275, 0.276595, 0.299867, 0.345187, 0.431063, 0.61186, 1.08455", "0.300304, 0.311632, 0.334903, 0.380182, 0.466057, 0.646921, 1.11962", "0.386455, 0.397879, 0.421165, 0.466383, 0.552165, 0.733012, 1.20551", "0.581777, 0.593511, 0.617046, 0.662605, 0.749286, 0.930115, 1.40191", "0.987835, 1.00271, 1.03165, 1.08394, 1.17497, 1.35603, 1.82787");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0433312, 0.0517342, 0.068385, 0.102009, 0.17967, 0.386857, 1.00915", "0.0434465, 0.0514611, 0.0682531, 0.102092, 0.17957, 0.386818, 1.00917", "0.0435612, 0.0509759, 0.0678926, 0.102381, 0.179697, 0.386925, 1.00916", "0.0435269, 0.0509956, 0.0677312, 0.102414, 0.179903, 0.386989, 1.00915", "0.0434109, 0.0518259, 0.0681242, 0.102026, 0.180044, 0.386923, 1.00915", "0.0454826, 0.0522097, 0.0687316, 0.103007, 0.179337, 0.386842, 1.00923", "0.0629751, 0.06979, 0.0870329, 0.118647, 0.18766, 0.386154, 1.00861");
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
                    values("-0.275468, -0.103735, 0.312077", "-0.472122, -0.309847, 0.0628457", "-0.700861, -0.546571, -0.207061");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.426114, 0.591346, 0.998283", "0.600432, 0.765385, 1.16961", "0.801327, 0.966132, 1.36393");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.271665, 0.833333, 2.5");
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
                    values("0.710097, 0.928635, 1.37308", "0.528685, 0.749763, 1.19601", "0.346468, 0.56663, 1.01912");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.416782, 0.574852, 0.833463", "0.260486, 0.417792, 0.674608", "0.170829, 0.330727, 0.585529");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.226992, -0.448101, -0.83288", "-0.17058, -0.390946, -0.807248", "-0.0962712, -0.315961, -0.750772");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.242365, -0.395605, -0.625414", "-0.169934, -0.326483, -0.562695", "-0.108014, -0.266841, -0.512721");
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
                    values("0.567986, 0.77265, 1.19739", "0.385929, 0.591993, 1.02016", "0.202433, 0.40853, 0.840041");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.637818, 0.808393, 0.972299", "0.456286, 0.628689, 0.794678", "0.273426, 0.447334, 0.655126");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.18773, -0.393372, -0.74545", "-0.103806, -0.310005, -0.694875", "0.0122514, -0.193403, -0.601285");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.174033, -0.354923, -0.550441", "-0.122885, -0.297821, -0.487759", "-0.044828, -0.221062, -0.394061");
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
