library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (2160 transients in 2 model loads); inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1346 and the grid's middle load; ngspice-45 : Circuit level simulation program";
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
            capacitance : 0.0019959565;
            rise_capacitance : 0.0020092911;
            fall_capacitance : 0.0019826219;
            max_transition : 1.5000000000;
        }
        pin ("B") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            driver_waveform_rise : "sky130_fd_sc_hd__inv_1_fo4_rise";
            driver_waveform_fall : "sky130_fd_sc_hd__inv_1_fo4_fall";
            capacitance : 0.0020938269;
            rise_capacitance : 0.0021964226;
            fall_capacitance : 0.0019912312;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(!A) | (!B)";
            max_capacitance : 0.0941183400;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0315765, 0.03778, 0.0537852, 0.0954672, 0.204776, 0.492395, 1.24966", "0.0385482, 0.0449864, 0.0611275, 0.102845, 0.212183, 0.499837, 1.25709", "0.0521345, 0.0596585, 0.0774013, 0.120349, 0.229688, 0.517109, 1.27437", "0.0739179, 0.0851333, 0.10839, 0.157199, 0.270304, 0.557429, 1.3145", "0.104165, 0.121733, 0.157142, 0.223778, 0.355558, 0.650713, 1.40828", "0.144586, 0.170417, 0.226121, 0.330173, 0.509419, 0.852206, 1.62574", "0.191713, 0.233746, 0.319363, 0.479971, 0.757587, 1.2308, 2.11674");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0431691, 0.0529056, 0.077524, 0.140799, 0.305684, 0.738787, 1.87889", "0.0509696, 0.0606676, 0.0855132, 0.149124, 0.314411, 0.747708, 1.88786", "0.0675187, 0.0783626, 0.104508, 0.169196, 0.334386, 0.768026, 1.90836", "0.099891, 0.113221, 0.143734, 0.213412, 0.382022, 0.814799, 1.95544", "0.160274, 0.178152, 0.217785, 0.30186, 0.48673, 0.924529, 2.06504", "0.272555, 0.300305, 0.356679, 0.467996, 0.690518, 1.17232, 2.32064", "0.473587, 0.521719, 0.616163, 0.781641, 1.07787, 1.65852, 2.90361");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232113, 0.0311427, 0.0519954, 0.106846, 0.251204, 0.631265, 1.63194", "0.0241703, 0.0317601, 0.0521498, 0.106636, 0.251129, 0.631248, 1.63195", "0.0285882, 0.0359248, 0.0554751, 0.108317, 0.251011, 0.631205, 1.63196", "0.042044, 0.049868, 0.0687842, 0.118594, 0.254013, 0.631065, 1.63166", "0.0684163, 0.0796784, 0.102894, 0.153164, 0.281308, 0.63584, 1.63081", "0.109663, 0.127561, 0.166353, 0.233535, 0.365419, 0.695634, 1.64191", "0.189099, 0.213553, 0.265923, 0.371653, 0.556751, 0.894577, 1.77063");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0355202, 0.0482003, 0.0815842, 0.169486, 0.40094, 1.01038, 2.615", "0.036272, 0.0485097, 0.0814659, 0.169266, 0.400933, 1.01032, 2.61497", "0.0412916, 0.053336, 0.0849481, 0.169988, 0.400408, 1.0103, 2.61499", "0.0524344, 0.0652846, 0.097091, 0.179313, 0.401558, 1.00991, 2.61465", "0.0746419, 0.0889269, 0.124528, 0.209805, 0.425539, 1.00992, 2.61344", "0.124309, 0.140492, 0.178514, 0.272189, 0.498677, 1.06021, 2.61768", "0.224401, 0.247685, 0.296341, 0.400637, 0.642185, 1.23934, 2.71963");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.036478, 0.0426019, 0.0585134, 0.100127, 0.209404, 0.49702, 1.25426", "0.0434276, 0.0496862, 0.0657045, 0.10736, 0.216665, 0.504288, 1.26156", "0.0569093, 0.0636901, 0.0805529, 0.122972, 0.232403, 0.519918, 1.27722", "0.0806777, 0.0897417, 0.109876, 0.15578, 0.267459, 0.555258, 1.31249", "0.117574, 0.131562, 0.160548, 0.218921, 0.342734, 0.635494, 1.39393", "0.170409, 0.191896, 0.239024, 0.327505, 0.487318, 0.810707, 1.58086", "0.243609, 0.279541, 0.353408, 0.493365, 0.736033, 1.15971, 2.00308");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0552304, 0.0646701, 0.0890345, 0.152244, 0.317325, 0.750734, 1.89105", "0.0633769, 0.0728513, 0.0973245, 0.160699, 0.325955, 0.759439, 1.89979", "0.0819258, 0.0920817, 0.117198, 0.181021, 0.346071, 0.779737, 1.92019", "0.118262, 0.130234, 0.158814, 0.226569, 0.394119, 0.826758, 1.9673", "0.185685, 0.201177, 0.237615, 0.318354, 0.500137, 0.936931, 2.07704", "0.312536, 0.335211, 0.384768, 0.489781, 0.707958, 1.18572, 2.33291", "0.544393, 0.581871, 0.661711, 0.814012, 1.10083, 1.67593, 2.91646");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232204, 0.0311483, 0.0519965, 0.10684, 0.251182, 0.631239, 1.63202", "0.0236352, 0.0314172, 0.0520575, 0.106754, 0.251179, 0.631288, 1.6319", "0.0258678, 0.0334711, 0.053671, 0.1076, 0.25115, 0.631288, 1.63201", "0.0345413, 0.0421139, 0.0613533, 0.112789, 0.252586, 0.631192, 1.63192", "0.0548565, 0.0639993, 0.0848688, 0.134584, 0.267265, 0.633676, 1.63143", "0.0894031, 0.103744, 0.135296, 0.194225, 0.323043, 0.665157, 1.63665", "0.155333, 0.174186, 0.216595, 0.304931, 0.468132, 0.795914, 1.70786");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0449175, 0.0576991, 0.091263, 0.179445, 0.411269, 1.02111, 2.62632", "0.0450969, 0.0576441, 0.0911133, 0.179341, 0.411279, 1.02113, 2.62613", "0.0492848, 0.0616082, 0.093707, 0.179824, 0.410871, 1.02111, 2.62615", "0.0597708, 0.0726747, 0.104892, 0.188101, 0.411836, 1.0207, 2.62601", "0.0804453, 0.0954819, 0.131651, 0.217705, 0.434195, 1.02083, 2.62485", "0.125662, 0.142754, 0.183015, 0.279002, 0.507247, 1.06956, 2.62874", "0.220513, 0.244969, 0.296046, 0.403646, 0.648906, 1.24827, 2.7298");
                }
            }
        }
    }
}
