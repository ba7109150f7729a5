library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x7 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1260 transients in 1 model loads); inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1346 and the grid's middle load; ngspice-45 : Circuit level simulation program";
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (2160 transients in 2 model loads); inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1346 and the grid's middle load; ngspice-45 : Circuit level simulation program";
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1080 transients in 1 model loads); inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1346 and the grid's middle load; ngspice-45 : Circuit level simulation program";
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
        values("0, 0.000522942, 0.00137867, 0.00258627, 0.00368168, 0.00473009, 0.00574082, 0.0067154, 0.00766678, 0.00860631, 0.00955212, 0.01055, 0.0116854, 0.0129514, 0.0144458, 0.0164143, 0.0183031, 0.0197301, 0.0214451, 0.0238082, 0.0277905, 0.0325001, 0.0390456", \
            "0, 0.0522942, 0.137867, 0.258627, 0.368168, 0.473009, 0.574082, 0.67154, 0.766678, 0.860631, 0.955212, 1.055, 1.16854, 1.29514, 1.44458, 1.64143, 1.83031, 1.97301, 2.14451, 2.38082, 2.77905, 3.25001, 3.90456");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "sky130_fd_sc_hd__inv_1_fo4_fall";
        index_1("0.015, 1.5");
        index_2("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
        values("0, 0.00114495, 0.00297525, 0.00541034, 0.00747324, 0.00930918, 0.0109485, 0.0124064, 0.0137375, 0.014984, 0.0161749, 0.0173255, 0.0184472, 0.0195523, 0.0206654, 0.0218085, 0.0230044, 0.0243092, 0.0259093, 0.0282705, 0.0335894, 0.0395309, 0.0469272", \
            "0, 0.114495, 0.297525, 0.541034, 0.747324, 0.930918, 1.09485, 1.24064, 1.37375, 1.4984, 1.61749, 1.73255, 1.84472, 1.95523, 2.06654, 2.18085, 2.30044, 2.43092, 2.59093, 2.82705, 3.35894, 3.95309, 4.69272");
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
            capacitance : 0.0019307238;
            rise_capacitance : 0.0021290537;
            fall_capacitance : 0.0017323939;
            max_transition : 1.5000000000;
        }
        pin ("X") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(A)";
            max_capacitance : 0.0759846201;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.103285, 0.110183, 0.124286, 0.153809, 0.221182, 0.386503, 0.804277", \
                        "0.110806, 0.11769, 0.131795, 0.161333, 0.228714, 0.39406, 0.811858", \
                        "0.129808, 0.136721, 0.15089, 0.180509, 0.247948, 0.413298, 0.831103", \
                        "0.169009, 0.176132, 0.190656, 0.220707, 0.288543, 0.454015, 0.871719", \
                        "0.242625, 0.250376, 0.265891, 0.29711, 0.365955, 0.531715, 0.949359", \
                        "0.380507, 0.389467, 0.40676, 0.440004, 0.51049, 0.6767, 1.0948", \
                        "0.630943, 0.642959, 0.665172, 0.703871, 0.77878, 0.946335, 1.36411");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0773691, 0.089149, 0.117363, 0.186038, 0.356648, 0.786379, 1.87196", \
                        "0.0853028, 0.0969991, 0.1252, 0.194001, 0.364817, 0.794562, 1.88015", \
                        "0.101946, 0.113555, 0.141698, 0.210616, 0.381758, 0.811692, 1.89731", \
                        "0.132723, 0.144313, 0.172421, 0.241431, 0.412956, 0.84325, 1.92896", \
                        "0.181024, 0.192823, 0.221076, 0.290148, 0.461931, 0.892642, 1.97851", \
                        "0.252971, 0.265576, 0.294387, 0.363572, 0.535259, 0.96641, 2.0526", \
                        "0.358521, 0.37335, 0.40383, 0.473706, 0.644295, 1.07553, 2.1623");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0223208, 0.0278645, 0.0410403, 0.0735583, 0.157266, 0.375319, 0.930886", \
                        "0.0223184, 0.027871, 0.0410398, 0.0735537, 0.157301, 0.375493, 0.931154", \
                        "0.0226547, 0.0281551, 0.0412313, 0.0736448, 0.157322, 0.375583, 0.931228", \
                        "0.0240621, 0.0295134, 0.0424772, 0.0746176, 0.157736, 0.375565, 0.930966", \
                        "0.0274755, 0.0328985, 0.0457021, 0.0773441, 0.159443, 0.375986, 0.930944", \
                        "0.0344625, 0.039807, 0.0521212, 0.0825959, 0.162563, 0.377182, 0.932018", \
                        "0.0508956, 0.0568381, 0.0690911, 0.0974547, 0.171749, 0.37998, 0.932691");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0349132, 0.04952, 0.0867731, 0.181265, 0.420231, 1.02389, 2.54902", \
                        "0.0349157, 0.0495251, 0.0867722, 0.181261, 0.420232, 1.02389, 2.54896", \
                        "0.0351505, 0.0497181, 0.0868722, 0.181269, 0.420219, 1.0239, 2.54897", \
                        "0.0359468, 0.0503288, 0.0872698, 0.181434, 0.420264, 1.02387, 2.54897", \
                        "0.038225, 0.0520651, 0.0884089, 0.181988, 0.420691, 1.02392, 2.54896", \
                        "0.0443456, 0.0569451, 0.0914527, 0.18321, 0.421436, 1.02464, 2.54898", \
                        "0.0577252, 0.0685539, 0.0990361, 0.185729, 0.421186, 1.02587, 2.54982");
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
            capacitance : 0.0164999606;
            rise_capacitance : 0.0179165626;
            fall_capacitance : 0.0150833587;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(!A)";
            max_capacitance : 0.7643309423;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0153635, 0.0161921, 0.0189227, 0.0276986, 0.0579923, 0.165537, 0.549281", \
                        "0.0213977, 0.0224332, 0.0257577, 0.0356528, 0.0662023, 0.173731, 0.557465", \
                        "0.0306815, 0.0323791, 0.0375809, 0.0506968, 0.0847739, 0.192751, 0.576466", \
                        "0.0435871, 0.0462566, 0.0544731, 0.0753624, 0.121173, 0.236396, 0.621047", \
                        "0.0607332, 0.0647271, 0.0774958, 0.111369, 0.182403, 0.326991, 0.725372", \
                        "0.0830559, 0.0897433, 0.110152, 0.16179, 0.27693, 0.490899, 0.954387", \
                        "0.0945581, 0.106479, 0.142562, 0.231338, 0.410843, 0.761849, 1.39561");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0278418, 0.0299768, 0.0372252, 0.0612953, 0.143162, 0.431613, 1.45965", \
                        "0.035478, 0.0377377, 0.0451971, 0.069144, 0.151356, 0.440237, 1.46853", \
                        "0.0501156, 0.0527099, 0.0613169, 0.0878338, 0.170978, 0.460233, 1.48886", \
                        "0.0778171, 0.081261, 0.0924442, 0.124959, 0.215935, 0.506826, 1.53602", \
                        "0.128744, 0.133995, 0.15018, 0.193781, 0.306607, 0.614101, 1.64653", \
                        "0.220293, 0.229234, 0.256202, 0.323664, 0.4735, 0.843047, 1.90286", \
                        "0.381348, 0.397239, 0.445024, 0.561305, 0.793474, 1.26719, 2.47779");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.00653453, 0.00734491, 0.0103115, 0.0212847, 0.0611452, 0.203441, 0.711761", \
                        "0.00836145, 0.0092294, 0.0122347, 0.0227978, 0.0612623, 0.203452, 0.711814", \
                        "0.0137868, 0.014797, 0.0180721, 0.0282978, 0.0648653, 0.203875, 0.711838", \
                        "0.023405, 0.0250618, 0.0301428, 0.043407, 0.0790676, 0.208873, 0.71195", \
                        "0.0393955, 0.0420727, 0.0503769, 0.072711, 0.116709, 0.239222, 0.716665", \
                        "0.0712315, 0.0750004, 0.0865635, 0.118853, 0.193637, 0.328126, 0.771109", \
                        "0.134793, 0.141088, 0.15955, 0.205692, 0.312026, 0.530616, 0.979548");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0172854, 0.0197757, 0.0286842, 0.0604816, 0.174023, 0.579296, 2.02633", \
                        "0.0193995, 0.0217387, 0.0299358, 0.0605826, 0.173996, 0.579305, 2.02627", \
                        "0.0234592, 0.0260418, 0.0348413, 0.0650961, 0.174573, 0.579323, 2.02622", \
                        "0.0323707, 0.0352942, 0.0452431, 0.0773533, 0.183335, 0.579802, 2.02562", \
                        "0.052501, 0.0558028, 0.0668085, 0.102326, 0.214503, 0.592101, 2.02436", \
                        "0.0946237, 0.0993943, 0.114042, 0.154713, 0.277067, 0.661666, 2.03728", \
                        "0.178253, 0.185897, 0.208885, 0.266646, 0.404519, 0.822844, 2.17004");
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
                    values("0.0315763, 0.0377793, 0.0537846, 0.0954682, 0.20478, 0.492399, 1.24965", \
                        "0.038548, 0.0449864, 0.0611278, 0.102845, 0.21218, 0.499831, 1.25707", \
                        "0.0521344, 0.0596585, 0.0774018, 0.12035, 0.229687, 0.517102, 1.27436", \
                        "0.0739179, 0.0851332, 0.108391, 0.1572, 0.270308, 0.557434, 1.3145", \
                        "0.104165, 0.121733, 0.157142, 0.223776, 0.355556, 0.650731, 1.40826", \
                        "0.144586, 0.170417, 0.226121, 0.330173, 0.509419, 0.852201, 1.62574", \
                        "0.191713, 0.233746, 0.319363, 0.479971, 0.757587, 1.2308, 2.11674");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0431691, 0.0529046, 0.0775241, 0.1408, 0.305684, 0.738785, 1.87884", \
                        "0.0509705, 0.0606674, 0.085515, 0.149126, 0.314406, 0.747698, 1.88789", \
                        "0.0675191, 0.078363, 0.10451, 0.169196, 0.334381, 0.768022, 1.90839", \
                        "0.0998907, 0.113221, 0.143733, 0.213409, 0.38202, 0.814802, 1.95542", \
                        "0.160274, 0.178152, 0.217785, 0.301859, 0.48673, 0.924521, 2.06502", \
                        "0.272554, 0.300305, 0.35668, 0.467997, 0.690518, 1.17232, 2.32065", \
                        "0.473587, 0.521718, 0.616162, 0.781641, 1.07787, 1.65852, 2.90361");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232123, 0.0311439, 0.0519944, 0.106837, 0.251188, 0.631302, 1.63197", \
                        "0.0241721, 0.0317625, 0.0521591, 0.106653, 0.251144, 0.631298, 1.63199", \
                        "0.0285883, 0.0359262, 0.0554824, 0.108328, 0.251027, 0.63122, 1.63206", \
                        "0.0420426, 0.0498675, 0.0687815, 0.118604, 0.254059, 0.631076, 1.63177", \
                        "0.0684164, 0.0796789, 0.102897, 0.153163, 0.28134, 0.635914, 1.63075", \
                        "0.109662, 0.127561, 0.166353, 0.233535, 0.365414, 0.695638, 1.64192", \
                        "0.189099, 0.213553, 0.265923, 0.371653, 0.556752, 0.894576, 1.77063");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0355199, 0.0481987, 0.0815799, 0.169482, 0.400946, 1.01039, 2.61512", \
                        "0.0362712, 0.048507, 0.0814633, 0.169257, 0.400945, 1.01038, 2.615", \
                        "0.0412916, 0.0533354, 0.0849479, 0.169988, 0.400425, 1.01034, 2.61493", \
                        "0.0524346, 0.065285, 0.0970914, 0.179317, 0.401612, 1.00989, 2.61465", \
                        "0.0746419, 0.0889222, 0.124525, 0.209802, 0.425518, 1.00995, 2.61346", \
                        "0.124309, 0.140493, 0.178514, 0.27219, 0.498676, 1.06021, 2.61747", \
                        "0.224401, 0.247685, 0.296341, 0.400637, 0.642185, 1.23934, 2.71963");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0364779, 0.0426016, 0.0585132, 0.100127, 0.209405, 0.497012, 1.25426", \
                        "0.043428, 0.0496866, 0.0657048, 0.107361, 0.216669, 0.504294, 1.26155", \
                        "0.0569097, 0.0636907, 0.0805534, 0.122972, 0.232404, 0.519925, 1.2772", \
                        "0.0806772, 0.0897416, 0.109876, 0.155779, 0.267459, 0.555255, 1.31248", \
                        "0.117574, 0.131562, 0.160547, 0.218924, 0.342739, 0.635489, 1.39395", \
                        "0.170409, 0.191896, 0.239024, 0.327505, 0.487318, 0.810708, 1.58085", \
                        "0.243609, 0.279541, 0.353408, 0.493365, 0.736033, 1.15971, 2.00308");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0552305, 0.0646696, 0.0890339, 0.152244, 0.317326, 0.750739, 1.89108", \
                        "0.0633765, 0.0728515, 0.0973247, 0.160699, 0.325957, 0.759446, 1.89982", \
                        "0.0819255, 0.0920819, 0.117198, 0.181022, 0.346074, 0.779738, 1.92018", \
                        "0.118262, 0.130234, 0.158814, 0.22657, 0.394122, 0.826755, 1.96727", \
                        "0.185686, 0.201177, 0.237615, 0.318353, 0.500138, 0.936938, 2.07702", \
                        "0.312536, 0.335211, 0.384768, 0.489781, 0.707958, 1.18572, 2.33288", \
                        "0.544393, 0.581872, 0.661711, 0.814012, 1.10083, 1.67593, 2.91646");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232206, 0.0311445, 0.0519964, 0.10685, 0.251212, 0.631345, 1.63217", \
                        "0.0236351, 0.0314178, 0.0520629, 0.106765, 0.251203, 0.631335, 1.63207", \
                        "0.025868, 0.0334729, 0.0536735, 0.107605, 0.251154, 0.631264, 1.63208", \
                        "0.0345418, 0.042111, 0.0613487, 0.11279, 0.252582, 0.631098, 1.63192", \
                        "0.0548572, 0.0639999, 0.0848714, 0.134593, 0.267271, 0.633698, 1.63147", \
                        "0.089403, 0.103743, 0.135296, 0.194221, 0.323042, 0.665168, 1.63668", \
                        "0.155333, 0.174186, 0.216594, 0.304931, 0.468132, 0.795915, 1.70786");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0449178, 0.057696, 0.0912595, 0.179446, 0.411274, 1.0211, 2.62626", \
                        "0.0451001, 0.057648, 0.0911133, 0.179342, 0.41128, 1.02111, 2.62621", \
                        "0.0492869, 0.0616109, 0.0937064, 0.179817, 0.410859, 1.02108, 2.62611", \
                        "0.0597703, 0.0726735, 0.104891, 0.188091, 0.411833, 1.0207, 2.62582", \
                        "0.0804453, 0.0954819, 0.131652, 0.217707, 0.434196, 1.02076, 2.62485", \
                        "0.125662, 0.142754, 0.183015, 0.279002, 0.507246, 1.06957, 2.62868", \
                        "0.220513, 0.244969, 0.296046, 0.403646, 0.648906, 1.24827, 2.72981");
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
                    values("0.542609, 0.761915, 1.2302", \
                        "0.360073, 0.581135, 1.05319", \
                        "0.178106, 0.400487, 0.874747");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.234215, 0.429108, 0.701367", \
                        "0.0909872, 0.282609, 0.54708", \
                        "0.00886412, 0.198382, 0.448674");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.16107, -0.379902, -0.736011", \
                        "-0.0810904, -0.303414, -0.709976", \
                        "0.0377622, -0.186361, -0.63186");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.121506, -0.308359, -0.53599", \
                        "-0.0331667, -0.221191, -0.455077", \
                        "0.039364, -0.14705, -0.381129");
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
                    values("0.466266, 0.477192, 0.498957, 0.540028, 0.621758, 0.806052, 1.28024", \
                        "0.471934, 0.482937, 0.504667, 0.545637, 0.627379, 0.811753, 1.2859", \
                        "0.485233, 0.496242, 0.51795, 0.558895, 0.640608, 0.824979, 1.29909", \
                        "0.515632, 0.526608, 0.548312, 0.589289, 0.671012, 0.855292, 1.32943", \
                        "0.577084, 0.588038, 0.609797, 0.650875, 0.732658, 0.916859, 1.3911", \
                        "0.684602, 0.695591, 0.717253, 0.758249, 0.840123, 1.02442, 1.4981", \
                        "0.853051, 0.86403, 0.885773, 0.926767, 1.0085, 1.19278, 1.66625");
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
                    values("0.041717, 0.0481781, 0.0627587, 0.0954743, 0.176051, 0.393886, 1.01358", \
                        "0.0416522, 0.0482306, 0.0628271, 0.0954733, 0.176014, 0.393825, 1.01355", \
                        "0.041636, 0.0480982, 0.062638, 0.0954073, 0.176038, 0.39394, 1.01363", \
                        "0.041738, 0.0480586, 0.0626812, 0.0954962, 0.175942, 0.393966, 1.01367", \
                        "0.0418349, 0.0480925, 0.0629548, 0.0956906, 0.175675, 0.393912, 1.01363", \
                        "0.0415535, 0.0479395, 0.0628415, 0.0957325, 0.175597, 0.394008, 1.01374", \
                        "0.0417684, 0.0481088, 0.0627906, 0.0955582, 0.175827, 0.39396, 1.01354");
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
                    values("0.245969, 0.257377, 0.280656, 0.325912, 0.411743, 0.592535, 1.06529", \
                        "0.251376, 0.262735, 0.286036, 0.331383, 0.417214, 0.597962, 1.07064", \
                        "0.265275, 0.276595, 0.299867, 0.345187, 0.431063, 0.61186, 1.08455", \
                        "0.300304, 0.311632, 0.334903, 0.380182, 0.466057, 0.646921, 1.11962", \
                        "0.386455, 0.397879, 0.421165, 0.466383, 0.552165, 0.733012, 1.20551", \
                        "0.581777, 0.593511, 0.617046, 0.662605, 0.749286, 0.930115, 1.40191", \
                        "0.987835, 1.00271, 1.03165, 1.08394, 1.17497, 1.35603, 1.82787");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0433312, 0.0517342, 0.068385, 0.102009, 0.17967, 0.386857, 1.00915", \
                        "0.0434465, 0.0514611, 0.0682531, 0.102092, 0.17957, 0.386818, 1.00917", \
                        "0.0435612, 0.0509759, 0.0678926, 0.102381, 0.179697, 0.386925, 1.00916", \
                        "0.0435269, 0.0509956, 0.0677312, 0.102414, 0.179903, 0.386989, 1.00915", \
                        "0.0434109, 0.0518259, 0.0681242, 0.102026, 0.180044, 0.386923, 1.00915", \
                        "0.0454826, 0.0522097, 0.0687316, 0.103007, 0.179337, 0.386842, 1.00923", \
                        "0.0629751, 0.06979, 0.0870329, 0.118647, 0.18766, 0.386154, 1.00861");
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
                    values("-0.275468, -0.103735, 0.312077", \
                        "-0.472122, -0.309847, 0.0628457", \
                        "-0.700861, -0.546571, -0.207061");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.426114, 0.591346, 0.998283", \
                        "0.600432, 0.765385, 1.16961", \
                        "0.801327, 0.966132, 1.36393");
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
                    values("0.710097, 0.928635, 1.37308", \
                        "0.528685, 0.749763, 1.19601", \
                        "0.346468, 0.56663, 1.01912");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.416782, 0.574852, 0.833463", \
                        "0.260486, 0.417792, 0.674608", \
                        "0.170829, 0.330727, 0.585529");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.226992, -0.448101, -0.83288", \
                        "-0.17058, -0.390946, -0.807248", \
                        "-0.0962712, -0.315961, -0.750772");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.242365, -0.395605, -0.625414", \
                        "-0.169934, -0.326483, -0.562695", \
                        "-0.108014, -0.266841, -0.512721");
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
                    values("0.567986, 0.77265, 1.19739", \
                        "0.385929, 0.591993, 1.02016", \
                        "0.202433, 0.40853, 0.840041");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.637818, 0.808393, 0.972299", \
                        "0.456286, 0.628689, 0.794678", \
                        "0.273426, 0.447334, 0.655126");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.18773, -0.393372, -0.74545", \
                        "-0.103806, -0.310005, -0.694875", \
                        "0.0122514, -0.193403, -0.601285");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.174033, -0.354923, -0.550441", \
                        "-0.122885, -0.297821, -0.487759", \
                        "-0.044828, -0.221062, -0.394061");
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
