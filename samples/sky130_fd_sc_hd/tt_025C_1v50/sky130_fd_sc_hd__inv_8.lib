library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x7 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1260 transients in 1 model loads); inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1346 and the grid's middle load; ngspice-45 : Circuit level simulation program";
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
                    values("0.0153635, 0.0161921, 0.0189227, 0.0276986, 0.0579923, 0.165537, 0.549281", "0.0213977, 0.0224332, 0.0257577, 0.0356528, 0.0662023, 0.173731, 0.557465", "0.0306815, 0.0323791, 0.0375809, 0.0506968, 0.0847739, 0.192751, 0.576466", "0.0435871, 0.0462566, 0.0544731, 0.0753624, 0.121173, 0.236396, 0.621047", "0.0607332, 0.0647271, 0.0774958, 0.111369, 0.182403, 0.326991, 0.725372", "0.0830559, 0.0897433, 0.110152, 0.16179, 0.27693, 0.490899, 0.954387", "0.0945581, 0.106479, 0.142562, 0.231338, 0.410843, 0.761849, 1.39561");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0278418, 0.0299768, 0.0372252, 0.0612953, 0.143162, 0.431613, 1.45965", "0.035478, 0.0377377, 0.0451971, 0.069144, 0.151356, 0.440237, 1.46853", "0.0501156, 0.0527099, 0.0613169, 0.0878338, 0.170978, 0.460233, 1.48886", "0.0778171, 0.081261, 0.0924442, 0.124959, 0.215935, 0.506826, 1.53602", "0.128744, 0.133995, 0.15018, 0.193781, 0.306607, 0.614101, 1.64653", "0.220293, 0.229234, 0.256202, 0.323664, 0.4735, 0.843047, 1.90286", "0.381348, 0.397239, 0.445024, 0.561305, 0.793474, 1.26719, 2.47779");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.00653453, 0.00734491, 0.0103115, 0.0212847, 0.0611452, 0.203441, 0.711761", "0.00836145, 0.0092294, 0.0122347, 0.0227978, 0.0612623, 0.203452, 0.711814", "0.0137868, 0.014797, 0.0180721, 0.0282978, 0.0648653, 0.203875, 0.711838", "0.023405, 0.0250618, 0.0301428, 0.043407, 0.0790676, 0.208873, 0.71195", "0.0393955, 0.0420727, 0.0503769, 0.072711, 0.116709, 0.239222, 0.716665", "0.0712315, 0.0750004, 0.0865635, 0.118853, 0.193637, 0.328126, 0.771109", "0.134793, 0.141088, 0.15955, 0.205692, 0.312026, 0.530616, 0.979548");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values("0.0172854, 0.0197757, 0.0286842, 0.0604816, 0.174023, 0.579296, 2.02633", "0.0193995, 0.0217387, 0.0299358, 0.0605826, 0.173996, 0.579305, 2.02627", "0.0234592, 0.0260418, 0.0348413, 0.0650961, 0.174573, 0.579323, 2.02622", "0.0323707, 0.0352942, 0.0452431, 0.0773533, 0.183335, 0.579802, 2.02562", "0.052501, 0.0558028, 0.0668085, 0.102326, 0.214503, 0.592101, 2.02436", "0.0946237, 0.0993943, 0.114042, 0.154713, 0.277067, 0.661666, 2.03728", "0.178253, 0.185897, 0.208885, 0.266646, 0.404519, 0.822844, 2.17004");
                }
            }
        }
    }
}
