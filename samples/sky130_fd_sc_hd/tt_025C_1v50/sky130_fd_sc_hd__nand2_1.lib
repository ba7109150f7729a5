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
            capacitance : 0.0019957995;
            rise_capacitance : 0.0020090203;
            fall_capacitance : 0.0019825787;
            max_transition : 1.5000000000;
        }
        pin ("B") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            driver_waveform_rise : "sky130_fd_sc_hd__inv_1_fo4_rise";
            driver_waveform_fall : "sky130_fd_sc_hd__inv_1_fo4_fall";
            capacitance : 0.0020939060;
            rise_capacitance : 0.0021964782;
            fall_capacitance : 0.0019913338;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(!A) | (!B)";
            max_capacitance : 0.0941199443;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0315763, 0.0377793, 0.0537846, 0.0954682, 0.20478, 0.492399, 1.24965", "0.038548, 0.0449864, 0.0611278, 0.102845, 0.21218, 0.499831, 1.25707", "0.0521344, 0.0596585, 0.0774018, 0.12035, 0.229687, 0.517102, 1.27436", "0.0739179, 0.0851332, 0.108391, 0.1572, 0.270308, 0.557434, 1.3145", "0.104165, 0.121733, 0.157142, 0.223776, 0.355556, 0.650731, 1.40826", "0.144586, 0.170417, 0.226121, 0.330173, 0.509419, 0.852201, 1.62574", "0.191713, 0.233746, 0.319363, 0.479971, 0.757587, 1.2308, 2.11674");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0431691, 0.0529046, 0.0775241, 0.1408, 0.305684, 0.738785, 1.87884", "0.0509705, 0.0606674, 0.085515, 0.149126, 0.314406, 0.747698, 1.88789", "0.0675191, 0.078363, 0.10451, 0.169196, 0.334381, 0.768022, 1.90839", "0.0998907, 0.113221, 0.143733, 0.213409, 0.38202, 0.814802, 1.95542", "0.160274, 0.178152, 0.217785, 0.301859, 0.48673, 0.924521, 2.06502", "0.272554, 0.300305, 0.35668, 0.467997, 0.690518, 1.17232, 2.32065", "0.473587, 0.521718, 0.616162, 0.781641, 1.07787, 1.65852, 2.90361");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232123, 0.0311439, 0.0519944, 0.106837, 0.251188, 0.631302, 1.63197", "0.0241721, 0.0317625, 0.0521591, 0.106653, 0.251144, 0.631298, 1.63199", "0.0285883, 0.0359262, 0.0554824, 0.108328, 0.251027, 0.63122, 1.63206", "0.0420426, 0.0498675, 0.0687815, 0.118604, 0.254059, 0.631076, 1.63177", "0.0684164, 0.0796789, 0.102897, 0.153163, 0.28134, 0.635914, 1.63075", "0.109662, 0.127561, 0.166353, 0.233535, 0.365414, 0.695638, 1.64192", "0.189099, 0.213553, 0.265923, 0.371653, 0.556752, 0.894576, 1.77063");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0355199, 0.0481987, 0.0815799, 0.169482, 0.400946, 1.01039, 2.61512", "0.0362712, 0.048507, 0.0814633, 0.169257, 0.400945, 1.01038, 2.615", "0.0412916, 0.0533354, 0.0849479, 0.169988, 0.400425, 1.01034, 2.61493", "0.0524346, 0.065285, 0.0970914, 0.179317, 0.401612, 1.00989, 2.61465", "0.0746419, 0.0889222, 0.124525, 0.209802, 0.425518, 1.00995, 2.61346", "0.124309, 0.140493, 0.178514, 0.27219, 0.498676, 1.06021, 2.61747", "0.224401, 0.247685, 0.296341, 0.400637, 0.642185, 1.23934, 2.71963");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0364779, 0.0426016, 0.0585132, 0.100127, 0.209405, 0.497012, 1.25426", "0.043428, 0.0496866, 0.0657048, 0.107361, 0.216669, 0.504294, 1.26155", "0.0569097, 0.0636907, 0.0805534, 0.122972, 0.232404, 0.519925, 1.2772", "0.0806772, 0.0897416, 0.109876, 0.155779, 0.267459, 0.555255, 1.31248", "0.117574, 0.131562, 0.160547, 0.218924, 0.342739, 0.635489, 1.39395", "0.170409, 0.191896, 0.239024, 0.327505, 0.487318, 0.810708, 1.58085", "0.243609, 0.279541, 0.353408, 0.493365, 0.736033, 1.15971, 2.00308");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0552305, 0.0646696, 0.0890339, 0.152244, 0.317326, 0.750739, 1.89108", "0.0633765, 0.0728515, 0.0973247, 0.160699, 0.325957, 0.759446, 1.89982", "0.0819255, 0.0920819, 0.117198, 0.181022, 0.346074, 0.779738, 1.92018", "0.118262, 0.130234, 0.158814, 0.22657, 0.394122, 0.826755, 1.96727", "0.185686, 0.201177, 0.237615, 0.318353, 0.500138, 0.936938, 2.07702", "0.312536, 0.335211, 0.384768, 0.489781, 0.707958, 1.18572, 2.33288", "0.544393, 0.581872, 0.661711, 0.814012, 1.10083, 1.67593, 2.91646");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232206, 0.0311445, 0.0519964, 0.10685, 0.251212, 0.631345, 1.63217", "0.0236351, 0.0314178, 0.0520629, 0.106765, 0.251203, 0.631335, 1.63207", "0.025868, 0.0334729, 0.0536735, 0.107605, 0.251154, 0.631264, 1.63208", "0.0345418, 0.042111, 0.0613487, 0.11279, 0.252582, 0.631098, 1.63192", "0.0548572, 0.0639999, 0.0848714, 0.134593, 0.267271, 0.633698, 1.63147", "0.089403, 0.103743, 0.135296, 0.194221, 0.323042, 0.665168, 1.63668", "0.155333, 0.174186, 0.216594, 0.304931, 0.468132, 0.795915, 1.70786");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0449178, 0.057696, 0.0912595, 0.179446, 0.411274, 1.0211, 2.62626", "0.0451001, 0.057648, 0.0911133, 0.179342, 0.41128, 1.02111, 2.62621", "0.0492869, 0.0616109, 0.0937064, 0.179817, 0.410859, 1.02108, 2.62611", "0.0597703, 0.0726735, 0.104891, 0.188091, 0.411833, 1.0207, 2.62582", "0.0804453, 0.0954819, 0.131652, 0.217707, 0.434196, 1.02076, 2.62485", "0.125662, 0.142754, 0.183015, 0.279002, 0.507246, 1.06957, 2.62868", "0.220513, 0.244969, 0.296046, 0.403646, 0.648906, 1.24827, 2.72981");
                }
            }
        }
    }
}
