library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x7 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1260 transients in 1 model loads); inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1346 and the grid's middle load; ngspice-45 : Circuit level simulation program";
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (2160 transients in 2 model loads); inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1346 and the grid's middle load; ngspice-45 : Circuit level simulation program";
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1080 transients in 1 model loads); inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1346 and the grid's middle load; ngspice-45 : Circuit level simulation program";
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sampled at supplies 1.18, 1.32, 1.64, 1.98 V and temperatures -45, 40, 130 C; checks by bisection to 1 ps against a 10% clock-to-Q pushout (26571 transients); worst vector of each table (surveyed at the centre node): CLK/CLK/min_pulse_width/fall D&SCD&SCE; CLK/CLK/min_pulse_width/rise D&SCD&SCE; D/CLK/hold_rising/fall SCD&!SCE; D/CLK/hold_rising/rise SCD&!SCE; D/CLK/setup_rising/fall SCD&!SCE; D/CLK/setup_rising/rise SCD&!SCE; Q/CLK/rising_edge/0 !SCD&!SCE; Q/RESET_B/clear/0 D&SCD&!SCE; RESET_B/CLK/recovery_rising/rise D&SCD&SCE; RESET_B/CLK/removal_rising/rise D&SCD&SCE; RESET_B/RESET_B/min_pulse_width/fall D&SCD&SCE; SCD/CLK/hold_rising/fall !D&SCE; SCD/CLK/hold_rising/rise D&SCE; SCD/CLK/setup_rising/fall D&SCE; SCD/CLK/setup_rising/rise !D&SCE; SCE/CLK/hold_rising/fall !D&SCD; SCE/CLK/hold_rising/rise D&!SCD; SCE/CLK/setup_rising/fall !D&SCD; SCE/CLK/setup_rising/rise D&!SCD; ngspice-45 : Circuit level simulation program";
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
            capacitance : 0.0019308230;
            rise_capacitance : 0.0021291188;
            fall_capacitance : 0.0017325273;
            max_transition : 1.5000000000;
        }
        pin ("X") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(A)";
            max_capacitance : 0.0759871929;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.103285, 0.110183, 0.124287, 0.153808, 0.221176, 0.386502, 0.804314", \
                        "0.110806, 0.11769, 0.131795, 0.161332, 0.228718, 0.394058, 0.811816", \
                        "0.129808, 0.136721, 0.150891, 0.180508, 0.247948, 0.413296, 0.831063", \
                        "0.169009, 0.176132, 0.190657, 0.220706, 0.288532, 0.454002, 0.871758", \
                        "0.242625, 0.250376, 0.265891, 0.297109, 0.365953, 0.531703, 0.949438", \
                        "0.380507, 0.389467, 0.406761, 0.440005, 0.510491, 0.676703, 1.09479", \
                        "0.630944, 0.642959, 0.665172, 0.703872, 0.77878, 0.946336, 1.36413");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0773694, 0.0891501, 0.117364, 0.186037, 0.356644, 0.786373, 1.87201", \
                        "0.0853031, 0.0969991, 0.1252, 0.194002, 0.364815, 0.794574, 1.88018", \
                        "0.101947, 0.113555, 0.141698, 0.210619, 0.38176, 0.811697, 1.89731", \
                        "0.132723, 0.144313, 0.172421, 0.241434, 0.412959, 0.843238, 1.92897", \
                        "0.181024, 0.192823, 0.221076, 0.290145, 0.461921, 0.892632, 1.97859", \
                        "0.252971, 0.265576, 0.294387, 0.363572, 0.535261, 0.966413, 2.05259", \
                        "0.358521, 0.37335, 0.40383, 0.473707, 0.644295, 1.07553, 2.16229");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0223214, 0.0278622, 0.041035, 0.0735548, 0.157306, 0.375497, 0.930916", \
                        "0.0223223, 0.0278651, 0.0410462, 0.0735689, 0.157328, 0.375535, 0.93095", \
                        "0.0226564, 0.0281531, 0.041234, 0.0736505, 0.157328, 0.375569, 0.931097", \
                        "0.0240618, 0.0295105, 0.0424754, 0.0746383, 0.157747, 0.375565, 0.930949", \
                        "0.0274751, 0.0329018, 0.0456939, 0.077386, 0.159528, 0.375928, 0.930921", \
                        "0.0344625, 0.039807, 0.0521218, 0.08259, 0.162551, 0.377189, 0.932051", \
                        "0.0508956, 0.0568381, 0.0690911, 0.0974546, 0.171748, 0.379981, 0.932683");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015");
                    values("0.0349133, 0.0495241, 0.086776, 0.18127, 0.420241, 1.02389, 2.54886", \
                        "0.0349155, 0.0495234, 0.0867746, 0.181263, 0.420233, 1.0239, 2.54896", \
                        "0.0351498, 0.0497163, 0.0868726, 0.181266, 0.420212, 1.02391, 2.54902", \
                        "0.0359471, 0.0503294, 0.0872686, 0.181431, 0.420257, 1.02389, 2.54896", \
                        "0.038225, 0.0520651, 0.0884083, 0.181994, 0.420708, 1.02392, 2.54876", \
                        "0.0443456, 0.0569451, 0.0914528, 0.183211, 0.42144, 1.02461, 2.54886", \
                        "0.0577253, 0.0685539, 0.0990361, 0.185729, 0.421184, 1.02588, 2.54991");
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
                    values("0.0315765, 0.03778, 0.0537852, 0.0954672, 0.204776, 0.492395, 1.24966", \
                        "0.0385482, 0.0449864, 0.0611275, 0.102845, 0.212183, 0.499837, 1.25709", \
                        "0.0521345, 0.0596585, 0.0774013, 0.120349, 0.229688, 0.517109, 1.27437", \
                        "0.0739179, 0.0851333, 0.10839, 0.157199, 0.270304, 0.557429, 1.3145", \
                        "0.104165, 0.121733, 0.157142, 0.223778, 0.355558, 0.650713, 1.40828", \
                        "0.144586, 0.170417, 0.226121, 0.330173, 0.509419, 0.852206, 1.62574", \
                        "0.191713, 0.233746, 0.319363, 0.479971, 0.757587, 1.2308, 2.11674");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0431691, 0.0529056, 0.077524, 0.140799, 0.305684, 0.738787, 1.87889", \
                        "0.0509696, 0.0606676, 0.0855132, 0.149124, 0.314411, 0.747708, 1.88786", \
                        "0.0675187, 0.0783626, 0.104508, 0.169196, 0.334386, 0.768026, 1.90836", \
                        "0.099891, 0.113221, 0.143734, 0.213412, 0.382022, 0.814799, 1.95544", \
                        "0.160274, 0.178152, 0.217785, 0.30186, 0.48673, 0.924529, 2.06504", \
                        "0.272555, 0.300305, 0.356679, 0.467996, 0.690518, 1.17232, 2.32064", \
                        "0.473587, 0.521719, 0.616163, 0.781641, 1.07787, 1.65852, 2.90361");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232113, 0.0311427, 0.0519954, 0.106846, 0.251204, 0.631265, 1.63194", \
                        "0.0241703, 0.0317601, 0.0521498, 0.106636, 0.251129, 0.631248, 1.63195", \
                        "0.0285882, 0.0359248, 0.0554751, 0.108317, 0.251011, 0.631205, 1.63196", \
                        "0.042044, 0.049868, 0.0687842, 0.118594, 0.254013, 0.631065, 1.63166", \
                        "0.0684163, 0.0796784, 0.102894, 0.153164, 0.281308, 0.63584, 1.63081", \
                        "0.109663, 0.127561, 0.166353, 0.233535, 0.365419, 0.695634, 1.64191", \
                        "0.189099, 0.213553, 0.265923, 0.371653, 0.556751, 0.894577, 1.77063");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0355202, 0.0482003, 0.0815842, 0.169486, 0.40094, 1.01038, 2.615", \
                        "0.036272, 0.0485097, 0.0814659, 0.169266, 0.400933, 1.01032, 2.61497", \
                        "0.0412916, 0.053336, 0.0849481, 0.169988, 0.400408, 1.0103, 2.61499", \
                        "0.0524344, 0.0652846, 0.097091, 0.179313, 0.401558, 1.00991, 2.61465", \
                        "0.0746419, 0.0889269, 0.124528, 0.209805, 0.425539, 1.00992, 2.61344", \
                        "0.124309, 0.140492, 0.178514, 0.272189, 0.498677, 1.06021, 2.61768", \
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
                    values("0.036478, 0.0426019, 0.0585134, 0.100127, 0.209404, 0.49702, 1.25426", \
                        "0.0434276, 0.0496862, 0.0657045, 0.10736, 0.216665, 0.504288, 1.26156", \
                        "0.0569093, 0.0636901, 0.0805529, 0.122972, 0.232403, 0.519918, 1.27722", \
                        "0.0806777, 0.0897417, 0.109876, 0.15578, 0.267459, 0.555258, 1.31249", \
                        "0.117574, 0.131562, 0.160548, 0.218921, 0.342734, 0.635494, 1.39393", \
                        "0.170409, 0.191896, 0.239024, 0.327505, 0.487318, 0.810707, 1.58086", \
                        "0.243609, 0.279541, 0.353408, 0.493365, 0.736033, 1.15971, 2.00308");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0552304, 0.0646701, 0.0890345, 0.152244, 0.317325, 0.750734, 1.89105", \
                        "0.0633769, 0.0728513, 0.0973245, 0.160699, 0.325955, 0.759439, 1.89979", \
                        "0.0819258, 0.0920817, 0.117198, 0.181021, 0.346071, 0.779737, 1.92019", \
                        "0.118262, 0.130234, 0.158814, 0.226569, 0.394119, 0.826758, 1.9673", \
                        "0.185685, 0.201177, 0.237615, 0.318354, 0.500137, 0.936931, 2.07704", \
                        "0.312536, 0.335211, 0.384768, 0.489781, 0.707958, 1.18572, 2.33291", \
                        "0.544393, 0.581871, 0.661711, 0.814012, 1.10083, 1.67593, 2.91646");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232204, 0.0311483, 0.0519965, 0.10684, 0.251182, 0.631239, 1.63202", \
                        "0.0236352, 0.0314172, 0.0520575, 0.106754, 0.251179, 0.631288, 1.6319", \
                        "0.0258678, 0.0334711, 0.053671, 0.1076, 0.25115, 0.631288, 1.63201", \
                        "0.0345413, 0.0421139, 0.0613533, 0.112789, 0.252586, 0.631192, 1.63192", \
                        "0.0548565, 0.0639993, 0.0848688, 0.134584, 0.267265, 0.633676, 1.63143", \
                        "0.0894031, 0.103744, 0.135296, 0.194225, 0.323043, 0.665157, 1.63665", \
                        "0.155333, 0.174186, 0.216595, 0.304931, 0.468132, 0.795914, 1.70786");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0449175, 0.0576991, 0.091263, 0.179445, 0.411269, 1.02111, 2.62632", \
                        "0.0450969, 0.0576441, 0.0911133, 0.179341, 0.411279, 1.02113, 2.62613", \
                        "0.0492848, 0.0616082, 0.093707, 0.179824, 0.410871, 1.02111, 2.62615", \
                        "0.0597708, 0.0726747, 0.104892, 0.188101, 0.411836, 1.0207, 2.62601", \
                        "0.0804453, 0.0954819, 0.131651, 0.217705, 0.434195, 1.02083, 2.62485", \
                        "0.125662, 0.142754, 0.183015, 0.279002, 0.507247, 1.06956, 2.62874", \
                        "0.220513, 0.244969, 0.296046, 0.403646, 0.648906, 1.24827, 2.7298");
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
                    values("0.367504, 0.833333, 2.5");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.23666, 0.833333, 2.5");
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
                    values("0.539106, 0.758455, 1.22672", \
                        "0.357093, 0.578374, 1.04993", \
                        "0.176205, 0.398375, 0.872366");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.22277, 0.416117, 0.688731", \
                        "0.0862624, 0.277819, 0.540913", \
                        "0.00585834, 0.195132, 0.445151");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.184469, -0.405122, -0.779084", \
                        "-0.101162, -0.322531, -0.745903", \
                        "0.0239807, -0.199871, -0.648036");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.122807, -0.309796, -0.538969", \
                        "-0.0341017, -0.221897, -0.456802", \
                        "0.0379622, -0.147636, -0.382126");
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
                    values("0.466264, 0.477187, 0.49894, 0.540012, 0.621758, 0.806048, 1.28024", \
                        "0.47193, 0.482933, 0.504662, 0.545629, 0.627371, 0.811748, 1.28589", \
                        "0.485229, 0.496239, 0.517945, 0.558889, 0.640599, 0.824973, 1.29908", \
                        "0.515628, 0.526603, 0.548307, 0.589284, 0.671007, 0.855287, 1.32942", \
                        "0.577078, 0.588034, 0.609793, 0.650871, 0.732652, 0.916851, 1.39109", \
                        "0.684597, 0.695586, 0.717248, 0.758244, 0.840117, 1.02442, 1.49808", \
                        "0.853045, 0.864024, 0.885767, 0.926761, 1.00849, 1.19277, 1.66624");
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
                    values("0.0417199, 0.0481835, 0.0627516, 0.0954606, 0.176054, 0.393903, 1.01359", \
                        "0.0416433, 0.0482307, 0.0628303, 0.0954747, 0.176013, 0.393825, 1.01354", \
                        "0.0416334, 0.0480952, 0.0626512, 0.095428, 0.176039, 0.393938, 1.01363", \
                        "0.0417359, 0.0480559, 0.0626948, 0.0955128, 0.175942, 0.39396, 1.01368", \
                        "0.0418349, 0.0480921, 0.0629543, 0.0956919, 0.175675, 0.393909, 1.01364", \
                        "0.0415532, 0.0479393, 0.0628399, 0.0957307, 0.175595, 0.394001, 1.01373", \
                        "0.0417681, 0.0481084, 0.0627901, 0.0955576, 0.175827, 0.393958, 1.01354");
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
                    values("0.245973, 0.257379, 0.280656, 0.32591, 0.411742, 0.592536, 1.06529", \
                        "0.251375, 0.262736, 0.286037, 0.331379, 0.417201, 0.597963, 1.07066", \
                        "0.265274, 0.276595, 0.299868, 0.345194, 0.431073, 0.611859, 1.08455", \
                        "0.300304, 0.311632, 0.334903, 0.380193, 0.466083, 0.64692, 1.11962", \
                        "0.386456, 0.397879, 0.421165, 0.466378, 0.552152, 0.733013, 1.20552", \
                        "0.581793, 0.593511, 0.617045, 0.662612, 0.749296, 0.930115, 1.40191", \
                        "0.987833, 1.00271, 1.03165, 1.08394, 1.17497, 1.35603, 1.82787");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values("0.0433398, 0.0517292, 0.0683776, 0.102006, 0.179673, 0.386855, 1.00915", \
                        "0.0434633, 0.0514632, 0.0682599, 0.102112, 0.179599, 0.386817, 1.00915", \
                        "0.0435652, 0.0509776, 0.0678938, 0.102361, 0.179652, 0.386927, 1.00916", \
                        "0.0435264, 0.0509925, 0.0677248, 0.102387, 0.17984, 0.386995, 1.00916", \
                        "0.0433987, 0.0518109, 0.068114, 0.102038, 0.180071, 0.386929, 1.00915", \
                        "0.045414, 0.0522057, 0.0687597, 0.103006, 0.179331, 0.38684, 1.00922", \
                        "0.0629573, 0.0697878, 0.0870339, 0.118645, 0.18766, 0.386155, 1.00863");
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
                    values("-0.284898, -0.122872, 0.284353", \
                        "-0.481763, -0.327129, 0.0440274", \
                        "-0.704493, -0.560458, -0.215682");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.400444, 0.568816, 0.97162", \
                        "0.575885, 0.744582, 1.14351", \
                        "0.777455, 0.945124, 1.33762");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.2689, 0.856001, 2.5");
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
                    values("0.708953, 0.929635, 1.37384", \
                        "0.528855, 0.750642, 1.19759", \
                        "0.346633, 0.569173, 1.02076");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.404149, 0.562833, 0.821736", \
                        "0.255661, 0.413762, 0.670186", \
                        "0.169423, 0.329707, 0.584967");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.259618, -0.481944, -0.878673", \
                        "-0.198099, -0.420381, -0.842987", \
                        "-0.114855, -0.335278, -0.772411");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.244023, -0.398067, -0.627835", \
                        "-0.170936, -0.328016, -0.563498", \
                        "-0.10949, -0.267674, -0.51348");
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
                    values("0.563955, 0.76815, 1.19317", \
                        "0.38223, 0.588309, 1.0167", \
                        "0.19952, 0.406322, 0.837382");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.668477, 0.822427, 0.975783", \
                        "0.487361, 0.643122, 0.798293", \
                        "0.304502, 0.461861, 0.61848");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.213005, -0.420468, -0.786084", \
                        "-0.125604, -0.332297, -0.726525", \
                        "-0.00155238, -0.209, -0.619652");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.227571, -0.398824, -0.586182", \
                        "-0.172183, -0.339527, -0.518909", \
                        "-0.0797052, -0.248039, -0.413353");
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
