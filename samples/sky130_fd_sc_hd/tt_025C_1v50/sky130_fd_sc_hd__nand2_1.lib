library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 130 C (1440 transients in 2 model loads), joined by a not-a-knot cubic spline on log transition and square root of load; inputs driven by the edge of a chain of sky130_fd_sc_hd__inv_1 at fanout 4 (input of stage 4 of 6) (normalized_driver_waveform), pin capacitance at its own transition 0.1461 and the grid's middle load; ngspice-45 : Circuit level simulation program";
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
                    values("0.0315883, 0.0377984, 0.0538042, 0.0954956, 0.204855, 0.492619, 1.25019", "0.0383572, 0.0448984, 0.0610665, 0.102874, 0.212513, 0.500071, 1.25781", "0.0521395, 0.0595328, 0.0772332, 0.120091, 0.229145, 0.517541, 1.27491", "0.0744695, 0.0857441, 0.108857, 0.157504, 0.269804, 0.556408, 1.31482", "0.105968, 0.123409, 0.159036, 0.226787, 0.357686, 0.649275, 1.40425", "0.145457, 0.171618, 0.228544, 0.335255, 0.517644, 0.853116, 1.62144", "0.190293, 0.232584, 0.318522, 0.483132, 0.768588, 1.23597, 2.09956");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0431908, 0.0529427, 0.0775786, 0.140891, 0.305917, 0.73951, 1.88079", "0.0508977, 0.0606193, 0.0854573, 0.149375, 0.315098, 0.748368, 1.88991", "0.0672844, 0.0784412, 0.104585, 0.168694, 0.333714, 0.76903, 1.91013", "0.0997151, 0.112983, 0.143503, 0.213615, 0.382198, 0.813838, 1.95693", "0.160674, 0.178343, 0.217411, 0.301436, 0.485601, 0.922813, 2.06167", "0.273438, 0.301445, 0.358301, 0.470393, 0.693137, 1.17207, 2.31921", "0.470471, 0.518695, 0.613754, 0.783936, 1.08142, 1.65788, 2.89266");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0231947, 0.0311476, 0.0520182, 0.106881, 0.25127, 0.631472, 1.63256", "0.0243184, 0.0319202, 0.0522583, 0.106875, 0.251593, 0.631207, 1.63256", "0.0282652, 0.0356097, 0.0553365, 0.108225, 0.250686, 0.63215, 1.63281", "0.0428297, 0.0506692, 0.0689424, 0.117777, 0.254693, 0.63109, 1.6339", "0.068488, 0.0797365, 0.103447, 0.153943, 0.279821, 0.637131, 1.62947", "0.110974, 0.129033, 0.168046, 0.236405, 0.364236, 0.694895, 1.64553", "0.190306, 0.215345, 0.267696, 0.374972, 0.565126, 0.883749, 1.75794");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0355526, 0.0482375, 0.0816484, 0.169628, 0.401263, 1.01114, 2.61712", "0.0359942, 0.0482193, 0.0816599, 0.169936, 0.401365, 1.01099, 2.61726", "0.0417028, 0.0538387, 0.0845862, 0.169446, 0.401045, 1.01154, 2.61669", "0.0523404, 0.0651055, 0.097626, 0.180306, 0.401978, 1.01117, 2.61911", "0.0748534, 0.088626, 0.12406, 0.209663, 0.426131, 1.01228, 2.61265", "0.125441, 0.141724, 0.179219, 0.272904, 0.500855, 1.05794, 2.61924", "0.225277, 0.249324, 0.298317, 0.401343, 0.640352, 1.24104, 2.72122");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0364951, 0.0426223, 0.0585403, 0.100164, 0.209491, 0.497236, 1.25482", "0.0434251, 0.0497637, 0.0657957, 0.107478, 0.216942, 0.504684, 1.26233", "0.0567823, 0.0634804, 0.0803604, 0.122819, 0.232175, 0.520086, 1.27758", "0.0812465, 0.0903497, 0.110275, 0.155781, 0.267059, 0.555019, 1.31312", "0.119228, 0.133092, 0.162293, 0.221028, 0.343905, 0.634396, 1.39137", "0.172248, 0.194095, 0.241765, 0.332247, 0.493334, 0.811383, 1.57878", "0.242919, 0.279162, 0.353474, 0.496763, 0.74654, 1.16325, 1.99027");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0552604, 0.0647102, 0.089098, 0.152365, 0.317598, 0.751464, 1.89301", "0.0632897, 0.072716, 0.0973196, 0.161043, 0.326592, 0.760153, 1.90191", "0.0820521, 0.0922285, 0.117228, 0.180583, 0.345624, 0.780704, 1.92194", "0.118043, 0.129881, 0.158778, 0.227134, 0.394189, 0.826114, 1.96908", "0.185823, 0.201077, 0.237197, 0.317902, 0.499031, 0.935551, 2.07409", "0.314077, 0.336738, 0.386404, 0.491717, 0.710587, 1.18548, 2.33175", "0.542124, 0.579581, 0.659808, 0.815, 1.10344, 1.67559, 2.90691");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0232236, 0.0311534, 0.0520083, 0.106866, 0.251275, 0.631569, 1.63263", "0.02387, 0.0315521, 0.0521102, 0.10685, 0.251438, 0.631548, 1.63251", "0.0255025, 0.03323, 0.0536802, 0.107666, 0.250994, 0.63171, 1.63259", "0.0351224, 0.0425294, 0.0611198, 0.112166, 0.253136, 0.631582, 1.63328", "0.0549249, 0.0642302, 0.0853674, 0.135211, 0.266382, 0.634068, 1.63126", "0.0905433, 0.105036, 0.13676, 0.196015, 0.321381, 0.66687, 1.63992", "0.156972, 0.175763, 0.218303, 0.307552, 0.472781, 0.787184, 1.6985");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values("0.0449418, 0.0577329, 0.0913218, 0.179581, 0.41159, 1.02185, 2.62832", "0.0448476, 0.0575732, 0.0914406, 0.179962, 0.411624, 1.02185, 2.62844", "0.0497418, 0.061824, 0.0931788, 0.179169, 0.411538, 1.02221, 2.62794", "0.059687, 0.0727725, 0.105644, 0.189005, 0.411933, 1.02196, 2.63035", "0.0801463, 0.0948722, 0.131101, 0.217442, 0.435145, 1.02285, 2.62392", "0.126605, 0.143596, 0.183243, 0.279704, 0.509096, 1.06742, 2.63034", "0.222425, 0.24685, 0.297743, 0.404455, 0.647361, 1.24954, 2.73098");
                }
            }
        }
    }
}
